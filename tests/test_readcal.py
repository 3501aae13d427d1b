# ============================================================================
# test_readcal.py    Tests of the calibrated read bench
# ============================================================================

import pytest

from lucsac.measure import MeasureError
from lucsac.offset import BenchError
from lucsac.readcal import column_deck, from_set_states, parse, pin_lines, wrong_side

TEMPLATE = """* title
.include $ROOT/spice/lucsac_column.sp
.param tclk=3n
.param pin_t0=0 pin_t1=0 pin_t2=0 pin_t3=0
.param pin_c0=0 pin_c1=0 pin_c2=0 pin_c3=0
.param wrong_t=0 wrong_c=1
.control
tran 2p 10n
echo "readcal result: errors 0 split_mv 30 wrong_side_errors 2 wrong_split_mv 10"
.endc
.end
"""


# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

def test_pins_of_a_true_side_code():
    pins, wrong = pin_lines(5)
    assert pins == (".param pin_t0=1 pin_t1=0 pin_t2=1 pin_t3=0\n"
                    ".param pin_c0=0 pin_c1=0 pin_c2=0 pin_c3=0\n")
    assert wrong == ".param wrong_t=0 wrong_c=1\n"


def test_pins_of_a_complement_side_code():
    pins, wrong = pin_lines(-12)
    assert pins == (".param pin_t0=0 pin_t1=0 pin_t2=0 pin_t3=0\n"
                    ".param pin_c0=0 pin_c1=0 pin_c2=1 pin_c3=1\n")
    assert wrong == ".param wrong_t=1 wrong_c=0\n"


def test_wrong_side_in_both_orders():
    assert wrong_side(3) == (0, 1)
    assert wrong_side(-3) == (1, 0)
    assert wrong_side(0) == (0, 1)


def test_deck_gets_the_code(monkeypatch):
    monkeypatch.setattr("lucsac.readcal.sibling_includes", lambda: [".include cells.spice"])
    deck = column_deck(TEMPLATE, -7, "header.spice", "core.spice")
    lines = deck.splitlines()
    assert lines[:4] == ["* title", ".include header.spice", ".include core.spice",
                         ".include cells.spice"]
    assert ".param pin_c0=1 pin_c1=1 pin_c2=1 pin_c3=0" in lines
    assert ".param wrong_t=1 wrong_c=0" in lines
    assert "$ROOT" not in deck


def test_deck_gets_the_draw_probes_after_its_last_run(monkeypatch):
    monkeypatch.setattr("lucsac.readcal.sibling_includes", lambda: [])
    deck = column_deck(TEMPLATE, 3, "h", "n", ["let draw_0 = 1", "echo @@draw x 1"])
    lines = deck.splitlines()
    assert lines[lines.index(".endc") - 2:lines.index(".endc")] == ["let draw_0 = 1",
                                                                   "echo @@draw x 1"]
    assert lines.index("let draw_0 = 1") > lines.index("tran 2p 10n")


def test_deck_without_control_block_fails(monkeypatch):
    monkeypatch.setattr("lucsac.readcal.sibling_includes", lambda: [])
    with pytest.raises(BenchError, match="control block"):
        column_deck(TEMPLATE.replace(".endc\n", ""), 3, "h", "n", ["echo x"])


def test_deck_without_pin_lines_fails(monkeypatch):
    monkeypatch.setattr("lucsac.readcal.sibling_includes", lambda: [])
    with pytest.raises(BenchError):
        column_deck(TEMPLATE.replace(".param pin_t0=0", ".param pin_x0=0"), 1, "h", "n")
    with pytest.raises(BenchError):
        column_deck(TEMPLATE.replace(".param wrong_t=0 wrong_c=1\n", ""), 1, "h", "n")


def test_set_states_start_every_transient_from_cycle_0(tmp_path):
    deck = (".param skip=1\n.param shift={skip*tclk}\n"
            "tran 2p $stop 0 20p\nrepeat 3\n  tran 2p $stop 0 20p\nend\nmeas tran x find v(a) at=1n\n")
    assert from_set_states(deck, tmp_path) == (".param skip=0\n.param shift={skip*tclk}\n"
                                               "tran 2p $stop 0 20p uic\nrepeat 3\n"
                                               "  tran 2p $stop 0 20p uic\nend\n"
                                               "meas tran x find v(a) at=1n\n")


def test_set_states_reach_a_sourced_script(tmp_path):
    script = tmp_path / "passes.ngs"
    script.write_text("*ng_script\n.control\nrepeat 3\n  tran 2p $stop 0 20p\nend\n.endc\n")
    run = tmp_path / "run"
    run.mkdir()
    deck = f".param skip=1\nsource {script}\nmeas tran x find v(a) at=1n\n"
    copy = run / "passes_uic.ngs"
    assert from_set_states(deck, run) == (f".param skip=0\nsource {copy}\n"
                                          "meas tran x find v(a) at=1n\n")
    assert copy.read_text() == "*ng_script\n.control\nrepeat 3\n  tran 2p $stop 0 20p uic\nend\n.endc\n"
    assert "uic" not in script.read_text()


def test_set_states_need_a_transient_in_a_sourced_script(tmp_path):
    script = tmp_path / "passes.ngs"
    script.write_text("*ng_script\n.control\nop\n.endc\n")
    with pytest.raises(BenchError, match="passes.ngs has no transient"):
        from_set_states(f".param skip=1\nsource {script}\ntran 2p $stop 0 20p\n", tmp_path)


def test_set_states_need_a_transient(tmp_path):
    with pytest.raises(BenchError, match="transient"):
        from_set_states(".param skip=1\nop\nmeas tran x find v(a) at=1n\n", tmp_path)


def test_set_states_need_the_skip_parameter(tmp_path):
    with pytest.raises(BenchError, match="skip"):
        from_set_states("tran 2p $stop 0 20p\n", tmp_path)


# ----------------------------------------------------------------------------
# Result line
# ----------------------------------------------------------------------------

def test_parse_known_answer():
    log = "tran done\nreadcal result: errors 0 split_mv 30.12 wrong_side_errors 1 wrong_split_mv 10.4\n"
    assert parse(log) == (0, 30.12, 1, 10.4)
    log = "readcal result: errors 2 split_mv 29.5 wrong_side_errors 0 wrong_split_mv 9.8\n"
    assert parse(log) == (2, 29.5, 0, 9.8)


@pytest.mark.parametrize("log", [
    "",
    "readcal result: errors 0 split_mv 30.1\n",
    "readcal result: errors 0 split_mv 30.1 wrong_side_errors 1\n",
    "readcal result: errors x split_mv 30.1 wrong_side_errors 1 wrong_split_mv 10\n",
    "readcal result: errors 3 split_mv 30.1 wrong_side_errors 1 wrong_split_mv 10\n",
    "readcal result: errors 0.5 split_mv 30.1 wrong_side_errors 1 wrong_split_mv 10\n",
    "readcal result: errors 0 split_mv 30.1 wrong_side_errors 1 wrong_split_mv x\n",
    "readcal result: errors 0 split_mv 30.1 wrong_side_errors 1 wrong_split_mv 10\n" * 2,
])
def test_parse_rejects(log):
    with pytest.raises(MeasureError):
        parse(log)
