# ==============================================================================
# test_write_time.py      held write time and shortest word-line pulse
# ==============================================================================

import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import strike  # noqa: E402
import write_time  # noqa: E402

CASES = Path(__file__).parent / "cases"
VDD = 1.8


def held_case():
    return write_time.read_columns(CASES / "write_held_1.dat")


# ------------------------------------------------------------------------------
# Held write
# ------------------------------------------------------------------------------

def test_new_levels_follow_the_side():
    assert write_time.new_levels(1) == {"q": True, "qc": True, "qb": False, "qbc": False}
    assert write_time.new_levels(0) == {"q": False, "qc": False, "qb": True, "qbc": True}


def test_word_line_crossing_of_a_ramp():
    times = [0.0, 1e-9, 1.05e-9, 2e-9]
    assert write_time.rising_crossing(times, [0, 0, 1.8, 1.8], 0.9) == pytest.approx(1.025e-9)
    with pytest.raises(strike.SimulationError):
        write_time.rising_crossing(times, [0, 0, 0.5, 0.5], 0.9)


def test_held_write_of_a_known_record():
    # qbc enters the band last, at 3.025 ns, and the word line is at half supply at 1.025 ns
    assert write_time.held_write_time(held_case(), 1, VDD) == pytest.approx(2.0, abs=1e-6)


def test_held_write_takes_the_slowest_node_in_any_column():
    columns = held_case()
    columns["v(xcell.qb)"], columns["v(xcell.qbc)"] = columns["v(xcell.qbc)"], columns["v(xcell.qb)"]
    assert write_time.held_write_time(columns, 1, VDD) == pytest.approx(2.0, abs=1e-6)
    columns["v(xcell.q)"], columns["v(xcell.qc)"] = columns["v(xcell.qc)"], columns["v(xcell.q)"]
    assert write_time.held_write_time(columns, 1, VDD) == pytest.approx(2.0, abs=1e-6)


def test_held_write_of_a_faster_slowest_node():
    columns = held_case()
    columns["v(xcell.qbc)"] = list(columns["v(xcell.qb)"])
    assert write_time.held_write_time(columns, 1, VDD) == pytest.approx(1.5, abs=1e-6)


def test_held_write_against_the_wrong_value_fails():
    with pytest.raises(strike.SimulationError, match="old level"):
        write_time.held_write_time(held_case(), 0, VDD)


def test_a_write_that_never_finishes_is_infinite():
    columns = held_case()
    columns["v(xcell.qbc)"][-1] = 0.5
    assert write_time.held_write_time(columns, 1, VDD) == math.inf


def test_held_write_needs_every_node():
    columns = held_case()
    del columns["v(xcell.qc)"]
    with pytest.raises(KeyError):
        write_time.held_write_time(columns, 1, VDD)


@pytest.mark.parametrize("name, error", [("write_held_nan.dat", strike.SimulationError),
                                         ("write_held_garbled.dat", strike.SimulationError),
                                         ("garbled.dat", strike.SimulationError),
                                         ("write_held_short.dat", strike.SimulationError),
                                         ("absent.dat", OSError)])
def test_a_broken_record_fails(name, error):
    with pytest.raises(error):
        write_time.read_columns(CASES / name)


# ------------------------------------------------------------------------------
# Pulse
# ------------------------------------------------------------------------------

def test_pulse_half_points_are_the_width_apart():
    words = [float(word) for word in write_time.pulse(2.0, VDD).split()]
    low, high, delay, rise, fall, flat, period = words
    assert high == pytest.approx(VDD)
    assert rise == fall == pytest.approx(50e-12)
    assert (delay + rise + flat + fall / 2) - (delay + rise / 2) == pytest.approx(2.0e-9)


def test_kept_needs_every_node_at_its_new_rail():
    written = {"q": 1.79, "qc": 1.70, "qb": 0.01, "qbc": 0.1}
    assert write_time.kept(written, 1, VDD)
    assert not write_time.kept(written, 0, VDD)
    assert not write_time.kept(dict(written, qc=1.5), 1, VDD)
    assert not write_time.kept(dict(written, qbc=0.3), 1, VDD)
    with pytest.raises(strike.SimulationError):
        write_time.kept(dict(written, qb=math.nan), 1, VDD)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(lines):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


