# ============================================================================
# test_offset.py    Tests of the offset bench measurements
# ============================================================================

import math
import re

import numpy as np
import pytest

from lucsac import draw, offset
from lucsac.measure import MeasureError
from lucsac.offset import (BenchError, Firing, Probe, calibrated_code, code_bits, decision,
                           figures_text, find_flip, flip, parse_firing, residual, trace, trim_step)

VDD = 1.2


# ----------------------------------------------------------------------------
# Flip search
# ----------------------------------------------------------------------------

def threshold(flip_at):
    calls = []

    def decide(split):
        calls.append(split)
        return int(split > flip_at)
    return decide, calls


GRID = np.arange(0.0, offset.FIRE_LOW - offset.EARLY + offset.TRACE_STEP / 2,
                 offset.TRACE_STEP) * 1e12


def latch_trace(split, flip_at, knee=0.0):
    """A regenerating latch: gain rising tenfold every 280 ps, with a
    compression above knee that the search must not rely on."""
    gain = 30.0 * np.exp((GRID - 600.0) / 120.0)
    drive = gain * (split - flip_at)
    if knee:
        drive = np.sign(drive) * np.minimum(np.abs(drive), knee + 0.1 * np.abs(drive))
    return np.tanh(drive)


def traced(flip_at, knee=0.0):
    calls = []

    def decide(split):
        calls.append(split)
        return Probe(split, int(split > flip_at), latch_trace(split, flip_at, knee))
    return decide, calls


def bracketed(found, flip_at, resolution=offset.RESOLUTION):
    return (found.low.wins == 0 and found.high.wins == 1
            and found.low.split < flip_at < found.high.split
            and found.high.split - found.low.split <= resolution * (1 + 1e-9))


@pytest.mark.parametrize("flip_at", [3.217e-3, -3.217e-3, 0.0412e-3, -41.9e-3, 77.3e-3])
def test_flip_known_answer(flip_at):
    decide, _ = threshold(flip_at)
    found = find_flip(decide, 0.0, 4e-3)
    assert found.value == pytest.approx(flip_at, abs=0.1e-3)
    assert bracketed(found, flip_at)


def test_flip_without_traces_halves_to_the_resolution():
    decide, calls = threshold(1.0e-3)
    find_flip(decide, 0.0, 4e-3)
    # center, one reach of 4 mV, then five halvings to 0.125 mV
    assert len(calls) == 7


def test_flip_widens_from_a_wrong_center():
    decide, calls = threshold(-20e-3)
    assert find_flip(decide, 10e-3, 2e-3).value == pytest.approx(-20e-3, abs=0.1e-3)
    assert min(calls) < -20e-3


def test_flip_beyond_the_limit_fails():
    decide, _ = threshold(0.2)
    with pytest.raises(MeasureError, match="no flip"):
        find_flip(decide, 0.0, 4e-3, limit=0.1)


def test_flip_with_the_wrong_sign_fails():
    with pytest.raises(MeasureError, match="no flip"):
        find_flip(lambda split: int(split < 2e-3), 0.0, 4e-3)


def test_flip_needs_a_positive_span():
    decide, _ = threshold(0.0)
    with pytest.raises(ValueError):
        find_flip(decide, 0.0, 0.0)


@pytest.mark.parametrize("flip_at", [1.37e-3, -0.61e-3, 3.9e-3])
def test_traces_place_the_firings(flip_at):
    decide, calls = traced(flip_at)
    found = find_flip(decide, 0.0, 2e-3)
    assert bracketed(found, flip_at)
    assert found.value == pytest.approx(flip_at, abs=0.1e-3)
    assert len(calls) <= 5


def test_reference_bracket_gives_the_gain():
    decide, _ = traced(0.0)
    reference = find_flip(decide, 0.0, 2e-3)
    decide, calls = traced(0.83e-3)
    found = find_flip(decide, 0.0, 1e-3, reference=reference)
    assert bracketed(found, 0.83e-3)
    assert len(calls) <= 3


