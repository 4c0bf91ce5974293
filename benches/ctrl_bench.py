import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SEED = 7919


def folder(top):
    path = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / top)
    path.mkdir(parents=True, exist_ok=True)
    return path


def count(text, name):
    """The one value printed as 'name = N', or None if it is missing or repeated."""
    values = re.findall(rf"^{name} = (\d+)\s*$", text, re.MULTILINE)
    return int(values[0]) if len(values) == 1 else None


def simulate(top, figure, plusargs=()):
    work = folder(top)
    binary = work / f"{top}.vvp"
    log = work / f"{top}.log"
    sources = [ROOT / "benches" / f"{top}.sv", ROOT / "rtl" / "winc_ctrl.sv"]

    # COMPILE
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(binary)]
    try:
        built = subprocess.run(command + [str(path) for path in sources], capture_output=True, text=True)
    except OSError as error:
        sys.stderr.write(f"{top}: iverilog did not start: {error}\n")
        return 1
    if built.stdout or built.stderr:
        sys.stderr.write(built.stdout + built.stderr)
    if built.returncode != 0:
        sys.stderr.write(f"{top}: iverilog exit status {built.returncode}\n")
        return 1

    # SIMULATE
    try:
        run = subprocess.run(["vvp", "-n", str(binary), *plusargs], capture_output=True, text=True, cwd=work)
    except OSError as error:
        sys.stderr.write(f"{top}: vvp did not start: {error}\n")
        return 1
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        sys.stderr.write(run.stdout + run.stderr + f"{top}: vvp exit status {run.returncode}\n")
        return 1

    # RESULT
    # Nothing is printed on stdout unless both counts were read, so a broken run never
    # passes on for a figure.
    checks = count(run.stdout, "checks")
    result = count(run.stdout, figure)
    if checks is None or result is None or checks == 0:
        sys.stderr.write(run.stdout + f"{top}: no single 'checks = N' above zero and '{figure} = N' in the output\n")
        return 1
    sys.stdout.write(run.stdout)
    return 0


if __name__ == "__main__":
    sys.exit(simulate("ctrl_bench", "errors", [f"+seed={SEED}"]))
