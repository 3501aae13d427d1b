# ============================================================================
# sequence.py    Cycle schedule of the system testbench
# ============================================================================

from dataclasses import dataclass, field

# wake cycle of the first read; the logic needs 2 synchroniser, 8 wait and
# 20 firing cycles after CLR_N rises, and CAL_DONE is high from the edge
# that ends the last. CLR_N follows the release of PD by up to 8 ns, four
# cycles at 500 MHz.
FIRST_READ = 34

ROWS = 16
WRITE_CYCLES = ROWS

# two cycles at 250 MHz take VVDD below 30 mV at every corner, the state
# that a longer power-down reaches
SLEEP_CYCLES = 2

# DOUT of the last read is sampled a quarter cycle after it, so a run
# stops half a cycle after the last read rather than after a full idle
TAIL = 0.5

# readback: all of column 0, then four cells of column 1
READBACK = [(row, 0) for row in range(ROWS)] + [(row, 1) for row in range(4)]


def checkerboard(row, column):
    return (row + column) % 2


@dataclass
class Cycle:
    kind: str                   # idle, write, read
    row: int = 0
    column: int = 0
    data: int = 0


@dataclass
class Schedule:
    name: str                   # written, sleep, timing
    cycles: list = field(default_factory=list)
    reset_low_until: int = 0    # RST_N rises at the start of this cycle
    pd_from: int = 0            # PD rises early in this cycle
    pd_until: int = 0           # PD falls early in this cycle: wake cycle 0

    def length(self):
        """Cycles simulated, up to the end of the run."""
        return len(self.cycles) + TAIL

    def read_cycles(self):
        return [(index, cycle) for index, cycle in enumerate(self.cycles)
                if cycle.kind == "read"]


def _readback(schedule):
    while len(schedule.cycles) < schedule.pd_until + FIRST_READ:
        schedule.cycles.append(Cycle("idle"))
    for row, column in READBACK:
        schedule.cycles.append(Cycle("read", row, column,
                                     checkerboard(row, column)))
    return schedule


def written():
    """Write column 0, power down, wake and read back."""
    schedule = Schedule("written")
    schedule.cycles = [Cycle("idle")]
    for row in range(ROWS):
        schedule.cycles.append(Cycle("write", row, 0, checkerboard(row, 0)))
    schedule.pd_from = len(schedule.cycles)
    schedule.pd_until = schedule.pd_from + SLEEP_CYCLES
    schedule.reset_low_until = schedule.pd_from + 1
    return _readback(schedule)


def timing():
    """Two reads, a 1 and then a 0, with the logic held in reset, that time SAE."""
    schedule = Schedule("timing")
    schedule.cycles = [Cycle("read", 1, 0, 1), Cycle("read", 0, 0, 0)]
    schedule.reset_low_until = len(schedule.cycles) + 1
    return schedule


def long_sleep():
    """Wake from a collapsed rail with the written data held in the cells."""
    schedule = Schedule("sleep")
    schedule.cycles = [Cycle("idle")]
    schedule.pd_from = 0
    schedule.pd_until = 1
    schedule.reset_low_until = 0
    return _readback(schedule)