def test_compressed_traces_from_afar():
    decide, calls = traced(-29.6e-3, knee=0.5)
    found = find_flip(decide, -32e-3, 2e-3)
    assert bracketed(found, -29.6e-3)
    assert len(calls) <= 7


@pytest.mark.parametrize("lie", ["inverted", "offset", "flat", "saturated"])
def test_misleading_traces_still_end_on_decisions(lie):
    flip_at = 2.23e-3
    calls = []

    def decide(split):
        calls.append(split)
        honest = latch_trace(split, flip_at)
        shown = {"inverted": -honest, "offset": latch_trace(split, flip_at + 1.5e-3),
                 "flat": np.zeros_like(honest), "saturated": np.sign(honest)}[lie]
        return Probe(split, int(split > flip_at), shown)
    found = find_flip(decide, 0.0, 2e-3)
    assert bracketed(found, flip_at)
    assert len(calls) < 20


def test_search_gives_up_after_its_firing_budget(monkeypatch):
    monkeypatch.setattr(offset, "MAX_PROBES", 4)
    decide, _ = threshold(1.0e-3)
    with pytest.raises(MeasureError, match="after 4 firings"):
        find_flip(decide, 0.0, 4e-3)


# ----------------------------------------------------------------------------
# Calibrated code
# ----------------------------------------------------------------------------

def logic_table(true_bits=(0, 0, 0, 0), complement_bits=(0, 0, 0, 0), done=1, cal=0):
    levels = {"cal_done": done, "cal_l": cal}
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

def firing_lines(end=412, late=3.5, times=(-2100.0, 0.0, 1200.0, 2403.5),
                 difference=(-1.19, 0.002, 0.31, 1.18)):
    return ["ngspice 12 -> resume\n",
            f"@@fire {end} {late}\n",
            "@@time " + " ".join(f"{value}" for value in times) + "\n",
            "@@diff " + " ".join(f"{value}" for value in difference) + "\n"]


def test_parse_firing():
    end, late, times, difference = parse_firing(firing_lines())
    assert (end, late) == (412, 3.5)
    assert list(times) == [-2100.0, 0.0, 1200.0, 2403.5]
    assert list(difference) == [-1.19, 0.002, 0.31, 1.18]


@pytest.mark.parametrize("lines", [
    [],
    firing_lines()[:3],
    [firing_lines()[0], *firing_lines()[2:]],
    firing_lines(end=41.5),
    firing_lines(times=(-2100.0, 0.0, 1200.0)),
    firing_lines(times=(-2100.0, 1200.0, 0.0, 2403.5)),
    firing_lines(difference=(-1.19, "nan", 0.31, 1.18)),
    firing_lines(difference=(-1.19, "x", 0.31, 1.18)),
    firing_lines() + ["@@diff 0.1 0.2 0.3 0.4\n"],
    ["Error: no such vector fire_end\n"],
])
def test_parse_firing_rejects(lines):
    with pytest.raises(MeasureError):
        parse_firing(lines)


def test_trace_on_the_grid_as_a_share_of_vdd():
    shown = trace(np.array([-100.0, 0.0, 1000.0, 2401.0]), np.array([0.0, 0.0, 0.12, 1.2]), VDD)
    assert len(shown) == 241
    assert shown[0] == 0.0
    assert shown[50] == pytest.approx(0.05)
    assert shown[100] == pytest.approx(0.1)
    assert shown[-1] == pytest.approx(0.1 + 0.9 * 1400 / 1401)


def test_trace_must_cover_the_firing():
    with pytest.raises(MeasureError, match="covers"):
        trace(np.array([20.0, 2401.0]), np.array([0.0, 1.2]), VDD)
    with pytest.raises(MeasureError, match="covers"):
        trace(np.array([-100.0, 1800.0]), np.array([0.0, 1.2]), VDD)


def test_decision_true_side_wins():
    assert decision(VDD, VDD) == 1


def test_decision_complement_side_wins():
    assert decision(-VDD, VDD) == 0


