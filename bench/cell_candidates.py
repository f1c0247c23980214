#!/usr/bin/env python3
# ==============================================================================
# cell_candidates.py      static write, forced node and strike of cell candidates
# ==============================================================================

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import strike  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")

CORNERS = {
    "ss_cold": ("ss", 1.62, -40),
    "fs_cold": ("fs", 1.62, -40),
    "ff_hot":  ("ff", 1.98, 125),
    "tt":      ("tt", 1.80, 27),
    "sf_hot":  ("sf", 1.62, 125),
}


# ------------------------------------------------------------------------------
# Candidates
# ------------------------------------------------------------------------------

def device(name, drain, gate, source, kind, width, length):
    bulk = "vdd" if kind == "pfet" else "vss"
    area, perimeter = width * 0.29, 2 * (width + 0.29)
    return (f"x{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{kind}_01v8 w={width} l={length} "
            f"ad={area:.4f} as={area:.4f} pd={perimeter:.3f} ps={perimeter:.3f}")


def plan_first():
    """Three nodes a side: q between a PMOS link to qp and an NMOS link to qn."""
    lines = [".subckt candidate bl blb wl vdd vss",
             device("ax", "bl", "wl", "q", "nfet", 0.55, 0.15),
             device("axb", "blb", "wl", "qb", "nfet", 0.55, 0.15)]
    for side, other in (("q", "qb"), ("qb", "q")):
        lines += [device(f"lp_{side}", side, "vss", f"{side}p", "pfet", 0.42, 0.35),
                  device(f"ln_{side}", side, "vdd", f"{side}n", "nfet", 0.42, 0.15),
                  device(f"pu_{side}", f"{side}p", other, "vdd", "pfet", 0.84, 0.35),
                  device(f"ru_{side}", f"{side}p", f"{other}n", "vdd", "pfet", 0.42, 0.35),
                  device(f"pd_{side}", f"{side}n", other, "vss", "nfet", 0.84, 0.15),
                  device(f"rd_{side}", f"{side}n", f"{other}p", "vss", "nfet", 0.84, 0.15)]
    lines += ["cbl bl vss 0.5f", "cblb blb vss 0.5f", "cwl wl vss 0.6f", ".ends"]
    return "\n".join(lines), {"q": ["q", "qp", "qn"], "qb": ["qb", "qbp", "qbn"]}


def transmission_gate_split(gates, link_length, restore_length):
    """Two copies a side joined by an always-on NMOS and PMOS; gates maps each driver to its gate node."""
    lines = [".subckt candidate bl blb wl vdd vss",
             device("ax", "bl", "wl", "q", "nfet", 0.55, 0.15),
             device("axb", "blb", "wl", "qb", "nfet", 0.55, 0.15)]
    for side in ("q", "qb"):
        lines += [device(f"ln_{side}", side, "vdd", f"{side}c", "nfet", 0.42, link_length),
                  device(f"lp_{side}", side, "vss", f"{side}c", "pfet", 0.42, link_length),
                  device(f"pu_{side}", side, gates[f"pu_{side}"], "vdd", "pfet", 0.42, 0.35),
                  device(f"pd_{side}", side, gates[f"pd_{side}"], "vss", "nfet", 0.84, 0.15),
                  device(f"ru_{side}", f"{side}c", gates[f"pu_{side}c"], "vdd", "pfet", 0.42, restore_length),
                  device(f"rd_{side}", f"{side}c", gates[f"pd_{side}c"], "vss", "nfet", 0.84, 0.15)]
    lines += ["cbl bl vss 0.5f", "cblb blb vss 0.5f", "cwl wl vss 0.6f", ".ends"]
    return "\n".join(lines), {"q": ["q", "qc"], "qb": ["qb", "qbc"]}


def product_cell():
    text = (ROOT / "netlist/cirhold_bitcell.sp").read_text()
    text = re.sub(r"(?m)^\*.*\n?", "", text).replace("cirhold_bitcell", "candidate")
    return text, {"q": ["q", "qc"], "qb": ["qb", "qbc"]}


