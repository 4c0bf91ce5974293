import argparse
import concurrent.futures
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from winc.ngspice import MODELS  # noqa: E402

CONFIG = "signoff/winc.toml"
FOLDER = ROOT / "build/crossings"
TREE = FOLDER / "tree"
BENCHES = ("ota", "ota_headroom", "lshift", "supply", "tuned")
WORKERS = 2
MINUTES = 30
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# The log lines that signoff takes as voiding a run, and the warnings after which ngspice goes on regardless
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                   r"Unable to open input file|Message: .*(failed to|cannot open|mismatched)|"
                   r"^Too (few|many) parameters for subcircuit", re.MULTILINE)
WARNING = re.compile(r"(?m)^Warning(?: from checkvalid: .*|: (?:upper|lower) limit .*| : IC on non-existent node .*)")
FAILED_MEASURE = re.compile(r"(?im)^\s*(?:error: measure\s+\S+|\.?meas(?:ure)?\s+\w+\s+\S+.*failed!)|^\w+ *= +failed *$")
VALUE = re.compile(rf"(?m)^[ \t]*([A-Za-z_]\w*)[ \t]*=[ \t]*({NUMBER})(?:[ \t].*)?$")


@dataclass(frozen=True)
class Crossing:
    name: str
    title: str
    process: str
    temp: float
    vdd: float
    passives: str
    corner: str = ""  # locked corner that differs only in its supply
    reference: str = ""  # crossing through signoff whose deck and cells a run outside signoff takes

    def describe(self):
        return f"{self.process}, {self.temp:g} C, {self.vdd:g} V, {self.passives} passives"


CROSSINGS = (
    Crossing("slow_cold_high", "slow, cold, high supply", "ss", -20, 3.6, "wcs", corner="ss"),
    Crossing("fast_hot_low", "fast, hot, low supply", "ff", 85, 3.0, "bcs", corner="ff"),
    Crossing("slow_hot_high", "slow, hot, high supply", "ss", 85, 3.6, "wcs", corner="ss_hot"),
    Crossing("fast_cold_low", "fast, cold, low supply", "ff", -20, 3.0, "bcs", corner="ff_cold"),
    Crossing("slow_fast_passives", "slow MOS, fast passives", "ss", -20, 3.0, "bcs", reference="slow_cold_high"),
    Crossing("fast_slow_passives", "fast MOS, slow passives", "ff", 85, 3.6, "wcs", reference="fast_hot_low"),
)


@dataclass(frozen=True)
class Row:
    name: str
    minimum: float = None
    maximum: float = None
    corners: tuple = ()
    stretch: bool = False

    def holds(self, value):
        return not math.isnan(value) and (self.minimum is None or value >= self.minimum) and (
            self.maximum is None or value <= self.maximum)

    def limit(self):
        if self.minimum is not None and self.maximum is not None:
            return f"{self.minimum:g} to {self.maximum:g}"
        return f"at least {self.minimum:g}" if self.minimum is not None else f"at most {self.maximum:g}"


@dataclass
class Result:
    bench: str
    crossing: Crossing
    how: str
    folder: Path
    values: dict
    fault: str = ""
    note: str = ""
    seconds: float = 0.0


class CannotRun(RuntimeError):
    pass


# CONFIGURATION

def configuration(root):
    main = tomllib.loads((root / CONFIG).read_text())
    merged = {"corner": [], "spec": [], "bench": [], "cell": []}
    for table in (tomllib.loads((root / main["include"]).read_text()), main):
        for key in merged:
            merged[key] += table.get(key, [])
    merged["spice"] = main.get("spice", {})
    if set(merged["spice"]) - {"options"}:
        raise CannotRun(f"[spice] of {CONFIG} has keys that the runs outside signoff do not repeat: {sorted(merged['spice'])}")
    return merged


def rows_by_figure(config):
    rows = {}
    for entry in config["spec"]:
        if entry.get("samples"):
            continue
        rows.setdefault(entry["figure"], []).append(
            Row(entry["name"], entry.get("min"), entry.get("max"), tuple(entry.get("corners", ())), entry.get("stretch", False)))
    return rows


