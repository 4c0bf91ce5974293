import argparse
import sys
import time
import traceback
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from winc import measure, ngspice, tester  # noqa: E402


def arguments():
    parser = argparse.ArgumentParser(description="Tune winc through TGM and VC, then measure the filter.")
    parser.add_argument("--core", help="core netlist (default: $WINC_CORE, else circuits/winc_core.sp)")
    parser.add_argument("--folder", help="run folder outside signoff (default: build/benches/tuned)")
    parser.add_argument("--descending", action="store_true", help="sweep the VC grid from the top")
    return parser.parse_args()


def main():
    args = arguments()
    setup = ngspice.setup(args.core, args.folder or ngspice.ROOT / "build/benches/tuned")
    log = setup.folder / "tuned.log"
    started = time.monotonic()
    try:
        tuning = tester.tune(setup, setup.folder / "tune", descending=args.descending)
        figures = measure.characterise(setup, setup.folder / "measure", tuning.vc, tuning.start)
    except Exception:
        log.write_text(traceback.format_exc())
        sys.stderr.write(traceback.format_exc())
        return 1

    values = {
        "vc_v": tuning.vc,
        "c1_pf": tuning.c1 * 1e12,
        "cpad_pf": tuning.c_reference * 1e12,
        "gm_target_uav": tuning.target * 1e6,
        "gm_points": int(tuning.grid.size),
        # grid points read by the coarse and fine passes of the search
        "gm_readings": int(tuning.points.size),
        # highest Gm of the sweep over the target: the tuning range left at this corner
        "gm_range": float(max(tuning.gm) / tuning.target),
        "edge_mhz": figures.edge / 1e6,
        "edge_min_load_mhz": figures.edge_min_load / 1e6,
        "edge_max_load_mhz": figures.edge_max_load / 1e6,
        "ripple_db": figures.ripple,
        "dc_gain_db": figures.dc_gain,
        "psrr_db": figures.psrr,
        "thd_db": figures.thd,
        # noise_uvrms is an estimate from .noise, integrated from 1 kHz to 1 MHz
        "noise_uvrms": figures.noise * 1e6,
        "settle_us": figures.settle * 1e6,
    }
    text = "\n".join(f"{name} = {value:.6g}" for name, value in values.items())
    log.write_text(f"{tuning.report()}{text}\nseconds {time.monotonic() - started:.1f}\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