RING = dict(pu_q="qbc", pd_q="qb", pu_qb="q", pd_qb="qc", pu_qc="qb", pd_qc="qbc", pu_qbc="qc", pd_qbc="q")
MIRROR = dict(pu_q="qb", pd_q="qbc", pu_qb="q", pd_qb="qc", pu_qc="qbc", pd_qc="qb", pu_qbc="qc", pd_qbc="q")

CANDIDATES = {
    "plan_first":        plan_first,
    "split_mirror":      lambda: transmission_gate_split(MIRROR, 4.0, 0.35),
    "split_ring_short":  lambda: transmission_gate_split(RING, 0.15, 0.35),
    "split_ring":        product_cell,
}


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def header(corner):
    process, vdd, temp = CORNERS[corner]
    return f"* cell bench at {corner}\n.lib {LIBRARY} {process}\n.temp {temp}\n.param vdd={vdd}\n"


def initial(sides, value):
    high = {node: value for node in sides["q"]} | {node: not value for node in sides["qb"]}
    return high, " ".join(f"v(x1.{node})={'{vdd}' if level else 0}" for node, level in high.items())


def simulate(text, path):
    Path(path).write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    Path(path).with_suffix(".log").write_text(log)
    if re.search(r"(?im)^\s*error(?!: measure)|timestep too small|simulation\(s\) aborted", log):
        raise RuntimeError(f"ngspice failed on {path}")
    return log


def measured(log, names):
    found = {}
    for name in names:
        match = re.search(rf"(?im)^\s*{name}\s*=\s*(\S+)", log)
        if not match:
            raise RuntimeError(f"no figure {name} in the log")
        found[name] = float(match[1])
    return found


def static_write(cell, sides, corner, value, folder):
    """Word line held at vdd with the write levels, released, then every node read."""
    high, guesses = initial(sides, not value)
    nodes = list(high)
    bit, bit_bar = ("{vdd}", "0") if value else ("0", "{vdd}")
    text = header(corner) + cell + f"""
vdd vdd 0 {{vdd}}
vbl bl 0 pwl(0 {{vdd}} 0.5n {{vdd}} 0.6n {bit})
vblb blb 0 pwl(0 {{vdd}} 0.5n {{vdd}} 0.6n {bit_bar})
vwl wl 0 pwl(0 0 1n 0 1.1n {{vdd}} 11n {{vdd}} 11.1n 0)
x1 bl blb wl vdd 0 candidate
.ic {guesses}
.tran 10p 16n uic
.control
run
""" + "\n".join(f"meas tran end_{node} find v(x1.{node}) at=15.9n" for node in nodes) + \
        "\n" + "\n".join(f"meas tran cross_{node} when v(x1.{node})={{vdd/2}} cross=1" for node in nodes) + "\n.endc\n.end\n"
    log = simulate(text, Path(folder, f"write{int(value)}_{corner}.sp"))
    ends = measured(log, [f"end_{node}" for node in nodes])
    vdd = CORNERS[corner][1]
    written = all((ends[f"end_{node}"] > vdd / 2) == (high[node] != True) for node in nodes)
    crossings = []
    for node in nodes:
        match = re.search(rf"(?im)^\s*cross_{node}\s*=\s*(\S+)", log)
        crossings.append(float(match[1]) if match else float("inf"))
    return written, (max(crossings) - 1.05e-9) * 1e9 if written else float("inf")


