import argparse
import sys
import traceback
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from winc import fixture, measure, ngspice, tester  # noqa: E402


def arguments():
    parser = argparse.ArgumentParser(description="Tune one winc sample by its Gm search, then read its output offset and passband.")
    parser.add_argument("--core", help="core netlist (default: $WINC_CORE, else circuits/winc_core.sp)")
    parser.add_argument("--folder", help="run folder outside signoff (default: build/benches/offset)")
    return parser.parse_args()


def output_offset(setup, folder, vc):
    """VOUT - VCM in normal mode with VIN at VCM."""
    body = fixture.fixture(setup.vdd, setup.vddl, "normal", vc) + fixture.KLU
    control = "\n".join(["op", "write op.raw v(vout) v(vcm)"])
    result = ngspice.run(ngspice.deck(setup, "winc output offset", body, control), folder, ["op"])
    table = result.table("op")
    return float(table["v(vout)"][0] - table["v(vcm)"][0])


def main():
    args = arguments()
    setup = ngspice.setup(args.core, args.folder or ngspice.ROOT / "build/benches/offset")
    log = setup.folder / "offset.log"
    try:
        # Every deck carries the same circuit, so one seed draws the same mismatch in each.
        tuning = tester.tune(setup, setup.folder / "tune")
        offset = output_offset(setup, setup.folder / "offset", tuning.vc)
        edge, ripple, gain = measure.passband(setup, setup.folder / "passband", tuning.vc)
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
