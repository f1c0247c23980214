#!/usr/bin/env python3
# ==============================================================================
# model.py      block characterization and model agreement
# ==============================================================================

import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
from access import clock_to_output  # noqa: E402
from make_decks import COLUMN_GATES, IDLE_DATA, column_patterns, merged_columns  # noqa: E402
import make_decks  # noqa: E402
from strike import FATAL, SimulationError, subcircuits, tile_names  # noqa: E402

COLUMN_DECK    = ROOT / "bench" / "column.sp"
OFFSET_DECK    = ROOT / "bench" / "sense_offset.sp"
SEQUENCER_VIEW = ROOT / "rtl" / "cirhold_sequencer.spice"
TABLE          = ROOT / "build" / "sequencer" / "clock_to_output.txt"
FIGURES_VVP    = ROOT / "build" / "model" / "figures.vvp"

TILE           = "cirhold_tile"
TILE_PORTS     = ["bl0", "bl1", "bl2", "bl3", "blb0", "blb1", "blb2", "blb3", "wl0", "wl1", "vdd", "vss"]
STORAGE        = ["q", "qc", "qb", "qbc"]
COLUMNS        = 16
ARRAY_TILES    = 32
BITLINE_TILES  = 8
EDGE_NS        = 0.1
RUN_SECONDS    = 270
WORKERS        = 2

# Splits fed to the sense amplifier, and the two bitline split levels between
# which the read slope is taken
SPLITS_MV      = [60, 200, 600]
SLOPE_FROM_MV  = 200
SLOPE_TO_MV    = 400

# The trapezoidal rule rings in the supply currents by tens of microamperes
# from point to point, which the hold and charge figures would pick up, so the
# block decks integrate with Gear's method.
INTEGRATION    = ".option method=gear"

# Front deck accesses: name, clock edge (ns), word line, we, robust
ACCESSES = [
    ("write",  10, 5, 1, 0),
    ("fast",   20, 4, 0, 0),
    ("robust", 30, 5, 0, 1),
]
FRONT_STOP_NS  = 40
HOLD_WINDOW_NS = (3.0, 4.8)
FRONT_SUPPLIES = ["buffers", "rowdec", "timer"]

PARAMETERS = [
    "clock_to_output_ns", "decoder_ns", "timer_fast_ns", "timer_robust_ns", "bitline_slope_mv_per_ns",
    "sense_offset_mv", "sense_tau_ns", "sense_base_ns", "output_ns", "done_read_ns", "done_write_ns",
    "restore_ns", "vdd_mv", "read_energy_pj", "write_energy_pj", "leakage_ua",
]

# Accepted range of each parameter at any corner; a value outside means a
# broken deck rather than a slow block.
RANGES = {
    "clock_to_output_ns":      (0.01, 5),
    "decoder_ns":              (0.05, 5),
    "timer_fast_ns":           (0.02, 5),
    "timer_robust_ns":         (0.02, 8),
    "bitline_slope_mv_per_ns": (10, 50000),
    "sense_offset_mv":         (0, 100),
    "sense_tau_ns":            (0.001, 2),
    "sense_base_ns":           (-0.5, 2),
    "output_ns":               (0.005, 2),
    "done_read_ns":            (0.01, 5),
    "done_write_ns":           (0.1, 9.5),
    "restore_ns":              (0.05, 9),
    "vdd_mv":                  (1000, 2500),
    "read_energy_pj":          (0.1, 1000),
    "write_energy_pj":         (0.1, 1000),
    "leakage_ua":              (1e-6, 1000),
}

MODEL_FIGURES = [
    "access_fast_ns", "access_robust_ns", "transistor_fast_ns", "transistor_robust_ns", "split_fast_mv",
    "split_robust_mv", "write_ns", "read_energy_pj", "write_energy_pj", "leakage_ua",
]


# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------

NUMBER = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


def figures(text, names, what):
    """The last value printed as 'name = number' for each name; all must be finite."""
    found = {}
    for line in text.splitlines():
        match = NUMBER.match(line)
        if match and match[1].lower() in names:
            found[match[1].lower()] = match[2]
    values = {}
    for name in names:
        if name not in found:
            raise SimulationError(f"{what} printed no {name}")
        try:
            number = float(found[name])
        except ValueError:
            raise SimulationError(f"{what} printed {name} = {found[name]}") from None
        if not math.isfinite(number):
            raise SimulationError(f"{what} printed {name} = {found[name]}")
        values[name] = number
    return values


def simulator_errors(text, what):
    """Fail on any line that reads as an ngspice error or a failed measure."""
    for line in text.splitlines():
        if FATAL.search(line):
            raise SimulationError(f"{what}: {line.strip()}")


def in_range(name, value, low, high):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and low <= value <= high):
        raise SimulationError(f"{name} = {value} is outside {low} to {high}")
    return value


def worst(values):
    """The largest of several measurements of one delay."""
    values = list(values)
    if not values:
        raise SimulationError("no values to pick the worst from")
    for value in values:
        if not math.isfinite(value):
            raise SimulationError(f"a non-finite value {value} among {values}")
    return max(values)


# ------------------------------------------------------------------------------
# Sense amplifier fit
# ------------------------------------------------------------------------------

