import argparse
import csv
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF = ROOT / "signoff"
PENDING = SIGNOFF / "pending"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

# signoff labels every row of a models configuration "schematic" in values.csv, whatever the bench
# places, so the view of each row comes from this table and never from that column.
VIEWS = {
    "tuned": "extracted core",
    "offset": "extracted core",
    "system": "extracted core",
    "supply": "extracted core",
    "nodes": "extracted core",
    "core": "extracted core",
    "ota": "extracted OTA with schematic bias",
    "ota_headroom": "schematic",
    "lshift": "schematic",
    "model": "model against extracted core",
    "ctrl_bench": "RTL",
    "ctrl_reset": "RTL",
    "ctrl_flow": "routed netlist",
    "rules": "drawn layout, own script",
}

# The make targets of the long records ask for this many samples. A sample that failed is missing
# from its CSV, so it counts as a loss against this number.
RECORD_SAMPLES = 200
MC_COLUMNS = ("sample", "vc_v", "c1_pf", "edge_mhz", "ripple_db", "dc_gain_db", "vos_mv")
MC_ROWS = {"edge_mhz": "passband_edge", "ripple_db": "ripple", "dc_gain_db": "dc_gain", "vos_mv": "output_offset"}
OFFSET_COLUMNS = ("sample", "vos_mv", "vc_v", "edge_mhz", "ripple_db", "dc_gain_db")
THD_COLUMNS = ("corner", "view", "peak_v", "vc_v", "thd_db", "failure")
THD_VIEWS = {"model": "model", "extracted": "extracted core"}
THD_PEAK = 0.2  # V


class Unreadable(SystemExit):
    pass


def arguments():
    parser = argparse.ArgumentParser(description="The electrical table of the datasheet from a signoff run.")
    parser.add_argument("run", nargs="?", default=str(ROOT / "build/signoff/winc"),
                        help="out folder of signoff run signoff/winc.toml (default: build/signoff/winc)")
    parser.add_argument("core_run", nargs="?", default=str(ROOT / "build/signoff/winc_core"),
                        help="out folder of signoff run signoff/winc_core.toml (default: build/signoff/winc_core)")
    parser.add_argument("--records", default=str(ROOT / "build/records"), help="folder of the long records")
    parser.add_argument("--to", default=str(ROOT / "doc/electrical.rst"), help="file written")
    parser.add_argument("--label", required=True, help="the run as the datasheet names it, such as '.ci/run over 6fb4ade'")
    return parser.parse_args()


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise Unreadable(f"{where}: '{text}' is not a number")
    if not math.isfinite(value):
        raise Unreadable(f"{where}: the value {text} is not finite")
    return value


def figure(value, digits=4):
    return "0" if value == 0 else f"{value:#.{digits}g}".rstrip(".")


def escape(text):
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    return re.sub(r"_(?=\s|$|[.,;:)])", r"\\_", text)


# CONFIGURATION

@dataclass
class Row:
    config: str
    name: str
    bench: str
    about: str
    unit: str
    low: float = None
    high: float = None
    stretch: bool = False
    samples: int = 0
    statistic: str = ""
    values: list = field(default_factory=list)  # (where, value)


def read_config(path):
    """Rows and benches of a configuration, with its included limits first, in file order."""
    config = tomllib.loads(path.read_text())
    specs, benches, corners = [], {}, []
    included = config.get("include")
    if included:
        limits = tomllib.loads((ROOT / included).read_text())
        specs += [(spec, True) for spec in limits.get("spec", [])]
        corners = [corner["name"] for corner in limits.get("corner", [])]
    specs += [(spec, False) for spec in config.get("spec", [])]
    for bench in config.get("bench", []):
        benches[bench["name"]] = bench
    return specs, benches, corners


def make_rows(name, specs, benches):
    rows = []
    for spec, _ in specs:
        bench = spec["figure"].split(".", 1)[0]
        if bench not in benches:
            raise Unreadable(f"row {spec['name']} of {name} takes its figure from {bench}, which is no bench")
        if bench not in VIEWS:
            raise Unreadable(f"bench {bench} has no view in doc/electrical.py")
        rows.append(Row(name, spec["name"], bench, spec["about"], spec.get("unit", ""), spec.get("min"),
                        spec.get("max"), spec.get("stretch", False), spec.get("samples", 0),
                        spec.get("statistic", "")))
    return rows


