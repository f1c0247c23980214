# ==============================================================================
# test_strike_main.py      strike bench figures, failure cases and tile mode
# ==============================================================================

import json
import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import strike  # noqa: E402

CASES = Path(__file__).parent / "cases"
RECORDS = CASES / "strike_records"
VDD = 1.8


def figures(lines):
    found = {}
    for line in lines:
        match = re.match(r"(\w+) = (\S+)$", line)
        if match:
            found[match[1]] = float(match[2])
    return found


def recorded(name="records.json"):
    records = json.loads((RECORDS / name).read_text())
    for record in records:
        record["waveform"] = str(RECORDS / record["waveform"])
    return records


# ------------------------------------------------------------------------------
# Assembly of recorded cases
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_assembly_picks_the_weakest_node(order):
    result = figures(strike.assemble(recorded()[::order], strike.HARDENED, VDD))
    assert result["qcrit_fc"] == pytest.approx(317.37)
    assert result["recovery_ns"] == pytest.approx(1.25, abs=1e-4)
    assert result["qcrit_6t_fc"] == pytest.approx(51.11)


def test_assembly_prints_every_node():
    result = figures(strike.assemble(recorded(), strike.HARDENED, VDD))
    assert result["qcrit_qc_1_fc"] == pytest.approx(433.47)
    assert result["recovery_qc_1_ns"] == pytest.approx(1.25, abs=1e-4)
    assert result["recovery_q_1_ns"] == pytest.approx(0.60, abs=1e-4)
    assert result["recovery_qbc_0_ns"] == pytest.approx(1.08, abs=1e-4)
    assert result["recovery_qb_1_ns"] == pytest.approx(0.09, abs=1e-4)
    assert result["qcrit_qbc_1_fc"] == pytest.approx(2000.0)
    assert len([name for name in result if name.startswith("qcrit_q")]) == 8


def test_assembly_of_the_tile_keeps_the_names():
    records = recorded()
    for record in records:
        if record["cell"] == strike.HARDENED:
            record["cell"] = strike.TILE
    result = figures(strike.assemble(records, strike.TILE, VDD))
    assert result["qcrit_fc"] == pytest.approx(317.37)
    assert result["recovery_ns"] == pytest.approx(1.25, abs=1e-4)
    with pytest.raises(strike.SimulationError):
        strike.assemble(records, strike.HARDENED, VDD)


@pytest.mark.parametrize("injected, passes", [(100.9, True), (99.1, True), (101.5, False),
                                              (98.5, False), (50.0, False), (200.0, False),
                                              (-100.0, False), (math.nan, False)])
def test_assembly_checks_the_injected_charge(injected, passes):
    records = recorded()
    records[5]["injected_fc"] = injected
    if passes:
        strike.assemble(records, strike.HARDENED, VDD)
    else:
        with pytest.raises(strike.SimulationError, match="injection"):
            strike.assemble(records, strike.HARDENED, VDD)


def test_a_6t_cell_that_holds_is_a_broken_injection():
    records = recorded()
    records[-1].update(qcrit_fc=strike.HIGH_FC, above_range=True)
    with pytest.raises(strike.SimulationError, match="broken injection"):
        strike.assemble(records, strike.HARDENED, VDD)


@pytest.mark.parametrize("drop", [0, 7, 11])
def test_a_missing_case_fails(drop):
    records = recorded()
    del records[drop]
    with pytest.raises(strike.SimulationError):
        strike.assemble(records, strike.HARDENED, VDD)


def test_a_repeated_case_fails():
    records = recorded()
    records[1] = dict(records[0])
    with pytest.raises(strike.SimulationError):
        strike.assemble(records, strike.HARDENED, VDD)


@pytest.mark.parametrize("qcrit", [math.nan, math.inf, 0.0, "317.37"])
def test_an_unreadable_critical_charge_fails(qcrit):
    records = recorded()
    records[7]["qcrit_fc"] = qcrit
    with pytest.raises(strike.SimulationError):
        strike.assemble(records, strike.HARDENED, VDD)


def test_a_nan_waveform_fails():
    records = recorded()
    records[0]["waveform"] = str(RECORDS / "high_nan.dat")
    with pytest.raises(strike.SimulationError):
        strike.assemble(records, strike.HARDENED, VDD)