def fit_sense(splits_mv, delays_ns, vdd_mv):
    """Least-squares base and tau of delay = base + tau * ln(vdd / split)."""
    if len(splits_mv) != len(delays_ns) or len(splits_mv) < 2:
        raise SimulationError("the sense fit needs at least two splits, each with one delay")
    for split in splits_mv:
        if not (math.isfinite(split) and 0 < split < vdd_mv):
            raise SimulationError(f"split {split} mV is outside 0 to {vdd_mv} mV")
    for delay in delays_ns:
        if not math.isfinite(delay):
            raise SimulationError(f"sense delay {delay} is not a number")
    x = [math.log(vdd_mv / split) for split in splits_mv]
    mean_x = sum(x) / len(x)
    mean_y = sum(delays_ns) / len(delays_ns)
    spread = sum((value - mean_x) ** 2 for value in x)
    if spread <= 0:
        raise SimulationError("the sense fit needs two different splits")
    tau = sum((a - mean_x) * (b - mean_y) for a, b in zip(x, delays_ns)) / spread
    return mean_y - tau * mean_x, tau


# ------------------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------------------

def agreement(model_ns, transistor_ns):
    """Error of the model against the transistors in percent: magnitude and signed."""
    if not (math.isfinite(model_ns) and math.isfinite(transistor_ns) and transistor_ns > 0):
        raise SimulationError(f"cannot compare a model time of {model_ns} ns with {transistor_ns} ns")
    signed = 100.0 * (model_ns - transistor_ns) / transistor_ns
    return abs(signed), signed


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def check_parameters(parameters):
    missing = [name for name in PARAMETERS if name not in parameters]
    unknown = [name for name in parameters if name not in PARAMETERS]
    if missing or unknown:
        raise SimulationError(f"parameter set missing {missing}, unknown {unknown}")
    for name in PARAMETERS:
        in_range(name, parameters[name], *RANGES[name])
    if parameters["timer_robust_ns"] <= parameters["timer_fast_ns"]:
        raise SimulationError(f"the long tap ({parameters['timer_robust_ns']} ns) is not slower than "
                              f"the short tap ({parameters['timer_fast_ns']} ns)")


def parameter_text(parameters, corner):
    check_parameters(parameters)
    width = max(len(name) for name in PARAMETERS) + 2
    lines = [
        f"# Generated by bench/model.py at corner {corner}; edit the script, not this file.",
        "# decoder_ns runs from the clock pin, so it holds the clock input buffer and the",
        "# bridge edge that the column bench's transistor time holds as well.",
        "# sense_offset_mv is the magnitude of the nominal offset from the sense_offset deck.",
    ]
    lines += [f"{name:<{width}}{parameters[name]:.6g}" for name in PARAMETERS]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Netlist helpers
# ------------------------------------------------------------------------------

def tile_instance(name, nets, netlist_text):
    """A tile instance with its nets placed in the order of the netlist's ports."""
    bodies = subcircuits(netlist_text)
    if TILE not in bodies:
        raise SimulationError(f"the netlist holds no .subckt {TILE}")
    ports = bodies[TILE][0].split()
    if sorted(ports) != sorted(TILE_PORTS):
        raise SimulationError(f"{TILE} has ports {' '.join(ports)}")
    return f"{name} {' '.join(nets[port] for port in ports)} {TILE}"


def storage_nets(netlist_text):
    """Simulator name of each storage node inside a tile instance, without the instance."""
    return {key: name.split(".", 1)[1] for key, name in tile_names(netlist_text).items()}


def checkerboard(instance, row_offset, names):
    """Initial conditions of a tile holding a checkerboard: a 1 where row plus column is even."""
    lines = []
    for row in range(2):
        for column in range(4):
            cell = f"xc{row}{column}"
            one = (row + row_offset + column) % 2 == 0
            levels = {"q": one, "qc": one, "qb": not one, "qbc": not one}
            lines.append(".ic " + " ".join(f"v({instance}.{names[cell, node]})={'{vdd}' if levels[node] else 0}"
                                           for node in STORAGE))
    return "\n".join(lines)


def sequencer_view(folder):
    """The sequencer's d_cosim view with the project root written into its library path.

    Continuation lines are joined to their line, because ngspice lowercases a
    quoted string on a continuation line, and a root with capitals then names
    no library."""
    lines = []
    for line in SEQUENCER_VIEW.read_text().replace("$ROOT", str(ROOT)).splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    path = Path(folder, "cirhold_sequencer.spice")
    path.write_text("\n".join(lines) + "\n")
    return path


def pwl(initial, edges, edge_ns=EDGE_NS):
    """PWL source text; edges are (50% time in ns, new level) with 100 ps ramps."""
    points = [f"0 {initial}"]
    for time, level in edges:
        points.append(f"{time - edge_ns / 2:.4f}n {points[-1].split()[1]}")
        points.append(f"{time + edge_ns / 2:.4f}n {level}")
    return "pwl(" + " ".join(points) + ")"


# Column loads, from the decks' merged idle columns
IO_GATES    = [gate for gate in COLUMN_GATES if gate[1] != "sense_enable"]
SENSE_GATES = [gate for gate in COLUMN_GATES if gate[1] == "sense_enable"]


def gate_subcircuit(name, gates, count):
    return "\n".join(merged_columns(name, gates, count))


# ------------------------------------------------------------------------------
# Front deck: buffers, sequencer, row decoder and timer
# ------------------------------------------------------------------------------

