# ============================================================================
# test_cal_logic.py    Icarus runs of the calibration logic wake bench
# ============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "lucsac_cal.sv"
CLOCK_GATE = ROOT / "build" / "rtl" / "sg13g2_lgcp_1.v"
BENCH = ROOT / "tests" / "cases" / "cal_wake_tb.sv"
SYNC_CLEAR = ROOT / "tests" / "faults" / "sync_clear.patch"

SUMMARY = re.compile(r"^cal_wake_tb: (\d+) failures$", re.MULTILINE)


# ----------------------------------------------------------------------------
# Bench runner
# ----------------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} not found on PATH")
    return path


def kit_cells():
    """The kit's clock gate, taken out of its library by make, and its UDPs."""
    udp = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref"
           / "sg13g2_stdcell" / "verilog" / "sg13g2_udp.v")
    for path in (CLOCK_GATE, udp):
        if not path.is_file():
            pytest.fail(f"{path} is missing; run make first")
    return [str(CLOCK_GATE), str(udp)]


def run_bench(folder, rtl):
    image = folder / "cal_wake_tb.vvp"
    build = subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-s", "cal_wake_tb",
         "-o", str(image), str(rtl), *kit_cells(), str(BENCH)],
        capture_output=True, text=True, timeout=120)
    if build.returncode != 0:
        pytest.fail(f"iverilog failed:\n{build.stdout}{build.stderr}")

    run = subprocess.run([tool("vvp"), "-n", str(image)], cwd=folder,
                         capture_output=True, text=True, timeout=300)
    found = SUMMARY.findall(run.stdout)
    if not found:
        pytest.fail(f"no summary line from vvp (exit {run.returncode}):\n"
                    f"{run.stdout}{run.stderr}")

    failed = [line for line in run.stdout.splitlines() if line.startswith("FAIL ")]
    return int(found[-1]), failed, run


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

def test_wake_cases(tmp_path):
    failures, failed, run = run_bench(tmp_path, RTL)
    assert failures == 0, "\n".join(failed)
    assert run.returncode == 0, run.stdout + run.stderr


def test_bench_sees_synchronous_clear(tmp_path):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(RTL, copy / "rtl" / RTL.name)
    applied = subprocess.run([tool("patch"), "-p1", "-d", str(copy), "-i", str(SYNC_CLEAR)],
                             capture_output=True, text=True, timeout=60)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    failures, failed, run = run_bench(tmp_path, copy / "rtl" / RTL.name)
    assert failures > 0
    assert run.returncode != 0
    assert any(line.startswith("FAIL case 2 ") for line in failed), "\n".join(failed)
