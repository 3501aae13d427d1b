# ============================================================================
# readcal.py    Calibrated reads of the whole column at a 30 mV split
# ============================================================================

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from lucsac import ROOT, cal_cosim_netlist, logic_failed, sibling_includes

DECK = ROOT / "benches" / "readcal.sp"

RESULT = re.compile(r"^readcal result: errors (\S+) code (\S+) split_mv (\S+) "
                    r"wrong_side_errors (\S+)\s*$", re.M)


def with_root(text):
    return text.replace("$ROOT", str(ROOT))


def write_deck(run):
    """Deck for this corner and sample: models, cells, logic, template."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    (run / "cal_cosim.sp").write_text(cal_cosim_netlist(run))
    template = with_root(DECK.read_text())
    title, body = template.split("\n", 1)
    deck = "\n".join([title,
                      f".include {header}",
                      f".include {netlist}",
                      *sibling_includes(),
                      f".include {run / 'cal_cosim.sp'}",
                      body])
    path = run / "readcal_run.sp"
    path.write_text(deck)
    return path


def parse(log):
    match = RESULT.search(log)
    if not match:
        raise ValueError("the deck printed no result line")
    errors, code, split, wrong = (float(value) for value in match.groups())
    return int(round(errors)), int(round(code)), split, int(round(wrong))


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    deck = write_deck(run)
    with open(run / "readcal.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", str(deck)], cwd=run,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    text = (run / "readcal.log").read_text(errors="replace")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    if status != 0:
        print(f"readcal: ngspice exited {status}; see {run / 'readcal.log'}", file=sys.stderr)
        return 1
    failure = logic_failed(text)
    if failure:
        print(f"readcal: {failure}; see {run / 'readcal.log'}", file=sys.stderr)
        return 1
    try:
        errors, code, split, wrong = parse(text)
    except ValueError as error:
        print(f"readcal: {error}; see {run / 'readcal.log'}", file=sys.stderr)
        return 1
    if wrong == 0:
        print("readcal: full scale on the wrong side gave no error, so the bench "
              "cannot see an offset", file=sys.stderr)
        return 1
    print(f"errors = {errors}")
    print(f"code = {code}")
    print(f"split_mv = {split:.2f}")
    print(f"wrong_side_errors = {wrong}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