def front_deck(header, netlist, view, netlist_text):
    names = storage_nets(netlist_text)
    bits = range(4)
    data = range(COLUMNS)

    pins = ["clk", "rst_n", "cs", "we", "robust"] + [f"addr{b}" for b in bits] + [f"din{d}" for d in data]
    buffered = (["clk_buf", "rst_n_buf", "cs_buf", "we_buf", "robust_buf"] + [f"addr_buf{b}" for b in bits]
                + [f"din_buf{d}" for d in data])
    outputs = (["precharge_n", "wordline_enable", "write_enable", "tap_long"] + [f"address{b}" for b in bits]
               + [f"data{d}" for d in data])
    sequenced = [f"seq_{name}" for name in outputs]

    # Pin waveforms
    edges = {pin: [] for pin in pins}
    levels = {pin: 0 for pin in pins}
    edges["rst_n"].append((5.0, "{vdd}"))
    edges["cs"] += [(5.0, "{vdd}"), (FRONT_STOP_NS - 5.0, "0")]
    for name, edge, row, write, robust in ACCESSES:
        setup = edge - 5.0
        wanted = {"we": write, "robust": robust}
        wanted.update({f"addr{b}": (row >> b) & 1 for b in bits})
        wanted.update({f"din{d}": write for d in data})
        for pin, level in wanted.items():
            if level != levels[pin]:
                edges[pin].append((setup, "{vdd}" if level else "0"))
                levels[pin] = level
    first = ACCESSES[0][1]
    clock = f"pulse(0 {{vdd}} {first - EDGE_NS / 2:.2f}n {EDGE_NS}n {EDGE_NS}n 4.9n 10n)"
    sources = [f"vclk clk_source 0 {clock}"]
    sources += [f"v{pin} {pin}_source 0 {pwl(0, edges[pin])}" for pin in pins if pin != "clk"]
    sources += [f"r{pin} {pin}_source {pin} 1k" for pin in pins]

    tiles = []
    for column in range(4):
        nets = {port: "bitlines" for port in TILE_PORTS}
        nets.update({"wl0": "wl4", "wl1": "wl5", "vdd": "vdd_array", "vss": "0"})
        tiles.append(tile_instance(f"xa{column}", nets, netlist_text))
        tiles.append(checkerboard(f"xa{column}", column, names))

    measures = []
    for name, edge, row, write, robust in ACCESSES:
        after = f"td={edge - 1}n"
        wordline = f"wl{row}"
        measures += [
            f".meas tran clk_{name} when v(clk)='vdd/2' rise=1 {after}",
            f".meas tran seq_{name} when v(seq_wordline_enable)='vdd/2' rise=1 {after}",
            f".meas tran rise_{name} when v({wordline})='vdd/2' rise=1 {after}",
            f".meas tran fall_{name} when v({wordline})='vdd/2' fall=1 {after}",
            f".meas tran release_{name} when v(column_precharge_n)='vdd/2' rise=1 {after}",
            f".meas tran restore_{name} when v(column_precharge_n)='vdd/2' fall=1 {after}",
            f".meas tran done_{name} when v(done)='vdd/2' rise=1 {after}",
            f".meas tran done_low_{name} when v(done)='vdd/2' fall=1 {after}",
        ]
        if write:
            measures += [
                f".meas tran write_low_{name} when v(write_enable)='vdd/2' fall=1 {after}",
                f".meas tran enable_peak_{name} max v(sense_enable) from={edge - 1}n to={edge + 9}n",
            ]
        else:
            measures.append(f".meas tran enable_{name} when v(sense_enable)='vdd/2' rise=1 {after}")
        for supply in FRONT_SUPPLIES:
            measures.append(f".meas tran charge_{supply}_{name} integ i(v{supply}) "
                            f"from={edge - 0.5}n to={edge + 9.5}n")
    for supply in FRONT_SUPPLIES:
        measures.append(f".meas tran hold_{supply} avg i(v{supply}) "
                        f"from={HOLD_WINDOW_NS[0]}n to={HOLD_WINDOW_NS[1]}n")

    saves = ["clk", "seq_wordline_enable", "wl4", "wl5", "column_precharge_n", "done", "sense_enable",
             "write_enable"]
    currents = " ".join(f"i(v{supply})" for supply in FRONT_SUPPLIES)
    return f"""model front deck: buffers, sequencer, row decoder and timer
.include "{header}"
.include "{netlist}"
.include "{view}"

{gate_subcircuit("column_gates", COLUMN_GATES, COLUMNS)}

{IDLE_DATA}

vbuffers vdd_buffers 0 {{vdd}}
vrowdec  vdd_rowdec  0 {{vdd}}
vtimer   vdd_timer   0 {{vdd}}
varray   vdd_array   0 {{vdd}}
vlines   bitlines    0 {{vdd}}
vloads   vdd_loads   0 {{vdd}}

xbuffers {' '.join(pins + buffered + sequenced + outputs)} vdd_buffers 0 cirhold_buffers
xsequencer {' '.join(buffered)} done {' '.join(sequenced)} seq_late vdd_buffers 0 cirhold_sequencer_view
xrowdec {' '.join(f'address{b}' for b in bits)} wordline_enable wordline_reset {' '.join(f'wl{r}' for r in range(16))} vdd_rowdec 0 cirhold_rowdec
xtimer wordline_enable precharge_n write_enable tap_long sense_enable column_precharge_n done wordline_reset vdd_timer 0 cirhold_timer
xgates column_precharge_n write_enable sense_enable vdd_loads 0 column_gates
{chr(10).join(f'xdata{d} data{d} vdd_loads 0 idle_data' for d in data)}

{chr(10).join(tiles)}

{chr(10).join(sources)}

{chr(10).join(measures)}

.save {' '.join(f'v({node})' for node in saves)} {currents}
{INTEGRATION}
.tran 10p {FRONT_STOP_NS}n 0 0.5n
.end
"""


