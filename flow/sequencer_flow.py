#!/usr/bin/env python3
# ==============================================================================
# sequencer_flow.py      sequencer through the stock flow, routed timing
# ==============================================================================

import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT          = Path(__file__).resolve().parent.parent
WORK          = ROOT / "build" / "flow"
STAGE_PATH    = Path("sky130hd") / "cirhold_sequencer" / "base"
FLOW_SECONDS  = 600
STA_SECONDS   = 120
CORES         = 2

# Both slow Liberties and the fast one, one loaded in each OpenSTA session.
# At 1.60 V the cold one is the slower for a register's clock to output.
LIBRARIES     = ["ss_n40C_1v60", "ss_100C_1v60", "ff_n40C_1v95"]

# Row late_address_glitch holds the decoder with every address bit this late
ADDRESS_LATE_NS = 0.15

# A write driver drives the previous word until its data arrive. Its enable
# follows write_enable, and its inverted data follow the data, by the delays
# below, so data later than write_enable by the difference still reach it
# first. Each Liberty takes the figure of its deck corner, ff_hot standing for
# the fast one, from a copy of the column_io deck that probes both nodes
# (2026-12-25), rounded down to 10 ps.
#
# | Liberty      | Corner  | Enable (ns) | Inverted data (ns) |
# |--------------|---------|-------------|--------------------|
# | ss_n40C_1v60 | ss_cold | 0.252       | 0.073              |
# | ss_100C_1v60 | ss_hot  | 0.242       | 0.083              |
# | ff_n40C_1v95 | ff_hot  | 0.140       | 0.051              |
DATA_LATE_NS = {"ss_n40C_1v60": 0.17, "ss_100C_1v60": 0.15, "ff_n40C_1v95": 0.08}

SLACKS  = ["setup_slack_ns", "hold_slack_ns", "clear_recovery_slack_ns", "clear_removal_slack_ns"]
SPREADS = ["address_skew_ns", "data_skew_ns"]
LOGGED  = ["address_late_ns", "wordline_early_ns", "data_late_ns", "write_early_ns"]

DRC_COUNT     = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", re.M)
DRC_ENTRY     = re.compile(r"^violation type: ", re.M)
ANTENNA_COUNT = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", re.M)
FIGURE_LINE   = re.compile(r"^([a-z_]+) (\S+)$")


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Report readers
# ------------------------------------------------------------------------------

def read_text(path, label):
    """Text of a report that the flow must have written."""
    if not path.is_file():
        raise FlowError(f"no {label}: {path}")
    return path.read_text(errors="replace")


def route_violations(route_log, drc_report):
    """Routing DRC violations left by the last detailed-routing pass."""
    counts = DRC_COUNT.findall(route_log)
    if not counts:
        raise FlowError("the route log gives no violation count")
    left = int(counts[-1])
    listed = len(DRC_ENTRY.findall(drc_report))
    if listed != left:
        raise FlowError(f"the route log leaves {left} violations, its DRC report lists {listed}")
    return left


def antenna_violations(route_log, antenna_report):
    """Nets that break the antenna rule in the last check after routing."""
    counts = ANTENNA_COUNT.findall(route_log)
    if not counts:
        raise FlowError("the route log gives no antenna count")
    nets = int(counts[-1])
    if (nets > 0) != bool(antenna_report.strip()):
        raise FlowError(f"the route log finds {nets} antenna nets, its report disagrees")
    return nets


