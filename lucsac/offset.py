# ============================================================================
# offset.py    Calibrated input offset of the core alone
# ============================================================================

import math
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from lucsac import ROOT, cal_cosim_netlist, draw, logic_failed, sibling_includes
from lucsac.measure import HIGH_SHARE, LOW_SHARE, MeasureError, read_table, worst

DECK      = ROOT / "benches" / "offset.sp"
SPICEINIT = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------

COLUMNS       = 4
FULL_SCALE    = 15
RESOLUTION    = 0.2e-3    # widest final bracket of every flip
LIMIT         = 0.1       # widest excursion before a search gives up
STEP_GUESS    = 4.5e-3    # trim step assumed before one is measured
CONDITION     = 0.15      # split of the warm-up firings
WARM_UP       = 2
MAX_FIRINGS   = 1000
MAX_PROBES    = 40        # firings of one flip

# calibration at 250 MHz; the logic's wake wait is a burst of N_WAKE + 2 edges,
# and the search takes four firing cycles for each of its five groups
TCLK          = 4e-9
CAL_CYCLES    = 20
WAKE_EDGES    = 10
WAKE_PERIOD   = 0.5e-9
TSTART        = WAKE_EDGES * WAKE_PERIOD + 0.5e-9
CAL_STOP      = TSTART + CAL_CYCLES * TCLK + TCLK / 4

# Firings on pins get a longer evaluation than at 250 MHz, because a split
# of 0.1 mV takes most of 2 ns to resolve at ss_cold. The precharge stays
# at 2 ns, because 1 ns left 6 mV of memory at tt and 1.5 ns left 2 mV at
# ss_cold.
TFIRE         = 0.5e-9
FIRE_PERIOD   = 4.5e-9
FIRE_LOW      = 2.5e-9
EARLY         = 0.1e-9    # decision read this long before CLK rises
UNRESOLVED    = 5e-3      # V; a node difference under this decides nothing
# Some mismatch draws at ss_cold leave ngspice no operating point, so every
# transient starts from zero with the supplies on. The wake burst and the
# warm-up firings settle the core before any decision is used.
TRAN          = "tran 5p {stop:.6g} 0 50p uic"

# ngspice drops trtol from 7 to 1 for the whole circuit once it holds an
# XSPICE device, which doubles the CPU of the calibration. The bridges only
# pass logic levels, so the calibration keeps the default that the firings,
# which have no XSPICE device, run at.
TRTOL         = 7

PARAMETERS    = {"tclk": TCLK, "tstart": TSTART, "wake_edges": WAKE_EDGES,
                 "wake_period": WAKE_PERIOD, "tfire": TFIRE,
                 "fire_period": FIRE_PERIOD, "fire_low": FIRE_LOW}

CAL_VECTORS   = ["cal_done", "cal_l",
                 "lt0", "lt1", "lt2", "lt3", "lc0", "lc1", "lc2", "lc3"]
FIRE_VECTORS  = ["xcore.so_t", "xcore.so_c"]
FIRE_MARK     = "@@fire"
TIME_MARK     = "@@time"
DIFF_MARK     = "@@diff"

# The latch difference is kept on a grid from the CLK fall to the pause. It
# is taken as linear in the split until it leaves LINEAR (a share of VDD).
TRACE_STEP    = 10e-12
LINEAR        = 0.1


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Code and decisions
# ----------------------------------------------------------------------------

def level(value, vdd, name):
    if value > HIGH_SHARE * vdd:
        return 1
    if value < LOW_SHARE * vdd:
        return 0
    raise MeasureError(f"{name} has no valid level ({value:.3f} V)")