def front_figures(values, vdd):
    """Block times, charges and hold currents from the front deck's measures."""
    timing = {name: {key: values[f"{key}_{name}"] * 1e9 for key in
                     ("clk", "seq", "rise", "fall", "release", "restore", "done", "done_low")}
              for name, *_ in ACCESSES}
    for name, edge, *_ in ACCESSES:
        if timing[name]["done_low"] >= edge + 10:
            raise SimulationError(f"done of the {name} access is still high at the next clock edge")
    write, fast, robust = timing["write"], timing["fast"], timing["robust"]
    for name in ("fast", "robust"):
        timing[name]["enable"] = values[f"enable_{name}"] * 1e9
    write["write_low"] = values["write_low_write"] * 1e9

    if values["enable_peak_write"] > 0.5 * vdd:
        raise SimulationError("sense_enable rose during the write")

    result = {
        "clock_path_ns":   worst(t["seq"] - t["clk"] for t in timing.values()),
        "wordline_ns":     worst(t["rise"] - t["seq"] for t in timing.values()),
        "decoder_ns":      worst(t["rise"] - t["clk"] for t in timing.values()),
        "timer_fast_ns":   fast["enable"] - fast["rise"],
        "timer_robust_ns": robust["enable"] - robust["rise"],
        "done_read_ns":    worst([fast["done"] - fast["enable"], robust["done"] - robust["enable"]]),
        "done_write_ns":   write["done"] - write["rise"],
        "precharge_ns":    write["restore"] - write["done"],
    }
    window_s = 10e-9
    hold = {supply: -values[f"hold_{supply}"] for supply in FRONT_SUPPLIES}
    for name, *_ in ACCESSES:
        result[f"charge_{name}_pc"] = sum(-values[f"charge_{supply}_{name}"] - hold[supply] * window_s
                                          for supply in FRONT_SUPPLIES) * 1e12
    result["hold_ua"] = sum(hold.values()) * 1e6
    return result, timing


def front_names():
    names = []
    for name, edge, row, write, robust in ACCESSES:
        names += [f"{key}_{name}" for key in ("clk", "seq", "rise", "fall", "release", "restore", "done",
                                              "done_low")]
        names += [f"write_low_{name}", f"enable_peak_{name}"] if write else [f"enable_{name}"]
        names += [f"charge_{supply}_{name}" for supply in FRONT_SUPPLIES]
    names += [f"hold_{supply}" for supply in FRONT_SUPPLIES]
    return names


# ------------------------------------------------------------------------------
# Bitline deck: one column of extracted tiles with its I/O
# ------------------------------------------------------------------------------

BITLINE_SUPPLIES = ["column", "cells", "sense"]
BITLINE_HOLD_NS  = (2.5, 3.9)
BITLINE_START_NS = 4.0


def bitline_schedule(timing):
    """Event times (ns) of the bitline deck's read and write, copied from the front deck.

    Each access starts when column precharge is released, and its word line,
    write enable and precharge follow at the offsets that the front deck
    measured from that release.
    """
    read, write = timing["fast"], timing["write"]
    read_keys = {"rise": "rise", "fall": "fall", "restore": "restore"}
    write_keys = {"rise": "rise", "fall": "fall", "low": "write_low", "restore": "restore"}

    def placed(name, start, access, keys):
        found = {f"{name}_release": start}
        found.update({f"{name}_{event}": start + access[key] - access["release"] for event, key in keys.items()})
        return found

    events = placed("read", BITLINE_START_NS, read, read_keys)
    events.update(placed("write", events["read_restore"] + 3.0, write, write_keys))
    events.update(placed("zero", events["write_restore"] + 3.0, write, write_keys))
    events["stop"] = events["zero_restore"] + 3.0
    order = ["read_release", "read_rise", "read_fall", "read_restore", "write_release", "write_rise",
             "write_fall", "write_restore", "zero_release", "zero_rise", "zero_fall", "zero_restore"]
    if any(events[b] <= events[a] for a, b in zip(order, order[1:])):
        raise SimulationError(f"bitline deck events out of order: {events}")
    return events