# RUN FOLDER

def read_values(folder, rows):
    path = Path(folder) / "spec/values.csv"
    if not path.is_file():
        raise Unreadable(f"missing {path}")
    by_name = {row.name: row for row in rows}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise Unreadable(f"{path}: the header is {header}, not {VALUES_HEADER}")
        for line, fields in enumerate(reader, start=2):
            if len(fields) != len(VALUES_HEADER):
                raise Unreadable(f"{path}, line {line}: {len(fields)} fields")
            name, where, value, unit, _ = fields
            if name not in by_name:
                raise Unreadable(f"{path}, line {line}: no row {name} in the configuration")
            row = by_name[name]
            if unit != row.unit:
                raise Unreadable(f"{path}, line {line}: unit '{unit}' where the row has '{row.unit}'")
            row.values.append((where, number(value, f"{path}, line {line}")))


def read_verdicts(folder):
    """Pass or fail of each row that signoff judged, from its report.json."""
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise Unreadable(f"missing {path}")
    report = json.loads(path.read_text())
    try:
        items = report["checks"]["spec"]["items"]
    except KeyError:
        raise Unreadable(f"{path} holds no spec check")
    return {item["name"]: item["status"] for item in items}


def read_pending():
    entries = {}
    for line in PENDING.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.strip().partition(" ")
            entries[key] = reason.strip()
    return entries


def first_clause(text):
    depth = 0
    for index, character in enumerate(text):
        depth += {"(": 1, ")": -1}.get(character, 0)
        if character == ";" and depth == 0:
            return text[:index].strip()
    return text.strip()


def pending_reason(row, pending):
    for key, reason in pending.items():
        if key in (f"{row.config}:spec:{row.name}", row.name) or reason.startswith(f"the stretch row {row.name} "):
            return first_clause(reason)
    return None


# ONE LINE OF THE TABLE

SAMPLE = re.compile(r"^(\w+) sample (\d+)$")
STATISTIC = re.compile(r"^(\w+), (\S+) of (\d+) samples$")
COUNTS = {1: "one", 2: "two", 3: "three", 4: "four", 5: "five"}


def where_text(where):
    corner, *settings = where.split()
    for setting in settings:
        name, _, value = setting.partition("=")
        corner += f" at {name.upper()} {value} V" if name in ("vdd", "vddl") else f" at {name} {value}"
    return corner


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.low is not None and row.high is not None:
        text = f"{row.low:g} to {row.high:g}{unit}"
    elif row.high is not None:
        text = f"at most {row.high:g}{unit}"
    else:
        text = f"at least {row.low:g}{unit}"
    return text + (", mean ± 3 sigma" if row.statistic == "3sigma" else "")


def inside(row, value):
    return (row.low is None or value >= row.low) and (row.high is None or value <= row.high)


def summarise(row, corners, no_corners):
    """Least, typical, greatest, what they are taken over, and whether every value holds."""
    values = [value for _, value in row.values]
    wheres = [where for where, _ in row.values]
    held = all(inside(row, value) for value in values)

    if row.statistic:
        matches = [STATISTIC.match(where) for where in wheres]
        if not all(matches):
            raise Unreadable(f"row {row.name}: cannot read the places {wheres}")
        over = f"{matches[0][3]} samples at {matches[0][1]}"
        if row.statistic == "3sigma":
            if len(values) != 2:
                raise Unreadable(f"row {row.name}: {len(values)} values of mean ± 3 sigma, not two")
            low, high = sorted(values)
            return figure(low), figure((low + high) / 2), figure(high), f"{over}, mean ± 3 sigma", held
        if len(values) != 1:
            raise Unreadable(f"row {row.name}: {len(values)} values of its {row.statistic}, not one")
        return "", figure(values[0]), "", f"{over}, {row.statistic}", held

    if row.samples:
        matches = [SAMPLE.match(where) for where in wheres]
        if not all(matches):
            raise Unreadable(f"row {row.name}: cannot read the places {wheres}")
        numbers = sorted(int(found[2]) for found in matches)
        if len(set(numbers)) != len(numbers):
            raise Unreadable(f"row {row.name}: a sample appears twice")
        over = f"{len(numbers)} of {row.samples} samples at {matches[0][1]}"
        held = held and len(numbers) == row.samples
        return figure(min(values)), figure(float(np.mean(values))), figure(max(values)), over, held

    if len(set(wheres)) != len(wheres):
        raise Unreadable(f"row {row.name}: a corner appears twice")
    typical = dict(row.values).get("tt")
    if row.bench in no_corners:
        over = "one run, no corner"
    elif set(wheres) == set(corners):
        over = f"{COUNTS.get(len(corners), len(corners))} corners"
    else:
        over = ", ".join(where_text(where) for where in wheres)
    if len(values) == 1 and typical is not None:
        return "", figure(typical), "", over, held
    return (figure(min(values)), "" if typical is None else figure(typical), figure(max(values)), over, held)


