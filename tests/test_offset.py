# ============================================================================
# test_offset.py    Tests of the offset bench measurements
# ============================================================================

import math

import numpy as np
import pytest

from lucsac import offset
from lucsac.measure import MeasureError
from lucsac.offset import (BenchError, Firing, calibrated_code, code_bits, decision,
                           figures_text, find_flip, flip, parse_firing, residual, trim_step)

VDD = 1.2


# ----------------------------------------------------------------------------
# Bisection
# ----------------------------------------------------------------------------

def threshold(flip_at):
    calls = []

    def decide(split):
        calls.append(split)
        return int(split > flip_at)
    return decide, calls


@pytest.mark.parametrize("flip_at", [3.217e-3, -3.217e-3, 0.0412e-3, -41.9e-3, 77.3e-3])
def test_flip_known_answer(flip_at):
    decide, _ = threshold(flip_at)
    found = find_flip(decide, 0.0, 4e-3)
    assert found == pytest.approx(flip_at, abs=0.05e-3)


def test_flip_resolution_is_one_tenth_of_a_millivolt():
    decide, calls = threshold(1.0e-3)
    find_flip(decide, 0.0, 4e-3)
    # 8 mV bracket halved to 0.1 mV or less: two ends and seven halvings
    assert len(calls) == 9


def test_flip_widens_from_a_wrong_center():
    decide, calls = threshold(-20e-3)
    assert find_flip(decide, 10e-3, 2e-3) == pytest.approx(-20e-3, abs=0.05e-3)
    assert min(calls) < -20e-3


def test_flip_beyond_the_limit_fails():
    decide, _ = threshold(0.2)
    with pytest.raises(MeasureError, match="no flip"):
        find_flip(decide, 0.0, 4e-3, limit=0.1)


def test_flip_with_the_wrong_sign_fails():
    with pytest.raises(MeasureError, match="wrong sign"):
        find_flip(lambda split: int(split < 2e-3), 0.0, 4e-3)


def test_flip_needs_a_positive_span():
    decide, _ = threshold(0.0)
    with pytest.raises(ValueError):
        find_flip(decide, 0.0, 0.0)


# ----------------------------------------------------------------------------
# Calibrated code
# ----------------------------------------------------------------------------

def logic_table(true_bits=(0, 0, 0, 0), complement_bits=(0, 0, 0, 0), done=1, cal=0):
    levels = {"dout": 1, "cal_done": done, "cal_l": cal}
    levels.update({f"lt{bit}": true_bits[bit] for bit in range(4)})
    levels.update({f"lc{bit}": complement_bits[bit] for bit in range(4)})
    table = {"time": np.array([0.0, 1e-9])}
    for name, value in levels.items():
        table[name] = np.array([0.0, value * VDD])
    return table


def test_code_true_side_is_positive():
    assert calibrated_code(logic_table(true_bits=(1, 0, 0, 1)), VDD) == 9


def test_code_complement_side_is_negative():
    assert calibrated_code(logic_table(complement_bits=(0, 1, 1, 0)), VDD) == -6


def test_code_bit_weights():
    assert calibrated_code(logic_table(true_bits=(0, 0, 0, 1)), VDD) == 8
    assert calibrated_code(logic_table(complement_bits=(1, 0, 0, 0)), VDD) == -1


def test_code_needs_cal_done():
    with pytest.raises(MeasureError, match="did not finish"):
        calibrated_code(logic_table(true_bits=(1, 0, 0, 0), done=0), VDD)


def test_code_fails_while_cal_is_high():
    with pytest.raises(MeasureError, match="CAL"):
        calibrated_code(logic_table(cal=1), VDD)


def test_code_fails_with_both_sides_on():
    with pytest.raises(MeasureError, match="both"):
        calibrated_code(logic_table(true_bits=(1, 0, 0, 0), complement_bits=(0, 1, 0, 0)), VDD)


def test_code_fails_on_a_middle_level():
    table = logic_table(true_bits=(1, 0, 0, 0))
    table["lt2"][-1] = 0.5 * VDD
    with pytest.raises(MeasureError, match="TRIM_T2"):
        calibrated_code(table, VDD)


def test_code_fails_on_a_missing_vector():
    table = logic_table()
    del table["lc3"]
    with pytest.raises(MeasureError, match="lc3"):
        calibrated_code(table, VDD)