def bitline_deck(header, netlist, netlist_text, events):
    names = storage_nets(netlist_text)
    tiles = []
    for index in range(BITLINE_TILES):
        nets = {port: "bitlines" for port in TILE_PORTS}
        nets.update({"bl0": "bl", "blb0": "blb", "vdd": "vdd_cells", "vss": "0", "wl0": "0", "wl1": "0"})
        if index == 2:
            nets["wl1"] = "wl5"
        tiles.append(tile_instance(f"xt{index}", nets, netlist_text))
        tiles.append(checkerboard(f"xt{index}", 0, names))

    # The read cell (row 5, column 0, tile xt2 cell xc10) holds 0, so bl falls.
    # It is then written to 1 and back to 0, because a write of 0 costs about
    # twice a write of 1 and the macro's writes flip bits both ways.
    cell = {node: f"xt2.{names['xc10', node]}" for node in STORAGE}
    e = events
    wordline = pwl(0, [(e["read_rise"], "{vdd}"), (e["read_fall"], 0), (e["write_rise"], "{vdd}"),
                       (e["write_fall"], 0), (e["zero_rise"], "{vdd}"), (e["zero_fall"], 0)])
    precharge = pwl(0, [(e["read_release"], "{vdd}"), (e["read_restore"], 0), (e["write_release"], "{vdd}"),
                        (e["write_restore"], 0), (e["zero_release"], "{vdd}"), (e["zero_restore"], 0)])
    enable = pwl(0, [(e["write_release"], "{vdd}"), (e["write_low"], 0), (e["zero_release"], "{vdd}"),
                     (e["zero_low"], 0)])
    data = pwl(0, [(e["write_release"], "{vdd}"), (e["zero_release"], 0)])
    windows = bitline_windows(e)

    measures = [
        f".meas tran split_from when par('v(blb) - v(bl)')={SLOPE_FROM_MV}m rise=1 td={e['read_rise'] - 0.5:.4f}n",
        f".meas tran split_to when par('v(blb) - v(bl)')={SLOPE_TO_MV}m rise=1 td={e['read_rise'] - 0.5:.4f}n",
        f".meas tran restore_read when v(column_precharge_n)='vdd/2' fall=1 td={e['read_restore'] - 0.5:.4f}n",
        f".meas tran restored_read when par('min(v(bl), v(blb))')='0.9*vdd' rise=1 td={e['read_restore'] - 0.5:.4f}n",
        f".meas tran restore_write when v(column_precharge_n)='vdd/2' fall=1 td={e['write_restore'] - 0.5:.4f}n",
        f".meas tran restored_write when par('min(v(bl), v(blb))')='0.9*vdd' rise=1 td={e['write_restore'] - 0.5:.4f}n",
        f".meas tran written_q find v({cell['q']}) at={e['zero_release'] - 1.2:.4f}n",
        f".meas tran written_qb find v({cell['qb']}) at={e['zero_release'] - 1.2:.4f}n",
        f".meas tran zeroed_q find v({cell['q']}) at={e['stop'] - 0.1:.4f}n",
        f".meas tran zeroed_qb find v({cell['qb']}) at={e['stop'] - 0.1:.4f}n",
        f".meas tran read_q find v({cell['q']}) at={e['write_release'] - 0.2:.4f}n",
    ]
    for supply in BITLINE_SUPPLIES:
        measures += [
            f".meas tran hold_{supply} avg i(v{supply}) from={BITLINE_HOLD_NS[0]}n to={BITLINE_HOLD_NS[1]}n",
        ]
        measures += [f".meas tran charge_{supply}_{access} integ i(v{supply}) from={start:.4f}n to={end:.4f}n"
                     for access, (start, end) in windows.items()]
    saves = ["bl", "blb", "column_precharge_n", cell["q"], cell["qb"]]
    currents = " ".join(f"i(v{supply})" for supply in BITLINE_SUPPLIES)
    return f"""model bitline deck: one column of extracted tiles, its I/O and sense amplifier
.include "{header}"
.include "{netlist}"

{gate_subcircuit("other_columns", IO_GATES, COLUMNS - 1)}

vcolumn  vdd_column 0 {{vdd}}
vcells   vdd_cells  0 {{vdd}}
vsense   vdd_sense  0 {{vdd}}
vlines   bitlines   0 {{vdd}}
vloads   vdd_loads  0 {{vdd}}

{chr(10).join(tiles)}

xcolumn bl blb column_precharge_n write_enable data vdd_column 0 cirhold_column_io
xsense  bl blb sense_enable dout vdd_sense 0 cirhold_sense
cdout   dout 0 20f
xothers column_precharge_n write_enable vdd_loads 0 other_columns
vse     sense_enable 0 0

* The output latch starts at 1, opposite to the read of a 0. Left to the
* operating point it sat at its balance point and drew 18 uA through its
* keepers and driver, which the hold current took for leakage.
.ic v(xsense.q)={{vdd}} v(xsense.q_b)=0 v(dout)={{vdd}}

vwordline  wordline_source  0 {wordline}
vprecharge precharge_source 0 {precharge}
venable    enable_source    0 {enable}
vdata      data_source      0 {data}
rwordline  wordline_source  wl5                1k
rprecharge precharge_source column_precharge_n 1k
renable    enable_source    write_enable       1k
rdata      data_source      data               1k

{chr(10).join(measures)}

.save {' '.join(f'v({node})' for node in saves)} {currents}
{INTEGRATION}
.tran 10p {e['stop']:.4f}n 0 0.5n
.end
"""


def bitline_windows(events):
    """Integration window (ns) of each access of the bitline deck."""
    return {
        "read":  (events["read_release"] - 0.2, events["write_release"] - 0.2),
        "write": (events["write_release"] - 0.2, events["zero_release"] - 0.2),
        "zero":  (events["zero_release"] - 0.2, events["stop"]),
    }


def bitline_names():
    names = ["split_from", "split_to", "restore_read", "restored_read", "restore_write", "restored_write",
             "written_q", "written_qb", "zeroed_q", "zeroed_qb", "read_q"]
    for supply in BITLINE_SUPPLIES:
        names += [f"hold_{supply}"] + [f"charge_{supply}_{access}" for access in ("read", "write", "zero")]
    return names