def forced(cell, sides, corner, value, node, beyond, folder):
    """One node held at the opposite rail (and beyond) for 10 ns through a stiff source, then released.

    The bench's own switch connects the source; it is test equipment, not part of the cell.
    """
    high, guesses = initial(sides, value)
    vdd = CORNERS[corner][1]
    target = -beyond if high[node] else vdd + beyond
    twin = node + "c" if node in ("q", "qb") and f"{node}c" in high else None
    text = header(corner) + cell + f"""
vdd vdd 0 {{vdd}}
vbl bl 0 {{vdd}}
vblb blb 0 {{vdd}}
vwl wl 0 0
x1 bl blb wl vdd 0 candidate
vforce force 0 {target}
vcontrol control 0 pwl(0 0 1n 0 1.05n 1 11n 1 11.05n 0)
sforce force x1.{node} control 0 forcing
.model forcing sw vt=0.5 vh=0.1 ron=10 roff=1e12
.ic {guesses}
.tran 10p 25n uic
.control
run
meas tran end_q find v(x1.q) at=24.9n
meas tran end_qb find v(x1.qb) at=24.9n
""" + (f"meas tran drag when v(x1.{twin})={{vdd/2}} cross=1 td=1.05n\n" if twin else "") + ".endc\n.end\n"
    log = simulate(text, Path(folder, f"forced_{node}_{int(value)}_{beyond}_{corner}.sp"))
    ends = measured(log, ["end_q", "end_qb"])
    flipped = (ends["end_q"] > ends["end_qb"]) != value
    drag = None
    if twin:
        match = re.search(r"(?im)^\s*drag\s*=\s*(\S+)", log)
        drag = (float(match[1]) - 1e-9) * 1e9 if match else float("inf")
    return flipped, drag


def strike_figures(cell, sides, corner, folder):
    Path(folder, "header.spice").write_text(header(corner))
    Path(folder, "cells.spice").write_text(cell)
    nodes = sides["q"] + sides["qb"]
    return [strike.strike_node("candidate", nodes, value, node, folder, Path(folder, "header.spice"),
                               Path(folder, "cells.spice"), CORNERS[corner][1])
            for value in (True, False) for node in nodes]


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def evaluate(job):
    name, corner, base = job
    cell, sides = CANDIDATES[name]()
    folder = Path(base, name, corner)
    folder.mkdir(parents=True, exist_ok=True)
    row = {"candidate": name, "corner": corner}
    writes = [static_write(cell, sides, corner, value, folder) for value in (False, True)]
    row["write"] = all(ok for ok, _ in writes)
    row["write_ns"] = max(time for _, time in writes)
    flips, drags = [], []
    for value in (True, False):
        for node in sides["q"] + sides["qb"]:
            for beyond in (0.0, 0.7):
                flipped, drag = forced(cell, sides, corner, value, node, beyond, folder)
                if flipped:
                    flips.append(f"{node}{int(value)}{'+' if beyond else ''}")
                if drag is not None:
                    drags.append(drag)
    row["forced_flips"] = flips
    row["cases"] = 2 * 2 * len(sides["q"] + sides["qb"])
    row["drag_ns"] = min(drags) if drags else None
    strikes = strike_figures(cell, sides, corner, folder)
    row["qcrit_fc"] = min(record["qcrit_fc"] for record in strikes)
    row["recovery_ns"] = max(record["recovery_ns"] for record in strikes)
    return row


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default="build/cell")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--corners", nargs="*", default=["ss_cold", "fs_cold", "ff_hot"])
    parser.add_argument("--candidates", nargs="*", default=list(CANDIDATES))
    arguments = parser.parse_args()
    jobs = [(name, corner, Path(arguments.folder).resolve()) for name in arguments.candidates for corner in arguments.corners]
    with ProcessPoolExecutor(arguments.jobs) as pool:
        rows = list(pool.map(evaluate, jobs))
    print(f"{'candidate':18} {'corner':8} {'write':6} {'write_ns':>8} {'forced flips':28} {'drag_ns':>8} {'qcrit_fc':>9} {'recovery_ns':>11}")
    for row in rows:
        drag = "none" if row["drag_ns"] is None else ("held" if row["drag_ns"] == float("inf") else f"{row['drag_ns']:.2f}")
        flips = f"{len(row['forced_flips'])}/{row['cases']} " + ",".join(row["forced_flips"])
        print(f"{row['candidate']:18} {row['corner']:8} {'yes' if row['write'] else 'no':6} {row['write_ns']:8.2f} "
              f"{flips[:28]:28} {drag:>8} {row['qcrit_fc']:9.1f} {row['recovery_ns']:11.2f}")


if __name__ == "__main__":
    main()