def test_a_garbled_or_missing_waveform_fails():
    records = recorded()
    records[0]["waveform"] = str(CASES / "garbled.dat")
    with pytest.raises(ValueError):
        strike.assemble(records, strike.HARDENED, VDD)
    records[0]["waveform"] = str(RECORDS / "absent.dat")
    with pytest.raises(OSError):
        strike.assemble(records, strike.HARDENED, VDD)


# ------------------------------------------------------------------------------
# Recorded ngspice output
# ------------------------------------------------------------------------------

class Replay:
    """Hands back the output of each command from a recorded log."""

    def __init__(self, path):
        blocks, current = [], []
        for line in Path(path).read_text().splitlines(keepends=True):
            if re.fullmatch(r"\w*marker_\d+", line.strip()):
                blocks.append(current)
                current = []
            elif not strike.PROMPT.match(line):
                current.append(line)
        self.blocks = blocks

    def output(self, index):
        return self.blocks[index]


def test_a_renamed_source_fails_in_alter():
    log = Replay(CASES / "strike_renamed_source.log")
    strike.check(log.output(0), "loading")
    strike.quiet(log.output(1), "destroy")
    with pytest.raises(strike.SimulationError, match="no such device"):
        strike.quiet(log.output(2), "alter")
    with pytest.raises(strike.SimulationError, match="no such device"):
        strike.check(log.output(2), "alter")


def test_alter_may_print_nothing():
    strike.quiet(["\n"], "alter")
    with pytest.raises(strike.SimulationError):
        strike.quiet(["Note: the exp vector is short\n"], "alter")


def test_an_unknown_vector_fails():
    log = Replay(CASES / "strike_unknown_vector.log")
    with pytest.raises(strike.SimulationError, match="not available"):
        strike.check(log.output(0), "print")
    with pytest.raises(strike.SimulationError, match="no such vector"):
        strike.check(log.output(1), "meas")


@pytest.mark.parametrize("text", ["nan", "-nan", "inf", "-inf", "NaN"])
def test_a_non_finite_value_fails(text):
    with pytest.raises(strike.SimulationError):
        strike.value([f"v(xcell.q)[length(v(xcell.q))-1] = {text}\n"], strike.final("xcell.q"))


def test_values_are_read_by_their_own_name():
    lines = ["v(xcell.q)[length(v(xcell.q))-1] = 1.800001e+00\n",
             "v(xcell.qb)[length(v(xcell.qb))-1] = 1.036846e-07\n"]
    assert strike.value(lines, strike.final("xcell.q")) == pytest.approx(1.800001)
    assert strike.value(lines, strike.final("xcell.qb")) == pytest.approx(1.036846e-07)
    with pytest.raises(strike.SimulationError):
        strike.value(lines, strike.final("xcell.qc"))


# ------------------------------------------------------------------------------
# main() on a stand-in simulator
# ------------------------------------------------------------------------------

