# ==============================================================================
# test_model.py      block characterization and model agreement
# ==============================================================================

import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import model  # noqa: E402

CASES = Path(__file__).parent / "cases"
VDD = 1.8


def case(name):
    return (CASES / name).read_text()


def replaced(text, name, value):
    """The log with the figure name printed as value instead."""
    changed, count = re.subn(rf"(?m)^({name}\s*=\s*)\S+", rf"\g<1>{value}", text)
    assert count == 1
    return changed


def front_values(text=None):
    return model.figures(text or case("model_front.log"), model.front_names(), "front deck")


def parameters():
    return {
        "clock_to_output_ns": 0.391, "decoder_ns": 0.598, "timer_fast_ns": 0.074, "timer_robust_ns": 0.188,
        "bitline_slope_mv_per_ns": 8254, "sense_offset_mv": 0.044, "sense_tau_ns": 0.0152,
        "sense_base_ns": 0.119, "output_ns": 0.123, "done_read_ns": 0.262, "done_write_ns": 2.85,
        "restore_ns": 1.69, "vdd_mv": 1800, "read_energy_pj": 13.6, "write_energy_pj": 24.2,
        "leakage_ua": 0.1,
    }


# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------

def test_figures_take_the_last_value():
    values = model.figures("a = 1\nb = 2.5 from= 1 to= 2\na = 3e-9\n", ["a", "b"], "deck")
    assert values == {"a": 3e-9, "b": 2.5}


@pytest.mark.parametrize("text", ["a = 1\n", "a = 1\nb = nan\n", "a = 1\nb = failed\n", "a = 1\nb = inf\n",
                                  "a = 1\nb =\n", ""])
def test_missing_garbled_or_nan_figures_fail(text):
    with pytest.raises(model.SimulationError):
        model.figures(text, ["a", "b"], "deck")


@pytest.mark.parametrize("line", ["Error: measure  bad  trig(TRIG) : out of interval",
                                  " .meas tran bad when v(x)=0.9 rise=1 failed!",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
                                  "Error on line 12 : unknown subckt"])
def test_simulator_errors_fail(line):
    with pytest.raises(model.SimulationError):
        model.simulator_errors(f"tpd = 1e-10\n{line}\n", "deck")


def test_a_clean_log_passes():
    model.simulator_errors(case("model_front.log"), "front deck")


@pytest.mark.parametrize("values", [[0.2, 0.5], [0.5, 0.2]])
def test_worst_picks_the_largest_in_either_order(values):
    assert model.worst(values) == 0.5


@pytest.mark.parametrize("values", [[], [0.2, math.nan], [math.inf, 0.1]])
def test_worst_of_nothing_or_nan_fails(values):
    with pytest.raises(model.SimulationError):
        model.worst(values)


# ------------------------------------------------------------------------------
# Sense amplifier fit
# ------------------------------------------------------------------------------

def test_sense_fit_known_answer():
    splits = [60, 200, 600]
    delays = [0.1 + 0.02 * math.log(1800 / split) for split in splits]
    base, tau = model.fit_sense(splits, delays, 1800)
    assert base == pytest.approx(0.1, abs=1e-12)
    assert tau == pytest.approx(0.02, rel=1e-9)


def test_sense_fit_sees_a_swapped_order():
    base, tau = model.fit_sense([60, 600], [0.1, 0.2], 1800)
    assert tau < 0


@pytest.mark.parametrize("splits, delays", [([200], [0.1]), ([200, 200], [0.1, 0.2]), ([0, 200], [0.1, 0.2]),
                                            ([200, 1800], [0.1, 0.2]), ([60, 200], [0.1, math.nan]),
                                            ([60, 200, 600], [0.1, 0.2])])
def test_sense_fit_fails_on_bad_input(splits, delays):
    with pytest.raises(model.SimulationError):
        model.fit_sense(splits, delays, 1800)


def sense_values():
    return model.figures(case("model_sense.log"), model.sense_names(), "sense deck")