def test_code_bits_round_trip():
    assert code_bits(9) == ([1, 0, 0, 1], [0, 0, 0, 0])
    assert code_bits(-6) == ([0, 0, 0, 0], [0, 1, 1, 0])
    assert code_bits(0) == ([0, 0, 0, 0], [0, 0, 0, 0])
    assert code_bits(15) == ([1, 1, 1, 1], [0, 0, 0, 0])


@pytest.mark.parametrize("code", [16, -16, 2.0, True, "3"])
def test_code_bits_reject(code):
    with pytest.raises(ValueError):
        code_bits(code)


# ----------------------------------------------------------------------------
# Firing results
# ----------------------------------------------------------------------------

def test_parse_firing():
    lines = ["ngspice 12 -> resume\n", "@@fire 1.2 1.19 0.00301 35.5\n"]
    assert parse_firing(lines) == (1.2, 1.19, 0.00301, 35.5)


@pytest.mark.parametrize("lines", [
    [],
    ["@@fire 1.2 1.19 0.003\n"],
    ["@@fire 1.2 1.19 x 35\n"],
    ["@@fire 1.2 nan 0.003 35\n"],
    ["Error: no such vector fire_0\n"],
])
def test_parse_firing_rejects(lines):
    with pytest.raises(MeasureError):
        parse_firing(lines)


def test_decision_true_side_wins():
    assert decision(VDD, 0.0, VDD) == 1


def test_decision_complement_side_wins():
    assert decision(0.0, VDD, VDD) == 0


def test_decision_unresolved_latch_fails():
    with pytest.raises(MeasureError, match="unresolved"):
        decision(0.70, 0.55, VDD)
    with pytest.raises(MeasureError, match="unresolved"):
        decision(0.55, 0.70, VDD)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_residual_worst_magnitude_in_any_position():
    assert residual([-1e-3, 0.5e-3, -7e-3, 3e-3]) == pytest.approx(7e-3)
    assert residual([3e-3, -7e-3, 0.5e-3, -1e-3]) == pytest.approx(7e-3)
    assert residual([8e-3, 1e-3, -7e-3, 2e-3]) == pytest.approx(8e-3)
    assert residual([1e-3, 2e-3, 3e-3, -8e-3]) == pytest.approx(8e-3)


def test_residual_needs_four_columns():
    with pytest.raises(MeasureError):
        residual([0.0, 1e-3, 2e-3])
    with pytest.raises(MeasureError):
        residual([0.0, 1e-3, 2e-3, 1e-3, 0.0])


def test_trim_step_known_answer():
    assert trim_step(-20e-3, 4e-3, 8) == pytest.approx(3e-3)
    assert trim_step(20e-3, -4e-3, -8) == pytest.approx(3e-3)
    assert trim_step(0.0, 48e-3, 8) == pytest.approx(6e-3)


def test_trim_acting_backwards_gives_a_negative_step():
    assert trim_step(0.0, -16e-3, 8) == pytest.approx(-2e-3)
    assert trim_step(0.0, 16e-3, -8) == pytest.approx(-2e-3)


def test_trim_step_needs_a_code():
    with pytest.raises(ValueError):
        trim_step(0.0, 1e-3, 0)


def test_figures_text():
    results = {"residual_mv": 2.345, "pre_offset_mv": -12.5, "code": -4,
               "trim_step_mv": 2.71, "cpu_s": 22.04}
    lines = figures_text(results).splitlines()
    assert lines == ["residual_mv = 2.35", "pre_offset_mv = -12.50", "code = -4",
                     "trim_step_mv = 2.71", "cpu_s = 22.04"]


def test_figures_text_rejects_missing_and_nan():
    results = {"residual_mv": 2.0, "pre_offset_mv": 1.0, "code": 3, "trim_step_mv": 2.7,
               "cpu_s": 20.0}
    with pytest.raises(MeasureError):
        figures_text({name: value for name, value in results.items() if name != "cpu_s"})
    with pytest.raises(MeasureError):
        figures_text(dict(results, residual_mv=math.nan))


# ----------------------------------------------------------------------------
# Firings against a latch model in place of ngspice
# ----------------------------------------------------------------------------

