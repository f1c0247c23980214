#!/usr/bin/env python3
# ==============================================================================
# plots.py      datasheet plots from sign-off runs
# ==============================================================================

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "fs_hot"]
NODES = ["q", "qc", "qb", "qbc"]


class PlotError(Exception):
    pass


# ------------------------------------------------------------------------------
# Raw file
# ------------------------------------------------------------------------------

def read_raw(path):
    """Vectors of an ngspice binary raw file, by name."""
    data = Path(path).read_bytes()
    start = data.find(b"Binary:\n")
    if start < 0:
        raise PlotError(f"{path} is not a binary raw file")
    header = data[:start].decode()
    variables = int(re.search(r"No\. Variables:\s*(\d+)", header).group(1))
    points = int(re.search(r"No\. Points:\s*(\d+)", header).group(1))
    names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+\s*$", header.split("Variables:")[-1], re.M)
    if len(names) != variables:
        raise PlotError(f"{path}: {len(names)} names for {variables} variables")
    values = np.frombuffer(data[start + 8:], dtype=np.float64)
    if values.size < variables * points:
        raise PlotError(f"{path} is cut short")
    table = values[:variables * points].reshape(points, variables)
    return {name.lower(): table[:, index] for index, name in enumerate(names)}


# ------------------------------------------------------------------------------
# Fast-mode read at ss_cold
# ------------------------------------------------------------------------------

READ_FOLDER = ROOT / "build" / "plots" / "read"
READ_WINDOW_NS = (29.5, 37.0)
READ_TRACES = [
    ("v(clk)", "clk"),
    ("v(wl10)", "word line"),
    ("v(bl0)", "bl0"),
    ("v(blb0)", "blb0"),
    ("v(sense_enable)", "sense_enable"),
    ("v(dout0)", "dout0"),
]


def plot_read(output):
    command = ["signoff", "sim", "signoff/cirhold.toml", "column", "--corner", "ss_cold",
               "--at", "robust=0", "--samples", "0", "--out", str(READ_FOLDER)]
    subprocess.run(command, cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    decks = sorted(READ_FOLDER.glob("spec/column/ss_cold*/run.sp"))
    if len(decks) != 1:
        raise PlotError(f"expected one column deck under {READ_FOLDER}, found {len(decks)}")
    deck = decks[0]

    # The deck saves its vectors; a second run keeps them in a raw file
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(READ_FOLDER / "spice"))
    subprocess.run(["ngspice", "-b", "-r", "read.raw", deck.name], cwd=deck.parent, env=environment,
                   check=True, stdout=subprocess.DEVNULL)
    vectors = read_raw(deck.parent / "read.raw")

    time_ns = vectors["time"] * 1e9
    shown = (time_ns >= READ_WINDOW_NS[0]) & (time_ns <= READ_WINDOW_NS[1])
    figure, axes = plt.subplots(len(READ_TRACES), 1, sharex=True, figsize=(6.4, 6.0))
    for axis, (name, label) in zip(axes, READ_TRACES):
        if name not in vectors:
            raise PlotError(f"the raw file holds no {name}")
        axis.plot(time_ns[shown], vectors[name][shown], linewidth=1.0)
        axis.set_ylabel(label, rotation=0, ha="right", fontsize=8)
        axis.set_ylim(-0.2, 1.9)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("time (ns)")
    axes[0].set_title("Fast-mode read at ss_cold (1.62 V, -40 C), column bench", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def number(value, what):
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise PlotError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(result):
        raise PlotError(f"{what} is not finite")
    return result


def logged(path, name):
    """The last value a run log printed for a name."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    values = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)", path.read_text())
    if not values:
        raise PlotError(f"{path} holds no {name}")
    return number(values[-1], f"{name} in {path}")


# ------------------------------------------------------------------------------
# Critical charge per node and corner
# ------------------------------------------------------------------------------

def plot_strike(runs, output):
    log = lambda corner: Path(runs, "strike", corner, "command.log")
    width = 0.1
    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    offsets = np.arange(len(CORNERS))
    index = 0
    for node in NODES:
        for stored in (0, 1):
            name = f"qcrit_{node}_{stored}_fc"
            values = [logged(log(corner), name) for corner in CORNERS]
            axis.bar(offsets + (index - 3.5) * width, values, width, label=f"{node}, stored {stored}")
            index += 1
    reference = [logged(log(corner), "qcrit_6t_fc") for corner in CORNERS]
    axis.plot(offsets, reference, "k_", markersize=22, markeredgewidth=2, label="plain 6T")
    axis.axhline(100, color="red", linewidth=0.8, linestyle="--", label="limit, 100 fC")
    axis.set_xticks(offsets, CORNERS)
    axis.set_ylabel("critical charge (fC)")
    axis.set_title("Critical charge of each storage node, cell xc01 in the extracted tile", fontsize=9)
    axis.legend(fontsize=6, ncol=3)
    axis.grid(axis="y", alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


# ------------------------------------------------------------------------------
# Split distribution against the offset
# ------------------------------------------------------------------------------

def samples(runs, bench, corner, mode, name):
    folders = sorted(Path(runs, bench).glob(f"{corner}{mode}_sample_*"))
    if not folders:
        raise PlotError(f"no {bench} samples at {corner} under {runs}")
    return np.array([logged(folder / "run.log", name) for folder in folders])


def plot_split(runs, output):
    figure, axes = plt.subplots(1, 2, figsize=(6.4, 2.8), sharey=True)
    for axis, corner in zip(axes, ["ss_cold", "ss_hot"]):
        splits = samples(runs, "column", corner, "_robust_0", "split_mv")
        offsets = samples(runs, "sense_offset", corner, "", "offset_mv")
        sigma = float(np.std(offsets, ddof=1))
        axis.hist(splits, bins=12, color="tab:blue", alpha=0.8, label=f"split, {splits.size} samples")
        axis.axvline(5 * sigma, color="red", linestyle="--", label=f"5 offset sigma, {5 * sigma:.1f} mV")
        axis.set_xlim(0, max(splits.max() * 1.1, 6 * sigma))
        axis.set_xlabel("split at sense enable (mV)")
        axis.set_title(f"{corner}, fast mode", fontsize=9)
        axis.legend(fontsize=6)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("samples")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("plot", choices=["read", "strike", "split"])
    parser.add_argument("--runs", help="spec folder of a sign-off run: the macro's for split, the tile's for strike")
    arguments = parser.parse_args()
    if arguments.plot == "read":
        plot_read(DOC / "read_ss_cold.png")
    elif not arguments.runs:
        raise PlotError(f"the {arguments.plot} plot needs --runs")
    elif arguments.plot == "split":
        plot_split(arguments.runs, DOC / "split_mismatch.png")
    else:
        plot_strike(arguments.runs, DOC / "strike_qcrit.png")


if __name__ == "__main__":
    try:
        main()
    except (PlotError, OSError, subprocess.CalledProcessError, ValueError, KeyError) as error:
        print(f"plot failed: {error}", file=sys.stderr)
        sys.exit(1)