def check_crossings(config):
    corners = {entry["name"]: entry for entry in config["corner"]}
    for crossing in CROSSINGS:
        if not crossing.corner:
            continue
        entry = corners.get(crossing.corner)
        if entry is None:
            raise CannotRun(f"no corner {crossing.corner} in the limits")
        found = (entry["process"], float(entry["temp"]), entry.get("res", "typ"), entry.get("cap", "typ"), entry.get("hbt", "typ"))
        if found != (crossing.process, float(crossing.temp), *[crossing.passives] * 3):
            raise CannotRun(f"corner {crossing.corner} is {found}, not the crossing {crossing.describe()}")


def logic_supply(config, process):
    levels = {entry["params"]["vddl"] for entry in config["corner"] if entry["process"] == process}
    if len(levels) != 1:
        raise CannotRun(f"the {process} corners give no single vddl: {sorted(levels)}")
    return levels.pop()


# SNAPSHOT OF THE WORKING TREE
# The circuits and the layout change while the runs go on, so every run takes one copy made at the start.

def git(*words):
    done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        raise CannotRun(f"git {' '.join(words)}: {done.stderr.strip()}")
    return done.stdout


def snapshot(config):
    if TREE.exists():
        shutil.rmtree(TREE)
    names = [name for name in git("ls-files", "--cached", "--others", "--exclude-standard", "-z").split("\0") if name]
    names += [entry["layout"] for entry in config["cell"] if "layout" in entry]
    for name in dict.fromkeys(names):
        source = ROOT / name
        if source.is_file():
            (TREE / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, TREE / name)
        elif name in [entry.get("layout") for entry in config["cell"]]:
            raise CannotRun(f"no {name}: run make layout first")
    (FOLDER / "tree.diff").write_text(git("status", "--short") + "\n" + git("diff", "HEAD"))
    head = git("rev-parse", "--short", "HEAD").strip()
    changed = [line[3:] for line in git("status", "--porcelain").splitlines()]
    return f"working tree over {head}" + (f", changed: {', '.join(changed)}" if changed else "")


# FIGURES

def parse_summary(text, bench, crossing):
    """Figures from the line that signoff sim prints for the run. Anything else on that line is a fault."""
    label = re.compile(rf"{bench} {crossing.corner} vdd=({NUMBER}): (.*)")
    lines = [match[2] for match in map(label.fullmatch, text.splitlines()) if match and float(match[1]) == crossing.vdd]
    if len(lines) != 1:
        raise CannotRun("signoff sim printed no result line for the run")
    values = {}
    for word in lines[0].split(", "):
        match = re.fullmatch(rf"(\w+)=({NUMBER}|none)", word)
        if not match:
            raise CannotRun(lines[0])
        values[match[1]] = float("nan") if match[2] == "none" else float(match[2])
    return values


def parse_values(text):
    return {name.lower(): float(number) for name, number in VALUE.findall(text)}


def log_faults(text, temp=None):
    if found := [line.strip() for line in text.splitlines() if ERROR.search(line)]:
        return found[0]
    if found := WARNING.search(text) or FAILED_MEASURE.search(text):
        return found[0].strip()
    if temp is not None:
        temperatures = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)}
        if not temperatures:
            return "the deck ran no analysis"
        if any(abs(value - temp) > 0.01 for value in temperatures):
            return f"analysis at {sorted(temperatures)} C, not {temp:g} C"
    return ""


def judge(rows, value):
    """Mark for one figure: empty when it holds or has no row."""
    if not rows:
        return ""
    general = [row for row in rows if not row.corners]
    if not general:
        return f"(row at {', '.join(rows[0].corners)} only)"
    missed = [row for row in general if not row.holds(value)]
    if not missed:
        return ""
    kind = "MISS, stretch" if all(row.stretch for row in missed) else "MISS"
    return f"[{kind}: {missed[0].limit()}]"