def bitline_figures(values, events, vdd):
    if values["read_q"] > 0.5 * vdd:
        raise SimulationError("the read cell flipped during the read")
    if values["written_q"] < 0.9 * vdd or values["written_qb"] > 0.1 * vdd:
        raise SimulationError("the bitline deck's write of 1 did not flip the cell")
    if values["zeroed_q"] > 0.1 * vdd or values["zeroed_qb"] < 0.9 * vdd:
        raise SimulationError("the bitline deck's write of 0 did not flip the cell")
    rise_ns = (values["split_to"] - values["split_from"]) * 1e9
    if rise_ns <= 0:
        raise SimulationError(f"the bitline split grew from {SLOPE_FROM_MV} to {SLOPE_TO_MV} mV in {rise_ns} ns")
    hold = {supply: -values[f"hold_{supply}"] for supply in BITLINE_SUPPLIES}
    charge = {access: sum(-values[f"charge_{s}_{access}"] - hold[s] * (end - start) * 1e-9
                          for s in ("column", "cells")) * 1e12
              for access, (start, end) in bitline_windows(events).items()}
    return {
        "bitline_slope_mv_per_ns": (SLOPE_TO_MV - SLOPE_FROM_MV) / rise_ns,
        "restore_read_ns":  (values["restored_read"] - values["restore_read"]) * 1e9,
        "restore_write_ns": (values["restored_write"] - values["restore_write"]) * 1e9,
        "column_read_pc":   charge["read"],
        "column_one_pc":    charge["write"],
        "column_zero_pc":   charge["zero"],
        "column_write_pc":  (charge["write"] + charge["zero"]) / 2,
        "column_hold_ua":   (hold["column"] + hold["sense"]) * 1e6,
        "cells_hold_ua":    hold["cells"] * 1e6,
    }


# ------------------------------------------------------------------------------
# Sense deck: amplifiers fed each split in both polarities
# ------------------------------------------------------------------------------

SENSE_ENABLE_NS = 1.0
SENSE_RESET_NS  = 2.5
SENSE_STOP_NS   = 4.0


def sense_cases():
    return [(split, high) for split in SPLITS_MV for high in (1, 0)]


def sense_deck(header, netlist):
    amplifiers, measures = [], []
    for index, (split, high) in enumerate(sense_cases()):
        bl, blb = ("{vdd}", f"{{vdd - {split}m}}") if high else (f"{{vdd - {split}m}}", "{vdd}")
        start = "0" if high else "{vdd}"
        amplifiers.append(f"""vbl{index} bl_level{index} 0 {bl}
vblb{index} blb_level{index} 0 {blb}
rbl{index} bl_level{index} bl_source{index} 1k
rblb{index} blb_level{index} blb_source{index} 1k
xpass_t{index} bl{index} hold_n bl_source{index} vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpass_c{index} blb{index} hold_n blb_source{index} vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cbl{index} bl{index} 0 25f
cblb{index} blb{index} 0 25f
vamp{index} vdd_amp{index} 0 {{vdd}}
xs{index} bl{index} blb{index} sense_enable dout{index} vdd_amp{index} 0 cirhold_sense
cdout{index} dout{index} 0 20f
.ic v(dout{index})={start} v(xs{index}.q)={start} v(xs{index}.q_b)={'{vdd}' if high else 0}""")
        measures += [
            f".meas tran decided{index} when par('v(xs{index}.set)+v(xs{index}.reset)')='vdd/2' rise=1 td={SENSE_ENABLE_NS - 0.2}n",
            f".meas tran output{index} when v(dout{index})='vdd/2' cross=1 td={SENSE_ENABLE_NS - 0.2}n",
            f".meas tran final{index} find v(dout{index}) at={SENSE_STOP_NS - 0.1}n",
            f".meas tran charge{index} integ i(vamp{index}) from=0.5n to={SENSE_STOP_NS}n",
        ]
    others = len(SPLITS_MV) * 2
    return f"""model sense deck: amplifiers fed fixed splits
.include "{header}"
.include "{netlist}"

{gate_subcircuit("other_amplifiers", SENSE_GATES, COLUMNS + 1 - others)}

vdd     vdd 0 {{vdd}}
vhold   hold_source 0 pwl(0 0 0.7n 0 0.8n {{vdd}})
rhold   hold_source hold_n 1k

* sense-enable driver and its load, as in the timer: {COLUMNS} columns and the replica
vlatch  latch_source 0 {pwl("{vdd}", [(SENSE_ENABLE_NS, 0), (SENSE_RESET_NS, "{vdd}")])}
rlatch  latch_source enable_latch_n 1k
xpse    sense_enable enable_latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xnse    sense_enable enable_latch_n 0   0   sky130_fd_pr__nfet_01v8 w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xothers sense_enable vdd 0 other_amplifiers

{chr(10).join(amplifiers)}

.meas tran enable when v(sense_enable)='vdd/2' rise=1 td={SENSE_ENABLE_NS - 0.2}n
{chr(10).join(measures)}

{INTEGRATION}
.tran 2p {SENSE_STOP_NS}n 0 0.1n
.end
"""


def sense_names():
    names = ["enable"]
    for index, _ in enumerate(sense_cases()):
        names += [f"decided{index}", f"output{index}", f"final{index}", f"charge{index}"]
    return names


def sense_figures(values, vdd):
    decisions = {split: [] for split in SPLITS_MV}
    outputs, charges = [], []
    for index, (split, high) in enumerate(sense_cases()):
        if (values[f"final{index}"] > vdd / 2) != bool(high):
            raise SimulationError(f"the amplifier fed {split} mV with bl {'high' if high else 'low'} read wrong")
        decisions[split].append((values[f"decided{index}"] - values["enable"]) * 1e9)
        outputs.append((values[f"output{index}"] - values[f"decided{index}"]) * 1e9)
        charges.append(-values[f"charge{index}"] * 1e12)
    delays = [worst(decisions[split]) for split in SPLITS_MV]
    base, tau = fit_sense(SPLITS_MV, delays, vdd * 1e3)
    result = {"sense_base_ns": base, "sense_tau_ns": tau, "output_ns": worst(outputs),
              "amplifier_pc": worst(charges)}
    result.update({f"sense_{split}mv_ns": delay for split, delay in zip(SPLITS_MV, delays)})
    return result


