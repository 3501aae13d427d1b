# ============================================================================
# test_draw.py    Tests of the mismatch draw check
# ============================================================================

import pytest

from lucsac.draw import core_devices, parse_draws, probe_commands, same_draw
from lucsac.measure import MeasureError

NETLIST = """** sch_path: lucsac_ctrl.sch
.subckt lucsac_ctrl A Y VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends
.subckt lucsac_core BLT0 SO_T VVDD VSS
XMRT0 BLT0 RSEL_N0 SL_T VDDP sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XCSLT SL_T VSS cparasitic C=3f
XMS1A SO_T SO_C TAIL VSS sg13_lv_nmos w=1.5u l=0.26u ng=1 m=1
XMCLAMP DOUT PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XCDOUT DOUT VSS cparasitic C=1f
.ends
"""

DRAWS = """ngspice 5 -> echo @@draw xmrt0 -0.000839923
@@draw xmrt0 -0.000839923
@@draw xmclamp 0.00573692
"""


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    return path


# ----------------------------------------------------------------------------
# Devices and probes
# ----------------------------------------------------------------------------

def test_first_and_last_transistor_of_the_core(netlist):
    assert core_devices(netlist) == [("xmrt0", "sg13_lv_pmos"), ("xmclamp", "sg13_lv_nmos")]


def test_no_core_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST.replace("lucsac_core", "lucsac_other"))
    with pytest.raises(MeasureError, match="no sg13_lv transistor"):
        core_devices(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError, match="no netlist"):
        core_devices(tmp_path / "cells.spice")


def test_probe_names_the_device_in_the_column():
    commands = probe_commands("xcol.xcore", [("xmrt0", "sg13_lv_pmos")])
    assert commands == ["let draw_0 = @n.xcol.xcore.xmrt0.nsg13_lv_pmos[delvto]",
                        "echo @@draw xmrt0 $&draw_0"]


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

def test_parse_known_values():
    assert parse_draws(DRAWS) == {"xmrt0": pytest.approx(-0.839923e-3),
                                  "xmclamp": pytest.approx(5.73692e-3)}


@pytest.mark.parametrize("text", ["", "@@draw xmrt0\n", "@@draw xmrt0 abc\n",
                                  "@@draw xmrt0 nan\n", "@@draw xmrt0 1e-3 2e-3\n"])
def test_missing_or_garbled_draw_fails(text):
    with pytest.raises(MeasureError):
        parse_draws(text)


DEVICES = [("xmrt0", "sg13_lv_pmos"), ("xmclamp", "sg13_lv_nmos")]


def test_same_draw_passes():
    draws = parse_draws(DRAWS)
    same_draw(draws, dict(draws), DEVICES)


@pytest.mark.parametrize("device", ["xmrt0", "xmclamp"])
def test_a_different_draw_fails_either_way(device):
    first = parse_draws(DRAWS)
    second = dict(first)
    second[device] += 0.05e-3
    with pytest.raises(MeasureError, match="another core"):
        same_draw(first, second, DEVICES)
    with pytest.raises(MeasureError, match="another core"):
        same_draw(second, first, DEVICES)


def test_a_device_missing_from_one_deck_fails():
    first = parse_draws(DRAWS)
    second = {"xmrt0": first["xmrt0"]}
    with pytest.raises(MeasureError, match="xmclamp"):
        same_draw(first, second, DEVICES)
