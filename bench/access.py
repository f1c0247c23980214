#!/usr/bin/env python3
# ==============================================================================
# access.py      adds the sequencer's delays to the column figures
# ==============================================================================

import math
import os
import re
import sys
from pathlib import Path

TABLE = Path("build/sequencer/clock_to_output.txt")
CLEAR_TABLE = Path("build/sequencer/clear_to_output.txt")
WRITE_TABLE = Path("build/sequencer/write_to_output.txt")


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


def deck_figure(log_text, name, low, high):
    """A figure the deck printed, in ns; the last value printed wins."""
    values = re.findall(rf"(?im)^\s*{name}\s*=\s*(\S+)", log_text)
    if not values:
        raise ValueError(f"the column deck printed no {name}")
    value = float(values[-1])
    if not low < value < high:
        raise ValueError(f"{name} = {value} is out of range")
    return value


def transistor_time(log_text):
    """The deck's transistor access time in ns."""
    return deck_figure(log_text, "transistor_ns", 0, 100)


def completion_margin(log_text, sequencer, write, clear):
    """Time left before the next edge once bitlines are restored and done is low.

    The deck runs the sequencer with no delay of its own, while silicon adds
    its clock-to-output before the access and its clear-to-output after done,
    so both come off the deck's slack. A write starts at write_enable, which
    launches after the word line, so the later of the two is taken.
    """
    restore = deck_figure(log_text, "restore_slack_ns", -100, 100)
    done = deck_figure(log_text, "done_slack_ns", -100, 100)
    return margin_after(restore, done, sequencer, write, clear)


def margin_after(restore, done, sequencer, write, clear):
    return min(restore, done) - max(sequencer, write) - clear


def wordline_release_margin(log_text, clear):
    """Time from the release of the word-line reset to the next word line.

    In silicon the clear from done delays the release, while the clock to
    output delays the next word line, which is left out to stay on the safe side.
    """
    return deck_figure(log_text, "wordline_release_ns", -100, 100) - clear


def main():
    corner = os.environ["SIGNOFF_CORNER"]
    log = Path(os.environ["SIGNOFF_DIR"], "run.log").read_text()
    sequencer = clock_to_output(TABLE.read_text(), corner)
    clear = clock_to_output(CLEAR_TABLE.read_text(), corner)
    write = clock_to_output(WRITE_TABLE.read_text(), corner)
    transistors = transistor_time(log)
    margin = completion_margin(log, sequencer, write, clear)
    print(f"sequencer_ns = {sequencer:.4f}")
    print(f"clear_ns = {clear:.4f}")
    print(f"write_ns = {write:.4f}")
    print(f"access_ns = {transistors + sequencer:.4f}")
    print(f"completion_margin_ns = {margin:.4f}")
    print(f"wordline_release_margin_ns = {wordline_release_margin(log, clear):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        print(f"access time failed: {error}", file=sys.stderr)
        sys.exit(1)