def test_decision_slow_latch_takes_the_sign():
    assert decision(0.015, VDD) == 1
    assert decision(-0.025, VDD) == 0


def test_decision_balanced_latch_fails():
    with pytest.raises(MeasureError, match="unresolved"):
        decision(0.002, VDD)
    with pytest.raises(MeasureError, match="unresolved"):
        decision(-0.002, VDD)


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
               "lsb_mv": 2.71, "full_scale_mv": 2.38, "cpu_s": 22.04}
    lines = figures_text(results).splitlines()
    assert lines == ["residual_mv = 2.35", "pre_offset_mv = -12.50", "code = -4",
                     "lsb_mv = 2.71", "full_scale_mv = 2.38", "cpu_s = 22.04"]


def test_figures_text_rejects_missing_and_nan():
    results = {"residual_mv": 2.0, "pre_offset_mv": 1.0, "code": 3, "lsb_mv": 2.7,
               "full_scale_mv": 2.5, "cpu_s": 20.0}
    with pytest.raises(MeasureError):
        figures_text({name: value for name, value in results.items() if name != "cpu_s"})
    with pytest.raises(MeasureError):
        figures_text(dict(results, residual_mv=math.nan))


# ----------------------------------------------------------------------------
# Firings against a latch model in place of ngspice
# ----------------------------------------------------------------------------

class ModelLatch:
    """Answers the bench's commands as a latch with column offsets."""

    POINTS = 60

    def __init__(self, offsets, late=30.0, step=0.0, compression=0.0):
        self.offsets = offsets
        self.compression = compression
        self.draws = dict(DRAWS)
        self.late = late
        self.step = step
        self.sources = {}
        self.end = -1
        self.start = 0
        self.runs = 0

    def run(self, *commands):
        lines = []
        for command in commands:
            words = command.split()
            if words[0] == "alter":
                self.sources[words[1]] = float(words[2].split("=")[1])
            elif words[0] in ("tran", "resume"):
                self.runs += 1
                self.end += self.POINTS
                self.split, self.flip_at = self.fire()
            elif words[0] == "let" and re.search(r"time\[\d+,", command):
                self.start = int(re.search(r"time\[(\d+),", command).group(1))
            elif words[0] == "echo" and words[1] == draw.MARK:
                lines.append(f"{draw.MARK} {words[2]} {self.draws[words[2]]:.6g}\n")
            elif words[0] == "echo" and words[1] == offset.FIRE_MARK:
                lines.append(f"{offset.FIRE_MARK} {self.end} {self.late}\n")
            elif words[0] == "echo" and words[1] in (offset.TIME_MARK, offset.DIFF_MARK):
                times = np.linspace(-2100.0, GRID[-1] + self.late, self.end - self.start + 1)
                values = times if words[1] == offset.TIME_MARK else \
                    VDD * np.interp(times, GRID, latch_trace(self.split, self.flip_at))
                lines.append(words[1] + " " + " ".join(f"{value:.6g}" for value in values) + "\n")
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
        shift = self.step * code / (1 + self.compression * abs(code))
        return split, self.offsets[column] + shift

    def close(self):
        return 0


def test_firing_finds_each_column():
    offsets = [1.3e-3, -2.2e-3, 0.4e-3, 5.1e-3]
    firing = Firing(ModelLatch(offsets), VDD)
    for column, expected in enumerate(offsets):
        assert flip(firing, 0, column, 0.0, 4e-3) == pytest.approx(expected, abs=0.1e-3)


def test_firing_code_moves_the_flip_up():
    firing = Firing(ModelLatch([1e-3, 0.0, 0.0, 0.0], step=3e-3), VDD)
    assert flip(firing, 5, 0, 0.0, 4e-3) == pytest.approx(16e-3, abs=0.1e-3)
    assert flip(firing, -5, 0, 0.0, 4e-3) == pytest.approx(-14e-3, abs=0.1e-3)


def test_firing_that_did_not_reach_its_pause_fails():
    firing = Firing(ModelLatch([0.0] * 4, late=-4000.0), VDD)
    firing.setup(0, 0)
    with pytest.raises(BenchError, match="did not run"):
        firing(1e-3)