# RUNS THROUGH SIGNOFF

def run_signoff(bench, crossing, folder):
    command = ["signoff", "sim", CONFIG, bench, "--corner", crossing.corner, "--at", f"vdd={crossing.vdd}",
               "-j", "1", "--out", str(folder / "signoff")]
    with open(folder / "sim.log", "w") as log:
        log.write(f"cd {TREE} && {' '.join(command)}\n")
        log.flush()
        done = subprocess.run(command, cwd=TREE, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                              timeout=MINUTES * 60 + 300)
    text = (folder / "sim.log").read_text(errors="replace")
    values = parse_summary(text, bench, crossing)
    if done.returncode != 0 and not re.search(r"(?m)^row \S+, missed", text):
        raise CannotRun(f"signoff sim exited with {done.returncode} and reported no missed row")
    logs = list((folder / "signoff/spec" / bench).glob("*/run.log"))
    fallback = any("Transient op finished" in log.read_text(errors="replace") for log in logs)
    return values, "operating point by transient fallback" * fallback


# RUNS OUTSIDE SIGNOFF
# No locked corner has these passive corners. Each run takes the cells netlist, the deck and the start-up file
# that signoff wrote for the reference crossing, and only the header lines change.

def header_lines(crossing, vddl, options):
    diode = crossing.process if crossing.process in ("ss", "ff") else "tt"
    sections = {"MOSlv": f"mos_{crossing.process}", "MOShv": f"mos_{crossing.process}", "RES": f"res_{crossing.passives}",
                "CAP": f"cap_{crossing.passives}", "HBT": f"hbt_{crossing.passives}", "DIO": f"dio_{diode}"}
    lines = [f".lib {MODELS}/corner{file}.lib {section}" for file, section in sections.items()]
    lines += [f".include {MODELS}/sg13g2_bondpad.lib", f".option seed=1 {options}", f".temp {crossing.temp:g}",
              f".param vdd={crossing.vdd:g}", f".param vddl={vddl:g}"]
    return lines


def same_header(found, expected):
    """signoff writes 3.0 where this script writes 3, so numbers are compared as numbers."""
    def words(line):
        return [float(word) if re.fullmatch(NUMBER, word) else word for word in re.split(r"[\s=]+", line.strip())]
    return len(found) == len(expected) and all(words(one) == words(other) for one, other in zip(found, expected))


def reference_files(bench, crossing, config):
    reference = next(one for one in CROSSINGS if one.name == crossing.reference)
    if (reference.process, reference.temp) != (crossing.process, crossing.temp):
        raise CannotRun(f"reference {reference.name} has another process or temperature")
    points = list((FOLDER / f"{bench}.{reference.name}/signoff/spec" / bench).glob("*/cells.spice"))
    if len(points) != 1:
        raise CannotRun(f"the signoff run of {bench} at {reference.name} left no single cells netlist")
    vddl = logic_supply(config, reference.process)
    return points[0].parent, header_lines(reference, vddl, config["spice"].get("options", ""))


def start_files(folder, source):
    shutil.copy2(source / "cells.spice", folder / "cells.spice")
    shutil.copy2(source.parents[2] / "spice/.spiceinit", folder / ".spiceinit")


def run_deck_outside(bench, crossing, folder, config):
    source, expected = reference_files(bench, crossing, config)
    header = header_lines(crossing, logic_supply(config, crossing.process), config["spice"].get("options", ""))
    lines = (source / "run.sp").read_text().splitlines()
    if not same_header(lines[1:1 + len(expected)], expected) or lines[1 + len(expected)] != ".include cells.spice":
        raise CannotRun(f"the header of {source / 'run.sp'} is not the one this script repeats")
    tail = [index for index, line in enumerate(lines) if line.lower() == ".endc"][-1] + 1
    if not same_header(lines[tail:tail + 2], expected[-2:]):
        raise CannotRun(f"{source / 'run.sp'} does not end with the corner's vdd and vddl")
    text = [f"* {bench} at {crossing.title}: {crossing.describe()}, outside signoff", *header,
            *lines[1 + len(expected):tail], *header[-2:], *lines[tail + 2:]]
    start_files(folder, source)
    (folder / "run.sp").write_text("\n".join(text) + "\n")
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1"}
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, env=environment, timeout=MINUTES * 60)
    log = (folder / "run.log").read_text(errors="replace")
    if fault := log_faults(log, crossing.temp) or (done.returncode and f"ngspice exit code {done.returncode}"):
        raise CannotRun(fault)
    return parse_values(log), "operating point by transient fallback" * ("Transient op finished" in log)