class Stand:
    """Stand-in for one ngspice session with known thresholds and recoveries.

    A case flips at its threshold, and at 100 fC its node returns linearly
    to the band edge after its recovery time, scaled with the charge.
    """

    thresholds = {}
    recoveries = {}
    charge_scale = 1.0
    print_text = None
    tran_text = ""
    alter_text = None
    decks = []

    def __init__(self, deck_path, log_path):
        self.path = Path(deck_path)
        text = self.path.read_text()
        Stand.decks.append(self.path)
        cell, node, stored = self.path.name[:-3].split(".")
        self.key = (cell, node, int(stored))
        self.devices = {line.split()[0] for line in text.splitlines() if line.startswith(("i", "v"))}
        source = next(line.split() for line in text.splitlines()
                      if line.startswith("i") and "strike_return" in line)
        self.rail_high = source[2] == "strike_return"
        self.struck = source[1] if self.rail_high else source[2]
        self.charge = None

    def command(self, text):
        words = text.split()
        if words[0] == "alter":
            if words[1] not in self.devices:
                return [f"Error: no such device or model name {words[1]}\n"]
            if self.alter_text:
                return [self.alter_text]
            self.charge = float(words[words.index("[") + 2]) * (strike.FALL_S - strike.RISE_S) * 1e15
            return []
        if words[0] == "tran":
            return ["No. of Data Rows : 1208\n", self.tran_text]
        if words[0] == "print":
            flipped = self.charge >= self.thresholds[self.key]
            q_high = bool(self.key[2]) != flipped
            text = self.print_text or "{}"
            return [f"{words[1]} = {text.format(VDD if q_high else 0.0)}\n",
                    f"{words[2]} = {text.format(0.0 if q_high else VDD)}\n"]
        if words[0] == "meas":
            return [f"strike_charge       =  {self.charge * 1e-15 * self.charge_scale:.5e} "
                    f"from=  0.00000e+00 to=  6.00000e-09\n"]
        if words[0] == "wrdata":
            if words[2] != f"v({self.struck})":
                return [f"Error: no such vector {words[2]}\n"]
            self.waveform(words[1])
        return []

    def waveform(self, path):
        rail, other = (VDD, 0.0) if self.rail_high else (0.0, VDD)
        edge = rail + (0.1 * VDD if other > rail else -0.1 * VDD)
        at = strike.STRIKE_AT_S
        if self.charge >= self.thresholds[self.key]:
            points = [(0.0, rail), (at, rail), (at + 1e-12, other), (6e-9, other)]
        else:
            back = self.recoveries[self.key] * 1e-9 * self.charge / strike.RECOVERY_FC
            points = [(0.0, rail), (at, rail), (at + 1e-12, other), (at + back, edge), (6e-9, rail)]
        Path(path).write_text("".join(f" {t:.6e}  {v:.6e}\n" for t, v in points))

    def close(self):
        pass


THRESHOLDS = {
    ("q", 1): 439.95, ("qc", 1): 433.47, ("qb", 1): 897.17, ("qbc", 1): 938.03,
    ("q", 0): 924.21, ("qc", 0): 897.17, ("qb", 0): 495.43, ("qbc", 0): 317.37,
}
RECOVERIES = {
    ("q", 1): 0.60, ("qc", 1): 1.25, ("qb", 1): 0.09, ("qbc", 1): 0.09,
    ("q", 0): 0.09, ("qc", 0): 0.09, ("qb", 0): 0.60, ("qbc", 0): 1.08,
}
REFERENCE = {("q", 1): 52.08, ("qb", 1): 51.11, ("q", 0): 53.13, ("qb", 0): 54.19}


@pytest.fixture
def stand(monkeypatch, tmp_path):
    monkeypatch.setattr(Stand, "thresholds", {})
    monkeypatch.setattr(Stand, "recoveries", {})
    for cell in (strike.HARDENED, strike.TILE):
        for (node, stored), charge in THRESHOLDS.items():
            Stand.thresholds[cell, node, stored] = charge
            Stand.recoveries[cell, node, stored] = RECOVERIES[node, stored]
    for (node, stored), charge in REFERENCE.items():
        Stand.thresholds[strike.REFERENCE, node, stored] = charge
        Stand.recoveries[strike.REFERENCE, node, stored] = 0.1
    monkeypatch.setattr(Stand, "decks", [])
    monkeypatch.setattr(strike, "Session", Stand)
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "netlist/cirhold_bitcell.sp").read_text()
                       + (ROOT / "netlist/cirhold_bitcell_6t.sp").read_text()
                       + (ROOT / "netlist/cirhold_tile.sp").read_text())
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return tmp_path


def run_main(capsys, arguments=()):
    strike.main(arguments)
    return figures(capsys.readouterr().out.splitlines())


@pytest.mark.parametrize("arguments", [(), ("--cell", "cirhold_tile")])
def test_main_finds_the_known_answers(stand, capsys, arguments):
    result = run_main(capsys, arguments)
    assert 317.37 <= result["qcrit_fc"] <= 317.37 * strike.STEP_RATIO
    assert 433.47 <= result["qcrit_qc_1_fc"] <= 433.47 * strike.STEP_RATIO
    assert 51.11 <= result["qcrit_6t_fc"] <= 51.11 * strike.STEP_RATIO
    assert result["recovery_ns"] == pytest.approx(1.25, rel=1e-3)
    assert result["recovery_qbc_0_ns"] == pytest.approx(1.08, rel=1e-3)
    assert result["recovery_q_1_ns"] == pytest.approx(0.60, rel=1e-3)


