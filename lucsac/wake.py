# ============================================================================
# wake.py    Calibration decisions against the logic's sampling edges
# ============================================================================

import os
import sys
from pathlib import Path

from lucsac.measure import MeasureError, crossing, crossings, read_table, value_at
from lucsac.system import analysis_seconds, read_parameters

COLUMNS = ["clk", "dout_l", "sae_i", "cal", "cal_done"]

# a sign bit and four magnitude bits, four firings each
FIRINGS = 20

# the tail fires as SAE_I passes this share of vdd
FIRE_SHARE = 0.2


def firings(table, vdd):
    """Times at which the tail fires while CAL is high."""
    time = table["time"]
    fires = crossings(time, table["sae_i"], FIRE_SHARE * vdd, "rise")
    return [float(t) for t in fires if value_at(time, table["cal"], t) > vdd / 2]


def decisions(table, tclk, vdd):
    """Margin and sampled state of every calibration firing.

    The logic takes DOUT at the falling CLK edge that starts the next
    firing. A firing's decision is DOUT as it stands as the next firing
    fires, or half a period after the edge for the last one, and its last
    change is the last crossing of half vdd before then.
    """
    time = table["time"]
    fires = firings(table, vdd)
    if len(fires) != FIRINGS:
        raise MeasureError(f"{len(fires)} calibration firings found, not {FIRINGS}")

    half = vdd / 2
    changes = crossings(time, table["dout_l"], half)
    results = []
    for index, fire in enumerate(fires):
        rise = crossing(time, table["clk"], half, "rise", after=fire)
        edge = crossing(time, table["clk"], half, "fall", after=rise)
        end = fires[index + 1] if index + 1 < len(fires) else edge + tclk / 2
        if end > time[-1]:
            raise MeasureError(f"the run ends before firing {index} has settled")
        settled = value_at(time, table["dout_l"], end) > half
        sampled = value_at(time, table["dout_l"], edge) > half
        before = changes[changes < end]
        last = before[-1] if len(before) else time[0]
        results.append((edge - last, sampled == settled))
    return results


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        tclk, vdd = read_parameters(run / "wake_params.txt")
        table = read_table(run / "wake.txt", COLUMNS)
        results = decisions(table, tclk, vdd)
        seconds = analysis_seconds(run / "run.log")
        if value_at(table["time"], table["cal_done"], table["time"][-1]) < vdd / 2:
            raise MeasureError("CAL_DONE is still low at the end of the run")
    except MeasureError as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1

    margins = [margin for margin, _ in results]
    for index, (margin, taken) in enumerate(results):
        print(f"firing {index:2d}: last DOUT change {margin * 1e9:7.3f} ns before its edge"
              f"{'' if taken else ', not sampled'}")
    print(f"missed = {sum(1 for _, taken in results if not taken)}")
    print(f"margin_ns = {min(margins) * 1e9:.3f}")
    print(f"cpu_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