def run_command_outside(bench, crossing, folder, config, entry):
    source, expected = reference_files(bench, crossing, config)
    if not same_header((source / "header.spice").read_text().splitlines()[1:], expected):
        raise CannotRun(f"{source / 'header.spice'} is not the header this script repeats")
    vddl = logic_supply(config, crossing.process)
    header = header_lines(crossing, vddl, config["spice"].get("options", ""))
    start_files(folder, source)
    (folder / "header.spice").write_text("\n".join([f"* {crossing.name}", *header]) + "\n")
    told = {"corner": crossing.name, "process": crossing.process, "vdd": f"{crossing.vdd:g}", "temp": f"{crossing.temp:g}",
            "res": crossing.passives, "cap": crossing.passives, "hbt": crossing.passives, "seed": "", "vddl": f"{vddl:g}",
            "dir": str(folder), "netlist": str(folder / "cells.spice"), "header": str(folder / "header.spice")}
    environment = os.environ | {f"SIGNOFF_{name.upper()}": value for name, value in told.items()} | {
        "SPICE_USERINIT_DIR": str(folder), "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1"}
    with open(folder / "command.log", "w") as log:
        done = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", entry["command"]], cwd=TREE, stdout=log,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=environment, timeout=MINUTES * 60)
    log = (folder / "command.log").read_text(errors="replace")
    if fault := log_faults(log) or (done.returncode and f"{entry['command']} exited with {done.returncode}"):
        raise CannotRun(fault)
    return parse_values(log), ""


# ONE RUN

def run(bench, crossing, config, reference=None):
    folder = FOLDER / f"{bench}.{crossing.name}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    entry = next(entry for entry in config["bench"] if entry["name"] == bench)
    how = "signoff sim" if crossing.corner else "outside signoff"
    started = time.monotonic()
    try:
        if crossing.corner:
            values, note = run_signoff(bench, crossing, folder)
        else:
            if reference is not None and reference.result().fault:
                raise CannotRun(f"the signoff run at {crossing.reference} failed")
            started = time.monotonic()
            if "deck" in entry:
                values, note = run_deck_outside(bench, crossing, folder, config)
            else:
                values, note = run_command_outside(bench, crossing, folder, config, entry)
        if not values:
            raise CannotRun("the run printed no figure")
        if broken := [name for name, value in values.items() if math.isnan(value)]:
            raise CannotRun(f"no value for {', '.join(broken)}")
        return Result(bench, crossing, how, folder, values, note=note, seconds=time.monotonic() - started)
    except Exception as error:  # a crash is a failed run, and the other runs go on
        return Result(bench, crossing, how, folder, {}, fault=f"{type(error).__name__}: {error}",
                      seconds=time.monotonic() - started)


def line_of(result, rows):
    head = f"{result.bench} at {result.crossing.name} ({result.crossing.describe()}, {result.how})"
    if result.fault:
        return f"{head}: FAILED: {result.fault}; see {os.path.relpath(result.folder, ROOT)}"
    words = []
    for name, value in result.values.items():
        mark = judge(rows.get(f"{result.bench}.{name}", []), value)
        words.append(f"{name}={value:.5g}" + (f" {mark}" if mark else ""))
    note = f"; note: {result.note}" if result.note else ""
    return f"{head}: {', '.join(words)}{note} ({result.seconds:.0f} s)"