DEVICES = [("xmrt0", "sg13_lv_pmos"), ("xmclamp", "sg13_lv_nmos")]
DRAWS   = {"xmrt0": -0.839923e-3, "xmclamp": 5.73692e-3}


def bench(monkeypatch, latch, code, calibration_draws=DRAWS):
    """measure() on the latch model, with the calibration's draws in its log."""
    def calibrate(deck, run, vdd, probes):
        assert probes == draw.probe_commands("xcore", DEVICES)
        return code, "".join(f"{draw.MARK} {name} {value:.6g}\n"
                             for name, value in calibration_draws.items())

    monkeypatch.setattr(offset, "write_decks", lambda run: {"calibration": None, "firing": None})
    monkeypatch.setattr(offset, "calibrate", calibrate)
    monkeypatch.setattr(offset, "Session", lambda deck, run, name: latch)


def test_measure_against_the_latch_model(monkeypatch, tmp_path):
    latch = ModelLatch([-20.3e-3, -19.5e-3, -21e-3, -20.2e-3], step=2.5e-3)
    bench(monkeypatch, latch, 8)
    results = offset.measure(tmp_path, VDD, DEVICES)
    assert results["code"] == 8
    assert results["residual_mv"] == pytest.approx(1.0, abs=0.1)
    assert results["pre_offset_mv"] == pytest.approx(-20.3, abs=0.1)
    # each flip is known to half the 0.2 mV bracket
    assert results["lsb_mv"] == pytest.approx(2.5, abs=0.2)
    assert results["full_scale_mv"] == pytest.approx(2.5, abs=0.025)
    assert results["firings"] <= offset.WARM_UP + 7 * 4


def test_measure_probes_the_complement_side_for_a_negative_code(monkeypatch, tmp_path):
    latch = ModelLatch([12.1e-3, 11.0e-3, 13.3e-3, 12.0e-3], step=3.1e-3)
    bench(monkeypatch, latch, -4)
    results = offset.measure(tmp_path, VDD, DEVICES)
    assert results["residual_mv"] == pytest.approx(1.4, abs=0.1)
    assert results["pre_offset_mv"] == pytest.approx(12.1, abs=0.1)
    assert results["lsb_mv"] == pytest.approx(3.1, abs=0.2)
    assert results["full_scale_mv"] == pytest.approx(3.1, abs=0.025)
    assert "code -1" in results["flips"] and "code -15" in results["flips"]


def test_measure_takes_the_step_at_code_1_and_over_code_15(monkeypatch, tmp_path):
    latch = ModelLatch([-20.3e-3, -19.5e-3, -21e-3, -20.2e-3], step=3e-3, compression=0.02)
    bench(monkeypatch, latch, 7)
    results = offset.measure(tmp_path, VDD, DEVICES)
    assert results["lsb_mv"] == pytest.approx(3 / 1.02, abs=0.2)
    assert results["full_scale_mv"] == pytest.approx(3 / 1.3, abs=0.025)


@pytest.mark.parametrize("device", ["xmrt0", "xmclamp"])
def test_measure_fails_when_the_firings_hold_another_core(monkeypatch, tmp_path, device):
    latch = ModelLatch([-20.3e-3, -19.5e-3, -21e-3, -20.2e-3], step=2.5e-3)
    bench(monkeypatch, latch, 8, dict(DRAWS, **{device: DRAWS[device] + 0.2e-3}))
    with pytest.raises(MeasureError, match=f"{device} drew"):
        offset.measure(tmp_path, VDD, DEVICES)


def test_measure_fails_without_the_calibration_draw(monkeypatch, tmp_path):
    latch = ModelLatch([-20.3e-3, -19.5e-3, -21e-3, -20.2e-3], step=2.5e-3)
    bench(monkeypatch, latch, 8, {})
    with pytest.raises(MeasureError, match="no threshold shift"):
        offset.measure(tmp_path, VDD, DEVICES)
