# ============================================================================
# system.py    Errors and wake cycles of the system testbench
# ============================================================================

import os
import re
import sys
from pathlib import Path

from lucsac import cpu, logic_failed, sequence
from lucsac.measure import MeasureError, crossing, level_bits, read_table, value_at

TRIMS = ["trim_t0", "trim_t1", "trim_t2", "trim_t3",
         "trim_c0", "trim_c1", "trim_c2", "trim_c3"]
COLUMNS = ["dout_l", "cal_done", "vvdd", *TRIMS, "so_t", "so_c", "sae_i", "clr_n", "vvddl"]

# the split is taken as SAE_I reaches this share of vdd
FIRE_SHARE = 0.2

# a read is failed once the wake has taken this long
NO_WAKE = 1000


def read_parameters(path):
    """tclk and vdd as the deck printed them."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"no parameter file {path}") from error
    values = {}
    for name in ("tclk", "vdd_run"):
        match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
        if not match:
            raise MeasureError(f"{path} has no {name}")
        values[name] = float(match.group(1))
    return values["tclk"], values["vdd_run"]


def signed_code(levels):
    """Trim code from the ten logic outputs, + on the T side."""
    if any(bit is None for bit in levels):
        raise MeasureError("a trim output has no valid level")
    true_side = sum(bit << k for k, bit in enumerate(levels[:4]))
    complement = sum(bit << k for k, bit in enumerate(levels[4:]))
    if true_side and complement:
        raise MeasureError("both trim sides are on")
    return true_side - complement


def analyse(table, schedule, tclk, vdd):
    """Read errors, wake cycles, final code and the rail at release of one case."""
    time = table["time"]
    reads = schedule.read_cycles()
    if not reads:
        raise MeasureError(f"schedule {schedule.name} has no read")

    # DOUT holds through the next precharge, so it is sampled there
    samples = [(index + 1) * tclk + tclk / 4 for index, _ in reads]
    bits = level_bits(time, table["dout_l"], samples, vdd)
    errors = sum(1 for bit, (_, cycle) in zip(bits, reads) if bit != cycle.data)

    first_index, first_cycle = reads[0]
    ready = level_bits(time, table["cal_done"], [first_index * tclk + tclk / 4], vdd)[0]
    if ready != 1:
        errors += 1
    first_correct = ready == 1 and bits[0] == first_cycle.data
    wake = first_index + 1 - schedule.pd_until if first_correct else NO_WAKE

    trims = [table[name] for name in TRIMS]
    final = time[-1]
    code = signed_code([level_bits(time, trim, [final], vdd)[0] for trim in trims])

    # VVDD a quarter cycle before the cycle in which PD falls
    rail = value_at(time, table["vvdd"], (schedule.pd_until - 0.25) * tclk)
    return errors, wake, code, rail


def read_splits(table, schedule, tclk, vdd):
    """Latch split of every read as it fires, signed so that the data wins."""
    time = table["time"]
    splits = []
    for index, cycle in schedule.read_cycles():
        fire = crossing(time, table["sae_i"], FIRE_SHARE * vdd, "rise", after=(index + 0.5) * tclk)
        if fire > (index + 1) * tclk:
            raise MeasureError(f"SAE_I did not fire in read cycle {index} of {schedule.name}")
        split = value_at(time, table["so_t"], fire) - value_at(time, table["so_c"], fire)
        splits.append(split if cycle.data else -split)
    return splits


def clear_release(table, schedule, tclk, vdd):
    """Delay from the release of PD to CLR_N rising, and VVDDL at that moment."""
    release = schedule.pd_until * tclk
    rise = crossing(table["time"], table["clr_n"], vdd / 2, "rise", after=release)
    return rise - release, value_at(table["time"], table["vvddl"], rise)


def read_delay(path):
    """SAE delay after the CLK fall that the timing passes chose."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"no timing file {path}") from error
    match = re.search(r"^delay\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
    if not match:
        raise MeasureError(f"{path} has no delay")
    return float(match.group(1))


def analysis_seconds(log):
    """Analysis CPU time of both transients, after a check that the logic ran."""
    try:
        text = Path(log).read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"no log {log}") from error
    failure = logic_failed(text)
    if failure:
        raise MeasureError(f"the logic did not run: {failure}")
    return cpu.analysis_seconds(text)


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        tclk, vdd = read_parameters(run / "system_params.txt")
        delay = read_delay(run / "system_timing.txt")
        results, splits, clears = [], [], []
        for schedule in (sequence.written(), sequence.long_sleep()):
            table = read_table(run / f"system_{schedule.name}.txt", COLUMNS)
            results.append(analyse(table, schedule, tclk, vdd))
            splits += read_splits(table, schedule, tclk, vdd)
            clears.append(clear_release(table, schedule, tclk, vdd))
        cpu = analysis_seconds(run / "run.log")
    except MeasureError as error:
        print(f"system: {error}", file=sys.stderr)
        return 1

    for schedule, (errors, wake, code, rail), (clear, logic_rail) in zip(("written", "sleep"), results, clears):
        print(f"case {schedule}: {errors} errors, wake {wake} cycles, code {code}, "
              f"VVDD {round(rail * 1e3)} mV at release, CLR_N {clear * 1e9:.2f} ns after it "
              f"with VVDDL at {logic_rail:.3f} V")
    print(f"SAE {delay * 1e12:.0f} ps after the CLK fall, read splits "
          f"{min(splits) * 1e3:.1f} to {max(splits) * 1e3:.1f} mV")
    print(f"errors = {sum(result[0] for result in results)}")
    print(f"wake_cycles = {max(result[1] for result in results)}")
    print(f"code = {results[0][2]}")
    print(f"split_mv = {min(splits) * 1e3:.2f}")
    print(f"clear_ns = {max(clear for clear, _ in clears) * 1e9:.2f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
