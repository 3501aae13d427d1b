# ============================================================================
# draw.py    Mismatch draw of the core, compared between decks
# ============================================================================

import math
import re
import sys
from pathlib import Path

from lucsac.measure import MeasureError

CELL      = "lucsac_core"
MARK      = "@@draw"
TOLERANCE = 1e-8        # V; echo prints six digits of a shift near 1 mV
DEVICE    = re.compile(r"^(x\S+)\s.*?\b(sg13_lv_nmos|sg13_lv_pmos)\b", re.I)


# ----------------------------------------------------------------------------
# Devices and probes
# ----------------------------------------------------------------------------

def core_devices(netlist):
    """First and last sg13_lv transistor of the core, as (instance, model)."""
    try:
        lines = Path(netlist).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"no netlist {netlist}") from error
    devices, inside = [], False
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == CELL:
            inside = True
        elif keyword == ".ends" and inside:
            break
        elif inside:
            match = DEVICE.match(line)
            if match:
                devices.append((match.group(1).lower(), match.group(2).lower()))
    if not devices:
        raise MeasureError(f"{netlist} holds no sg13_lv transistor of {CELL}")
    return [devices[0], devices[-1]]


def probe_commands(path, devices):
    """ngspice commands that echo the threshold shift of each device.

    path is the hierarchy down to the core, such as xcore or xcol.xcore.
    """
    commands = []
    for index, (instance, model) in enumerate(devices):
        commands += [f"let draw_{index} = @n.{path}.{instance}.n{model}[delvto]",
                     f"echo {MARK} {instance} $&draw_{index}"]
    return commands


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

def parse_draws(text):
    """Threshold shift in V by device, from the echo lines of one deck."""
    draws = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != MARK:
            continue
        if len(words) != 3:
            raise MeasureError(f"garbled draw line: {line.strip()}")
        try:
            value = float(words[2])
        except ValueError:
            raise MeasureError(f"garbled draw line: {line.strip()}") from None
        if not math.isfinite(value):
            raise MeasureError(f"garbled draw line: {line.strip()}")
        draws[words[1]] = value
    if not draws:
        raise MeasureError("the deck printed no threshold shift")
    return draws


def same_draw(first, second, devices):
    """Raise unless both decks drew the same shift for every device."""
    for instance, _ in devices:
        if instance not in first or instance not in second:
            raise MeasureError(f"no threshold shift of {instance} in both decks")
        if abs(first[instance] - second[instance]) > TOLERANCE:
            raise MeasureError(f"{instance} drew {1e3 * first[instance]:+.4f} mV in one deck "
                               f"and {1e3 * second[instance]:+.4f} mV in the other, so the "
                               f"code was found on another core")


def check(first_log, second_log, devices, names, bench):
    """Print both decks' shifts and fail unless they are the same.

    The code is found in the first deck and applied in the second, so both
    must hold the same core.
    """
    first, second = parse_draws(first_log), parse_draws(second_log)
    for instance, _ in devices:
        shifts = [first.get(instance, math.nan), second.get(instance, math.nan)]
        print(f"{bench}: {instance} threshold shift "
              + " / ".join(f"{1e3 * value:+.4f}" for value in shifts)
              + f" mV ({names[0]} / {names[1]})", file=sys.stderr)
    same_draw(first, second, devices)