# ------------------------------------------------------------------------------
# Existing decks: sense offset and column
# ------------------------------------------------------------------------------

def offset_deck(header, netlist):
    text = OFFSET_DECK.read_text()
    include = ".include ../netlist/cirhold_sense.sp"
    if text.count(include) != 1:
        raise SimulationError(f"{OFFSET_DECK.name} no longer includes the sense amplifier as expected")
    return text.replace(include, f'.include "{header}"\n.include "{netlist}"')


def column_source():
    """The column bench with its blocks fed apart, which adds zero-volt sources
    and measures to the committed deck and nothing else."""
    return make_decks.column_deck(supplies=True)


def column_deck(header, netlist, view, netlist_text, robust):
    text = column_source()
    title, body = text.split("\n", 1)
    include = ".include ../rtl/cirhold_sequencer.spice"
    parameter = re.compile(r"(?m)^\.param robust = 0$")
    if body.count(include) != 1 or len(parameter.findall(body)) != 1:
        raise SimulationError(f"{COLUMN_DECK.name} no longer sets robust or includes the sequencer as expected")
    body = body.replace(include, f'.include "{view}"')
    body = parameter.sub(f".param robust = {robust}", body)

    # The deck probes the schematic tile's nodes, which an extracted tile names flat
    names = storage_nets(netlist_text)

    def rename(match):
        return f"{match[1]}.{names[match[2], match[3]]}"

    body = re.sub(r"\b(xt\d)\.(xc\d\d)\.(qbc|qb|qc|q)\b", rename, body)
    return f'{title}\n.include "{header}"\n.include "{netlist}"\n{body}'


# ------------------------------------------------------------------------------
# Energy of the column deck
# ------------------------------------------------------------------------------

# Blocks of the column deck that the macro holds once, and those of column 0,
# which stand for each of its 16 columns
SHARED_BLOCKS = ["buffers", "timer", "rowdec"]
COLUMN_BLOCKS = ["column_io", "sense", "array"]


def column_energy_names():
    count = len(column_patterns().accesses)
    return [f"q_{block}{index}" for block in SHARED_BLOCKS + COLUMN_BLOCKS for index in range(count)]


def column_energy(values, vdd):
    """Energy (pJ) of a write and a read of the whole macro from the fast-mode
    column deck: the shared blocks once and column 0 sixteen times, averaged
    over the deck's writes and over its reads."""
    kinds = [kind for kind, _, _ in column_patterns().accesses]
    energy = {}
    for kind in ("write", "read"):
        charges = []
        for index, access in enumerate(kinds):
            if access == kind:
                shared = sum(-values[f"q_{block}{index}"] for block in SHARED_BLOCKS)
                column = sum(-values[f"q_{block}{index}"] for block in COLUMN_BLOCKS)
                charges.append((shared + COLUMNS * column) * 1e12)
        if not charges:
            raise SimulationError(f"the column deck holds no {kind}")
        for charge in charges:
            in_range(f"column deck {kind} charge (pC)", charge, 0.1, 1000)
        energy[kind] = sum(charges) / len(charges) * vdd
    return energy


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def simulate(folder, name, text, names):
    """Run one deck in batch mode and return its named figures."""
    deck = Path(folder, f"{name}.sp")
    log = Path(folder, f"{name}.log")
    deck.write_text(text)
    try:
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdin=subprocess.DEVNULL,
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name} deck timed out after {RUN_SECONDS} s") from None
    log.write_text(run.stdout)
    if run.returncode != 0:
        raise SimulationError(f"{name} deck: ngspice exited with {run.returncode} (see {log})")
    simulator_errors(run.stdout, f"{name} deck")
    return figures(run.stdout, names, f"{name} deck")


def model_figures(parameter_file):
    """Build the model's figures top and run it on one parameter set."""
    build = subprocess.run(["make", "-s", "model-figures"], cwd=ROOT, stdin=subprocess.DEVNULL,
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=RUN_SECONDS)
    if build.returncode != 0:
        raise SimulationError(f"make model-figures failed: {build.stdout.strip()[-400:]}")
    run = subprocess.run(["vvp", "-n", str(FIGURES_VVP), f"+parameters={parameter_file}"], cwd=ROOT,
                         stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                         timeout=RUN_SECONDS)
    Path(parameter_file).with_suffix(".figures.log").write_text(run.stdout)
    if run.returncode != 0 or re.search(r"(?i)\bfatal\b|\berror\b", run.stdout):
        raise SimulationError(f"the model's figures top failed: {run.stdout.strip()[-400:]}")
    return figures(run.stdout, MODEL_FIGURES, "the model's figures top")


def characterize(folder, header, netlist, vdd):
    netlist_text = Path(netlist).read_text()
    view = sequencer_view(folder)
    column_names = {0: ["transistor_ns", "failures"] + column_energy_names(), 1: ["transistor_ns", "failures"]}

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        front = pool.submit(simulate, folder, "front", front_deck(header, netlist, view, netlist_text),
                            front_names())
        sense = pool.submit(simulate, folder, "sense", sense_deck(header, netlist), sense_names())
        offset = pool.submit(simulate, folder, "offset", offset_deck(header, netlist), ["offset_mv"])
        columns = {robust: pool.submit(simulate, folder, f"column_robust{robust}",
                                       column_deck(header, netlist, view, netlist_text, robust),
                                       column_names[robust])
                   for robust in (0, 1)}
        front_values, timing = front_figures(front.result(), vdd)
        events = bitline_schedule(timing)
        bitline = pool.submit(simulate, folder, "bitline", bitline_deck(header, netlist, netlist_text, events),
                              bitline_names())
        sense_values = sense_figures(sense.result(), vdd)
        offset_mv = offset.result()["offset_mv"]
        bitline_values = bitline_figures(bitline.result(), events, vdd)
        column = {robust: future.result() for robust, future in columns.items()}
    for robust, values in column.items():
        if values["failures"] != 0:
            raise SimulationError(f"the column run at robust={robust} counted {values['failures']:g} failures")
    return front_values, sense_values, offset_mv, bitline_values, column