def test_main_picks_the_weakest_in_either_position(stand, capsys):
    Stand.thresholds[strike.HARDENED, "q", 1] = 150.0
    Stand.recoveries[strike.HARDENED, "qbc", 0] = 1.9
    result = run_main(capsys)
    assert 150.0 <= result["qcrit_fc"] <= 150.0 * strike.STEP_RATIO
    assert result["recovery_ns"] == pytest.approx(1.9, rel=1e-3)


def test_tile_mode_takes_the_reference_from_the_project(stand, capsys):
    run_main(capsys, ("--cell", "cirhold_tile"))
    tile = [path for path in Stand.decks if path.name.startswith(strike.TILE)]
    reference = [path for path in Stand.decks if path.name.startswith(strike.REFERENCE)]
    assert len(tile) == 8 and len(reference) == 4
    assert str(strike.REFERENCE_SP) in reference[0].read_text()
    text = tile[0].read_text()
    assert "xtile bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 wl0 wl1 vdd 0 cirhold_tile" in text
    assert text.count("v(xtile.") == 32


def test_a_renamed_source_fails_main(stand, capsys, monkeypatch):
    original = strike.strike_source
    monkeypatch.setattr(strike, "strike_source",
                        lambda *args: original(*args).replace(strike.SOURCE, "ihit"))
    with pytest.raises(strike.SimulationError, match="no such device"):
        strike.main()
    assert "qcrit_fc" not in capsys.readouterr().out


@pytest.mark.parametrize("scale", [0.98, 1.02, 0.5, -1.0])
def test_a_short_injection_fails_main(stand, capsys, monkeypatch, scale):
    monkeypatch.setattr(Stand, "charge_scale", scale)
    with pytest.raises(strike.SimulationError, match="broken injection"):
        strike.main()


def test_a_6t_cell_that_holds_fails_main(stand, capsys):
    Stand.thresholds[strike.REFERENCE, "q", 0] = 5000.0
    with pytest.raises(strike.SimulationError, match="broken injection"):
        strike.main()


@pytest.mark.parametrize("text", ["nan", "inf", "garbled"])
def test_a_non_finite_voltage_fails_main(stand, capsys, monkeypatch, text):
    monkeypatch.setattr(Stand, "print_text", text)
    with pytest.raises(strike.SimulationError):
        strike.main()


def test_any_word_from_alter_fails_main(stand, monkeypatch):
    monkeypatch.setattr(Stand, "alter_text", "exp: too few parameters\n")
    with pytest.raises(strike.SimulationError, match="too few"):
        strike.main()


def test_a_warning_in_the_transient_fails_main(stand, capsys, monkeypatch):
    monkeypatch.setattr(Stand, "tran_text", "Warning: singular matrix:  check node xcell.q\n")
    with pytest.raises(strike.SimulationError, match="singular"):
        strike.main()