def test_sense_figures_of_a_recorded_run():
    result = model.sense_figures(sense_values(), VDD)
    assert result["sense_600mv_ns"] == pytest.approx(0.13411, abs=1e-5)
    assert result["output_ns"] == pytest.approx(0.11227, abs=1e-5)
    assert result["sense_tau_ns"] == pytest.approx(0.01177, abs=1e-4)
    assert result["sense_base_ns"] == pytest.approx(0.1190, abs=1e-3)


@pytest.mark.parametrize("slow", [0, 1])
def test_sense_figures_take_the_slower_polarity(slow):
    values = sense_values()
    index = 2 * model.SPLITS_MV.index(200) + slow
    values[f"decided{index}"] = values["enable"] + 0.5e-9
    values[f"output{index}"] = values[f"decided{index}"] + 0.1e-9
    assert model.sense_figures(values, VDD)["sense_200mv_ns"] == pytest.approx(0.5)


def test_a_wrong_read_fails():
    values = sense_values()
    values["final3"] = VDD - values["final3"]
    with pytest.raises(model.SimulationError):
        model.sense_figures(values, VDD)


# ------------------------------------------------------------------------------
# Front and bitline decks
# ------------------------------------------------------------------------------

def test_front_figures_of_a_recorded_run():
    result, timing = model.front_figures(front_values(), VDD)
    assert result["decoder_ns"] == pytest.approx(0.5978, abs=1e-4)
    assert result["clock_path_ns"] == pytest.approx(0.1078, abs=1e-4)
    assert result["timer_fast_ns"] == pytest.approx(0.0743, abs=1e-4)
    assert result["timer_robust_ns"] == pytest.approx(0.1878, abs=1e-4)
    assert result["done_read_ns"] == pytest.approx(0.2606, abs=1e-4)
    assert result["done_write_ns"] == pytest.approx(2.8376, abs=1e-4)
    assert result["precharge_ns"] == pytest.approx(1.1339, abs=1e-4)
    assert result["hold_ua"] == pytest.approx(0.0511, abs=1e-4)
    assert 3.7 < result["charge_write_pc"] < 3.8


@pytest.mark.parametrize("access", ["write", "robust"])
def test_front_decoder_is_the_slowest_access(access):
    values = front_values()
    values[f"rise_{access}"] = values[f"clk_{access}"] + 0.9e-9
    values[f"enable_robust"] = values["rise_robust"] + 0.2e-9
    values["done_robust"] = values["enable_robust"] + 0.2e-9
    assert model.front_figures(values, VDD)[0]["decoder_ns"] == pytest.approx(0.9)


def test_sense_enable_in_a_write_fails():
    values = front_values()
    values["enable_peak_write"] = 0.6 * VDD
    with pytest.raises(model.SimulationError):
        model.front_figures(values, VDD)


def test_done_held_into_the_next_access_fails():
    values = front_values()
    values["done_low_fast"] = 30.2e-9
    with pytest.raises(model.SimulationError):
        model.front_figures(values, VDD)


@pytest.mark.parametrize("name, value", [("enable_fast", None), ("hold_timer", "nan"), ("rise_fast", "x")])
def test_front_log_missing_or_garbled_fails(name, value):
    text = case("model_front.log")
    if value is None:
        text = "\n".join(line for line in text.splitlines() if not line.startswith(name))
    else:
        text = replaced(text, name, value)
    with pytest.raises(model.SimulationError):
        front_values(text)


# The recorded bitline run predates the write of 0, which is added here with
# charges twice those of the write of 1.
WRITE_OF_ZERO = """zeroed_q            =  1.2e-07
zeroed_qb           =  1.799990e+00
charge_column_zero  =  -6.89888e-13
charge_cells_zero   =  -4.74486e-13
charge_sense_zero   =  -2.69738e-16
"""


def bitline_run():
    _, timing = model.front_figures(front_values(), VDD)
    events = model.bitline_schedule(timing)
    text = case("model_bitline.log") + WRITE_OF_ZERO
    return model.figures(text, model.bitline_names(), "bitline deck"), events


