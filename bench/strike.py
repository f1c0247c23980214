#!/usr/bin/env python3
# ==============================================================================
# strike.py      critical charge and recovery of each storage node
# ==============================================================================

import math
import os
import re
import subprocess
import sys
from pathlib import Path

RISE_S        = 10e-12
FALL_S        = 100e-12
LOW_FC        = 1.0
HIGH_FC       = 2000.0
STEP_RATIO    = 1.02
RECOVERY_FC   = 100.0
BAND          = 0.10
STRIKE_AT_S   = 1e-9
STOP_S        = 6e-9

CELLS = {
    "cirhold_bitcell":    ["q", "qc", "qb", "qbc"],
    "cirhold_bitcell_6t": ["q", "qb"],
}


class SimulationError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Strike current
# ------------------------------------------------------------------------------

def peak_current(charge_fc, rise_s=RISE_S, fall_s=FALL_S):
    """Amplitude of exp(-t/fall) - exp(-t/rise) that carries the given charge."""
    if fall_s <= rise_s:
        raise ValueError("the fall time constant must exceed the rise time constant")
    return charge_fc * 1e-15 / (fall_s - rise_s)


def strike_source(node, stored_high, charge_fc, at_s=STRIKE_AT_S):
    # A high node loses charge to ground, a low node gains it from ground
    ends = f"{node} 0" if stored_high else f"0 {node}"
    amplitude = peak_current(charge_fc)
    return f"istrike {ends} exp(0 {amplitude:.6e} {at_s:.4e} {RISE_S:.4e} {at_s:.4e} {FALL_S:.4e})"


# ------------------------------------------------------------------------------
# Bisection on charge
# ------------------------------------------------------------------------------

def bisect_charge(flips, low=LOW_FC, high=HIGH_FC, ratio=STEP_RATIO):
    """Smallest charge that flips the cell, to within ratio, on a log scale.

    Returns (charge, above_range). A cell that holds at the top of the range
    gives (high, True); one that flips at the bottom gives (low, False).
    """
    if not 0 < low < high or ratio <= 1:
        raise ValueError("the range must be positive and increasing, the ratio above 1")
    if not flips(high):
        return high, True
    if flips(low):
        return low, False
    while high / low > ratio:
        middle = math.sqrt(low * high)
        if flips(middle):
            high = middle
        else:
            low = middle
    return high, False


# ------------------------------------------------------------------------------
# Recovery time
# ------------------------------------------------------------------------------

def recovery_time(times, volts, strike_s, rail, vdd, band=BAND):
    """Time from the strike until the node stays within band * vdd of its rail.

    A node that never leaves the band recovers in zero time. One that is
    still outside at the end of the record has not recovered: infinity.
    """
    if len(times) != len(volts) or len(times) < 2:
        raise ValueError("a waveform needs matching time and voltage samples")
    if any(b <= a for a, b in zip(times, times[1:])):
        raise ValueError("waveform times must increase")
    limit = band * vdd
    outside = [abs(v - rail) > limit for v in volts]
    if outside[-1]:
        return math.inf
    last = max((i for i, out in enumerate(outside) if out and times[i] >= strike_s), default=None)
    if last is None:
        return 0.0
    # Interpolate the return through the band edge
    edge = rail + math.copysign(limit, volts[last] - rail)
    t0, t1, v0, v1 = times[last], times[last + 1], volts[last], volts[last + 1]
    crossing = t0 + (edge - v0) * (t1 - t0) / (v1 - v0) if v1 != v0 else t1
    return crossing - strike_s


def pick(figures, key, choose):
    """The value of key that choose (max or min) picks over records; nan wins."""
    values = [record[key] for record in figures]
    if not values:
        raise ValueError("no records to pick from")
    if any(math.isnan(value) for value in values):
        return math.nan
    return choose(values)


def worst(figures, key):
    return pick(figures, key, max)


def least(figures, key):
    return pick(figures, key, min)


# ------------------------------------------------------------------------------
# ngspice session
# ------------------------------------------------------------------------------

