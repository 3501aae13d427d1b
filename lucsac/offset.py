# ============================================================================
# offset.py    Calibrated input offset of the core alone
# ============================================================================

import math
import os
import resource
import subprocess
import sys
from pathlib import Path

from lucsac import ROOT, cal_cosim_netlist, logic_failed, sibling_includes
from lucsac.measure import HIGH_SHARE, LOW_SHARE, MeasureError, read_table, worst

DECK      = ROOT / "benches" / "offset.sp"
SPICEINIT = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------

COLUMNS       = 4
FULL_SCALE    = 15
PROBE_CODE    = 8         # code whose flip against code 0 gives the step
RESOLUTION    = 0.1e-3    # final bracket of every bisection
LIMIT         = 0.1       # widest half bracket before a search gives up
STEP_GUESS    = 3e-3      # trim step assumed before one is measured
CONDITION     = 0.15      # split of the warm-up firings
WARM_UP       = 2
MAX_FIRINGS   = 1000

# calibration at 250 MHz; the logic's wake wait is a burst of N_WAKE + 2 edges
TCLK          = 4e-9
WAKE_EDGES    = 10
WAKE_PERIOD   = 0.5e-9
TSTART        = WAKE_EDGES * WAKE_PERIOD + 0.5e-9
CAL_STOP      = TSTART + FULL_SCALE * TCLK + TCLK / 4

# Firings on pins get a longer evaluation than at 250 MHz, because a split
# of 0.1 mV takes most of 2 ns to resolve at ss_cold. A precharge of 1 ns
# left 6 mV of memory at tt, so it stays at 2 ns.
TFIRE         = 0.5e-9
FIRE_PERIOD   = 4.5e-9
FIRE_LOW      = 2.5e-9
EARLY         = 0.1e-9    # decision read this long before CLK rises
# Some mismatch draws at ss_cold leave ngspice no operating point, so every
# transient starts from zero with the supplies on. The wake burst and the
# warm-up firings settle the core before any decision is used.
TRAN          = "tran 5p {stop:.6g} 0 50p uic"

PARAMETERS    = {"tclk": TCLK, "tstart": TSTART, "wake_edges": WAKE_EDGES,
                 "wake_period": WAKE_PERIOD, "tfire": TFIRE,
                 "fire_period": FIRE_PERIOD, "fire_low": FIRE_LOW}

CAL_VECTORS   = ["dout", "cal_done", "cal_l",
                 "lt0", "lt1", "lt2", "lt3", "lc0", "lc1", "lc2", "lc3"]
FIRE_VECTORS  = ["dout", "xcore.so_t", "xcore.so_c"]
FIRE_MARK     = "@@fire"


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
    """DOUT, SO_T and SO_C in V, and the pause in ps past its set time."""
    for line in lines:
        words = line.split()
        if words and words[0] == FIRE_MARK:
            try:
                values = [float(word) for word in words[1:]]
            except ValueError:
                raise MeasureError(f"garbled firing line: {line.strip()}") from None
            if len(values) != 4 or not all(math.isfinite(value) for value in values):
                raise MeasureError(f"garbled firing line: {line.strip()}")
            return tuple(values)
    raise MeasureError("the firing printed no result")


def decision(so_t, so_c, vdd):
    """1 when SO_T wins, 0 when SO_C wins, read on the latch nodes.

    DOUT is not read: after a split of a fraction of a millivolt it can still
    be on its way through the set-reset latch at the sampling time.
    """
    split = so_t - so_c
    if abs(split) < 0.5 * vdd:
        raise MeasureError(f"latch unresolved at the sampling time (SO_T - SO_C = {split:.3f} V)")
    return int(split > 0)


# ----------------------------------------------------------------------------
# Bisection
# ----------------------------------------------------------------------------