def test_bitline_figures_of_a_recorded_run():
    values, events = bitline_run()
    result = model.bitline_figures(values, events, VDD)
    assert result["bitline_slope_mv_per_ns"] == pytest.approx(200 / 0.02477, rel=1e-3)
    assert result["restore_write_ns"] == pytest.approx(0.5627, abs=1e-4)
    assert result["column_hold_ua"] == pytest.approx(0.00100, abs=1e-5)


def test_bitline_schedule_follows_the_front_deck():
    _, events = bitline_run()
    assert events["read_rise"] - events["read_release"] == pytest.approx(20.6002 - 20.2940)
    assert events["write_restore"] - events["write_release"] == pytest.approx(14.5740 - 10.2950)


def test_write_charge_is_the_mean_of_both_writes():
    values, events = bitline_run()
    result = model.bitline_figures(values, events, VDD)
    assert result["column_zero_pc"] == pytest.approx(2 * result["column_one_pc"], rel=0.01)
    assert result["column_write_pc"] == pytest.approx((result["column_one_pc"] + result["column_zero_pc"]) / 2)
    assert result["column_one_pc"] == pytest.approx(0.5822, abs=0.002)


def test_bitline_windows_follow_each_other():
    _, events = bitline_run()
    windows = model.bitline_windows(events)
    assert windows["read"][1] == windows["write"][0]
    assert windows["write"][1] == windows["zero"][0]
    assert windows["zero"][1] == events["stop"]
    assert events["zero_rise"] - events["zero_release"] == pytest.approx(events["write_rise"] - events["write_release"])


@pytest.mark.parametrize("node, level", [("written_q", 0.0), ("written_qb", VDD), ("zeroed_q", VDD),
                                         ("zeroed_qb", 0.0)])
def test_an_unwritten_cell_fails(node, level):
    values, events = bitline_run()
    values[node] = level
    with pytest.raises(model.SimulationError):
        model.bitline_figures(values, events, VDD)


def test_a_falling_split_fails():
    values, events = bitline_run()
    values["split_to"], values["split_from"] = values["split_from"], values["split_to"]
    with pytest.raises(model.SimulationError):
        model.bitline_figures(values, events, VDD)


# ------------------------------------------------------------------------------
# Parameter set
# ------------------------------------------------------------------------------

def test_parameter_file_round_trip():
    text = model.parameter_text(parameters(), "tt")
    assert text.startswith("# Generated by bench/model.py")
    written = {}
    for line in text.splitlines():
        if line and not line.startswith("#"):
            name, value = line.split()
            written[name] = float(value)
    assert written == pytest.approx(parameters(), rel=1e-5)
    assert list(written) == model.PARAMETERS


@pytest.mark.parametrize("name, value", [("decoder_ns", math.nan), ("decoder_ns", -0.1), ("leakage_ua", 0.0),
                                         ("timer_robust_ns", 0.05), ("vdd_mv", 1.8), ("output_ns", math.inf)])
def test_a_parameter_out_of_range_fails(name, value):
    values = parameters()
    values[name] = value
    with pytest.raises(model.SimulationError):
        model.parameter_text(values, "tt")


def test_a_missing_or_unknown_parameter_fails():
    values = parameters()
    del values["restore_ns"]
    with pytest.raises(model.SimulationError):
        model.parameter_text(values, "tt")
    values = parameters()
    values["restore_pct"] = 1.0
    with pytest.raises(model.SimulationError):
        model.parameter_text(values, "tt")


# ------------------------------------------------------------------------------
# Agreement and printed lines
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("model_ns, magnitude, signed", [(1.1, 10.0, 10.0), (0.9, 10.0, -10.0),
                                                         (2.0, 100.0, 100.0), (1.0, 0.0, 0.0)])
def test_agreement_known_answer(model_ns, magnitude, signed):
    error, error_signed = model.agreement(model_ns, 1.0)
    assert error == pytest.approx(magnitude)
    assert error_signed == pytest.approx(signed)