class Session:
    """One ngspice process in pipe mode, so the kit is loaded once per node."""

    def __init__(self, deck_path, log_path):
        self.log = open(log_path, "w")
        self.process = subprocess.Popen(
            ["stdbuf", "-oL", "ngspice", "-p", str(deck_path)],
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
            text=True, bufsize=1)
        self.marker = 0
        self.command("set num_threads=1")

    def command(self, text):
        self.marker += 1
        tag = f"strike_marker_{self.marker}"
        self.process.stdin.write(f"{text}\necho {tag}\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == tag:
                return lines
            lines.append(line)
        raise SimulationError(f"ngspice ended during '{text.splitlines()[0]}'")

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        self.process.wait(timeout=60)
        self.log.close()


FATAL = re.compile(r"(?i)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                   r"could not find a valid modelname|unknown subckt|singular matrix")


def check(lines, what):
    bad = [line.strip() for line in lines if FATAL.search(line)]
    if bad:
        raise SimulationError(f"{what}: {bad[0]}")


def value(lines, name):
    for line in reversed(lines):
        match = re.match(rf"\s*{name}\s*=\s*(\S+)", line, re.I)
        if match:
            try:
                return float(match[1])
            except ValueError:
                break
    raise SimulationError(f"ngspice printed no number for {name}")


# ------------------------------------------------------------------------------
# Bench deck
# ------------------------------------------------------------------------------

def levels(nodes, stored_high):
    """Stored level of each node: the qb side holds the complement."""
    return {node: stored_high != node.startswith("qb") for node in nodes}


def deck(cell, nodes, stored_high, node, header, netlist):
    high = levels(nodes, stored_high)
    guesses = " ".join(f"v(xcell.{n})={'{vdd}' if high[n] else 0}" for n in nodes)
    return f"""* strike on {cell}.{node}
.include "{header}"
.include "{netlist}"

vdd vdd 0 {{vdd}}
vbl bl 0 {{vdd}}
vblb blb 0 {{vdd}}
vwl wl 0 0
xcell bl blb wl vdd 0 {cell}
.nodeset {guesses}
{strike_source(f"xcell.{node}", high[node], 1.0)}
.end
"""


def strike_node(cell, nodes, stored_high, node, folder, header, netlist, vdd):
    name = f"{cell}.{node}.{int(stored_high)}"
    path = Path(folder, name + ".sp")
    path.write_text(deck(cell, nodes, stored_high, node, header, netlist))
    session = Session(path, Path(folder, name + ".log"))
    high = levels(nodes, stored_high)[node]

    def simulate(charge_fc):
        session.command("destroy all")
        session.command(f"alter istrike exp = [ 0 {peak_current(charge_fc):.6e} {STRIKE_AT_S:.4e} "
                        f"{RISE_S:.4e} {STRIKE_AT_S:.4e} {FALL_S:.4e} ]")
        lines = session.command(f"tran 5p {STOP_S:.4e}")
        check(lines, f"{name} at {charge_fc:.4g} fC")
        lines = session.command(f"print v(xcell.q)[length(v(xcell.q))-1] v(xcell.qb)[length(v(xcell.qb))-1]")
        check(lines, name)
        found = re.findall(r"=\s*(\S+)", "".join(lines))
        if len(found) != 2:
            raise SimulationError(f"{name}: no final storage voltages in '{''.join(lines).strip()}'")
        q, qb = map(float, found)
        return (q > qb) != stored_high

    try:
        charge, above = bisect_charge(simulate)
        simulate(RECOVERY_FC)
        lines = session.command(f"wrdata {Path(folder, name + '.dat')} v(xcell.{node})")
        check(lines, name)
    finally:
        session.close()
    times, volts = read_wrdata(Path(folder, name + ".dat"))
    recovery = recovery_time(times, volts, STRIKE_AT_S, vdd if high else 0.0, vdd)
    return {"node": node, "stored": int(stored_high), "qcrit_fc": charge, "above_range": above,
            "recovery_ns": recovery * 1e9}


def read_wrdata(path):
    times, volts = [], []
    text = Path(path).read_text()
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) < 2:
            raise SimulationError(f"{path}: unreadable line '{line}'")
        times.append(float(words[0]))
        volts.append(float(words[1]))
    if len(times) < 2:
        raise SimulationError(f"{path}: no waveform")
    return times, volts


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    results = {}
    for cell, nodes in CELLS.items():
        results[cell] = [strike_node(cell, nodes, stored, node, folder, header, netlist, vdd)
                         for stored in (True, False) for node in nodes]
    for cell, records in results.items():
        for record in records:
            flag = " (above range)" if record["above_range"] else ""
            print(f"# {cell} node {record['node']} stored {record['stored']}: "
                  f"qcrit {record['qcrit_fc']:.1f} fC{flag}, recovery {record['recovery_ns']:.3f} ns")
    hardened = results["cirhold_bitcell"]
    for record in hardened:
        key = f"{record['node']}_{record['stored']}"
        print(f"qcrit_{key}_fc = {record['qcrit_fc']:.2f}")
        print(f"recovery_{key}_ns = {record['recovery_ns']:.4f}")
    print(f"qcrit_fc = {least(hardened, 'qcrit_fc'):.2f}")
    print(f"recovery_ns = {worst(hardened, 'recovery_ns'):.4f}")
    print(f"qcrit_6t_fc = {least(results['cirhold_bitcell_6t'], 'qcrit_fc'):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, KeyError, OSError) as error:
        print(f"strike bench failed: {error}", file=sys.stderr)
        sys.exit(1)
