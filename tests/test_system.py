# ============================================================================
# test_system.py    System testbench schedule and read-back analysis
# ============================================================================

import numpy as np
import pytest

from lucsac import sequence, system
from lucsac.measure import MeasureError, read_table

TCLK = 4e-9
VDD = 1.2
WAKE = sequence.FIRST_READ + 1


# ----------------------------------------------------------------------------
# Synthetic waveforms
# ----------------------------------------------------------------------------

def waveforms(schedule, code=5, rail=0.02, wrong_read=None, done_late=0, splits=None,
              clear=2e-9):
    """Ideal bench outputs of one case, sampled every tenth of a cycle.

    SAE_I rises from 0.6 to 0.7 of each read cycle, so it crosses a fifth of
    VDD at 0.62, and the latch split holds through the cycle."""
    time = np.arange(0, schedule.length() * 10 + 1) * TCLK / 10
    cycle = np.floor(time / TCLK).astype(int)

    # DOUT takes the read data from the cycle after each read
    dout = np.zeros_like(time)
    level = 0
    reads = dict(schedule.read_cycles())
    for index in range(len(time)):
        read = reads.get(cycle[index] - 1)
        if read is not None:
            level = read.data
            if cycle[index] - 1 == wrong_read:
                level = 1 - level
        dout[index] = level * VDD

    first = schedule.read_cycles()[0][0]
    done = np.where(cycle >= first - 1 + done_late, VDD, 0.0)
    vvdd = np.where((cycle >= schedule.pd_from) & (cycle < schedule.pd_until), rail, VDD)

    side = abs(code)
    bits = [(side >> k) & 1 for k in range(4)]
    true_side = bits if code > 0 else [0] * 4
    complement = bits if code < 0 else [0] * 4
    trims = [np.full_like(time, bit * VDD) for bit in true_side + complement]

    so_t = np.full_like(time, VDD)
    so_c = np.full_like(time, VDD)
    sae_i = np.zeros_like(time)
    phase = np.round(time / TCLK * 10).astype(int) % 10
    for number, (index, read) in enumerate(schedule.read_cycles()):
        split = 0.03 if splits is None else splits[number]
        here = cycle == index
        so_c[here] -= split if read.data else -split
        sae_i[here & (phase >= 7)] = VDD
    # CLR_N steps up between grid points, so it crosses half VDD midway
    release = schedule.pd_until * TCLK
    clr_n = np.where(time > release + clear, VDD, 0.0)
    vvddl = np.clip((time - release) / 4e-9, 0.0, 1.0) * VDD
    return dict(zip(["time"] + system.COLUMNS,
                    [time, dout, done, vvdd] + trims + [so_t, so_c, sae_i, clr_n, vvddl]))


def analyse(schedule, **options):
    return system.analyse(waveforms(schedule, **options), schedule, TCLK, VDD)


# ----------------------------------------------------------------------------
# Schedule
# ----------------------------------------------------------------------------

def test_written_case_writes_every_row_of_column_0():
    schedule = sequence.written()
    writes = [(cycle.row, cycle.column, cycle.data)
              for cycle in schedule.cycles if cycle.kind == "write"]
    assert writes == [(row, 0, row % 2) for row in range(sequence.ROWS)]
    assert schedule.reset_low_until < schedule.pd_until


@pytest.mark.parametrize("case", [sequence.written, sequence.long_sleep])
def test_reads_follow_the_wake(case):
    schedule = case()
    reads = schedule.read_cycles()
    assert [(cycle.row, cycle.column) for _, cycle in reads] == sequence.READBACK
    assert reads[0][0] == schedule.pd_until + sequence.FIRST_READ
    assert schedule.length() == reads[-1][0] + 1.5


# ----------------------------------------------------------------------------
# Analysis
# ----------------------------------------------------------------------------

def test_clean_written_case():
    assert analyse(sequence.written()) == pytest.approx((0, WAKE, 5, 0.02))


def test_clean_sleep_case_with_a_complement_code():
    assert analyse(sequence.long_sleep(), code=-6) == pytest.approx((0, WAKE, -6, 0.02))


def test_rail_is_taken_before_the_release():
    errors, wake, code, rail = analyse(sequence.written(), rail=0.3)
    assert rail == pytest.approx(0.3)


def test_wrong_last_read_is_an_error():
    schedule = sequence.written()
    last = schedule.read_cycles()[-1][0]
    errors, wake, _, _ = analyse(schedule, wrong_read=last)
    assert (errors, wake) == (1, WAKE)


