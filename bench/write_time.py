#!/usr/bin/env python3
# ==============================================================================
# write_time.py      held write time and shortest word-line pulse
# ==============================================================================

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from strike import Session, SimulationError, check, final, quiet, value  # noqa: E402
from strike import bisect_charge as bisect  # noqa: E402

CELL          = "cirhold_bitcell"
NODES         = ["q", "qc", "qb", "qbc"]
EDGE_S        = 50e-12
RISE_AT_S     = 1e-9
HELD_STOP_S   = 16e-9
SETTLE_S      = 10e-9
SHORTEST_NS   = 0.1
LONGEST_NS    = 20.0
STEP_RATIO    = 1.02
BAND          = 0.10


# ------------------------------------------------------------------------------
# Waveform measures
# ------------------------------------------------------------------------------

def new_levels(value_written):
    """New level of each storage node: the qb side takes the complement."""
    return {node: bool(value_written) != node.startswith("qb") for node in NODES}


def rising_crossing(times, volts, level):
    """First time the signal rises through level, interpolated."""
    for i in range(1, len(times)):
        if volts[i - 1] < level <= volts[i]:
            return times[i - 1] + (level - volts[i - 1]) * (times[i] - times[i - 1]) / (volts[i] - volts[i - 1])
    raise SimulationError("the word line never rises through half the supply")


def settled_at(times, volts, rail, limit):
    """Last time the node enters the band about rail; infinity if still outside."""
    outside = [abs(v - rail) > limit for v in volts]
    if outside[-1]:
        return math.inf
    last = max((i for i, out in enumerate(outside) if out), default=None)
    if last is None:
        return times[0]
    edge = rail + math.copysign(limit, volts[last] - rail)
    t0, t1, v0, v1 = times[last], times[last + 1], volts[last], volts[last + 1]
    return t0 + (edge - v0) * (t1 - t0) / (v1 - v0) if v1 != v0 else t1


def held_write_time(columns, value_written, vdd, band=BAND):
    """Word line at half supply until every storage node is within band of its new rail."""
    times = columns["time"]
    if len(times) < 2 or any(b <= a for a, b in zip(times, times[1:])):
        raise SimulationError("the held write needs increasing time samples")
    start = rising_crossing(times, columns["v(wl)"], vdd / 2)
    limit = band * vdd
    new = new_levels(value_written)
    done = []
    for node in NODES:
        volts = columns[f"v(xcell.{node})"]
        old_rail, new_rail = (0.0, vdd) if new[node] else (vdd, 0.0)
        before = [v for t, v in zip(times, volts) if t <= start]
        if not before or abs(before[-1] - old_rail) > limit:
            raise SimulationError(f"{node} did not start at its old level")
        done.append(settled_at(times, volts, new_rail, limit))
    return (max(done) - start) * 1e9


def kept(finals, value_written, vdd, band=BAND):
    """True if every storage node ends within band of its new rail."""
    new = new_levels(value_written)
    for node in NODES:
        level = finals[node]
        if not math.isfinite(level):
            raise SimulationError(f"{node} ended at {level}")
    return all(abs(finals[node] - (vdd if new[node] else 0.0)) <= band * vdd for node in NODES)


def read_columns(path):
    """Vectors of a wrdata file written with wr_singlescale and wr_vecnames."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise SimulationError(f"{path}: no waveform")
    names, rows = lines[0], lines[1:]
    columns = {name: [] for name in names}
    for row in rows:
        if len(row) != len(names):
            raise SimulationError(f"{path}: unreadable line '{' '.join(row)}'")
        for name, word in zip(names, row):
            number = float(word)
            if not math.isfinite(number):
                raise SimulationError(f"{path}: {name} = {word}")
            columns[name].append(number)
    return columns


# ------------------------------------------------------------------------------
# Bench deck
# ------------------------------------------------------------------------------

def deck(value_written, header, netlist):
    old = {node: not level for node, level in new_levels(value_written).items()}
    guesses = " ".join(f"v(xcell.{node})={'{vdd}' if old[node] else 0}" for node in NODES)
    high, low = ("{vdd}", "0") if value_written else ("0", "{vdd}")
    return f"""* write {int(value_written)} over {int(not value_written)} on {CELL}
