import argparse
import csv
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from winc import records  # noqa: E402

FIGURES = ("vos_mv", "vc_v", "edge_mhz", "ripple_db", "dc_gain_db")
LINE = re.compile(r"^(\w+) = (\S+)$")


def arguments():
    parser = argparse.ArgumentParser(description="Summary of a many-sample run of the offset bench.")
    parser.add_argument("run", help="the --out folder of signoff sim")
    parser.add_argument("--samples", type=int, required=True, help="samples the run was asked for")
    parser.add_argument("--csv", required=True, help="table of every sample, written here")
    return parser.parse_args()


def read_sample(folder):
    """Figures that one sample's command printed. A sample that printed none of them has failed."""
    log = folder / "command.log"
    if not log.exists():
        return None
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = LINE.match(line.strip())
        if match and match[1] in FIGURES:
            found[match[1]] = float(match[2])
    return found if set(found) == set(FIGURES) and all(map(math.isfinite, found.values())) else None


def main():
    args = arguments()
    folders = {int(path.name.rsplit("_", 1)[1]): path
               for path in Path(args.run).glob("spec/offset/tt_sample_*") if path.is_dir()}
    rows, failed = [], []
    for sample in range(1, args.samples + 1):
        found = read_sample(folders[sample]) if sample in folders else None
        if found is None:
            failed.append(sample)
        else:
            rows.append({"sample": sample, **found})

    with open(args.csv, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=["sample", *FIGURES])
        writer.writeheader()
        writer.writerows(rows)

    print(f"samples asked {args.samples}, simulated {len(rows)}, failed {len(failed)}"
          + (f" ({', '.join(map(str, failed))})" if failed else ""))
    if not rows:
        return 1
    limits = records.limits()
    for name in FIGURES:
        text, _ = records.summary(name, [row[name] for row in rows], args.samples, limits.get(name))
        print(text)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
