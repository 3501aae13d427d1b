# ============================================================================
# test_measure.py    Tests of the bench measurements
# ============================================================================

import math

import numpy as np
import pytest

from lucsac.measure import (MeasureError, crossing, crossings, level_bits, majority,
                            read_table, value_at, worst)

VDD = 1.2


# ----------------------------------------------------------------------------
# wrdata tables
# ----------------------------------------------------------------------------

def write_wrdata(path, time, *vectors, header=None):
    # Same layout as ngspice's wrdata: a time column before every vector
    lines = [] if header is None else [" " + "  ".join(f"{name:<15s}" for name in header)]
    for row, when in enumerate(time):
        lines.append("".join(f" {when:.8e}  {vector[row]:.8e} " for vector in vectors))
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def ramps(tmp_path):
    time = np.linspace(0.0, 2e-9, 41)
    rising = np.interp(time, [0.0, 1e-9, 2e-9], [0.0, VDD, VDD])
    falling = np.interp(time, [0.0, 0.5e-9, 1.5e-9, 2e-9], [VDD, VDD, 0.0, 0.0])
    return write_wrdata(tmp_path / "ramps.txt", time, rising, falling), time, rising, falling


def test_read_table_keys_and_columns(ramps):
    path, time, rising, falling = ramps
    table = read_table(path, ["up", "down"])
    assert sorted(table) == ["down", "time", "up"]
    assert np.allclose(table["time"], time, rtol=0, atol=1e-20)
    assert np.allclose(table["up"], rising)
    assert np.allclose(table["down"], falling)


def test_read_table_order_follows_names(ramps):
    path, _, rising, falling = ramps
    table = read_table(path, ["down", "up"])
    assert np.allclose(table["down"], rising)
    assert np.allclose(table["up"], falling)


def test_read_table_skips_vector_names(tmp_path):
    time = np.array([0.0, 1e-9, 2e-9])
    path = write_wrdata(tmp_path / "named.txt", time, [0.1, 0.2, 0.3],
                        header=["time", "v(a)"])
    table = read_table(path, ["a"])
    assert table["a"].tolist() == pytest.approx([0.1, 0.2, 0.3])


def test_read_table_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "absent.txt", ["a"])


def test_read_table_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(MeasureError):
        read_table(path, ["a"])


def test_read_table_single_row(tmp_path):
    path = write_wrdata(tmp_path / "one.txt", [0.0], [0.5])
    with pytest.raises(MeasureError):
        read_table(path, ["a"])


@pytest.mark.parametrize("text", [
    " 0.0 0.1\n 1e-9 abc\n 2e-9 0.3\n",
    " 0.0 0.1\n 1e-9 0.2\n 2e-9\n",
    " 0.0 0.1\n 1e-9 nan\n 2e-9 0.3\n",
    " 0.0 0.1\n 2e-9 0.2\n 1e-9 0.3\n",
    "\x00\x13\x7f binary\n\x00\n",
])
def test_read_table_garbled(tmp_path, text):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_table(path, ["a"])


def test_read_table_short_of_vectors(ramps):
    path, *_ = ramps
    with pytest.raises(MeasureError):
        read_table(path, ["up", "down", "third"])
    with pytest.raises(MeasureError):
        read_table(path, ["up"])


def test_read_table_time_columns_disagree(tmp_path):
    path = tmp_path / "scales.txt"
    path.write_text(" 0.0 0.1 0.0 0.4\n 1e-9 0.2 1.5e-9 0.5\n")
    with pytest.raises(MeasureError):
        read_table(path, ["a", "b"])


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

# Rises from 0 to 1 V in 1 ns, then falls back to 0 V in 3 ns
TRIANGLE_T = [0.0, 1e-9, 4e-9]
TRIANGLE_V = [0.0, 1.0, 0.0]


def test_crossing_rise_and_fall():
    assert crossing(TRIANGLE_T, TRIANGLE_V, 0.25, "rise") == pytest.approx(0.25e-9)
    assert crossing(TRIANGLE_T, TRIANGLE_V, 0.25, "fall") == pytest.approx(3.25e-9)
    assert crossing(TRIANGLE_T, TRIANGLE_V, 0.75, "fall") == pytest.approx(1.75e-9)


def test_crossing_either_takes_first():
    assert crossing(TRIANGLE_T, TRIANGLE_V, 0.5, "either") == pytest.approx(0.5e-9)
    assert crossing(TRIANGLE_T, TRIANGLE_V, 0.5, "either", after=0.6e-9) == pytest.approx(2.5e-9)