def calibrated_code(table, vdd):
    """Signed trim code at the end of the calibration, + on the T side."""
    missing = [name for name in CAL_VECTORS if name not in table]
    if missing:
        raise MeasureError(f"no vector {', '.join(missing)} from the calibration")
    end = {name: float(table[name][-1]) for name in CAL_VECTORS}
    if level(end["cal_done"], vdd, "CAL_DONE") != 1:
        raise MeasureError("the calibration did not finish: CAL_DONE is low")
    if level(end["cal_l"], vdd, "CAL") != 0:
        raise MeasureError("CAL is still high after the calibration")
    true_side = sum(level(end[f"lt{bit}"], vdd, f"TRIM_T{bit}") << bit for bit in range(4))
    complement = sum(level(end[f"lc{bit}"], vdd, f"TRIM_C{bit}") << bit for bit in range(4))
    if true_side and complement:
        raise MeasureError(f"both trim sides are on (T {true_side}, C {complement})")
    return true_side - complement


def code_bits(code):
    """Pin levels T0..T3 and C0..C3 of a signed code."""
    if isinstance(code, bool) or not isinstance(code, int) or abs(code) > FULL_SCALE:
        raise ValueError(f"code {code!r} is not an integer within full scale")
    bits = [(abs(code) >> bit) & 1 for bit in range(4)]
    return (bits, [0] * 4) if code > 0 else ([0] * 4, bits)


def parse_firing(lines):
    """Last saved index, pause lateness in ps, times in ps from the CLK fall
    and the latch difference SO_T - SO_C in V, from the echo of one firing."""
    found = {}
    for line in lines:
        words = line.split()
        if words and words[0] in (FIRE_MARK, TIME_MARK, DIFF_MARK):
            if words[0] in found:
                raise MeasureError(f"{words[0]} printed twice by one firing")
            try:
                values = [float(word) for word in words[1:]]
            except ValueError:
                raise MeasureError(f"garbled firing line: {line.strip()[:120]}") from None
            if not values or not all(math.isfinite(value) for value in values):
                raise MeasureError(f"garbled firing line: {line.strip()[:120]}")
            found[words[0]] = values
    missing = [mark for mark in (FIRE_MARK, TIME_MARK, DIFF_MARK) if mark not in found]
    if missing:
        raise MeasureError(f"the firing printed no {', '.join(missing)} line")

    if len(found[FIRE_MARK]) != 2 or found[FIRE_MARK][0] != int(found[FIRE_MARK][0]):
        raise MeasureError(f"garbled firing line: {FIRE_MARK} {found[FIRE_MARK]}")
    end, late = int(found[FIRE_MARK][0]), found[FIRE_MARK][1]
    times, difference = np.array(found[TIME_MARK]), np.array(found[DIFF_MARK])
    if len(times) != len(difference) or len(times) < 2:
        raise MeasureError(f"the firing printed {len(times)} times and "
                           f"{len(difference)} differences")
    # six digits can print two close steps of the first firing alike
    if np.any(np.diff(times) < 0):
        raise MeasureError("the firing times run backwards")
    return end, late, times, difference


def trace(times, difference, vdd):
    """SO_T - SO_C as a share of VDD on the grid from the CLK fall to the pause."""
    grid = np.arange(0.0, FIRE_LOW - EARLY + TRACE_STEP / 2, TRACE_STEP) * 1e12
    if times[0] > grid[0] or times[-1] < grid[-1] - 1.0:
        raise MeasureError(f"the firing covers {times[0]:.1f} to {times[-1]:.1f} ps, "
                           f"not 0 to {grid[-1]:.1f} ps")
    return np.interp(grid, times, difference) / vdd


def decision(difference, vdd):
    """1 when SO_T wins, 0 when SO_C wins, read on the latch nodes.

    DOUT is not read: after a split of a fraction of a millivolt it can still
    be on its way through the set-reset latch at the sampling time. For the
    same reason the latch nodes themselves may still be short of half VDD at
    ss_cold. The latch regenerates away from its balance point, so a firing
    left that close to the flip takes the sign of the node difference, as
    long as the difference stands clear of numerical noise.
    """
    if abs(difference) < UNRESOLVED:
        raise MeasureError(f"latch unresolved at the sampling time "
                           f"(SO_T - SO_C = {difference:.3f} V)")
    return int(difference > 0)


