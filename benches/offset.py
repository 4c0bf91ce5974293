import argparse
import sys
import traceback
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from winc import fixture, measure, ngspice, tester  # noqa: E402

# Where the typical part tunes at tt (bench tuned: 1.818 V). A tester tuning parts of one lot starts
# its Gm search from there; a sample that tunes elsewhere costs it one more pass a grid point.
TYPICAL_VC = 1.82


def arguments():
    parser = argparse.ArgumentParser(description="Tune one winc sample by its Gm search, then read its output offset and passband.")
    parser.add_argument("--core", help="core netlist (default: $WINC_CORE, else circuits/winc_core.sp)")
    parser.add_argument("--folder", help="run folder outside signoff (default: build/benches/offset)")
    return parser.parse_args()


def offset_and_passband(setup, folder, vc, start=""):
    """VOUT - VCM in normal mode with VIN at VCM, then edge, ripple and DC gain, from one deck.

    start: the .nodeset lines of the tuning, which help ngspice to the operating point and do not move it.
    """
    body = (fixture.fixture(setup.vdd, setup.vddl, "normal", vc, signal=f"dc {setup.vdd / 2:.9g} ac 1")
            + fixture.KLU + start)
    control = ["save v(vout) v(vcm)", "op", "write op.raw v(vout) v(vcm)",
               f"ac dec {measure.AC_POINTS} {measure.AC_START:g} {measure.AC_STOP:g}", "write ac.raw v(vout)"]
    result = ngspice.run(ngspice.deck(setup, "winc output offset and passband", body, "\n".join(control)), folder,
                         ["op", "ac"])
    point = result.table("op")
    offset = float(point["v(vout)"][0] - point["v(vcm)"][0])
    table = result.table("ac")
    return (offset, *measure.passband_figures(table["frequency"].real, table["v(vout)"]))


def main():
    args = arguments()
    setup = ngspice.setup(args.core, args.folder or ngspice.ROOT / "build/benches/offset")
    log = setup.folder / "offset.log"
    try:
        # Every deck carries the same circuit, so one seed draws the same mismatch in each.
        tuning = tester.tune(setup, setup.folder / "tune", estimate=TYPICAL_VC)
        offset, edge, ripple, gain = offset_and_passband(setup, setup.folder / "normal", tuning.vc, tuning.start)
    except Exception:
        log.write_text(traceback.format_exc())
        sys.stderr.write(traceback.format_exc())
        return 1
    text = (f"vos_mv = {offset * 1e3:.6g}\nvc_v = {tuning.vc:.6g}\nedge_mhz = {edge / 1e6:.6g}\n"
            f"ripple_db = {ripple:.6g}\ndc_gain_db = {gain:.6g}")
    log.write_text(f"seed {setup.seed or 'none'}\n{tuning.report()}{text}\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
