import argparse
import csv
import dataclasses
import sys
import tomllib
import traceback
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from winc import blocks, measure, model, ngspice, tester  # noqa: E402

AMPLITUDES = (0.01, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8)  # V peak
CORE_AMPLITUDES = (0.05, 0.2, 0.8)
CORNERS = ("tt", "ss", "ff")
PASSIVES = {None: "typ", "wcs": "wcs", "bcs": "bcs"}


def arguments():
    parser = argparse.ArgumentParser(description="THD at 200 kHz against amplitude, model and extracted core.")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--folder", default=str(ngspice.ROOT / "build/records/thd"))
    return parser.parse_args()


def corner_setup(folder, name):
    limits = tomllib.loads((ngspice.ROOT / "signoff/winc.limits.toml").read_text())
    corner = next(corner for corner in limits["corner"] if corner["name"] == name)
    return ngspice.own_setup(folder, process=corner["process"], vdd=corner["vdd"], vddl=corner["params"]["vddl"],
                             temp=corner["temp"], passives=PASSIVES[corner.get("cap")], extracted=True)


def model_sweep(folder, corner):
    """The model tuned by the tester procedure, its OTA transfer taken again at the tuned VC, then each tone."""
    setup = corner_setup(folder / corner, corner)
    parameters = model.characterise(setup, setup.folder / "blocks")
    vc = model.Ladder(parameters).tune().vc
    at_vc = dataclasses.replace(parameters, ota=blocks.ota_point(setup, setup.folder / "ota_tuned", vc, trans=True))
    ladder = model.Ladder(at_vc)
    rows = []
    for amplitude in AMPLITUDES:
        periods = measure.TONE_SETTLE + measure.TONE_PERIODS
        try:
            time, vout = ladder.tone(vc, amplitude, measure.TONE, periods)
            thd = measure.harmonic_distortion(time, vout, measure.TONE, measure.TONE_SETTLE / measure.TONE,
                                              measure.TONE_PERIODS)
            rows.append((corner, "model", amplitude, vc, thd, ""))
        except (model.ModelError, measure.MeasurementError) as error:
            rows.append((corner, "model", amplitude, vc, float("nan"), str(error)))
    return rows


def core_sweep(folder):
    """The extracted core at tt, tuned by the tester procedure, at three amplitudes."""
    setup = corner_setup(folder / "core_tt", "tt")
    vc = tester.tune(setup, setup.folder / "tune").vc
    start = measure.operating_point(setup, setup.folder / "op", vc)
    rows = []
    for amplitude in CORE_AMPLITUDES:
        try:
            thd = measure.tone_distortion(setup, setup.folder / f"tone_{amplitude:g}", vc, amplitude, start)
            rows.append(("tt", "extracted", amplitude, vc, thd, ""))
        except (ngspice.SimulationError, measure.MeasurementError) as error:
            rows.append(("tt", "extracted", amplitude, vc, float("nan"), str(error)))
    return rows


def main():
    args = arguments()
    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(args.jobs) as pool:
        jobs = [pool.submit(model_sweep, folder, corner) for corner in CORNERS] + [pool.submit(core_sweep, folder)]
        rows = [row for job in jobs for row in job.result()]

    with open(folder / "thd.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "view", "peak_v", "vc_v", "thd_db", "failure"])
        for corner, view, amplitude, vc, thd, failure in rows:
            writer.writerow([corner, view, f"{amplitude:g}", f"{vc:.5f}", f"{thd:.2f}", failure])
    failed = [row for row in rows if row[5]]
    for corner, view, amplitude, vc, thd, failure in rows:
        print(f"{corner:3} {view:9} {amplitude * 1e3:5.0f} mV peak  VC {vc:.4f} V  THD "
              + (f"{thd:7.2f} dB" if not failure else f"failed: {failure}"))
    print(f"points {len(rows)}, failed {len(failed)}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception:
        sys.stderr.write(traceback.format_exc())
        sys.exit(1)
