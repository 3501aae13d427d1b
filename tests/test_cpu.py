# ============================================================================
# test_cpu.py    Analysis time from ngspice logs
# ============================================================================

import pytest

from lucsac.cpu import analysis_seconds, log_seconds
from lucsac.measure import MeasureError

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Total analysis time (seconds) = 12.5
t30_one             =  6.255983e-09
Total analysis time (seconds) = 30.25
"""


def test_sum_of_runs():
    assert analysis_seconds(LOG) == pytest.approx(42.75)


def test_single_run():
    assert analysis_seconds("Total analysis time (seconds) = 2\n") == pytest.approx(2.0)


def test_no_time_fails():
    with pytest.raises(MeasureError):
        analysis_seconds("Doing analysis at TEMP = 27\n")


@pytest.mark.parametrize("value", ["abc", "-3", "nan"])
def test_garbled_time_fails(value):
    with pytest.raises(MeasureError):
        analysis_seconds(f"Total analysis time (seconds) = {value}\n")


def test_missing_log(tmp_path):
    with pytest.raises(MeasureError):
        log_seconds(tmp_path / "run.log")
