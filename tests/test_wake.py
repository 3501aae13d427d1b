# ============================================================================
# test_wake.py    Calibration decisions against the sampling edges
# ============================================================================

import numpy as np
import pytest

from lucsac import wake
from lucsac.measure import MeasureError, read_table

TCLK = 4e-9
VDD = 1.2
STEP = 10e-12
FIRST = 12          # cycle of the first firing
FIRE = 1.0e-9       # SAE_I rise after the CLK fall


def waveforms(decisions, delays, cycles=36):
    """Ideal pins of a wake: CLK, DOUT at the logic, SAE_I, CAL, CAL_DONE.

    Firing k comes FIRE after the CLK fall of cycle FIRST + k, DOUT takes
    decision k delays[k] after that fall, and the logic samples it at the
    next fall, one period later."""
    time = np.arange(0, cycles * TCLK + STEP / 2, STEP)
    phase = np.mod(time, TCLK)
    clk = np.where(phase < TCLK / 2, VDD, 0.0)

    sae_i = np.zeros_like(time)
    dout = np.zeros_like(time)
    level = 0
    changes = []
    for k, (decision, delay) in enumerate(zip(decisions, delays)):
        fall = (FIRST + k) * TCLK + TCLK / 2
        fire = (time >= fall + FIRE) & (time < (FIRST + k + 1) * TCLK)
        sae_i[fire] = VDD
        if decision != level:
            changes.append((fall + delay, decision))
            level = decision
    for when, decision in changes:
        dout[time >= when] = decision * VDD

    end = (FIRST + len(decisions)) * TCLK
    cal = np.where((time >= FIRST * TCLK) & (time < end), VDD, 0.0)
    done = np.where(time >= end, VDD, 0.0)
    return {"time": time, "clk": clk, "dout_l": dout, "sae_i": sae_i,
            "cal": cal, "cal_done": done}


DECISIONS = [1, 1, 1, 1, 0, 0, 1, 1, 1, 1, 0, 0, 0, 1, 1, 0, 0, 1, 1, 0]


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_margin_is_the_edge_less_the_last_change():
    delays = [1.2e-9] * 20
    delays[6] = 3.7e-9
    results = wake.decisions(waveforms(DECISIONS, delays), TCLK, VDD)
    margins = [margin for margin, _ in results]
    assert all(taken for _, taken in results)
    # the change of firing 6 lands 3.7 ns after the fall, 0.3 ns before its edge
    assert min(margins) == pytest.approx(0.3e-9, abs=2 * STEP)
    assert int(np.argmin(margins)) == 6


def test_a_late_change_is_a_missed_decision():
    delays = [1.2e-9] * 20
    delays[4] = 4.2e-9
    delays[13] = 4.4e-9
    results = wake.decisions(waveforms(DECISIONS, delays), TCLK, VDD)
    missed = [k for k, (_, taken) in enumerate(results) if not taken]
    assert missed == [4, 13]
    assert min(margin for margin, _ in results) == pytest.approx(-0.4e-9, abs=2 * STEP)


def test_the_worst_is_found_in_either_order():
    early, late = [1.2e-9] * 20, [1.2e-9] * 20
    early[0], early[19] = 3.9e-9, 3.5e-9
    late[0], late[19] = 3.5e-9, 3.9e-9
    decisions = [1] + [0] * 18 + [1]
    for delays in (early, late):
        margins = [m for m, _ in wake.decisions(waveforms(decisions, delays), TCLK, VDD)]
        assert min(margins) == pytest.approx(0.1e-9, abs=2 * STEP)


def test_an_unchanged_decision_keeps_the_earlier_change():
    decisions = [1] * 20
    results = wake.decisions(waveforms(decisions, [1.0e-9] * 20), TCLK, VDD)
    margins = [margin for margin, _ in results]
    assert margins[0] == pytest.approx(TCLK - 1.0e-9, abs=2 * STEP)
    assert margins[1] == pytest.approx(2 * TCLK - 1.0e-9, abs=2 * STEP)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_a_missing_firing_fails():
    with pytest.raises(MeasureError, match="19 calibration firings"):
        wake.decisions(waveforms(DECISIONS[:19], [1.2e-9] * 19), TCLK, VDD)


def test_a_run_cut_short_fails():
    table = waveforms(DECISIONS, [1.2e-9] * 20)
    keep = table["time"] < (FIRST + 20) * TCLK + 3 * TCLK / 4
    with pytest.raises(MeasureError):
        wake.decisions({name: values[keep] for name, values in table.items()}, TCLK, VDD)


def test_main_fails_without_its_files(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wake.main() == 1
    assert "wake:" in capsys.readouterr().err


def test_main_fails_on_a_garbled_table(tmp_path, monkeypatch):
    (tmp_path / "wake_params.txt").write_text("tclk = 4e-09\nvdd_run = 1.2\n")
    (tmp_path / "wake.txt").write_text("0 0 0 0 0 0 0 0 0 0\n1e-9 1.2 1e-9 garbled\n")
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 10\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wake.main() == 1


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    delays = [1.2e-9] * 20
    delays[10] = 4.3e-9
    table = waveforms(DECISIONS, delays)
    columns = [table["time"]]
    for name in wake.COLUMNS:
        columns += [table["time"], table[name]]
    rows = np.column_stack(columns[1:])
    np.savetxt(tmp_path / "wake.txt", rows)
    (tmp_path / "wake_params.txt").write_text("tclk = 4e-09\nvdd_run = 1.2\n")
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 12.5\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wake.main() == 0
    out = capsys.readouterr().out
    assert "missed = 1\n" in out
    assert "margin_ns = -0.300\n" in out
    assert "cpu_s = 12.5\n" in out
    assert read_table(tmp_path / "wake.txt", wake.COLUMNS)["time"][-1] == pytest.approx(36 * TCLK)
