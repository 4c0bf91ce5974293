import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build/records/mc/samples.csv"
PANELS = (("edge_mhz", "Passband edge (MHz)", (0.95, 1.05)), ("ripple_db", "Ripple (dB)", (None, 1.3)),
          ("dc_gain_db", "DC gain (dB)", (-6.5, -5.5)), ("vos_mv", "Output offset (mV)", (-75, 75)))


def main():
    with open(RUN) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"{RUN} holds no samples")
    figure, axes = plt.subplots(2, 2, figsize=(7.0, 4.8), dpi=100)
    for axis, (name, label, limits) in zip(axes.flat, PANELS):
        values = np.array([float(row[name]) for row in rows])
        axis.hist(values, bins=25, color="tab:blue")
        for limit in limits:
            if limit is not None:
                axis.axvline(limit, color="tab:red", linewidth=0.8)
        axis.set_xlabel(label)
        axis.set_ylabel("Samples")
    figure.suptitle(f"Model, tester procedure over {len(rows)} mismatch samples at tt (make mc)", fontsize=10)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/mc_histograms.png")


if __name__ == "__main__":
    main()