# ----------------------------------------------------------------------------
# Flip search
# ----------------------------------------------------------------------------

class Probe:
    """One firing: the split, the decision and the latch trace if there is one."""

    def __init__(self, split, wins, trace=None):
        self.split = split
        self.wins = wins
        self.trace = trace


class Flip:
    """Midpoint of a bracket of two firings that decided opposite ways."""

    def __init__(self, low, high):
        self.low = low
        self.high = high
        self.value = (low.split + high.split) / 2


def linear_index(*probes):
    """Last grid index at which every trace is still in its linear range."""
    if any(probe.trace is None for probe in probes):
        return None
    inside = np.all([np.abs(probe.trace) < LINEAR for probe in probes], axis=0)
    if inside.all():
        return len(inside) - 1
    first_out = int(np.argmin(inside))
    return first_out - 1 if first_out > 0 else None


def secant(first, second):
    """Split at which the line through two traces crosses zero, or None."""
    index = linear_index(first, second)
    if index is None or first.split == second.split:
        return None
    slope = (second.trace[index] - first.trace[index]) / (second.split - first.split)
    if slope <= 0:
        return None
    return first.split - first.trace[index] / slope


def newton(probe, reference):
    """Flip from one trace, with the gain and the level at the flip taken
    from the final bracket of an earlier flip."""
    if reference is None:
        return None
    index = linear_index(probe, reference.low, reference.high)
    if index is None:
        return None
    low, high = reference.low, reference.high
    slope = (high.trace[index] - low.trace[index]) / (high.split - low.split)
    if slope <= 0:
        return None
    at_flip = (low.trace[index] + high.trace[index]) / 2
    return probe.split - (probe.trace[index] - at_flip) / slope


def as_probe(split, answer):
    if isinstance(answer, Probe):
        return answer
    return Probe(split, int(answer))


def find_flip(decide, center, span, resolution=RESOLUTION, limit=LIMIT, reference=None):
    """Split at which decide() turns from 0 to 1, bracketed within resolution.

    decide(split) gives 1 above the flip and 0 below it, as a Probe that can
    carry the latch trace or as a bare decision. The first firing is at
    center. Traces place the next firings by regula falsi inside a bracket
    and by extrapolation outside one, with reference (an earlier Flip) for
    the gain while a flip has one firing. Without a bracket the reach from
    center starts at span and grows by four up to limit.
    """
    if span <= 0 or resolution <= 0:
        raise ValueError("span and resolution must be positive")
    probes = []

    def fire(split):
        if len(probes) >= MAX_PROBES:
            raise MeasureError(f"no bracket of {1e3 * resolution:.2f} mV after "
                               f"{MAX_PROBES} firings near {1e3 * center:+.2f} mV")
        probes.append(as_probe(split, decide(split)))

    fire(center)
    reach = span
    wrong_side = False
    moved = []
    while True:
        below = [probe for probe in probes if not probe.wins]
        above = [probe for probe in probes if probe.wins]
        low = max(below, key=lambda probe: probe.split) if below else None
        high = min(above, key=lambda probe: probe.split) if above else None

        # bracket: regula falsi, closed by a firing one resolution from an end
        if low and high:
            width = high.split - low.split
            if width <= resolution * (1 + 1e-9):
                return Flip(low, high)
            guess = secant(low, high)
            # Illinois guard: an end that holds twice in a row gets a halving
            stuck = len(moved) >= 2 and moved[-1] == moved[-2]
            if width <= 2 * resolution or guess is None or stuck:
                target = (low.split + high.split) / 2
                moved.clear()
            elif guess - low.split < resolution:
                target = low.split + resolution
            elif high.split - guess < resolution:
                target = high.split - resolution
            elif guess - low.split > high.split - guess:
                target = guess - resolution / 2
            else:
                target = guess + resolution / 2
            fire(target)
            moved.append("high" if probes[-1].wins else "low")
            continue

        # One side only: step toward the flip, past the guess by half a
        # resolution. Two firings on one side extrapolate better than one
        # with an earlier gain, because at ff_hot the latch gain falls off
        # within a millivolt of the flip.
        near = high or low
        direction = -1 if near.wins else 1
        if len(probes) >= 2:
            nearest = sorted(probes, key=lambda probe: direction * probe.split)
            guess = secant(nearest[-2], nearest[-1])
        else:
            guess = newton(near, reference)
        distance = None if guess is None else direction * (guess - near.split)
        if distance is None:
            step = reach
        elif distance <= 0:
            # the trace puts the flip behind the firing: try just past it once
            step = reach if wrong_side else resolution
            wrong_side = True
        else:
            step = distance + resolution / 2
        edge = center + direction * limit
        if direction * (edge - near.split) <= 0:
            raise MeasureError(f"no flip within {1e3 * center:+.2f} +- {1e3 * limit:.2f} mV: "
                               f"the decision is {near.wins} throughout")
        target = near.split + direction * min(step, reach)
        if direction * (target - edge) > 0:
            target = edge
        reach = min(4 * reach, limit)
        fire(target)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def trim_step(pre, probed, probe_code):
    """Offset shift a unit of code, from the flips at code 0 and probe_code;
    at code 15 it is the full scale averaged over the units.

    A positive code trims the T side, which moves the flip up, so a trim that
    acts backwards gives a negative step.
    """
    if probe_code == 0:
        raise ValueError("the probe code must not be 0")
    return (probed - pre) / probe_code


