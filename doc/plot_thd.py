import csv
import math
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build/records/thd/thd.csv"


def main():
    with open(RUN) as handle:
        rows = [row for row in csv.DictReader(handle) if not row["failure"] and math.isfinite(float(row["thd_db"]))]
    if not rows:
        raise SystemExit(f"{RUN} holds no THD point")
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner in ("tt", "ss", "ff"):
        points = [(float(row["peak_v"]), float(row["thd_db"])) for row in rows
                  if row["corner"] == corner and row["view"] == "model"]
        if points:
            axis.semilogx(*zip(*points), marker="o", markersize=3, label=f"model, {corner}")
    core = [(float(row["peak_v"]), float(row["thd_db"])) for row in rows if row["view"] == "extracted"]
    if core:
        axis.semilogx(*zip(*core), linestyle="none", marker="s", color="black", label="extracted core, tt")
    axis.axhline(-40, color="tab:red", linewidth=0.8)
    axis.axvline(0.2, color="grey", linewidth=0.5)
    axis.grid(True, which="both", linewidth=0.3)
    axis.set_xlabel("Input amplitude (V peak about VCM)")
    axis.set_ylabel("THD at 200 kHz (dB)")
    axis.set_title("winc THD against amplitude (make thd)")
    axis.legend(loc="upper left")
    figure.tight_layout()
    figure.savefig(ROOT / "doc/thd.png")


if __name__ == "__main__":
    main()