@pytest.mark.parametrize("model_ns, transistor_ns", [(1.0, 0.0), (math.nan, 1.0), (1.0, -1.0)])
def test_agreement_fails_on_bad_times(model_ns, transistor_ns):
    with pytest.raises(model.SimulationError):
        model.agreement(model_ns, transistor_ns)


MODEL_OUTPUT = """access_fast_ns = 1.338
access_robust_ns = 1.437
transistor_fast_ns = 0.947
transistor_robust_ns = 1.046
split_fast_mv = 204
split_robust_mv = 514
write_ns = 3.446
read_energy_pj = 13.6
write_energy_pj = 24.2
leakage_ua = 0.1
"""


def printed(lines):
    return {match[1]: float(match[2]) for line in lines if (match := re.match(r"(\w+) = (\S+)$", line))}


def test_assembly_prints_the_error_as_a_magnitude():
    figures = model.figures(MODEL_OUTPUT, model.MODEL_FIGURES, "figures top")
    column = {0: {"transistor_ns": 1.0, "failures": 0}, 1: {"transistor_ns": 1.2, "failures": 0}}
    energy = {"read": 12.0, "write": 32.0}
    result = printed(model.assemble(parameters(), figures, column, 0.391, {"wordline_ns": 0.49}, energy))
    assert result["column_read_energy_pj"] == pytest.approx(12.0)
    assert result["read_energy_error_pct"] == pytest.approx(100 * (13.6 - 12.0) / 12.0, abs=1e-3)
    assert result["write_energy_error_pct"] == pytest.approx(100 * (24.2 - 32.0) / 32.0, abs=1e-3)
    assert result["energy_error_pct"] == pytest.approx(100 * 7.8 / 32.0, abs=1e-3)
    assert result["error_pct"] == pytest.approx(5.3)
    assert result["error_signed_pct"] == pytest.approx(-5.3)
    assert result["robust_error_pct"] == pytest.approx(100 * (1.2 - 1.046) / 1.2, abs=1e-3)
    assert result["column_access_fast_ns"] == pytest.approx(1.391)
    assert result["model_access_fast_ns"] == pytest.approx(1.338)
    assert result["decoder_ns"] == pytest.approx(0.598)
    assert result["wordline_ns"] == pytest.approx(0.49)


@pytest.mark.parametrize("line, value", [("transistor_fast_ns", None), ("write_ns", "nan"),
                                         ("leakage_ua", "garbage")])
def test_model_output_missing_or_garbled_fails(line, value):
    text = MODEL_OUTPUT
    if value is None:
        text = "\n".join(entry for entry in text.splitlines() if not entry.startswith(line))
    else:
        text = replaced(text, line, value)
    with pytest.raises(model.SimulationError):
        model.figures(text, model.MODEL_FIGURES, "figures top")


# ------------------------------------------------------------------------------
# Decks taken from the project's benches
# ------------------------------------------------------------------------------

TILE_NETLIST = """.subckt cirhold_tile bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 wl0 wl1 vdd vss
""" + "\n".join(f"X{index} xc{row}{column}_{node} wl{row} bl{column} vss sky130_fd_pr__nfet_01v8 w=1 l=0.15"
                for index, (row, column, node) in enumerate((r, c, n) for r in range(2) for c in range(4)
                                                            for n in ("q", "qc", "qb", "qbc"))) + """
.ends cirhold_tile
"""


def test_column_deck_names_the_extracted_nodes():
    text = model.column_deck("header.spice", "cells.spice", "view.spice", TILE_NETLIST, 1)
    assert ".param robust = 1\n" in text
    assert "v(xt5.xc00_qbc)" in text and "v(xt5.xc00.qbc)" not in text
    assert '.include "view.spice"' in text and "../rtl" not in text
    assert text.splitlines()[0] == model.COLUMN_DECK.read_text().splitlines()[0]