@pytest.mark.parametrize("order", [1, -1])
def test_assembly_takes_the_worst_value(order):
    records = [{"value": 1, "write_held_ns": 3.16, "pulse_min_ns": 1.99},
               {"value": 0, "write_held_ns": 2.84, "pulse_min_ns": 2.49}][::order]
    found = figures(write_time.assemble(records))
    assert found == {"write_held_1_ns": 3.16, "write_held_0_ns": 2.84, "write_held_ns": 3.16,
                     "pulse_min_1_ns": 1.99, "pulse_min_0_ns": 2.49, "pulse_min_ns": 2.49}


@pytest.mark.parametrize("records", [
    [{"value": 1, "write_held_ns": 3.16, "pulse_min_ns": 1.99}],
    [{"value": 1, "write_held_ns": 3.16, "pulse_min_ns": 1.99}, {"value": 1, "write_held_ns": 3.0, "pulse_min_ns": 2.0}],
    [{"value": 1, "write_held_ns": math.inf, "pulse_min_ns": 1.99}, {"value": 0, "write_held_ns": 2.8, "pulse_min_ns": 2.5}],
    [{"value": 1, "write_held_ns": 3.16, "pulse_min_ns": math.nan}, {"value": 0, "write_held_ns": 2.8, "pulse_min_ns": 2.5}],
])
def test_assembly_of_broken_records_fails(records):
    with pytest.raises(strike.SimulationError):
        write_time.assemble(records)


# ------------------------------------------------------------------------------
# main() on a stand-in simulator
# ------------------------------------------------------------------------------

class Stand:
    """Stand-in ngspice: a value writes once the pulse reaches its threshold."""

    thresholds = {1: 1.99, 0: 2.49}
    held = {1: 3.0, 0: 2.5}

    def __init__(self, deck_path, log_path):
        self.value = int(re.search(r"write(\d)", Path(deck_path).name)[1])
        self.width = None

    def command(self, text):
        words = text.split()
        if words[0] == "alter":
            low, high, delay, rise, fall, flat, period = (float(word) for word in words[5:12])
            self.width = (rise + flat + fall / 2 - rise / 2) * 1e9
            return []
        if words[0] == "print":
            done = self.width >= self.thresholds[self.value]
            levels = write_time.new_levels(self.value if done else 1 - self.value)
            nodes = [re.search(r"xcell\.(\w+)\)", name)[1] for name in words[1:]]
            return [f"{name} = {VDD if levels[node] else 0.0}\n" for name, node in zip(words[1:], nodes)]
        if words[0] == "wrdata":
            self.record(words[1])
        return []

    def record(self, path):
        # every node steps to its new rail at the stand-in's held time
        late = 1.025e-9 + self.held[self.value] * 1e-9
        new = write_time.new_levels(self.value)
        rows = ["time v(wl) v(xcell.q) v(xcell.qc) v(xcell.qb) v(xcell.qbc)"]
        for time in [0.0, 1e-9, 1.05e-9, late - 1e-13, late, late + 1e-9]:
            wl = VDD if time >= 1.05e-9 else 0.0
            levels = [VDD if new[node] == (time >= late) else 0.0 for node in write_time.NODES]
            rows.append(" ".join(f"{x:.6e}" for x in [time, wl] + levels))
        Path(path).write_text("\n".join(rows) + "\n")

    def close(self):
        pass


def test_main_finds_the_known_answers(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(write_time, "Session", Stand)
    for name, setting in [("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", tmp_path / "header.spice"),
                          ("SIGNOFF_NETLIST", tmp_path / "cells.spice"), ("SIGNOFF_VDD", VDD)]:
        monkeypatch.setenv(name, str(setting))
    write_time.main()
    found = figures(capsys.readouterr().out.splitlines())
    assert 2.49 <= found["pulse_min_ns"] <= 2.49 * write_time.STEP_RATIO
    assert 1.99 <= found["pulse_min_1_ns"] <= 1.99 * write_time.STEP_RATIO
    assert found["write_held_1_ns"] == pytest.approx(3.0, rel=1e-3)
    assert found["write_held_ns"] == pytest.approx(3.0, rel=1e-3)


def test_main_fails_when_no_pulse_writes(monkeypatch, tmp_path):
    monkeypatch.setattr(write_time, "Session", Stand)
    monkeypatch.setattr(Stand, "thresholds", {1: 1.99, 0: 50.0})
    for name, setting in [("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", tmp_path / "header.spice"),
                          ("SIGNOFF_NETLIST", tmp_path / "cells.spice"), ("SIGNOFF_VDD", VDD)]:
        monkeypatch.setenv(name, str(setting))
    with pytest.raises(strike.SimulationError, match="does not write"):
        write_time.main()