def table_line(row, corners, no_corners, verdicts, pending):
    view = VIEWS[row.bench]
    about = f"{escape(row.about)} (``{row.name}``)"
    if not row.values:
        return [about, limit_text(row), "", "", "", "", view, "not in this run"]
    least, typical, greatest, over, held = summarise(row, corners, no_corners)

    # Rows that signoff judges take its verdict. Stretch rows, which it prints without judging, are shown
    # against their limit.
    judged = verdicts.get(row.name)
    if judged in ("pass", "fail"):
        held = judged == "pass"

    if held:
        status = "met, stretch" if row.stretch else "met"
    else:
        reason = pending_reason(row, pending)
        if reason is None and not row.stretch:
            sys.stderr.write(f"row {row.name} is unmet and not in signoff/pending\n")
        status = "stretch, unmet" if row.stretch else "unmet"
        if reason:
            status += f": {escape(reason)}"
    return [about, limit_text(row), least, typical, greatest, over, view, status]


# LONG RECORDS

def read_record(path, columns):
    """Rows of a record CSV, or None when the record has not been made."""
    if not path.is_file():
        sys.stderr.write(f"{shown(path)}: not recorded yet\n")
        return None
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or list(reader.fieldnames) != list(columns):
            raise Unreadable(f"{path}: the columns are {reader.fieldnames}, not {list(columns)}")
        rows = list(reader)
    if not rows:
        raise Unreadable(f"{path} holds no row")
    return rows


def sample_columns(path, rows, names):
    samples = [int(number(row["sample"], path)) for row in rows]
    if len(set(samples)) != len(samples) or min(samples) < 1 or max(samples) > RECORD_SAMPLES:
        raise Unreadable(f"{path}: sample numbers must be distinct and within 1 to {RECORD_SAMPLES}")
    return {name: np.array([number(row[name], path) for row in rows]) for name in names}


def spread(values):
    mean, sigma = float(values.mean()), float(values.std(ddof=1)) if values.size > 1 else 0.0
    return mean, 3 * sigma


def mc_lines(path, by_name):
    rows = read_record(path, MC_COLUMNS)
    if rows is None:
        return [["make mc", "", "not recorded yet", "", "model"]]
    columns = sample_columns(path, rows, MC_ROWS)
    passing = np.ones(len(rows), bool)
    for name, row in MC_ROWS.items():
        spec = by_name[row]
        passing &= np.array([inside(spec, value) for value in columns[name]])
    edge_mean, edge_spread = spread(columns["edge_mhz"])
    offset_mean, offset_spread = spread(columns["vos_mv"])
    record = f"make mc, {RECORD_SAMPLES} samples at tt"
    return [
        [record, "Tuned and inside every limit below", f"{np.count_nonzero(passing)} of {RECORD_SAMPLES}", "", "model"],
        ["", "Passband edge, mean ± 3 sigma",
         f"{figure(edge_mean)} ± {figure(edge_spread, 3)} MHz", limit_text(by_name["passband_edge"]), "model"],
        ["", "Passband edge, least and greatest",
         f"{figure(columns['edge_mhz'].min())} and {figure(columns['edge_mhz'].max())} MHz",
         limit_text(by_name["passband_edge"]), "model"],
        ["", "Ripple, greatest", f"{figure(columns['ripple_db'].max())} dB", limit_text(by_name["ripple"]), "model"],
        ["", "DC gain, least and greatest",
         f"{figure(columns['dc_gain_db'].min())} and {figure(columns['dc_gain_db'].max())} dB",
         limit_text(by_name["dc_gain"]), "model"],
        ["", "Output offset, mean ± 3 sigma",
         f"{figure(offset_mean - offset_spread)} to {figure(offset_mean + offset_spread)} mV",
         limit_text(by_name["output_offset"]), "model"],
    ]


