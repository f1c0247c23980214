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
CHARGE_CHECK  = 0.01
BAND          = 0.10
STRIKE_AT_S   = 1e-9
STOP_S        = 6e-9

SOURCE        = "istrike"
AMMETER       = "vstrike"
ROOT          = Path(__file__).resolve().parent.parent
REFERENCE     = "cirhold_bitcell_6t"
REFERENCE_SP  = ROOT / "netlist" / "cirhold_bitcell_6t.sp"
HARDENED      = "cirhold_bitcell"
TILE          = "cirhold_tile"
TILE_PORTS    = "bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 wl0 wl1 vdd 0"
TILE_CELLS    = [f"xc{row}{column}" for row in range(2) for column in range(4)]
STRUCK_CELL   = "xc01"

CELLS = {
    HARDENED:  ["q", "qc", "qb", "qbc"],
    REFERENCE: ["q", "qb"],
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


def exp_vector(charge_fc, at_s=STRIKE_AT_S):
    return f"0 {peak_current(charge_fc):.6e} {at_s:.4e} {RISE_S:.4e} {at_s:.4e} {FALL_S:.4e}"


def strike_source(node, stored_high, charge_fc, at_s=STRIKE_AT_S):
    """The strike source and the 0 V ammeter in series with it.

    A high node loses charge to ground and a low node gains it from ground.
    Either way the ammeter current is positive while charge is injected.
    """
    if stored_high:
        source = f"{SOURCE} {node} strike_return"
        ammeter = f"{AMMETER} strike_return 0 0"
    else:
        source = f"{SOURCE} strike_return {node}"
        ammeter = f"{AMMETER} 0 strike_return 0"
    return f"{source} exp({exp_vector(charge_fc, at_s)})\n{ammeter}"


def injection_check(injected_fc, requested_fc, tolerance=CHARGE_CHECK):
    """Fail unless the simulated strike carried the requested charge."""
    if not math.isfinite(injected_fc) or abs(injected_fc - requested_fc) > tolerance * requested_fc:
        raise SimulationError(f"the strike carried {injected_fc:.4g} fC against {requested_fc:.4g} fC: "
                              f"broken injection")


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
    if not all(math.isfinite(v) for v in list(times) + list(volts)):
        raise SimulationError("the waveform holds a non-finite sample")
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

PROMPT = re.compile(r"^ngspice \d+ -> ")

FATAL = re.compile(r"(?i)\b(error|fatal|warning)\b|timestep too small|simulation\(s\) aborted|"
                   r"no such (device|vector|model)|not available|could not find|unknown "
                   r"(subckt|device|model|vector|parameter)|singular matrix|\bfailed\b")


class Session:
    """One ngspice process in pipe mode, so the kit is loaded once per node."""

    def __init__(self, deck_path, log_path):
        self.log = open(log_path, "w")
        # Without a terminal type, readline scrolls a long command sideways and
        # echoes it, which would read as an error from alter.
        self.process = subprocess.Popen(
            ["stdbuf", "-oL", "ngspice", "-p", str(deck_path)],
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
            text=True, bufsize=1, env={**os.environ, "TERM": "xterm"})
        self.marker = 0
        try:
            check(self.command("set num_threads=1"), f"loading {Path(deck_path).name}")
        except SimulationError:
            self.close()
            raise

    def command(self, text):
        """Output of one command, without ngspice's echo of the prompt."""
        self.marker += 1
        tag = f"strike_marker_{self.marker}"
        self.process.stdin.write(f"{text}\necho {tag}\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == tag:
                return lines
            if not PROMPT.match(line):
                lines.append(line)
        raise SimulationError(f"ngspice ended during '{text.splitlines()[0]}'")

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        self.process.wait(timeout=60)
        self.log.close()


def check(lines, what):
    bad = [line.strip() for line in lines if FATAL.search(line)]
    if bad:
        raise SimulationError(f"{what}: {bad[0]}")


def quiet(lines, what):
    """alter prints nothing when it works, so any line is a failure."""
    said = [line.strip() for line in lines if line.strip()]
    if said:
        raise SimulationError(f"{what}: {said[0]}")


def value(lines, name):
    """The last finite number printed as name = number."""
    for line in reversed(lines):
        match = re.match(rf"\s*{re.escape(name)}\s*=\s*(\S+)", line, re.I)
        if match:
            try:
                number = float(match[1])
            except ValueError:
                break
            if not math.isfinite(number):
                raise SimulationError(f"ngspice printed {name} = {match[1]}")
            return number
    raise SimulationError(f"ngspice printed no number for {name}")


def final(name):
    return f"v({name})[length(v({name}))-1]"


# ------------------------------------------------------------------------------
# Bench decks
# ------------------------------------------------------------------------------

def levels(nodes, stored_high):
    """Stored level of each node: the qb side holds the complement."""
    return {node: stored_high != node.startswith("qb") for node in nodes}


def nodeset(names, high):
    entries = [f"v({names[key]})={'{vdd}' if high[key] else 0}" for key in names]
    return "\n".join(".nodeset " + " ".join(entries[i:i + 4]) for i in range(0, len(entries), 4))


def deck(cell, nodes, stored_high, node, header, netlist):
    high = levels(nodes, stored_high)
    names = {n: f"xcell.{n}" for n in nodes}
    return f"""* strike on {cell}.{node}
.include "{header}"
.include "{netlist}"

vdd vdd 0 {{vdd}}
vbl bl 0 {{vdd}}
vblb blb 0 {{vdd}}
vwl wl 0 0
xcell bl blb wl vdd 0 {cell}
{nodeset(names, high)}
{strike_source(names[node], high[node], 1.0)}
.end
"""


def checkerboard(stored_high):
    """Stored value of every tile cell, with the struck cell at stored_high."""
    return {cell: stored_high == ((int(cell[2]) + int(cell[3])) % 2 == 1) for cell in TILE_CELLS}


def tile_deck(names, stored_high, node, header, netlist, ports=TILE_PORTS):
    stored = checkerboard(stored_high)
    high = {(cell, n): levels([n], stored[cell])[n] for cell, n in names}
    bitlines = "\n".join(f"v{net} {net} 0 {{vdd}}" for net in TILE_PORTS.split()[:8])
    return f"""* strike on {TILE}.{STRUCK_CELL}.{node}
.include "{header}"
.include "{netlist}"

vdd vdd 0 {{vdd}}
{bitlines}
vwl0 wl0 0 0
vwl1 wl1 0 0
xtile {ports} {TILE}
{nodeset(names, high)}
{strike_source(names[STRUCK_CELL, node], high[STRUCK_CELL, node], 1.0)}
.end
"""


# ------------------------------------------------------------------------------
# Tile node names
# ------------------------------------------------------------------------------

def subcircuits(text):
    """Body lines of each subcircuit, lower case, continuations joined."""
    joined = []
    for line in text.lower().splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    bodies, current = {}, None
    for line in joined:
        words = line.split()
        if words[0] == ".subckt" and len(words) > 1:
            current = words[1]
            bodies[current] = [" ".join(words[2:])]
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            bodies[current].append(line)
    return bodies


def tile_ports(text):
    """Tile nets in the order of the subcircuit's ports, vss at ground."""
    bodies = subcircuits(text)
    if TILE not in bodies:
        raise SimulationError(f"the netlist holds no .subckt {TILE}")
    ports = bodies[TILE][0].split()
    expected = TILE_PORTS.replace(" 0", " vss").split()
    if sorted(ports) != sorted(expected):
        raise SimulationError(f"{TILE} has ports {' '.join(ports)}, not {' '.join(expected)}")
    return " ".join("0" if port == "vss" else port for port in ports)


def nets(lines):
    return {word for line in lines for word in line.split() if "=" not in word}


def tile_names(text, cells=TILE_CELLS, nodes=CELLS[HARDENED]):
    """Simulator name of each storage node of the tile, hierarchical or flat.

    The schematic keeps each cell as an instance (xtile.xc01.q); a flat
    extracted tile names the net after the cell (xtile.xc01_q).
    """
    bodies = subcircuits(text)
    if TILE not in bodies:
        raise SimulationError(f"the netlist holds no .subckt {TILE}")
    body = bodies[TILE]
    instances = {line.split()[0]: line for line in body[1:]}
    tile_nets = nets(body)
    names = {}
    for cell in cells:
        inner = None
        if cell in instances:
            called = [word for word in instances[cell].split()[1:] if "=" not in word][-1]
            inner = nets(bodies.get(called, []))
        for node in nodes:
            if inner is not None and node in inner:
                names[cell, node] = f"xtile.{cell}.{node}"
            elif f"{cell}_{node}" in tile_nets:
                names[cell, node] = f"xtile.{cell}_{node}"
            else:
                raise SimulationError(f"{TILE} has no node {cell}.{node} nor {cell}_{node}")
    return names


# ------------------------------------------------------------------------------
# One struck node
# ------------------------------------------------------------------------------

def strike_case(cell, node, stored_high, text, struck, q, qb, folder):
    """Bisect the critical charge, then record the 100 fC strike."""
    name = f"{cell}.{node}.{int(stored_high)}"
    path = Path(folder, name + ".sp")
    path.write_text(text)
    session = Session(path, Path(folder, name + ".log"))
    high = levels([node], stored_high)[node]

    def flips(charge_fc):
        what = f"{name} at {charge_fc:.4g} fC"
        check(session.command("destroy all"), what)
        quiet(session.command(f"alter {SOURCE} exp = [ {exp_vector(charge_fc)} ]"), what)
        check(session.command(f"tran 5p {STOP_S:.4e}"), what)
        lines = session.command(f"print {final(q)} {final(qb)}")
        check(lines, what)
        return (value(lines, final(q)) > value(lines, final(qb))) != stored_high

    waveform = Path(folder, name + ".dat")
    try:
        charge, above = bisect_charge(flips)
        flips(RECOVERY_FC)
        lines = session.command(f"meas tran strike_charge integ i({AMMETER}) from=0 to={STOP_S:.4e}")
        check(lines, name)
        injected = value(lines, "strike_charge") * 1e15
        check(session.command(f"wrdata {waveform} v({struck})"), name)
    finally:
        session.close()
    return {"cell": cell, "node": node, "stored": int(stored_high), "qcrit_fc": charge,
            "above_range": above, "injected_fc": injected, "rail_high": high, "waveform": str(waveform)}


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
    if not all(math.isfinite(x) for x in times + volts):
        raise SimulationError(f"{path}: non-finite sample")
    return times, volts


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def simulate_cell(cell, netlist, header, folder):
    nodes = CELLS[cell]
    records = []
    for stored in (True, False):
        for node in nodes:
            text = deck(cell, nodes, stored, node, header, netlist)
            records.append(strike_case(cell, node, stored, text, f"xcell.{node}",
                                       "xcell.q", "xcell.qb", folder))
    return records


def simulate_tile(netlist, header, folder):
    text = Path(netlist).read_text()
    names = tile_names(text)
    ports = tile_ports(text)
    records = []
    for stored in (True, False):
        for node in CELLS[HARDENED]:
            deck_text = tile_deck(names, stored, node, header, netlist, ports)
            records.append(strike_case(TILE, node, stored, deck_text, names[STRUCK_CELL, node],
                                       names[STRUCK_CELL, "q"], names[STRUCK_CELL, "qb"], folder))
    return records


def simulate(mode, folder, header, netlist):
    if mode == TILE:
        hardened = simulate_tile(netlist, header, folder)
        reference = simulate_cell(REFERENCE, REFERENCE_SP, header, folder)
    else:
        hardened = simulate_cell(HARDENED, netlist, header, folder)
        reference = simulate_cell(REFERENCE, netlist, header, folder)
    return hardened + reference


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def assemble(records, mode, vdd):
    """Printed lines from the records of one corner; a broken run raises."""
    target = TILE if mode == TILE else HARDENED
    expected = {
        target:    {(node, stored) for node in CELLS[HARDENED] for stored in (0, 1)},
        REFERENCE: {(node, stored) for node in CELLS[REFERENCE] for stored in (0, 1)},
    }
    groups = {cell: [record for record in records if record["cell"] == cell] for cell in expected}
    for cell, cases in expected.items():
        found = [(record["node"], record["stored"]) for record in groups[cell]]
        if sorted(found) != sorted(cases):
            raise SimulationError(f"{cell}: struck cases {sorted(found)} against {sorted(cases)}")
    if len(records) != sum(len(group) for group in groups.values()):
        raise SimulationError("records of an unknown cell")

    lines = []
    for cell, group in groups.items():
        for record in group:
            qcrit = record["qcrit_fc"]
            if not (isinstance(qcrit, (int, float)) and LOW_FC <= qcrit <= HIGH_FC):
                raise SimulationError(f"{cell}.{record['node']}: critical charge {qcrit} outside the range")
            what = f"{cell}.{record['node']} stored {record['stored']}"
            try:
                injection_check(record["injected_fc"], RECOVERY_FC)
            except SimulationError as error:
                raise SimulationError(f"{what}: {error}") from None
            if cell == REFERENCE and record["above_range"]:
                raise SimulationError(f"{what}: the 6T reference held {HIGH_FC:.0f} fC: broken injection")
            times, volts = read_wrdata(record["waveform"])
            rail = vdd if record["rail_high"] else 0.0
            record["recovery_ns"] = recovery_time(times, volts, STRIKE_AT_S, rail, vdd) * 1e9
            flag = " (above range)" if record["above_range"] else ""
            lines.append(f"# {cell} node {record['node']} stored {record['stored']}: "
                         f"qcrit {qcrit:.1f} fC{flag}, recovery {record['recovery_ns']:.3f} ns")

    hardened = groups[target]
    for record in hardened:
        key = f"{record['node']}_{record['stored']}"
        lines.append(f"qcrit_{key}_fc = {record['qcrit_fc']:.2f}")
        lines.append(f"recovery_{key}_ns = {record['recovery_ns']:.4f}")
    lines.append(f"qcrit_fc = {least(hardened, 'qcrit_fc'):.2f}")
    lines.append(f"recovery_ns = {worst(hardened, 'recovery_ns'):.4f}")
    lines.append(f"qcrit_6t_fc = {least(groups[REFERENCE], 'qcrit_fc'):.2f}")
    return lines


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def mode_of(arguments):
    if not arguments:
        return HARDENED
    if arguments == ["--cell", TILE]:
        return TILE
    raise ValueError(f"unknown arguments {' '.join(arguments)}; the only mode is --cell {TILE}")


def main(arguments=()):
    mode = mode_of(list(arguments))
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    records = simulate(mode, folder, header, netlist)
    for line in assemble(records, mode, vdd):
        print(line)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (SimulationError, ValueError, KeyError, OSError) as error:
        print(f"strike bench failed: {error}", file=sys.stderr)
        sys.exit(1)