def residual(columns):
    """Worst offset magnitude among the four columns."""
    if len(columns) != COLUMNS:
        raise MeasureError(f"{len(columns)} columns measured, expected {COLUMNS}")
    return abs(worst(columns)[1])


def figures_text(results):
    names = ["residual_mv", "pre_offset_mv", "code", "lsb_mv", "full_scale_mv", "cpu_s"]
    lines = []
    for name in names:
        if name not in results:
            raise MeasureError(f"no value for {name}")
        value = results[name]
        if name == "code":
            lines.append(f"{name} = {int(value)}")
        elif not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        else:
            lines.append(f"{name} = {value:.2f}")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# ngspice session
# ----------------------------------------------------------------------------

class Session:
    """One ngspice process in pipe mode, fed one group of commands at a time."""

    def __init__(self, deck, folder, name):
        self.folder = Path(folder)
        self.count = 0
        self.log_path = self.folder / f"{name}.log"
        self.log = open(self.log_path, "w")
        # stderr goes to the same file, so no pipe can fill and stall ngspice
        self.process = subprocess.Popen(
            ["ngspice", "-p", str(deck)], cwd=self.folder, env=spice_environment(),
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=self.log,
            text=True, bufsize=1)

    def run(self, *commands):
        self.count += 1
        marker = f"@@done {self.count}"
        try:
            self.process.stdin.write("\n".join(commands) + f"\necho {marker}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise BenchError(f"ngspice ended before: {'; '.join(commands)}") from None
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise BenchError(f"ngspice ended during: {'; '.join(commands)}")
            self.log.write(line)
            if line.strip() == marker:
                return lines
            lines.append(line)

    def text(self):
        if not self.log.closed:
            self.log.flush()
        return self.log_path.read_text(errors="replace")

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            try:
                self.process.wait(timeout=60)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        self.log.close()
        return self.process.returncode


def spice_environment():
    environment = dict(os.environ)
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    environment["PDK"] = "ihp-sg13g2"
    return environment


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def write_decks(run):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    pdk_root = Path(spice_environment()["PDK_ROOT"])
    spiceinit = (pdk_root / SPICEINIT).read_text()
    (run / ".spiceinit").write_text(spiceinit + "\nset num_threads=1\n")
    (run / "cal_cosim.sp").write_text(cal_cosim_netlist(run))

    title, body = DECK.read_text().replace("$ROOT", str(ROOT)).split("\n", 1)
    decks = {}
    for name, calibrating in (("calibration", 1), ("firing", 0)):
        lines = [title,
                 f".include {header}",
                 f".include {netlist}",
                 *sibling_includes(),
                 f".include {run / 'cal_cosim.sp'}",
                 f".param calibrating={calibrating}",
                 *[f".param {name}={value:.6g}" for name, value in PARAMETERS.items()],
                 body]
        decks[name] = run / f"offset_{name}.sp"
        decks[name].write_text("\n".join(lines))
    return decks


# ----------------------------------------------------------------------------
# Calibration
# ----------------------------------------------------------------------------

def calibrate(deck, run, vdd, probes=()):
    """Trim code that the logic leaves, and the log, which holds the output
    of the probes run after the transient."""
    session = Session(deck, run, "calibration")
    data = run / "calibration.txt"
    data.unlink(missing_ok=True)
    try:
        session.run(f"set xtrtol={TRTOL}",
                    "save " + " ".join(f"v({name})" for name in CAL_VECTORS),
                    TRAN.format(stop=CAL_STOP),
                    f"wrdata {data.name} " + " ".join(f"v({name})" for name in CAL_VECTORS),
                    *probes)
    finally:
        status = session.close()
    log = session.text()
    failure = logic_failed(log)
    if failure:
        raise BenchError(f"the logic did not run: {failure}")
    if status != 0:
        raise BenchError(f"ngspice exited {status} in the calibration")
    if "simulation(s) aborted" in log or not data.is_file():
        raise BenchError("the calibration transient failed; see calibration.log")
    table = read_table(data, CAL_VECTORS)
    if table["time"][-1] < CAL_STOP * (1 - 1e-6):
        raise BenchError(f"the calibration transient stopped at {table['time'][-1]:.4g} s")
    return calibrated_code(table, vdd), log


# ----------------------------------------------------------------------------
# Firings
# ----------------------------------------------------------------------------

class Firing:
    """Dummy reads of one transient, one per clock cycle, paused in between."""

    def __init__(self, session, vdd):
        self.session = session
        self.vdd = vdd
        self.count = 0
        self.column = 0
        self.saved = 0
        self.reference = None
        session.run("save " + " ".join(f"v({name})" for name in FIRE_VECTORS))

    def setup(self, code, column):
        true_bits, complement_bits = code_bits(code)
        commands = [f"alter vpt{bit} dc={true_bits[bit] * self.vdd}" for bit in range(4)]
        commands += [f"alter vpc{bit} dc={complement_bits[bit] * self.vdd}" for bit in range(4)]
        commands += [f"alter vcol0 dc={(column & 1) * self.vdd}",
                     f"alter vcol1 dc={(column >> 1) * self.vdd}"]
        for other in range(COLUMNS):
            if other != column:
                commands += [f"alter vbt{other} dc=0", f"alter vbc{other} dc=0"]
        self.session.run(*commands)
        self.column = column

    def __call__(self, split):
        if self.count >= MAX_FIRINGS:
            raise BenchError(f"more than {MAX_FIRINGS} firings")
        fall = TFIRE + self.count * FIRE_PERIOD
        pause = fall + FIRE_LOW - EARLY
        start = "resume" if self.count else TRAN.format(stop=TFIRE + MAX_FIRINGS * FIRE_PERIOD)
        self.count += 1
        span = f"[{self.saved}, fire_end]"
        # echo prints six digits, so times are given in ps from the CLK fall
        lines = self.session.run(
            f"alter vbt{self.column} dc={split / 2:.9g}",
            f"alter vbc{self.column} dc={-split / 2:.9g}",
            "delete all", f"stop when time > {pause:.12g}", start,
            "let fire_end = length(time) - 1",
            f"let fire_late = (time[fire_end] - {pause:.12g}) * 1e12",
            f"let fire_time = (time{span} - {fall:.12g}) * 1e12",
            f"let fire_diff = v({FIRE_VECTORS[0]}){span} - v({FIRE_VECTORS[1]}){span}",
            f"echo {FIRE_MARK} $&fire_end $&fire_late",
            f"echo {TIME_MARK} $&fire_time",
            f"echo {DIFF_MARK} $&fire_diff")
        end, late, times, difference = parse_firing(lines)
        if not 0 <= late < 1e12 * EARLY:
            raise BenchError(f"firing {self.count} paused {late:.4g} ps from {pause:.6g} s, "
                             f"so the transient did not run to it")
        if end < self.saved or len(times) != end - self.saved + 1:
            raise MeasureError(f"firing {self.count} printed {len(times)} points "
                               f"for indices {self.saved} to {end}")
        self.saved = end
        return Probe(split, decision(difference[-1], self.vdd), trace(times, difference, self.vdd))


def flip(firing, code, column, center, span):
    """Flip of one column at one code; its bracket guides the next search."""
    firing.setup(code, column)
    found = find_flip(firing, center, span, reference=firing.reference)
    firing.reference = found
    return found.value


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def measure(run, vdd, devices):
    decks = write_decks(run)
    code, calibration_log = calibrate(decks["calibration"], run, vdd,
                                      draw.probe_commands("xcore", devices))

    session = Session(decks["firing"], run, "firing")
    try:
        firing = Firing(session, vdd)

        # the operating point leaves the trim units as no firing does
        firing.setup(code, 0)
        for index in range(WARM_UP):
            firing(CONDITION if index % 2 else -CONDITION)

        # calibrated code on every column, then code 0 and the probe code
        columns = [flip(firing, code, 0, 0.0, 2e-3)]
        for column in range(1, COLUMNS):
            columns.append(flip(firing, code, column, columns[0], 1e-3))
        pre = flip(firing, 0, 0, columns[0] - code * STEP_GUESS, 2e-3)
        step = trim_step(pre, columns[0], code) if code else STEP_GUESS
        if not STEP_GUESS / 4 < step < 4 * STEP_GUESS:
            step = STEP_GUESS

        # the trim compresses, so the step is taken at code 1 and over code 15
        side = 1 if code >= 0 else -1
        least = flip(firing, side, 0, pre + side * step, 2e-3)
        full = flip(firing, side * FULL_SCALE, 0, pre + side * FULL_SCALE * step, 4e-3)
        firing_draws = "".join(session.run(*draw.probe_commands("xcore", devices)))
    finally:
        status = session.close()
    if status != 0:
        raise BenchError(f"ngspice exited {status} after the firings")
    draw.check(calibration_log, firing_draws, devices, ("calibration", "firings"), "offset")

    return {"residual_mv":   1e3 * float(residual(columns)),
            "pre_offset_mv": 1e3 * float(pre),
            "code":          code,
            "lsb_mv":        1e3 * float(trim_step(pre, least, side)),
            "full_scale_mv": 1e3 * float(trim_step(pre, full, side * FULL_SCALE)),
            "flips":         {"calibrated code": columns, "code 0": [pre],
                              f"code {side:+d}": [least], f"code {side * FULL_SCALE:+d}": [full]},
            "firings":       firing.count}


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        results = measure(run, vdd, draw.core_devices(os.environ["SIGNOFF_NETLIST"]))
    except (BenchError, MeasureError, OSError, KeyError, ValueError) as error:
        print(f"offset: {error}; logs in {run}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    results["cpu_s"] = usage.ru_utime + usage.ru_stime
    for name, values in results["flips"].items():
        text = ", ".join(f"{1e3 * value:+.2f}" for value in values)
        print(f"offset: flip at {name}: {text} mV", file=sys.stderr)
    print(f"offset: {results['firings']} firings", file=sys.stderr)
    print(figures_text(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
