# ============================================================================
# __init__.py    Bench support for the lucsac read column
# ============================================================================

import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "build" / "cal_vl" / "lucsac_cal_vl.so"
COSIM = ROOT / "spice" / "lucsac_cal_cosim.sp"
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OPTIONS = ".option method=gear reltol=1e-4"

# leaf cells above and beside the core; signoff's netlist holds the core
SIBLINGS = ["lucsac_bitcell", "lucsac_colpre", "lucsac_header", "lucsac_ctrl"]


def sibling_includes():
    """Include lines for the standard cells and the leaf cells but the core."""
    lines = [f".include {os.path.expandvars(STDCELLS)}", OPTIONS]
    for cell in SIBLINGS:
        path = ROOT / "build" / "xschem" / f"{cell}.spice"
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing: run make netlists")
        lines.append(f".include {path}")
    return lines


def cal_cosim_netlist(folder):
    """The d_cosim wrapper of the logic, with its path written out."""
    if not LOGIC.is_file():
        raise FileNotFoundError(f"{LOGIC} is missing: run make rtl")
    return COSIM.read_text().replace("$ROOT", str(ROOT))


# ngspice goes on with every logic output low when the logic cannot start
LOGIC_FAULTS = ("Cannot open shared library", "failed to load simulation binary",
                "Unable to open input file", "mismatched XSPICE/co-simulator",
                "can not be reused")


def logic_failed(log):
    """The first co-simulation fault in an ngspice log, or None."""
    for line in log.splitlines():
        if any(fault in line for fault in LOGIC_FAULTS):
            return line.strip()
    return None