class ModelLatch:
    """Answers the bench's commands as a latch with column offsets."""

    def __init__(self, offsets, late=30.0, step=0.0):
        self.offsets = offsets
        self.late = late
        self.step = step
        self.sources = {}
        self.last = 1
        self.runs = 0

    def run(self, *commands):
        lines = []
        for command in commands:
            words = command.split()
            if words[0] == "alter":
                self.sources[words[1]] = float(words[2].split("=")[1])
            elif words[0] in ("tran", "resume"):
                self.runs += 1
                self.last = self.fire()
            elif words[0] == "echo" and words[1] == offset.FIRE_MARK:
                so_t, so_c = (VDD, 0.0) if self.last else (0.0, VDD)
                lines.append(f"{offset.FIRE_MARK} {so_t} {so_t} {so_c} {self.late}\n")
        return lines

    def fire(self):
        column = int(self.sources.get("vcol0", 0) > VDD / 2) \
            + 2 * int(self.sources.get("vcol1", 0) > VDD / 2)
        split = self.sources.get(f"vbt{column}", 0.0) - self.sources.get(f"vbc{column}", 0.0)
        for other in range(4):
            if other != column:
                assert self.sources.get(f"vbt{other}", 0.0) == 0.0
        code = sum((int(self.sources.get(f"vpt{bit}", 0) > VDD / 2)
                    - int(self.sources.get(f"vpc{bit}", 0) > VDD / 2)) << bit for bit in range(4))
        return int(split > self.offsets[column] + self.step * code)

    def close(self):
        return 0


def test_firing_finds_each_column():
    offsets = [1.3e-3, -2.2e-3, 0.4e-3, 5.1e-3]
    firing = Firing(ModelLatch(offsets), VDD)
    for column, expected in enumerate(offsets):
        assert flip(firing, 0, column, 0.0, 4e-3) == pytest.approx(expected, abs=0.05e-3)


def test_firing_code_moves_the_flip_up():
    firing = Firing(ModelLatch([1e-3, 0.0, 0.0, 0.0], step=3e-3), VDD)
    assert flip(firing, 5, 0, 0.0, 4e-3) == pytest.approx(16e-3, abs=0.05e-3)
    assert flip(firing, -5, 0, 0.0, 4e-3) == pytest.approx(-14e-3, abs=0.05e-3)


def test_firing_that_did_not_reach_its_pause_fails():
    firing = Firing(ModelLatch([0.0] * 4, late=-4000.0), VDD)
    firing.setup(0, 0)
    with pytest.raises(BenchError, match="did not run"):
        firing(1e-3)


def test_measure_against_the_latch_model(monkeypatch, tmp_path):
    latch = ModelLatch([-20.3e-3, -19.5e-3, -21e-3, -20.2e-3], step=2.5e-3)
    monkeypatch.setattr(offset, "write_decks", lambda run: {"calibration": None, "firing": None})
    monkeypatch.setattr(offset, "calibrate", lambda deck, run, vdd: 8)
    monkeypatch.setattr(offset, "Session", lambda deck, run, name: latch)
    results = offset.measure(tmp_path, VDD)
    assert results["code"] == 8
    assert results["residual_mv"] == pytest.approx(1.0, abs=0.06)
    assert results["pre_offset_mv"] == pytest.approx(-20.3, abs=0.06)
    assert results["trim_step_mv"] == pytest.approx(2.5, abs=0.02)


def test_measure_probes_the_complement_side_for_a_negative_code(monkeypatch, tmp_path):
    latch = ModelLatch([12.1e-3, 11.0e-3, 13.3e-3, 12.0e-3], step=3.1e-3)
    monkeypatch.setattr(offset, "write_decks", lambda run: {"calibration": None, "firing": None})
    monkeypatch.setattr(offset, "calibrate", lambda deck, run, vdd: -4)
    monkeypatch.setattr(offset, "Session", lambda deck, run, name: latch)
    results = offset.measure(tmp_path, VDD)
    assert results["residual_mv"] == pytest.approx(1.4, abs=0.06)
    assert results["pre_offset_mv"] == pytest.approx(12.1, abs=0.06)
    assert results["trim_step_mv"] == pytest.approx(3.1, abs=0.02)
    assert "code -8" in results["flips"]