def corner_figures(text):
    """Figures that the timing script printed for one corner, each exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match or match.group(1) not in SLACKS + SPREADS + LOGGED:
            continue
        name, value = match.groups()
        if name in found:
            raise FlowError(f"{name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"{name} is not a number: {value}") from None
        if not math.isfinite(number):
            raise FlowError(f"{name} is {value}")
        found[name] = number
    missing = [name for name in SLACKS + SPREADS + LOGGED if name not in found]
    if missing:
        raise FlowError("no " + ", ".join(missing))
    return found


def data_late_ns(library):
    """How late the data may be against write_enable at one Liberty."""
    if library not in DATA_LATE_NS:
        raise FlowError(f"no data tolerance for {library}")
    return DATA_LATE_NS[library]


def worst_over_corners(corners):
    """Smallest slack and margin and largest skew over the corners."""
    if not corners:
        raise FlowError("no corner was timed")
    worst = {name: min(figures[name] for figures in corners.values()) for name in SLACKS}
    worst.update({name: max(figures[name] for figures in corners.values()) for name in SPREADS})
    worst["data_skew_margin_ns"] = min(data_late_ns(library) - figures["data_skew_ns"]
                                       for library, figures in corners.items())
    return worst


def bench_figures(worst, drc, antenna):
    """The figures that sign-off reads, in the order printed."""
    figures = {name: worst[name] for name in SLACKS + SPREADS}
    figures["address_skew_margin_ns"] = ADDRESS_LATE_NS - worst["address_skew_ns"]
    figures["data_skew_margin_ns"] = worst["data_skew_margin_ns"]
    figures["violations"] = drc + antenna
    return figures


# ------------------------------------------------------------------------------
# Tool runs
# ------------------------------------------------------------------------------

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set")
    return value


def run_flow():
    """Floorplan to routed and extracted block, all of it under build/flow."""
    netlist = ROOT / "build" / "sequencer" / "cirhold_sequencer.v"
    if not netlist.is_file():
        raise FlowError(f"no synthesized netlist: {netlist} (make clock-to-output)")
    command = ["make", "-C", environment("FLOW_HOME"), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"WORK_HOME={WORK}", f"NUM_CORES={CORES}", "finish"]
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    log = WORK / "flow.log"
    # The flow runs in a session of its own, so that a time-out ends its tools too
    with log.open("w") as output:
        flow = subprocess.Popen(command, stdout=output, stderr=subprocess.STDOUT, start_new_session=True)
        try:
            status = flow.wait(timeout=FLOW_SECONDS)
        except subprocess.TimeoutExpired:
            os.killpg(flow.pid, signal.SIGTERM)
            flow.wait()
            raise FlowError(f"the flow ran past {FLOW_SECONDS} s, see {log}") from None
    if status != 0:
        tail = log.read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"the flow stopped ({status}), see {log}:\n" + "\n".join(tail))


def time_corner(library):
    """Routed timing at one Liberty, in a session of its own."""
    environ = dict(os.environ, SEQUENCER_LIBRARY=library)
    log = WORK / f"timing_{library}.log"
    try:
        done = subprocess.run(["sta", "-no_init", "-exit", str(ROOT / "flow" / "routed_timing.tcl")],
                              env=environ, capture_output=True, text=True, timeout=STA_SECONDS)
    except subprocess.TimeoutExpired:
        raise FlowError(f"OpenSTA at {library} ran past {STA_SECONDS} s") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^Error", done.stdout + done.stderr, re.M):
        raise FlowError(f"OpenSTA failed at {library}, see {log}")
    return corner_figures(done.stdout)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    start = time.monotonic()
    try:
        environment("PDK_ROOT")
        run_flow()
        route_log = read_text(WORK / "logs" / STAGE_PATH / "5_2_route.log", "route log")
        reports = WORK / "reports" / STAGE_PATH
        drc = route_violations(route_log, read_text(reports / "5_route_drc.rpt", "route DRC report"))
        antenna = antenna_violations(route_log, read_text(reports / "drt_antennas.log", "antenna report"))
        corners = {library: time_corner(library) for library in LIBRARIES}
        worst = worst_over_corners(corners)
    except FlowError as error:
        print(f"sequencer flow: {error}", file=sys.stderr)
        return 1

    # Per-corner lines carry no '=', so that only the figures below are read
    for library, figures in corners.items():
        print(f"{library:<14} " + "  ".join(f"{name} {value:.4f}" for name, value in figures.items()))
    print(f"route: {drc} DRC and {antenna} antenna violations after detailed routing")
    print(f"flow and timing took {time.monotonic() - start:.0f} s")

    for name, value in bench_figures(worst, drc, antenna).items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