def test_main_needs_its_environment(stand, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(KeyError):
        strike.main()


def test_main_refuses_an_unknown_mode(stand):
    with pytest.raises(ValueError):
        strike.main(["--cell", "cirhold_array"])


# ------------------------------------------------------------------------------
# Tile node names
# ------------------------------------------------------------------------------

def tile_schematic():
    return (ROOT / "netlist/cirhold_bitcell.sp").read_text() + (ROOT / "netlist/cirhold_tile.sp").read_text()


def flat_tile(skip=None):
    lines = [".subckt cirhold_tile bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 wl0 wl1 vdd vss"]
    for index, cell in enumerate(strike.TILE_CELLS):
        for node in strike.CELLS[strike.HARDENED]:
            if f"{cell}_{node}" != skip:
                lines.append(f"c{index}{node} {cell}_{node} vss 1f")
    return "\n".join(lines + [".ends cirhold_tile", ""])


def test_schematic_tile_names_are_hierarchical():
    names = strike.tile_names(tile_schematic())
    assert names["xc01", "q"] == "xtile.xc01.q"
    assert names["xc13", "qbc"] == "xtile.xc13.qbc"
    assert len(names) == 32


def test_flat_tile_names_join_cell_and_node():
    names = strike.tile_names(flat_tile())
    assert names["xc01", "qc"] == "xtile.xc01_qc"
    assert len(names) == 32


def test_flat_tile_names_are_read_in_any_case():
    names = strike.tile_names(flat_tile().upper())
    assert names["xc01", "qb"] == "xtile.xc01_qb"


def instances_only():
    lines = [".subckt cirhold_tile bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 wl0 wl1 vdd vss"]
    lines += [f"{cell} bl{cell[3]} blb{cell[3]} wl{cell[2]} vdd vss cirhold_bitcell" for cell in strike.TILE_CELLS]
    return "\n".join(lines + [".ends cirhold_tile", ""])


def test_instances_of_a_known_cell_are_hierarchical():
    cell = ".subckt cirhold_bitcell bl blb wl vdd vss\nc1 q qc 1f\nc2 qb qbc 1f\n.ends\n"
    assert strike.tile_names(instances_only() + cell)["xc12", "qbc"] == "xtile.xc12.qbc"


@pytest.mark.parametrize("text", [flat_tile(skip="xc01_qbc"), flat_tile(skip="xc12_q"),
                                  "* nothing\n", instances_only()])
def test_a_tile_without_the_node_fails(text):
    with pytest.raises(strike.SimulationError):
        strike.tile_names(text)


def test_tile_ports_follow_the_subcircuit():
    assert strike.tile_ports(tile_schematic()) == "bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 wl0 wl1 vdd 0"
    swapped = flat_tile().replace("wl0 wl1 vdd vss", "vss vdd wl1 wl0")
    assert strike.tile_ports(swapped) == "bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 0 vdd wl1 wl0"


@pytest.mark.parametrize("ports", ["wl0 wl1 vdd vss vsubs", "wl0 wl1 vdd", "wl0 wl2 vdd vss"])
def test_tile_with_other_ports_fails(ports):
    with pytest.raises(strike.SimulationError):
        strike.tile_ports(flat_tile().replace("wl0 wl1 vdd vss", ports))


def test_checkerboard_around_the_struck_cell():
    for stored in (True, False):
        board = strike.checkerboard(stored)
        assert board["xc01"] == stored
        assert board["xc10"] == board["xc12"] == board["xc03"] == stored
        assert board["xc00"] == board["xc02"] == board["xc11"] == board["xc13"] == (not stored)


def test_tile_deck_wires_the_ports_in_their_order():
    text = flat_tile().replace("wl0 wl1 vdd vss", "vss vdd wl1 wl0")
    deck = strike.tile_deck(strike.tile_names(text), True, "q", "header.spice", "cells.spice",
                            strike.tile_ports(text))
    assert "xtile bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 0 vdd wl1 wl0 cirhold_tile" in deck


def test_tile_deck_gives_every_node_its_level():
    names = strike.tile_names(tile_schematic())
    text = strike.tile_deck(names, True, "qb", "header.spice", "cells.spice")
    assert "v(xtile.xc01.q)={vdd}" in text and "v(xtile.xc01.qb)=0" in text
    assert "v(xtile.xc00.q)=0" in text and "v(xtile.xc00.qbc)={vdd}" in text
    assert "istrike strike_return xtile.xc01.qb exp(" in text


# ------------------------------------------------------------------------------
# One short ngspice run without the kit
# ------------------------------------------------------------------------------

@pytest.mark.ngspice
@pytest.mark.parametrize("stored_high", [True, False])
def test_ngspice_injects_the_requested_charge(tmp_path, stored_high):
    deck = tmp_path / "injection.sp"
    deck.write_text(f"* injection check\nrload n 0 1k\ncload n 0 10f\n"
                    f"{strike.strike_source('n', stored_high, 1.0)}\n.end\n")
    session = strike.Session(deck, tmp_path / "injection.log")
    try:
        strike.quiet(session.command(f"alter {strike.SOURCE} exp = [ {strike.exp_vector(100.0)} ]"), "alter")
        strike.check(session.command(f"tran 5p {strike.STOP_S:.4e}"), "tran")
        lines = session.command(f"meas tran strike_charge integ i({strike.AMMETER}) from=0 to={strike.STOP_S:.4e}")
        strike.check(lines, "meas")
        strike.injection_check(strike.value(lines, "strike_charge") * 1e15, 100.0)
        with pytest.raises(strike.SimulationError, match="no such device"):
            strike.quiet(session.command("alter inope exp = [ 0 1e-3 1e-9 1e-11 1e-9 1e-10 ]"), "alter")
    finally:
        session.close()
