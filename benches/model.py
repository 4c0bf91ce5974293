import argparse
import os
import sys
import time
import traceback
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from winc import measure, model, ngspice, tester  # noqa: E402

TUNING_TEMP = 27.0
DRIFT_TEMPS = (-20.0, 85.0)
EDGE = tester.EDGE


def arguments():
    parser = argparse.ArgumentParser(description="Tune the state-space model and the extracted core, and compare.")
    parser.add_argument("--folder", help="run folder outside signoff (default: build/benches/model)")
    return parser.parse_args()


def corner_temperature(setup):
    value = ngspice.header_parameter(setup.header, "temp")
    if value is not None:
        return value
    for line in Path(setup.header).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".temp":
            return float(words[1])
    raise ngspice.SimulationError(f"no .temp in {setup.header}")


def main():
    args = arguments()
    if os.environ.get("SIGNOFF_HEADER"):
        setup = ngspice.signoff_setup()
    else:
        setup = ngspice.own_setup(args.folder or ngspice.ROOT / "build/benches/model", extracted=True)
    if setup.core is not None:
        sys.stderr.write("the model bench needs the extracted core in the cell netlist\n")
        return 1
    folder = setup.folder
    log = folder / "model.log"
    started = time.monotonic()
    try:
        temp = corner_temperature(setup)

        # MODEL AT THE CORNER, TUNED BY THE TESTER PROCEDURE
        parameters = model.characterise(setup, folder / "blocks", temp)
        ladder = model.Ladder(parameters)
        tuning = ladder.tune()
        edge, ripple, gain = ladder.passband(tuning.vc)

        # THE EXTRACTED CORE, TUNED AND MEASURED ON ITS OWN
        # The tester starts its Gm search from the model's VC, as a tester with the model would.
        core_tuning = tester.tune(setup, folder / "core_tune", estimate=tuning.vc)
        core_edge, core_ripple, core_gain = measure.passband(setup, folder / "core_passband", core_tuning.vc,
                                                             core_tuning.start)

        # MODEL TUNED AT 27 C, THEN HELD AT THAT VC OVER TEMPERATURE
        edges = {}
        if abs(temp - TUNING_TEMP) < 1e-6:
            warm = ladder
        else:
            warm = model.Ladder(model.characterise(setup, folder / "blocks_27", TUNING_TEMP))
        warm_vc = warm.tune().vc
        edges[TUNING_TEMP] = warm.passband(warm_vc)[0]
        for drift_temp in DRIFT_TEMPS:
            if abs(drift_temp - temp) < 1e-6:
                at_temp = ladder
            else:
                at_temp = model.Ladder(model.characterise(setup, folder / f"blocks_{drift_temp:g}", drift_temp))
            edges[drift_temp] = at_temp.passband(warm_vc)[0]
    except Exception:
        log.write_text(traceback.format_exc())
        sys.stderr.write(traceback.format_exc())
        return 1

    values = {
        "edge_model_mhz": edge / 1e6,
        "ripple_model_db": ripple,
        "dc_gain_model_db": gain,
        "vc_model_v": tuning.vc,
        "c1_model_pf": tuning.c1 * 1e12,
        "edge_core_mhz": core_edge / 1e6,
        "ripple_core_db": core_ripple,
        "dc_gain_core_db": core_gain,
        "vc_core_v": core_tuning.vc,
        "c1_core_pf": core_tuning.c1 * 1e12,
        "edge_error_pct": abs(edge / core_edge - 1) * 100,
        "vc_27c_v": warm_vc,
        **{f"edge_{'m' if t < 0 else ''}{abs(t):g}c_mhz": value / 1e6 for t, value in sorted(edges.items())},
        # worst distance of the model's edge from 1.0 MHz over temperature, tuned at 27 C
        "temp_drift_pct": max(abs(value / EDGE - 1) for value in edges.values()) * 100,
    }
    text = "\n".join(f"{name} = {value:.6g}" for name, value in values.items())
    log.write_text(f"model\n{tuning.report()}core\n{core_tuning.report()}{text}\n"
                   f"seconds {time.monotonic() - started:.1f}\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
