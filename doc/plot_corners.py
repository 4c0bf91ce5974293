import argparse
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker as ticker  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from winc import ngspice  # noqa: E402

LIMITS = ROOT / "signoff/winc.limits.toml"
SOURCE = "extracted core (signoff run, tuned bench)"
COLOURS = {"tt": "black", "ss": "tab:blue", "ss_hot": "tab:purple", "ff": "tab:red", "ff_cold": "tab:orange"}
LOG_LINE = {
    "c_reference": re.compile(r"^C reference (\S+) pF$"),
    "c_monitor": re.compile(r"^C monitor (\S+) pF$"),
    "c1": re.compile(r"^C1 (\S+) pF$"),
    "target": re.compile(r"^Gm target (\S+) uA/V$"),
    "heading": re.compile(r"^VC \(V\)\s+Gm \(uA/V\)$"),
    "point": re.compile(r"^(\S+)\s+(\S+)$"),
    "vc": re.compile(r"^tuned VC (\S+) V$"),
}


def arguments():
    parser = argparse.ArgumentParser(description="Tuned response, Gm against VC and output noise at every corner.")
    parser.add_argument("run", nargs="?", default=str(ROOT / "build/signoff/winc"),
                        help="out folder of signoff run signoff/winc.toml (default: build/signoff/winc)")
    parser.add_argument("--to", default=str(ROOT / "doc"), help="folder for the PNGs (default: doc)")
    return parser.parse_args()


def corners():
    limits = tomllib.loads(LIMITS.read_text())
    return [(corner["name"], f"{corner['name']} ({corner['temp']} C, {corner['vdd']} V)")
            for corner in limits["corner"]]


def need(path):
    if not path.is_file():
        raise SystemExit(f"missing {path}")
    return path


def read_tuning(path):
    """The tester's readings from a tuning.log. Every line must parse."""
    lines = [line.strip() for line in need(path).read_text().splitlines() if line.strip()]
    found, grid = {}, []
    for line in lines:
        try:
            for key in ("c_reference", "c_monitor", "c1", "target", "heading", "vc"):
                match = LOG_LINE[key].match(line)
                if match:
                    found[key] = float(match[1]) if match.groups() else None
                    break
            else:
                match = LOG_LINE["point"].match(line)
                if not match or "heading" not in found or "vc" in found:
                    raise ValueError
                grid.append((float(match[1]), float(match[2])))
        except ValueError:
            raise SystemExit(f"{path}: cannot read the line '{line}'")
    missing = {"c1", "target", "heading", "vc"} - set(found)
    if missing:
        raise SystemExit(f"{path}: no {', '.join(sorted(missing))}")
    if len(grid) < 2:
        raise SystemExit(f"{path}: fewer than two Gm readings")
    vc, gm = np.array(grid).T
    if not np.all(np.isfinite(gm)) or not np.isfinite(found["vc"]):
        raise SystemExit(f"{path}: a reading or the tuned VC is not finite (the procedure stopped)")
    return vc, gm, found["target"], found["vc"]


def finish(figure, axis, path, title):
    axis.grid(True, which="both", linewidth=0.3)
    axis.set_title(f"{title}\n{SOURCE}", fontsize=10)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}")


# READING THE RUN

def read_run(run, names):
    """Every corner's response, Gm readings and noise, all read before any PNG is written."""
    data = {}
    for name, _ in names:
        folder = run / f"spec/tuned/{name}"
        if not folder.is_dir():
            raise SystemExit(f"{run} has no tuned bench at corner {name}")
        response = ngspice.read_raw(need(folder / "measure/ac/ac_nominal.raw"))
        noise = ngspice.read_raw(need(folder / "measure/ac/noise.raw"))
        for table, vector in ((response, "v(vout)"), (noise, "onoise_spectrum")):
            if vector not in table:
                raise SystemExit(f"{table.path} holds no {vector}")
        data[name] = {
            "response": (response["frequency"].real, 20 * np.log10(np.abs(response["v(vout)"]))),
            "tuning": read_tuning(folder / "tune/tuning.log"),
            "noise": (noise["frequency"].real, noise["onoise_spectrum"].real * 1e9),
        }
    return data


# TUNED RESPONSE

def plot_response(data, names, out):
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    inset = axis.inset_axes([0.08, 0.08, 0.42, 0.42])
    for name, label in names:
        frequency, gain = data[name]["response"]
        for target in (axis, inset):
            target.semilogx(frequency, gain, color=COLOURS.get(name), linewidth=1.0, label=label)
    axis.set_xlim(1e4, 1e7)
    axis.set_ylim(-80, 0)
    axis.axvline(1e6, color="grey", linewidth=0.5)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("|VOUT/VIN| (dB)")
    axis.legend(loc="upper right", fontsize=8)

    # Passband detail, with the edge window of the specification's row
    inset.set_xlim(1e5, 1.3e6)
    inset.set_ylim(-8.5, -6.0)
    inset.axvspan(0.95e6, 1.05e6, color="tab:green", alpha=0.15)
    inset.grid(True, which="both", linewidth=0.3)
    inset.tick_params(labelsize=7)
    inset.set_facecolor("white")
    finish(figure, axis, out / "response_corners.png", "winc after tuning, VOUT load 0.10 pF")


# GM AGAINST VC

def plot_gm(data, names, out):
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for name, label in names:
        vc, gm, target, tuned = data[name]["tuning"]
        colour = COLOURS.get(name)
        axis.plot(vc, gm, marker=".", markersize=4, linewidth=1.0, color=colour, label=label)
        axis.plot([tuned], [target], marker="o", markersize=7, markerfacecolor="none", markeredgewidth=1.2,
                  color=colour)
    axis.plot([], [], linestyle="none", marker="o", markerfacecolor="none", color="grey",
              label="Gm target at the tuned VC")
    axis.set_xlabel("VC (V)")
    axis.set_ylabel("Gm read through TGM (uA/V)")
    axis.set_ylim(bottom=0)
    axis.legend(loc="upper left", fontsize=8)
    finish(figure, axis, out / "gm_vc.png", "Tester's Gm readings against VC")


# OUTPUT NOISE

def plot_noise(data, names, out):
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for name, label in names:
        axis.loglog(*data[name]["noise"], color=COLOURS.get(name), linewidth=1.0, label=label)
    axis.set_xlim(1e3, 1e6)
    axis.yaxis.set_major_locator(ticker.FixedLocator([200, 300, 400, 500, 700, 1000, 1500, 2000, 3000]))
    axis.yaxis.set_major_formatter(ticker.ScalarFormatter())
    axis.yaxis.set_minor_formatter(ticker.NullFormatter())
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Output noise (nV/sqrt(Hz))")
    axis.legend(loc="upper right", fontsize=8)
    finish(figure, axis, out / "noise_density.png", "Output noise density, estimate from .noise")


def main():
    args = arguments()
    run, out = Path(args.run), Path(args.to)
    if not run.is_dir():
        raise SystemExit(f"no signoff run at {run}")
    names = corners()
    try:
        data = read_run(run, names)
    except ngspice.SimulationError as error:
        raise SystemExit(str(error))
    plot_response(data, names, out)
    plot_gm(data, names, out)
    plot_noise(data, names, out)


if __name__ == "__main__":
    main()
