# ============================================================================
# __init__.py    Bench support for the lucsac read column
# ============================================================================

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "build" / "cal.vvp"
COSIM = ROOT / "spice" / "lucsac_cal_cosim.sp"


def cal_cosim_netlist(folder):
    # ngspice lowers the case of sim_args, so the logic is linked into the
    # run folder under a lower-case name and ngspice must run in that folder.
    if not LOGIC.is_file():
        raise FileNotFoundError(f"{LOGIC} is missing: run make rtl")
    link = Path(folder) / "cal.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(LOGIC)
    text = COSIM.read_text().replace('"$ROOT/build/cal.vvp"', '"./cal.vvp"')
    return text.replace("$ROOT", str(ROOT))


# ngspice goes on with every logic output low when Icarus cannot start
LOGIC_FAULTS = ("Unable to open input file", "mismatched XSPICE/co-simulator")


def logic_failed(log):
    """The first co-simulation fault in an ngspice log, or None."""
    for line in log.splitlines():
        if any(fault in line for fault in LOGIC_FAULTS):
            return line.strip()
    return None
