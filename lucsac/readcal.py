# ============================================================================
# readcal.py    Calibrated reads of the whole column at a 30 mV split
# ============================================================================

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from lucsac import ROOT, draw, sibling_includes
from lucsac.measure import MeasureError
from lucsac.offset import BenchError, calibrate, code_bits, spice_environment, write_decks

DECK = ROOT / "benches" / "readcal.sp"

PINS   = re.compile(r"^\.param pin_t0=0 .*\n\.param pin_c0=0 .*\n", re.M)
WRONG  = re.compile(r"^\.param wrong_t=0 wrong_c=1\n", re.M)
TRAN   = re.compile(r"^(\s*tran \S+ \S+ \S+ \S+)\s*$", re.M)
SKIP   = re.compile(r"^\.param skip=1\n", re.M)
SOURCE = re.compile(r"^source (\S+)\s*$", re.M)
END    = re.compile(r"^\.endc\s*\n", re.M)
NO_OPERATING_POINT = "Transient op failed"
RESULT = re.compile(r"^readcal result: errors (\S+) split_mv (\S+) wrong_side_errors (\S+)"
                    r" wrong_split_mv (\S+)\s*$", re.M)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def wrong_side(code):
    """Pin levels (T, C) of full scale on the side that the code leaves off.

    Code 0 carries no side, so the complement side is taken.
    """
    return (1, 0) if code < 0 else (0, 1)


def pin_lines(code):
    true_bits, complement_bits = code_bits(code)
    wrong_t, wrong_c = wrong_side(code)
    return (" ".join([".param"] + [f"pin_t{bit}={true_bits[bit]}" for bit in range(4)]) + "\n"
            + " ".join([".param"] + [f"pin_c{bit}={complement_bits[bit]}" for bit in range(4)])
            + "\n",
            f".param wrong_t={wrong_t} wrong_c={wrong_c}\n")


def column_deck(template, code, header, netlist, probes=()):
    """The read deck with models, cells, the code and the draw probes written in."""
    pins, wrong = pin_lines(code)
    text, found = PINS.subn(pins, template.replace("$ROOT", str(ROOT)))
    if found != 1:
        raise BenchError("the read deck has no pin parameter lines to set")
    text, found = WRONG.subn(wrong, text)
    if found != 1:
        raise BenchError("the read deck has no wrong-side parameter line to set")
    text, found = END.subn("".join(f"{line}\n" for line in probes) + ".endc\n", text)
    if found != 1:
        raise BenchError("the read deck has no control block to end")
    title, body = text.split("\n", 1)
    return "\n".join([title, f".include {header}", f".include {netlist}",
                      *sibling_includes(), body])


def parse(log):
    """Errors, split in mV, wrong-side errors and the larger wrong-side split
    in mV from the deck's result line."""
    found = RESULT.findall(log)
    if len(found) != 1:
        raise MeasureError(f"{len(found)} result lines from the read deck, expected 1")
    try:
        errors, split, wrong, wrong_split = (float(value) for value in found[0])
    except ValueError:
        raise MeasureError(f"garbled result line: {found[0]}") from None
    for name, value in (("errors", errors), ("wrong-side errors", wrong)):
        if value not in (0, 1, 2):
            raise MeasureError(f"{name} {value:g} is not a count of two reads")
    return int(errors), split, int(wrong), wrong_split


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def from_set_states(deck, folder):
    """The deck with every transient started from its .ic states (uic),
    and with cycle 0 simulated to settle them. A script that the deck
    sources gets a uic copy in folder."""
    def sourced(match):
        script = Path(match.group(1))
        text, found = TRAN.subn(r"\1 uic", script.read_text())
        if found == 0:
            raise BenchError(f"{script.name} has no transient to start from set states")
        copy = Path(folder) / f"{script.stem}_uic{script.suffix}"
        copy.write_text(text)
        return f"source {copy}"

    text, scripts = SOURCE.subn(sourced, deck)
    text, found = TRAN.subn(r"\1 uic", text)
    if found + scripts == 0:
        raise BenchError("the read deck has no transient to start from set states")
    text, found = SKIP.subn(".param skip=0\n", text)
    if found != 1:
        raise BenchError("the read deck has no skip parameter to clear")
    return text


def simulate(run, name, text):
    deck = run / f"{name}.sp"
    deck.write_text(text)
    log_path = run / f"{name}.log"
    with open(log_path, "w") as log:
        status = subprocess.run(["ngspice", "-b", str(deck)], cwd=run, env=spice_environment(),
                                stdout=log, stderr=subprocess.STDOUT).returncode
    return status, log_path.read_text(errors="replace")


def read_column(run, code, probes):
    text = column_deck(DECK.read_text(), code, os.environ["SIGNOFF_HEADER"],
                       os.environ["SIGNOFF_NETLIST"], probes)
    status, log = simulate(run, "readcal_column", text)
    if NO_OPERATING_POINT in log:
        print("readcal: no operating point, so the reads start from set states",
              file=sys.stderr)
        status, log = simulate(run, "readcal_column_uic", from_set_states(text, run))
    if status != 0:
        raise BenchError(f"ngspice exited {status} in the reads")
    return parse(log), log


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        devices = draw.core_devices(os.environ["SIGNOFF_NETLIST"])
        decks = write_decks(run)
        code, calibration_log = calibrate(decks["calibration"], run, vdd,
                                          draw.probe_commands("xcore", devices))
        (errors, split, wrong, wrong_split), log = read_column(run, code,
                                                  draw.probe_commands("xcol.xcore", devices))
        draw.check(calibration_log, log, devices, ("calibration", "reads"), "readcal")
    except (BenchError, MeasureError, OSError, KeyError, ValueError) as error:
        print(f"readcal: {error}; logs in {run}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    if wrong == 0:
        print("readcal: full scale on the wrong side gave no error, so the bench "
              "cannot see an offset", file=sys.stderr)
        return 1
    print(f"errors = {errors}")
    print(f"code = {code}")
    print(f"split_mv = {split:.2f}")
    print(f"wrong_side_errors = {wrong}")
    print(f"wrong_split_mv = {wrong_split:.2f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