def offset_lines(path, by_name):
    rows = read_record(path, OFFSET_COLUMNS)
    if rows is None:
        return [["make offset-200", "", "not recorded yet", "", "extracted core"]]
    columns = sample_columns(path, rows, ["vos_mv"])
    mean, three_sigma = spread(columns["vos_mv"])
    record = f"make offset-200, {RECORD_SAMPLES} samples at tt"
    return [
        [record, "Samples tuned and simulated", f"{len(rows)} of {RECORD_SAMPLES}", "", "extracted core"],
        ["", "Output offset, mean and 3 sigma", f"{figure(mean)} mV and {figure(three_sigma, 3)} mV", "", "extracted core"],
        ["", "Output offset, mean ± 3 sigma", f"{figure(mean - three_sigma)} to {figure(mean + three_sigma)} mV",
         limit_text(by_name["output_offset"]), "extracted core"],
    ]


def thd_lines(path, by_name):
    rows = read_record(path, THD_COLUMNS)
    if rows is None:
        return [["make thd", "", "not recorded yet", "", "model and extracted core"]]
    lines = []
    for view, label in THD_VIEWS.items():
        found = [row for row in rows if row["corner"] == "tt" and row["view"] == view
                 and abs(number(row["peak_v"], path) - THD_PEAK) < 1e-9]
        if len(found) != 1:
            raise Unreadable(f"{path}: {len(found)} points of {view} at tt and {THD_PEAK} V peak, not one")
        point = found[0]
        if point["failure"]:
            result = f"failed: {escape(point['failure'])}"
        else:
            result = f"{figure(number(point['thd_db'], path))} dB at VC {figure(number(point['vc_v'], path))} V"
        lines.append(["make thd" if not lines else "", f"THD at {THD_PEAK * 1e3:g} mV peak, 200 kHz, tt", result,
                      limit_text(by_name["thd"]), label])
    return lines


# WRITING

def list_table(title, header, lines, widths):
    text = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for line in [header, *lines]:
        for index, cell in enumerate(line):
            text.append(f"   {'*' if index == 0 else ' '} - {cell}".rstrip())
    return "\n".join(text) + "\n"


def main():
    args = arguments()
    run, core_run, records = Path(args.run), Path(args.core_run), Path(args.records)
    pending = read_pending()
    header = ["Figure (row)", "Limit", "Least", "Typical (tt)", "Greatest", "Taken over", "View", "Status"]
    widths = [26, 12, 7, 7, 7, 12, 11, 18]

    tables, by_name = [], {}
    for config, folder, groups in (
            ("winc", run, (("The specification's rows", True), ("The project's own rows", False))),
            ("winc_core", core_run, (("The drawn core alone", None),))):
        specs, benches, corners = read_config(SIGNOFF / f"{config}.toml")
        no_corners = {name for name, bench in benches.items() if "no_corners" in bench}
        rows = make_rows(config, specs, benches)
        read_values(folder, rows)
        verdicts = read_verdicts(folder)
        by_name.update({row.name: row for row in rows})
        for title, locked in groups:
            chosen = [row for row, (_, from_limits) in zip(rows, specs) if locked is None or from_limits == locked]
            lines = [table_line(row, corners, no_corners, verdicts, pending) for row in chosen]
            tables.append(list_table(title, header, lines, widths))

    record_lines = (mc_lines(records / "mc/samples.csv", by_name)
                    + offset_lines(records / "offset200.csv", by_name)
                    + thd_lines(records / "thd/thd.csv", by_name))
    tables.append(list_table("Long records", ["Record", "Figure", "Result", "Limit", "View"], record_lines,
                             [20, 26, 22, 16, 16]))

    text = (f".. Generated by doc/electrical.py from the sign-off runs of {args.label} and the long records "
            f"in {shown(records)}. "
            "Do not edit by hand, run the script again.\n\n"
            f"Sign-off runs: {args.label}. Long records: as recorded with their runs in our notes on the long "
            "records (doc/records.rst).\n\n" + "\n".join(tables))
    Path(args.to).write_text(text)
    print(f"wrote {args.to}")


if __name__ == "__main__":
    main()