def test_column_deck_changed_beyond_recognition_fails(monkeypatch):
    text = model.column_source().replace(".param robust = 0", ".param robust = 1")
    monkeypatch.setattr(model, "column_source", lambda: text)
    with pytest.raises(model.SimulationError):
        model.column_deck("header.spice", "cells.spice", "view.spice", TILE_NETLIST, 0)


def test_column_deck_integrates_every_counted_block():
    text = model.column_deck("header.spice", "cells.spice", "view.spice", TILE_NETLIST, 0)
    for name in model.column_energy_names():
        assert re.search(rf"^\.meas tran {name} integ i\(vsupply_", text, re.M)


# ------------------------------------------------------------------------------
# Energy of the column deck
# ------------------------------------------------------------------------------

def column_charges(shared_pc, column_pc):
    """Charges of every cycle, in coulombs as the deck prints them, with the
    given charge (pC) on each shared block and on each block of column 0."""
    values = {}
    for name in model.column_energy_names():
        block = name[2:].rstrip("0123456789")
        values[name] = -(shared_pc if block in model.SHARED_BLOCKS else column_pc) * 1e-12
    return values


def test_column_energy_known_answer():
    energy = model.column_energy(column_charges(1.0, 0.1), VDD)
    charge = 3 * 1.0 + model.COLUMNS * 3 * 0.1
    assert energy["write"] == pytest.approx(charge * VDD)
    assert energy["read"] == pytest.approx(charge * VDD)


def test_column_energy_averages_the_writes():
    values = column_charges(1.0, 0.1)
    kinds = [kind for kind, _, _ in model.column_patterns().accesses]
    writes = [index for index, kind in enumerate(kinds) if kind == "write"]
    values[f"q_array{writes[0]}"] -= 0.2e-12
    energy = model.column_energy(values, VDD)
    base = 3 * 1.0 + model.COLUMNS * 3 * 0.1
    assert energy["write"] == pytest.approx((base + model.COLUMNS * 0.2 / len(writes)) * VDD)
    assert energy["read"] == pytest.approx(base * VDD)


@pytest.mark.parametrize("change", ["missing", "nan", "sign"])
def test_column_energy_of_a_broken_run_fails(change):
    values = column_charges(1.0, 0.1)
    if change == "missing":
        del values["q_timer0"]
    elif change == "nan":
        values["q_timer0"] = math.nan
    else:
        values = {name: -value for name, value in values.items()}
    with pytest.raises((model.SimulationError, KeyError)):
        model.column_energy(values, VDD)


def test_offset_deck_includes_the_kit_and_cells():
    text = model.offset_deck("header.spice", "cells.spice")
    assert '.include "header.spice"' in text and "../netlist" not in text


def test_tile_instance_follows_the_port_order():
    netlist = TILE_NETLIST.replace("bl0 bl1 bl2 bl3 blb0", "blb0 bl1 bl2 bl3 bl0", 1)
    nets = {port: port.upper() for port in model.TILE_PORTS}
    assert model.tile_instance("xa0", nets, netlist).split()[1:3] == ["BLB0", "BL1"]
    with pytest.raises(model.SimulationError):
        model.tile_instance("xa0", nets, netlist.replace(" wl1 vdd", " wl2 vdd", 1))


# ------------------------------------------------------------------------------
# Sequencer view
# ------------------------------------------------------------------------------

def test_sequencer_view_keeps_a_root_with_capitals_on_one_line(monkeypatch, tmp_path):
    # ngspice lowercases a quoted string on a continuation line
    monkeypatch.setattr(model, "ROOT", Path("/tmp/Clone.AbC/cirhold"))
    text = model.sequencer_view(tmp_path).read_text()
    assert not [line for line in text.splitlines() if line.startswith("+")]
    line = next(line for line in text.splitlines() if line.startswith(".model cirhold_sequencer_logic"))
    assert 'simulation = "/tmp/Clone.AbC/cirhold/build/cirhold_sequencer.so"' in line
    assert "$ROOT" not in text