def parameters_of(front, sense, offset_mv, bitline, sequencer_ns, vdd):
    read_pc = front["charge_fast_pc"] + COLUMNS * (bitline["column_read_pc"] + sense["amplifier_pc"])
    write_pc = front["charge_write_pc"] + COLUMNS * bitline["column_write_pc"]
    leakage_ua = (front["hold_ua"] + COLUMNS * bitline["column_hold_ua"]
                  + ARRAY_TILES / BITLINE_TILES * bitline["cells_hold_ua"])
    return {
        "clock_to_output_ns":      sequencer_ns,
        "decoder_ns":              front["decoder_ns"],
        "timer_fast_ns":           front["timer_fast_ns"],
        "timer_robust_ns":         front["timer_robust_ns"],
        "bitline_slope_mv_per_ns": bitline["bitline_slope_mv_per_ns"],
        "sense_offset_mv":         abs(offset_mv),
        "sense_tau_ns":            sense["sense_tau_ns"],
        "sense_base_ns":           sense["sense_base_ns"],
        "output_ns":               sense["output_ns"],
        "done_read_ns":            front["done_read_ns"],
        "done_write_ns":           front["done_write_ns"],
        "restore_ns":              front["precharge_ns"] + bitline["restore_write_ns"],
        "vdd_mv":                  vdd * 1e3,
        "read_energy_pj":          read_pc * vdd,
        "write_energy_pj":         write_pc * vdd,
        "leakage_ua":              leakage_ua,
    }


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def assemble(parameters, model, column, sequencer_ns, blocks, energy):
    """Printed lines: agreement first, then the sums, energies and block figures."""
    for name in MODEL_FIGURES:
        in_range(f"model {name}", model[name], -1e6, 1e6)
    transistor = {robust: in_range(f"column transistor_ns at robust={robust}", column[robust]["transistor_ns"],
                                   0.05, 20) for robust in (0, 1)}
    error, signed = agreement(model["transistor_fast_ns"], transistor[0])
    robust_error, robust_signed = agreement(model["transistor_robust_ns"], transistor[1])
    energy_error = {kind: agreement(model[f"{kind}_energy_pj"], energy[kind]) for kind in ("read", "write")}
    lines = [
        f"error_pct = {error:.3f}",
        f"error_signed_pct = {signed:.3f}",
        f"robust_error_pct = {robust_error:.3f}",
        f"robust_error_signed_pct = {robust_signed:.3f}",
        f"model_transistor_fast_ns = {model['transistor_fast_ns']:.4f}",
        f"column_transistor_fast_ns = {transistor[0]:.4f}",
        f"model_transistor_robust_ns = {model['transistor_robust_ns']:.4f}",
        f"column_transistor_robust_ns = {transistor[1]:.4f}",
        f"model_access_fast_ns = {model['access_fast_ns']:.4f}",
        f"column_access_fast_ns = {transistor[0] + sequencer_ns:.4f}",
        f"model_access_robust_ns = {model['access_robust_ns']:.4f}",
        f"column_access_robust_ns = {transistor[1] + sequencer_ns:.4f}",
        f"model_split_fast_mv = {model['split_fast_mv']:.2f}",
        f"model_split_robust_mv = {model['split_robust_mv']:.2f}",
        f"model_write_ns = {model['write_ns']:.4f}",
        f"read_energy_pj = {model['read_energy_pj']:.4f}",
        f"write_energy_pj = {model['write_energy_pj']:.4f}",
        f"column_read_energy_pj = {energy['read']:.4f}",
        f"column_write_energy_pj = {energy['write']:.4f}",
        f"read_energy_error_pct = {energy_error['read'][1]:.3f}",
        f"write_energy_error_pct = {energy_error['write'][1]:.3f}",
        f"energy_error_pct = {max(energy_error['read'][0], energy_error['write'][0]):.3f}",
        f"leakage_ua = {model['leakage_ua']:.6g}",
    ]
    shown = {"read_energy_pj", "write_energy_pj", "leakage_ua"}
    lines += [f"{name} = {parameters[name]:.6g}" for name in PARAMETERS if name not in shown]
    lines += [f"{name} = {value:.6g}" for name, value in blocks.items() if name not in parameters]
    return lines


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    sequencer_ns = clock_to_output(TABLE.read_text(), corner)

    front, sense, offset_mv, bitline, column = characterize(folder, header, netlist, vdd)
    energy = column_energy(column[0], vdd)
    parameters = parameters_of(front, sense, offset_mv, bitline, sequencer_ns, vdd)
    parameter_file = Path(folder, f"{corner}.params")
    parameter_file.write_text(parameter_text(parameters, corner))
    model = model_figures(parameter_file)

    blocks = {**front, **sense, **bitline, "sense_offset_signed_mv": offset_mv}
    for line in assemble(parameters, model, column, sequencer_ns, blocks, energy):
        print(line)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# simulation CPU {used.ru_utime + used.ru_stime:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, KeyError, OSError, subprocess.SubprocessError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
