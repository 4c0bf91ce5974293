import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
IO_SPICE = KIT / "libs.ref/sg13g2_io/spice/sg13g2_io.spi"
LEAF_CELLS = ("winc_ota", "winc_bias", "winc_tgate", "winc_lshift")

# Lines that void a run. A failed operating point is among them because ngspice then falls back
# to a transient one and the level shifters can come up in either state.
ERROR = re.compile(
    r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such command|is not a valid .* line, ignored|^undefined parameter|unable to open input file|"
    r"^too (few|many) parameters for subcircuit|source stepping failed|no such vector|"
    r"could not find a valid (model|subcircuit)|unknown subckt|unable to find definition",
    re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Setup:
    header: Path
    netlist: Path
    core: Path
    folder: Path
    vdd: float
    vddl: float
    corner: str = "tt"
    seed: str = ""


# SETUP

def default_core():
    return Path(os.environ.get("WINC_CORE", ROOT / "circuits/winc_core.sp")).resolve()


def header_parameter(header, name):
    found = re.findall(rf"(?im)^\.param\s+{name}\s*=\s*([-+0-9.eE]+)\s*$", Path(header).read_text())
    return float(found[-1]) if found else None


def _supply(header, name):
    given = os.environ.get(f"SIGNOFF_{name.upper()}", "").strip()
    written = header_parameter(header, name)
    if given and written is not None and abs(float(given) - written) > 1e-9:
        raise SimulationError(f"{name} is {given} V in the environment but {written} V in {header}")
    if written is None and not given:
        raise SimulationError(f"{name} is set neither in {header} nor in SIGNOFF_{name.upper()}")
    return written if written is not None else float(given)


def defines(netlist, name):
    return re.search(rf"(?im)^\.subckt\s+{name}\b", Path(netlist).read_text()) is not None


def signoff_setup(core=None):
    """The corner that signoff hands a command bench through its environment.

    Once winc_core is drawn, signoff's netlist carries its extraction, and the schematic core is left out.
    """
    header = Path(os.environ["SIGNOFF_HEADER"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    if core is None and not os.environ.get("WINC_CORE") and defines(netlist, "winc_core"):
        core_path = None
    else:
        core_path = Path(core or default_core()).resolve()
    return Setup(header, netlist, core_path, folder,
                 _supply(header, "vdd"), _supply(header, "vddl"), os.environ.get("SIGNOFF_CORNER", ""),
                 os.environ.get("SIGNOFF_SEED", ""))


def spice_options(config=ROOT / "signoff/winc.toml"):
    """The simulator options that signoff gives every run of the configuration."""
    return tomllib.loads(Path(config).read_text())["spice"]["options"]


EXTRACTED = ROOT / "build/extracted"


def own_setup(folder, core=None, process="tt", vdd=3.3, vddl=1.2, temp=27, passives="typ", seed=None,
              extracted=False):
    """A header and cell netlist written like signoff's, for runs outside signoff.

    With extracted, the netlist holds Magic's extractions of winc_core and winc_ota_drawn from
    `signoff extract` (build/extracted) beside the schematic leaf cells, as signoff's own does.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    core = Path(core or default_core()).resolve()
    suffix = "_mismatch" if seed else ""
    diode = process if process in ("ss", "ff") else "tt"
    lines = [f".lib {MODELS}/cornerMOSlv.lib mos_{process}{suffix}",
             f".lib {MODELS}/cornerMOShv.lib mos_{process}{suffix}",
             f".lib {MODELS}/cornerRES.lib res_{passives}{suffix}",
             f".lib {MODELS}/cornerCAP.lib cap_{passives}{suffix}",
             f".lib {MODELS}/cornerHBT.lib hbt_{passives}{suffix}",
             f".lib {MODELS}/cornerDIO.lib dio_{diode}",
             f".include {MODELS}/sg13g2_bondpad.lib",
             f".option seed={seed or 1} {spice_options()}",
             f".temp {temp}", f".param vdd={vdd}", f".param vddl={vddl}"]
    header = folder / "header.spice"
    header.write_text("\n".join(lines) + "\n")

    # The real core needs its leaf cells, which signoff would otherwise supply.
    cells = [f'.include "{IO_SPICE}"']
    for cell in LEAF_CELLS:
        path = ROOT / "circuits" / f"{cell}.sp"
        if path.exists() and (extracted or core == (ROOT / "circuits/winc_core.sp").resolve()):
            cells.append(f'.include "{path}"')
    if extracted:
        for cell in ("winc_core", "winc_ota_drawn"):
            path = EXTRACTED / f"{cell}.spice"
            if not path.exists():
                raise SimulationError(f"no extraction {path}: run signoff extract signoff/winc.toml {cell}")
            cells.append(f'.include "{path}"')
        core = None
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(cells) + "\n")
    return Setup(header, netlist, core, folder, vdd, vddl, process, str(seed or ""))


def setup(core=None, folder=None):
    if os.environ.get("SIGNOFF_HEADER"):
        return signoff_setup(core)
    return own_setup(folder or ROOT / "build/benches/own", core)


# DECKS AND RUNS

def deck(setup, title, body, control):
    lines = [f"* {title}",
             f'.include "{setup.header}"',
             f'.include "{setup.netlist}"',
             *([f'.include "{setup.core}"'] if setup.core else []),
             body.rstrip(),
             ".control",
             "set num_threads=1",
             "set filetype=ascii",
             control.rstrip(),
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def _init_folder(folder):
    """ngspice needs the kit's OSDI models. signoff points SPICE_USERINIT_DIR at its own start-up file."""
    if os.environ.get("SPICE_USERINIT_DIR"):
        return {}
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi '{path}'" for path in sorted((KIT / "libs.tech/ngspice/osdi").glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return {"SPICE_USERINIT_DIR": str(folder)}


@dataclass
class Run:
    folder: Path
    log: str

    def table(self, name):
        return read_raw(self.folder / f"{name}.raw")


def run(text, folder, outputs=()):
    """Run one deck in its own folder and check the log and the files it must write."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.raw"):
        stale.unlink()
    path = folder / "deck.sp"
    path.write_text(text)
    environment = os.environ | _init_folder(folder) | {"OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1"}
    with open(folder / "ngspice.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, env=environment)
    log = (folder / "ngspice.log").read_text(errors="replace")
    found = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if done.returncode != 0 or found:
        reason = found[0] if found else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed in {folder}: {reason}")
    missing = [name for name in outputs if not (folder / f"{name}.raw").exists()]
    if missing:
        raise SimulationError(f"ngspice wrote no {', '.join(missing)} in {folder}")
    return Run(folder, log)


# RAW FILES

class Table(dict):
    def __missing__(self, name):
        raise SimulationError(f"no vector {name} in {self.path}")


def read_raw(path):
    """Vectors of an ASCII raw file by name, in lower case. Complex vectors come back complex."""
    text = Path(path).read_text()
    head, marker, body = text.partition("Values:\n")
    if not marker:
        raise SimulationError(f"{path} holds no values")
    variables = int(re.search(r"No\. Variables:\s*(\d+)", head)[1])
    points = int(re.search(r"No\. Points:\s*(\d+)", head)[1])
    complex_values = bool(re.search(r"(?m)^Flags:.*complex", head))
    listing = head.split("Variables:\n", 1)[1].splitlines()
    names = [line.split("\t")[2].strip().lower() for line in listing if line.strip()][:variables]
    tokens = body.split()
    if len(names) != variables or len(tokens) < points * (variables + 1):
        raise SimulationError(f"{path} is cut short: {len(tokens)} numbers for {points} points")
    table = np.empty((points, variables), dtype=complex if complex_values else float)
    for point in range(points):
        row = tokens[point * (variables + 1) + 1:(point + 1) * (variables + 1)]
        if complex_values:
            table[point] = [complex(*map(float, value.split(","))) for value in row]
        else:
            table[point] = [float(value) for value in row]
    vectors = Table({name: table[:, index] for index, name in enumerate(names)})
    vectors.path = Path(path)
    return vectors
