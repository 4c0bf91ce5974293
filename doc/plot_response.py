import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from winc import ngspice  # noqa: E402

RUN = ROOT / "build/signoff/winc.sim.tuned/spec/tuned/{corner}/measure/ac"


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    folder = Path(str(RUN).format(corner=corner))
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for name, label in (("ac_nominal", "VOUT load 0.10 pF"), ("ac_min", "0.05 pF"), ("ac_max", "0.15 pF"),
                        ("ac_supply", "from VDD")):
        table = ngspice.read_raw(folder / f"{name}.raw")
        frequency = table["frequency"].real
        axis.semilogx(frequency, 20 * np.log10(np.abs(table["v(vout)"])), label=label)
    axis.set_xlim(1e4, 1e7)
    axis.set_ylim(-60, 0)
    axis.axvline(1e6, color="grey", linewidth=0.5)
    axis.grid(True, which="both", linewidth=0.3)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Gain (dB)")
    axis.set_title(f"winc after tuning, schematic, {corner} (signoff sim tuned)")
    axis.legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(ROOT / f"doc/response_{corner}.png")


if __name__ == "__main__":
    main()
