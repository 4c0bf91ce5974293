import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

FIGURES = ("vos_mv", "vc_v", "edge_mhz", "ripple_db", "dc_gain_db")
LINE = re.compile(r"^(\w+) = (\S+)$")
LIMITS = {"vos_mv": (-75.0, 75.0), "edge_mhz": (0.95, 1.05), "ripple_db": (None, 1.3), "dc_gain_db": (-6.5, -5.5)}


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
    for name in FIGURES:
        values = np.array([row[name] for row in rows])
        mean, sigma = values.mean(), values.std(ddof=1) if values.size > 1 else 0.0
        text = f"{name}: mean {mean:.4g}, sigma {sigma:.4g}, least {values.min():.4g}, greatest {values.max():.4g}"
        if name == "vos_mv":
            text += f", mean - 3 sigma {mean - 3 * sigma:.4g}, mean + 3 sigma {mean + 3 * sigma:.4g}"
        if name in LIMITS:
            low, high = LIMITS[name]
            inside = np.ones(values.size, bool)
            if low is not None:
                inside &= values >= low
            if high is not None:
                inside &= values <= high
            text += f", inside the limit {np.count_nonzero(inside)} of {args.samples}"
        print(text)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