.include "{header}"
.include "{netlist}"

vdd vdd 0 {{vdd}}
vbl bl 0 {high}
vblb blb 0 {low}
vwl wl 0 pulse(0 {{vdd}} {RISE_AT_S:.4e} {EDGE_S:.4e} {EDGE_S:.4e} 1e-7 2e-7)
xcell bl blb wl vdd 0 {CELL}
.nodeset {guesses}
.end
"""


def pulse(width_ns, vdd):
    """Word line whose 50 % points are width_ns apart."""
    flat = width_ns * 1e-9 - EDGE_S
    return f"0 {vdd:.4f} {RISE_AT_S:.4e} {EDGE_S:.4e} {EDGE_S:.4e} {flat:.6e} 1e-6"


# ------------------------------------------------------------------------------
# One written value
# ------------------------------------------------------------------------------

def write_value(value_written, folder, header, netlist, vdd):
    name = f"{CELL}.write{int(value_written)}"
    path = Path(folder, name + ".sp")
    path.write_text(deck(value_written, header, netlist))
    session = Session(path, Path(folder, name + ".log"))
    probes = " ".join(["v(wl)"] + [f"v(xcell.{node})" for node in NODES])
    held = Path(folder, name + ".held.dat")

    def writes(width_ns):
        what = f"{name} with a {width_ns:.4g} ns pulse"
        check(session.command("destroy all"), what)
        quiet(session.command(f"alter vwl pulse = [ {pulse(width_ns, vdd)} ]"), what)
        check(session.command(f"tran 5p {RISE_AT_S + width_ns * 1e-9 + SETTLE_S:.4e}"), what)
        lines = session.command("print " + " ".join(final(f"xcell.{node}") for node in NODES))
        check(lines, what)
        return kept({node: value(lines, final(f"xcell.{node}")) for node in NODES}, value_written, vdd)

    try:
        check(session.command("set wr_singlescale"), name)
        check(session.command("set wr_vecnames"), name)
        check(session.command(f"save {probes}"), name)
        check(session.command(f"tran 5p {HELD_STOP_S:.4e}"), f"{name} held")
        check(session.command(f"wrdata {held} {probes}"), f"{name} held")
        width, beyond = bisect(writes, low=SHORTEST_NS, high=LONGEST_NS, ratio=STEP_RATIO)
    finally:
        session.close()
    if beyond:
        raise SimulationError(f"{name}: a {LONGEST_NS:.0f} ns word-line pulse does not write")
    return {"value": int(value_written), "write_held_ns": held_write_time(read_columns(held), value_written, vdd),
            "pulse_min_ns": width}


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def assemble(records):
    """Printed lines: each value's figures and the worst of both."""
    if sorted(record["value"] for record in records) != [0, 1]:
        raise SimulationError(f"written values {[record['value'] for record in records]}, not 0 and 1")
    lines = []
    for key in ("write_held_ns", "pulse_min_ns"):
        figures = [record[key] for record in records]
        if not all(isinstance(figure, float) and math.isfinite(figure) and figure > 0 for figure in figures):
            raise SimulationError(f"{key}: {figures}")
        for record in sorted(records, key=lambda record: -record["value"]):
            lines.append(f"{key[:-3]}_{record['value']}_ns = {record[key]:.4f}")
        lines.append(f"{key} = {max(figures):.4f}")
    return lines


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    records = [write_value(value_written, folder, header, netlist, vdd) for value_written in (1, 0)]
    for line in assemble(records):
        print(line)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, KeyError, OSError) as error:
        print(f"write bench failed: {error}", file=sys.stderr)
        sys.exit(1)