def arguments():
    parser = argparse.ArgumentParser(description="Run each block's shortest bench at the crossings of the specification's ranges.")
    parser.add_argument("--bench", action="append", choices=BENCHES, help="only this bench (repeatable)")
    parser.add_argument("--crossing", action="append", choices=[crossing.name for crossing in CROSSINGS],
                        help="only this crossing (repeatable); a crossing outside signoff also runs its reference")
    parser.add_argument("--check", action="store_true",
                        help="also run each reference crossing outside signoff, where the figures must equal signoff's")
    return parser.parse_args()


def main():
    args = arguments()
    started = time.monotonic()
    benches = args.bench or BENCHES
    chosen = set(args.crossing or [crossing.name for crossing in CROSSINGS])
    chosen |= {crossing.reference for crossing in CROSSINGS if crossing.name in chosen and crossing.reference}
    crossings = [crossing for crossing in CROSSINGS if crossing.name in chosen]
    if args.check:
        crossings += [Crossing(f"{one.reference}_outside", f"{one.reference} outside signoff", one.process, one.temp, reference.vdd,
                               reference.passives, reference=one.reference)
                      for one in crossings if one.reference
                      for reference in CROSSINGS if reference.name == one.reference]
    try:
        FOLDER.mkdir(parents=True, exist_ok=True)
        state = snapshot(configuration(ROOT))
        config = configuration(TREE)
        check_crossings(config)
        rows = rows_by_figure(config)
    except (CannotRun, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"crossings: cannot run: {error}")
        return 2
    print(f"crossings of the specification's ranges on the {state}, copied to {os.path.relpath(TREE, ROOT)}, "
          f"{WORKERS} runs at a time", flush=True)

    # RUNS
    # The tuned bench is the longest, so it starts first, and every run outside signoff waits for its reference.
    order = sorted(benches, key=lambda bench: -BENCHES.index(bench))
    futures = {}
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        for bench in order:
            for crossing in crossings:
                if crossing.corner:
                    futures[bench, crossing.name] = pool.submit(run, bench, crossing, config)
        for bench in order:
            for crossing in crossings:
                if not crossing.corner:
                    futures[bench, crossing.name] = pool.submit(run, bench, crossing, config,
                                                                futures[bench, crossing.reference])
        results = []
        for bench in benches:
            for crossing in crossings:
                results.append(futures[bench, crossing.name].result())
                print(line_of(results[-1], rows), flush=True)

    # TABLE FOR THE RECORD
    misses = []
    with open(FOLDER / "results.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["bench", "crossing", "how", "figure", "value", "mark"])
        for result in results:
            if result.fault:
                table.writerow([result.bench, result.crossing.name, result.how, "", "", f"FAILED: {result.fault}"])
            for name, value in result.values.items():
                mark = judge(rows.get(f"{result.bench}.{name}", []), value)
                table.writerow([result.bench, result.crossing.name, result.how, name, f"{value:.5g}", mark])
                if mark.startswith("[MISS") and not result.crossing.name.endswith("_outside"):
                    misses.append(f"{result.bench}.{name} at {result.crossing.name}: {value:.5g} {mark}")

    # SAME FIGURES OUTSIDE SIGNOFF, TO THE DIGITS THAT SIGNOFF PRINTS
    failed = [result for result in results if result.fault]
    for result in results:
        if result.crossing.name.endswith("_outside") and not result.fault:
            reference = futures[result.bench, result.crossing.reference].result()
            differ = [name for name in reference.values | result.values
                      if f"{reference.values.get(name, math.nan):.5g}" != f"{result.values.get(name, math.nan):.5g}"]
            print(f"check: {result.bench} at {result.crossing.reference} outside signoff " +
                  (f"differs in {', '.join(differ)}" if differ else f"gives signoff's {len(reference.values)} figures"))
            if differ:
                failed.append(result)
    for miss in misses:
        print(f"miss: {miss}")
    print(f"{len(results)} runs, {len(failed)} failed to simulate, {len(misses)} figures out of their rows, "
          f"{time.monotonic() - started:.0f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
