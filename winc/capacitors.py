import re
from pathlib import Path

CORE = Path(__file__).resolve().parent.parent / "circuits" / "winc_core.sp"

C1_TOTAL = 2.00e-12  # F, node-1 total capacitance the ladder is designed for
AREA = 1.5e-15       # F/um^2, cap_cmim at typical, scaled by the capacitor corners
PERIMETER = 40e-18   # F/um, not scaled by the capacitor corners
CORNER_SCALE = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}

SIZE = re.compile(r"^x\S*\s+(\S+)\s+(\S+)\s+cap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u", re.I | re.M)


def mim_area_part(node, netlist=CORE):
    """Typical area capacitance of the MIM units from node to VSS in the core netlist."""
    total = 0.0
    for plus, minus, width, length in SIZE.findall(Path(netlist).read_text()):
        if plus.lower() == node and minus.lower() == "vss":
            total += AREA * float(width) * float(length)
    if total == 0.0:
        raise ValueError(f"no cap_cmim from {node} to vss in {netlist}")
    return total


def expected_c1(corner="typ", netlist=CORE):
    """Node-1 capacitance at a capacitor corner: only the MIM area share moves with it."""
    if corner not in CORNER_SCALE:
        raise ValueError(f"unknown capacitor corner {corner!r}")
    return C1_TOTAL + (CORNER_SCALE[corner] - 1.0) * mim_area_part("n1", netlist)