def find_flip(decide, center, span, resolution=RESOLUTION, limit=LIMIT):
    """Split at which decide() turns from 0 to 1, to within resolution.

    The bracket center +- span is widened by four until it holds the flip or
    reaches limit. decide(split) must be 1 above the flip and 0 below it.
    """
    if span <= 0 or resolution <= 0:
        raise ValueError("span and resolution must be positive")
    low, high = center - span, center + span
    low_wins, high_wins = decide(low), decide(high)
    while low_wins == high_wins:
        if span >= limit:
            raise MeasureError(f"no flip within {1e3 * center:+.2f} +- {1e3 * span:.2f} mV: "
                               f"the decision is {low_wins} throughout")
        span = min(4 * span, limit)
        if low_wins:
            high, high_wins = low, 1
            low = center - span
            low_wins = decide(low)
        else:
            low, low_wins = high, 0
            high = center + span
            high_wins = decide(high)
    if low_wins and not high_wins:
        raise MeasureError(f"the decision falls from 1 to 0 between {1e3 * low:+.2f} and "
                           f"{1e3 * high:+.2f} mV, so the split acts with the wrong sign")

    while high - low > resolution:
        split = (low + high) / 2
        if decide(split):
            high = split
        else:
            low = split
    return (low + high) / 2


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def trim_step(pre, probed, probe_code):
    """Offset shift a unit of code, from the flips at code 0 and probe_code.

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
    names = ["residual_mv", "pre_offset_mv", "code", "trim_step_mv", "cpu_s"]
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

def calibrate(deck, run, vdd):
    session = Session(deck, run, "calibration")
    data = run / "calibration.txt"
    data.unlink(missing_ok=True)
    try:
        session.run("save " + " ".join(f"v({name})" for name in CAL_VECTORS),
                    TRAN.format(stop=CAL_STOP),
                    f"wrdata {data.name} " + " ".join(f"v({name})" for name in CAL_VECTORS))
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
    return calibrated_code(table, vdd)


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
        pause = TFIRE + self.count * FIRE_PERIOD + FIRE_LOW - EARLY
        start = "resume" if self.count else TRAN.format(stop=TFIRE + MAX_FIRINGS * FIRE_PERIOD)
        self.count += 1
        last = "[length(time)-1]"
        # echo prints six digits, so the stop is given as its distance in ps
        lines = self.session.run(
            f"alter vbt{self.column} dc={split / 2:.9g}",
            f"alter vbc{self.column} dc={-split / 2:.9g}",
            "delete all", f"stop when time > {pause:.12g}", start,
            *[f"let fire_{index} = v({name}){last}" for index, name in enumerate(FIRE_VECTORS)],
            f"let fire_late = (time{last} - {pause:.12g}) * 1e12",
            f"echo {FIRE_MARK} $&fire_0 $&fire_1 $&fire_2 $&fire_late")
        _, so_t, so_c, late = parse_firing(lines)
        if not 0 <= late < 1e12 * EARLY:
            raise BenchError(f"firing {self.count} paused {late:.4g} ps from {pause:.6g} s, "
                             f"so the transient did not run to it")
        return decision(so_t, so_c, self.vdd)


def flip(firing, code, column, center, span):
    firing.setup(code, column)
    return find_flip(firing, center, span)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def measure(run, vdd):
    decks = write_decks(run)
    code = calibrate(decks["calibration"], run, vdd)

    session = Session(decks["firing"], run, "firing")
    try:
        firing = Firing(session, vdd)

        # the operating point leaves the trim units as no firing does
        firing.setup(code, 0)
        for index in range(WARM_UP):
            firing(CONDITION if index % 2 else -CONDITION)

        # calibrated code on every column, then code 0 and the probe code
        columns = [flip(firing, code, 0, 0.0, 4e-3)]
        for column in range(1, COLUMNS):
            columns.append(flip(firing, code, column, columns[0], 1e-3))
        pre = flip(firing, 0, 0, columns[0] - code * STEP_GUESS, 4e-3)
        probe = PROBE_CODE if code >= 0 else -PROBE_CODE
        probed = flip(firing, probe, 0, pre + probe * STEP_GUESS, 2e-3 + 0.5 * PROBE_CODE * STEP_GUESS)
    finally:
        status = session.close()
    if status != 0:
        raise BenchError(f"ngspice exited {status} after the firings")

    return {"residual_mv":   1e3 * residual(columns),
            "pre_offset_mv": 1e3 * pre,
            "code":          code,
            "trim_step_mv":  1e3 * trim_step(pre, probed, probe),
            "flips":         {"calibrated code": columns, "code 0": [pre], f"code {probe:+d}": [probed]},
            "firings":       firing.count}


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        results = measure(run, vdd)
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
