#!/usr/bin/env python3
# ==============================================================================
# access.py      adds the sequencer clock-to-output delay to the read time
# ==============================================================================

import math
import os
import re
import sys
from pathlib import Path

TABLE = Path("build/sequencer/clock_to_output.txt")


def clock_to_output(table_text, corner):
    """The sequencer's OpenSTA clock-to-output delay at a corner, in ns."""
    found = {}
    for line in table_text.splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise ValueError(f"unreadable clock-to-output line '{line}'")
        delay = float(words[1])
        if not (math.isfinite(delay) and delay > 0):
            raise ValueError(f"clock-to-output delay {words[1]} at {words[0]} is no delay")
        found[words[0]] = delay
    if corner not in found:
        raise ValueError(f"no clock-to-output delay for corner {corner}")
    return found[corner]


def transistor_time(log_text):
    """The deck's transistor access time in ns; the last value printed wins."""
    values = re.findall(r"(?im)^\s*transistor_ns\s*=\s*(\S+)", log_text)
    if not values:
        raise ValueError("the column deck printed no transistor_ns")
    value = float(values[-1])
    if not 0 < value < 100:
        raise ValueError(f"transistor_ns = {value} is no access time")
    return value


def main():
    corner = os.environ["SIGNOFF_CORNER"]
    log = Path(os.environ["SIGNOFF_DIR"], "run.log").read_text()
    sequencer = clock_to_output(TABLE.read_text(), corner)
    transistors = transistor_time(log)
    print(f"sequencer_ns = {sequencer:.4f}")
    print(f"access_ns = {transistors + sequencer:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        print(f"access time failed: {error}", file=sys.stderr)
        sys.exit(1)