def test_crossing_after():
    t = [0.0, 1e-9, 2e-9, 3e-9, 4e-9]
    v = [0.0, 1.0, 0.0, 1.0, 0.0]
    assert crossing(t, v, 0.4, "rise") == pytest.approx(0.4e-9)
    assert crossing(t, v, 0.4, "rise", after=0.5e-9) == pytest.approx(2.4e-9)
    assert crossing(t, v, 0.4, "rise", after=2.4e-9) == pytest.approx(2.4e-9)


def test_crossing_table(ramps):
    path, *_ = ramps
    table = read_table(path, ["up", "down"])
    assert crossing(table["time"], table["up"], VDD / 2) == pytest.approx(0.5e-9)
    assert crossing(table["time"], table["down"], VDD / 2, "fall") == pytest.approx(1.0e-9)


def test_crossing_absent():
    with pytest.raises(MeasureError):
        crossing(TRIANGLE_T, TRIANGLE_V, 1.5)
    with pytest.raises(MeasureError):
        crossing(TRIANGLE_T, TRIANGLE_V, 0.5, "rise", after=1e-9)
    with pytest.raises(MeasureError):
        crossing([0.0, 1e-9], [0.0, 1.0], 0.5, "fall")


def test_crossing_bad_input():
    with pytest.raises(ValueError):
        crossing(TRIANGLE_T, TRIANGLE_V, 0.5, "up")
    with pytest.raises(MeasureError):
        crossing([0.0, 1e-9], [0.0, 1.0, 0.5], 0.5)
    with pytest.raises(MeasureError):
        crossing([0.0, 1e-9, 2e-9], [0.0, math.nan, 1.0], 0.5)


# ----------------------------------------------------------------------------
# Values and logic levels
# ----------------------------------------------------------------------------

def test_value_at():
    assert value_at(TRIANGLE_T, TRIANGLE_V, 0.3e-9) == pytest.approx(0.3)
    assert value_at(TRIANGLE_T, TRIANGLE_V, 2.5e-9) == pytest.approx(0.5)
    assert value_at(TRIANGLE_T, TRIANGLE_V, 4e-9) == pytest.approx(0.0)


def test_value_at_outside():
    with pytest.raises(MeasureError):
        value_at(TRIANGLE_T, TRIANGLE_V, -1e-12)
    with pytest.raises(MeasureError):
        value_at(TRIANGLE_T, TRIANGLE_V, 4.1e-9)


def test_level_bits():
    t = [0.0, 1e-9, 2e-9, 3e-9, 4e-9, 5e-9, 6e-9]
    v = [share * VDD for share in (0.95, 0.75, 0.65, 0.5, 0.35, 0.25, 0.05)]
    assert level_bits(t, v, t, VDD) == [1, 1, None, None, None, 0, 0]


def test_level_bits_scales_with_vdd():
    t, v = [0.0, 1e-9], [0.8, 0.8]
    assert level_bits(t, v, [0.5e-9], 1.0) == [1]
    assert level_bits(t, v, [0.5e-9], 1.2) == [None]
    assert level_bits(t, v, [0.5e-9], 3.0) == [0]


def test_level_bits_outside():
    with pytest.raises(MeasureError):
        level_bits([0.0, 1e-9], [0.0, VDD], [2e-9], VDD)


# ----------------------------------------------------------------------------
# Worst case and majority
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values, expected", [
    ([2.0, -5.0], (1, -5.0)),
    ([-5.0, 2.0], (0, -5.0)),
    ([5.0, -2.0], (0, 5.0)),
    ([-2.0, 5.0], (1, 5.0)),
    ([0.1, 3.0, -0.5, 2.9], (1, 3.0)),
])
def test_worst(values, expected):
    assert worst(values) == expected


def test_worst_bad_input():
    with pytest.raises(MeasureError):
        worst([])
    with pytest.raises(MeasureError):
        worst([1.0, math.nan, 2.0])


@pytest.mark.parametrize("bits, expected", [
    ([1, 1, 0], 1),
    ([0, 1, 1], 1),
    ([0, 0, 1], 0),
    ([1, 0, 0], 0),
    ([1, 1, 1], 1),
    ([0, 0, 0], 0),
    ([1, 0, 1, 0, 0], 0),
    ([1], 1),
])
def test_majority(bits, expected):
    assert majority(bits) == expected


@pytest.mark.parametrize("bits", [[], [1, 0], [1, None, 0], [1, 2, 0]])
def test_majority_bad_input(bits):
    with pytest.raises(MeasureError):
        majority(bits)


def test_crossings_lists_every_edge_in_order():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert list(crossings(t, v, 0.5)) == pytest.approx([0.5, 1.5, 2.5, 3.5])
    assert list(crossings(t, v, 0.5, "rise")) == pytest.approx([0.5, 2.5])
    assert list(crossings(t, v, 0.5, "fall")) == pytest.approx([1.5, 3.5])
    with pytest.raises(ValueError):
        crossings(t, v, 0.5, "up")