def test_wrong_first_read_fails_the_wake():
    schedule = sequence.written()
    first = schedule.read_cycles()[0][0]
    errors, wake, _, _ = analyse(schedule, wrong_read=first)
    assert (errors, wake) == (1, system.NO_WAKE)


def test_late_calibration_fails_the_wake():
    errors, wake, _, _ = analyse(sequence.written(), done_late=2)
    assert (errors, wake) == (1, system.NO_WAKE)


def test_read_splits_are_signed_toward_the_data():
    schedule = sequence.written()
    count = len(schedule.read_cycles())
    splits = [0.031 + 0.001 * number for number in range(count)]
    table = waveforms(schedule, splits=splits)
    assert system.read_splits(table, schedule, TCLK, VDD) == pytest.approx(splits)


def test_read_split_on_the_wrong_side_is_negative():
    schedule = sequence.long_sleep()
    count = len(schedule.read_cycles())
    splits = [0.03] * count
    splits[3] = -0.012
    found = system.read_splits(waveforms(schedule, splits=splits), schedule, TCLK, VDD)
    assert min(found) == pytest.approx(-0.012)
    assert found[3] == pytest.approx(-0.012)


def test_read_without_a_firing_fails():
    schedule = sequence.written()
    table = waveforms(schedule)
    last = schedule.read_cycles()[-1][0]
    cycle = np.floor(table["time"] / TCLK).astype(int)
    table["sae_i"][cycle == last] = 0.0
    with pytest.raises(MeasureError):
        system.read_splits(table, schedule, TCLK, VDD)


def test_clear_release_known_answer():
    schedule = sequence.long_sleep()
    table = waveforms(schedule, clear=2e-9)
    delay, rail = system.clear_release(table, schedule, TCLK, VDD)
    # the step lies between the grid points at 2.0 and 2.4 ns after release
    assert delay == pytest.approx(2.2e-9, abs=1e-12)
    assert rail == pytest.approx(VDD * 2.2 / 4, abs=1e-3)


def test_clear_that_never_rises_fails():
    schedule = sequence.written()
    table = waveforms(schedule)
    table["clr_n"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        system.clear_release(table, schedule, TCLK, VDD)


def test_delay_file(tmp_path):
    path = tmp_path / "system_timing.txt"
    path.write_text("delay = 3.120000e-10\n")
    assert system.read_delay(path) == pytest.approx(312e-12)
    path.write_text("delay = garbled\n")
    with pytest.raises(MeasureError):
        system.read_delay(path)


def test_timing_case_holds_the_logic_in_reset():
    schedule = sequence.timing()
    assert [cycle.data for _, cycle in schedule.read_cycles()] == [1, 0]
    assert schedule.reset_low_until > schedule.length()
    assert schedule.pd_from == schedule.pd_until == 0


def test_run_that_stops_early_fails():
    schedule = sequence.written()
    table = waveforms(schedule)
    keep = table["time"] < schedule.read_cycles()[-1][0] * TCLK
    short = {name: values[keep] for name, values in table.items()}
    with pytest.raises(MeasureError):
        system.analyse(short, schedule, TCLK, VDD)


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def write_table(path, table):
    columns = []
    for name in system.COLUMNS:
        columns += [table["time"], table[name]]
    np.savetxt(path, np.column_stack(columns))


def test_table_round_trip(tmp_path):
    schedule = sequence.long_sleep()
    write_table(tmp_path / "system_sleep.txt", waveforms(schedule, code=3))
    table = read_table(tmp_path / "system_sleep.txt", system.COLUMNS)
    assert system.analyse(table, schedule, TCLK, VDD) == pytest.approx((0, WAKE, 3, 0.02))


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "system_sleep.txt"
    path.write_text("0 1 0\n1e-9 garbled 1e-9\n")
    with pytest.raises(MeasureError):
        read_table(path, system.COLUMNS)


def test_parameters(tmp_path):
    path = tmp_path / "system_params.txt"
    path.write_text("tclk = 4.000000e-09\nvdd_run = 1.080000e+00\n")
    assert system.read_parameters(path) == pytest.approx((4e-9, 1.08))


def test_missing_parameter_fails(tmp_path):
    path = tmp_path / "system_params.txt"
    path.write_text("tclk = 4.000000e-09\n")
    with pytest.raises(MeasureError):
        system.read_parameters(path)


def test_missing_outputs_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert system.main() == 1
    assert "system:" in capsys.readouterr().err
