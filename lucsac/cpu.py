# ============================================================================
# cpu.py    Analysis CPU seconds of a deck bench, from its ngspice log
# ============================================================================

import os
import re
import sys
from pathlib import Path

from lucsac.measure import MeasureError

# ngspice prints this after each transient that the deck follows with
# 'rusage time'; a reset clears the count, so every line is one run
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$", re.M)


def analysis_seconds(text):
    """Sum of the analysis times that an ngspice log reports."""
    values = ANALYSIS.findall(text)
    if not values:
        raise MeasureError("the log reports no analysis time")
    try:
        seconds = [float(value) for value in values]
    except ValueError as error:
        raise MeasureError(f"unreadable analysis time: {error}") from None
    if any(value < 0 or value != value for value in seconds):
        raise MeasureError("negative or undefined analysis time")
    return sum(seconds)


def log_seconds(path):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"no log {path}") from error
    return analysis_seconds(text)


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        seconds = log_seconds(run / "run.log")
    except MeasureError as error:
        print(f"cpu: {error}", file=sys.stderr)
        return 1
    print(f"cpu_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
