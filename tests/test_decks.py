# ==============================================================================
# test_decks.py      macro patterns and the block-supply top
# ==============================================================================

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "netlist"))
import make_decks  # noqa: E402
import make_netlists  # noqa: E402


def reads(stimulus):
    values = {}
    for kind, address, data in stimulus.accesses:
        if kind == "write":
            values[address] = data
        else:
            yield address, values[address]


# ------------------------------------------------------------------------------
# Patterns
# ------------------------------------------------------------------------------

def test_every_read_moves_every_bit():
    for robust in (0, 1):
        stimulus = make_decks.macro_patterns(robust)
        held = make_decks.first_read(stimulus) ^ 0xFFFF
        for _, value in reads(stimulus):
            assert value ^ held == 0xFFFF
            held = value


def test_checkerboard_is_physical():
    stimulus = make_decks.macro_patterns(0)
    written = [data for kind, _, data in stimulus.accesses if kind == "write"][:make_decks.WORDS]
    for word, value in enumerate(written):
        assert value in (0xAAAA, 0x5555)
        if word:
            assert value ^ written[word - 1] == 0xFFFF


def test_inverse_pass_reads_descending():
    addresses = [address for address, _ in reads(make_decks.macro_patterns(0))]
    assert addresses[16:] == list(range(15, -1, -1))


def test_unique_words_and_order():
    stimulus = make_decks.unique_patterns()
    written = [(address, data) for kind, address, data in stimulus.accesses if kind == "write"]
    assert len({data for _, data in written}) == make_decks.WORDS
    order = [address for address, _ in reads(stimulus)]
    assert sorted(order) == list(range(make_decks.WORDS))
    assert order != [address for address, _ in written]


def test_read_of_the_held_word_stops_generation():
    stimulus = make_decks.Stimulus(10.0)
    stimulus.write(0, 0xAAAA)
    stimulus.write(1, 0x5555)
    stimulus.read(0)
    stimulus.read(1)
    stimulus.read(1)
    with pytest.raises(ValueError):
        make_decks.checks(stimulus, "f", 0x5555)


def test_first_read_matching_the_start_state_stops_generation():
    stimulus = make_decks.Stimulus(10.0)
    stimulus.write(0, 0xAAAA)
    stimulus.read(0)
    with pytest.raises(ValueError):
        make_decks.checks(stimulus, "f", 0xAAAA)
    assert make_decks.checks(stimulus, "f", 0x5555)


def test_start_state_is_the_opposite_of_the_first_read():
    lines = make_decks.dout_ic(0x0001, "xmacro")
    assert "v(dout0)={vdd}" in lines[0]
    assert "v(dout1)=0" in lines[1]


# ------------------------------------------------------------------------------
# Block supplies
# ------------------------------------------------------------------------------

def instances(text, name):
    body = re.search(rf"^\.subckt {name} .*?^\.ends {name}$", text, re.S | re.M).group(0)
    body = re.sub(r"\n\+ ", " ", body)
    return [line.split() for line in body.splitlines() if line.startswith("x")]


def test_block_top_has_the_same_instances():
    text = make_netlists.tops()
    whole, split = instances(text, "cirhold"), instances(text, "cirhold_blocks")
    assert len(whole) == len(split) > 0
    for plain, blocks in zip(whole, split):
        assert [re.sub(r"^vdd_\w+$", "vdd", node) for node in blocks] == plain


def test_every_block_has_its_own_supply():
    split = instances(make_netlists.tops(), "cirhold_blocks")
    used = {node for line in split for node in line if node.startswith("vdd_")}
    assert used == {f"vdd_{block}" for block in make_netlists.SUPPLIES}


def test_total_current_adds_every_block():
    deck = make_decks.supply_deck()
    total = re.search(r"current_ma param='([^']*)'", deck).group(1)
    assert sorted(total.split(" + ")) == sorted(f"supply_{block}_ma" for block in make_netlists.SUPPLIES)
    for block in make_netlists.SUPPLIES:
        assert f"avg i(vsupply_{block})" in deck
        assert f"supply_{block}_ma param='-supply_{block}_average*1e3'" in deck


def meas(deck, name):
    return re.search(rf"^\.meas tran {name} (.*)$", deck, re.M).group(1)


def test_window_holds_four_writes_and_four_reads():
    stimulus = make_decks.supply_patterns()
    kinds = [stimulus.accesses[index][0] for index in make_decks.SUPPLY_CYCLES]
    assert kinds == ["write", "read"] * 4
    assert stimulus.edge(make_decks.SUPPLY_CYCLES[0]) == 50.0
    assert stimulus.edge(make_decks.SUPPLY_CYCLES[-1] + 1) == 130.0


def test_cycle_windows_tile_the_supply_window():
    deck = make_decks.supply_deck()
    windows = [re.search(r"from=([\d.]+)n to=([\d.]+)n", meas(deck, f"q_array{index}")).groups()
               for index in make_decks.SUPPLY_CYCLES]
    assert windows[0][0] == "50.0" and windows[-1][1] == "130.0"
    for (_, end), (start, _) in zip(windows, windows[1:]):
        assert end == start


def test_block_charges_add_every_block_and_every_cycle_of_their_kind():
    deck = make_decks.supply_deck()
    for kind, cycles in (("write", "4 6 8 10"), ("read", "5 7 9 11")):
        blocks = meas(deck, f"blocks_{kind}_pc")
        assert sorted(re.findall(r"(\w+)_" + kind + "_pc", blocks)) == sorted(make_netlists.SUPPLIES)
        for block in make_netlists.SUPPLIES + ["total"]:
            terms = re.findall(rf"q_{block}(\d+)\b", meas(deck, f"{block}_{kind}_pc"))
            assert " ".join(terms) == cycles
            assert meas(deck, f"{block}_{kind}_pc").endswith("/4'")
    for index in make_decks.SUPPLY_CYCLES:
        terms = meas(deck, f"q_total{index}")
        assert sorted(re.findall(rf"q_(\w+?){index}\b", terms)) == sorted(make_netlists.SUPPLIES)
    assert meas(deck, "charge_total_pc") == "param='current_ma*20'"


def test_every_block_has_a_source_to_ground():
    # Zero-volt sources in series from a common one stalled the operating point
    deck = make_decks.supply_deck()
    sources = re.findall(r"^vsupply\S* .*$", deck, re.M)
    assert sorted(sources) == sorted(f"vsupply_{block} vdd_{block} 0 {{vdd}}" for block in make_netlists.SUPPLIES)


def test_no_supply_expression_holds_more_than_16_terms():
    for line in make_decks.supply_deck().splitlines():
        if " param=" in line:
            assert line.count(" + ") < 16, line[:60]


# ------------------------------------------------------------------------------
# Column deck with its blocks fed apart
# ------------------------------------------------------------------------------

def test_plain_column_deck_is_the_committed_one():
    assert make_decks.column_deck() == (ROOT / "bench" / "column.sp").read_text()


def test_split_column_deck_changes_only_supplies_and_measures():
    plain = [line for line in make_decks.column_deck().splitlines() if line]
    split = [line for line in make_decks.column_deck(supplies=True).splitlines() if line]
    added = [line for line in split if line.startswith(("vsupply_", ".meas tran q_", "* charge of every block"))]
    kept = [line for line in split if line not in added]
    assert len(kept) == len(plain)
    for before, after in zip(plain, kept):
        if before != after:
            assert re.sub(r"\bvdd_\w+", "vdd", after) == before or after.startswith(".save " + before[6:])
    counted = [block for block in make_decks.COLUMN_SUPPLIES if block != "idle"]
    accesses = len(make_decks.column_patterns().accesses)
    assert len([line for line in added if line.startswith(".meas")]) == len(counted) * accesses
    assert all(f"i(vsupply_{block})" in split[-2] for block in counted)


# ------------------------------------------------------------------------------
# Refused accesses
# ------------------------------------------------------------------------------

def test_late_cycles_count_as_errors():
    stimulus = make_decks.macro_patterns(0)
    lines = make_decks.checks(stimulus, "f", make_decks.first_read(stimulus) ^ 0xFFFF)
    samples = [line for line in lines if "find v(late)" in line]
    assert len(samples) == len(stimulus.accesses)
    errors = next(line for line in lines if line.startswith(".meas tran ferrors "))
    assert "flate_cycles" in errors


def test_every_macro_deck_loads_and_saves_late():
    for deck in (make_decks.macro_deck(), make_decks.macro_unique_deck(), make_decks.supply_deck()):
        assert re.search(r"^xmacro .* dout15 late ", deck, re.M)
        assert "\nclate late 0 20f\n" in deck
        saves = " ".join(line for line in deck.splitlines() if line.startswith(".save "))
        assert "v(late)" in saves.split()
        assert re.search(r"^\.meas tran late_cycles ", deck, re.M)


def test_no_instance_has_more_than_100_nodes():
    # ngspice 45 reads nodes past the 100th of an instance as parameters, so vdd there is lost
    texts = [make_netlists.tops(), make_decks.column_deck(), make_decks.macro_deck(), make_decks.supply_deck()]
    texts += [(ROOT / "bench" / name).read_text() for name in ("buffers.sp", "sequencer.sp")]
    for text in texts:
        for line in re.sub(r"\n\+\s*", " ", text).splitlines():
            if line.lower().startswith(("x", ".subckt")):
                assert len(line.split()) - 2 <= 100, line[:60]


@pytest.mark.ngspice
@pytest.mark.parametrize("late_cycle", [None, 1])
def test_ngspice_counts_a_late_cycle_as_an_error(tmp_path, late_cycle):
    stimulus = make_decks.Stimulus(10.0)
    stimulus.write(0, 0xAAAA)
    stimulus.write(1, 0x5555)
    stimulus.read(0)
    stimulus.read(1)
    held = [0x5555, 0x5555, 0x5555, 0xAAAA, 0x5555]

    # dout follows each read 1 ns after its edge, late stands high through one cycle
    lines = ["* late count check", ".param vdd=1.8"]
    for bit in range(make_decks.BITS):
        points = [f"0 {1.8 * (held[0] >> bit & 1)}"]
        for index in (2, 3):
            edge = stimulus.edge(index)
            points += [f"{edge + 1}n {1.8 * (held[index] >> bit & 1)}",
                       f"{edge + 1.1}n {1.8 * (held[index + 1] >> bit & 1)}"]
        lines.append(f"vdout{bit} dout{bit} 0 pwl({' '.join(points)})")
    if late_cycle is None:
        lines.append("vlate late 0 0")
    else:
        edge = stimulus.edge(late_cycle)
        lines.append(f"vlate late 0 pwl(0 0 {edge + 0.5}n 0 {edge + 0.6}n 1.8 {edge + 10.2}n 1.8 {edge + 10.3}n 0)")
    lines += make_decks.checks(stimulus, "f", held[0])
    lines += [f".tran 100p {stimulus.stop():.1f}n", ".end", ""]
    deck = tmp_path / "late.sp"
    deck.write_text("\n".join(lines))

    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = dict(re.findall(r"^(\w+)\s+=\s+(\S+)", done.stdout, re.M))
    count = 0 if late_cycle is None else 1
    assert float(figures["flate_cycles"]) == count
    assert float(figures["ferrors"]) == count
    assert float(figures["fsum0"]) == 0


# ------------------------------------------------------------------------------
# Supply charges through ngspice
# ------------------------------------------------------------------------------

BITLINE_FF = 50
SWING = {"write": 1.5, "read": 0.3}


def charge_circuit(stimulus):
    """Every block draws 1 mA, and in every cycle each column's bl is pulled
    down by its swing and put back through its precharge device."""
    lines = ["* supply charge check", ".param vdd=1.8",
             ".model pmodel pmos level=1 vto=-0.5 kp=50u",
             ".subckt sky130_fd_pr__pfet_01v8 d g s b",
             "msky130_fd_pr__pfet_01v8 d g s b pmodel w=2u l=0.15u",
             ".ends sky130_fd_pr__pfet_01v8",
             ".subckt column bl blb precharge_n vdd",
             "xpre_t bl precharge_n vdd vdd sky130_fd_pr__pfet_01v8",
             "xpre_c blb precharge_n vdd vdd sky130_fd_pr__pfet_01v8",
             "xwup_t bl vdd vdd vdd sky130_fd_pr__pfet_01v8",
             "xwup_c blb vdd vdd vdd sky130_fd_pr__pfet_01v8",
             ".ends column",
             ".subckt blocks " + " ".join(f"vdd_{block}" for block in make_netlists.SUPPLIES) + " precharge_n"]
    for block in make_netlists.SUPPLIES:
        lines.append(f"i{block} vdd_{block} 0 1m")
    pull, precharge = ["0 0"], ["0 0"]
    for index, (kind, _, _) in enumerate(stimulus.accesses):
        edge = stimulus.edge(index)
        current = SWING[kind] * BITLINE_FF * 1e-15 / 2e-9
        pull += [f"{edge + 1}n 0", f"{edge + 1.01}n {current}", f"{edge + 3.01}n {current}", f"{edge + 3.02}n 0"]
        precharge += [f"{edge + 0.5}n 0", f"{edge + 0.6}n 1.8", f"{edge + 4}n 1.8", f"{edge + 4.1}n 0"]
    for column in range(make_decks.BITS):
        lines += [f"xcolumn{column} bl{column} blb{column} precharge_n vdd_column_io column",
                  f"cbl{column} bl{column} 0 {BITLINE_FF}f", f"cblb{column} blb{column} 0 {BITLINE_FF}f",
                  f"ipull{column} bl{column} 0 pwl({' '.join(pull)})"]
    lines += [".ends blocks"]
    lines += [f"vsupply_{block} vdd_{block} 0 1.8" for block in make_netlists.SUPPLIES]
    lines += ["vprecharge precharge_n 0 pwl(" + " ".join(precharge) + ")",
              "xmacro " + " ".join(f"vdd_{block}" for block in make_netlists.SUPPLIES) + " precharge_n blocks"]
    return lines


@pytest.mark.ngspice
def test_ngspice_charges_known_answer(tmp_path):
    stimulus = make_decks.supply_patterns()
    lines = charge_circuit(stimulus) + make_decks.supply_charges(stimulus)
    lines += ["".join(f".save i(vsupply_{block})\n" for block in make_netlists.SUPPLIES)]
    lines += [f".tran 20p {stimulus.edge(12) + 1}n 0 20p", ".end", ""]
    deck = tmp_path / "charges.sp"
    deck.write_text("\n".join(lines))

    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+)\s+=\s+(\S+)", done.stdout, re.M)}
    for kind in ("write", "read"):
        restore = make_decks.BITS * BITLINE_FF * SWING[kind] * 1e-3
        assert figures[f"array_{kind}_pc"] == pytest.approx(10, rel=1e-3)
        assert figures[f"column_io_{kind}_pc"] == pytest.approx(10 + restore, rel=0.02)
    assert figures["charge_blocks_pc"] == pytest.approx(figures["charge_total_pc"], rel=1e-4)
    restored = make_decks.BITS * BITLINE_FF * (SWING["write"] + SWING["read"]) * 1e-3
    assert figures["charge_total_pc"] == pytest.approx(120 + restored, rel=1e-3)
    assert figures["charge_gap_pct"] < 0.01


# ------------------------------------------------------------------------------
# Column I/O charge split through ngspice
# ------------------------------------------------------------------------------

def pulse(start, current):
    """A 1 ns current pulse, in a pwl of ns and A."""
    return f"pwl(0 0 {start}n 0 {start + 0.01}n {current} {start + 1}n {current} {start + 1.01}n 0)"


def split_circuit():
    """Known charges in place of the column I/O, in fC: restore 40 then 60,
    pull-up 100 then 200, gate drive 30 a cycle, and pull-downs of 45 that
    the bitlines give up and the supply never sees. Each cycle's restore
    lifts the line that the deck takes its swing from, on 50 fF lines."""
    inputs = make_decks.COLUMN_IO_INPUTS.replace(".include ../netlist/cirhold_column_io.sp", "")
    return ["* column I/O charge split check", ".param vdd=1.8", inputs,
            ".subckt storage", "rq q 0 1k", "rqc qc 0 1k", "rqb qb 0 1k", "rqbc qbc 0 1k", ".ends storage",
            ".subckt tile", "xc00 storage", ".ends tile", "xt0 tile",
            "vio vdd_io 0 {vdd}", "vbl bl_io bl 0", "vblb blb_io blb 0",
            "cbl bl 0 50f", "cblb blb 0 50f", "rbl bl 0 1g", "rblb blb 0 1g",
            f"irestore1 vdd_io bl_io {pulse(8.5, 40e-6)}",
            f"irestore2 vdd_io blb_io {pulse(18.5, 60e-6)}",
            f"ipullup1 vdd_io blb_io {pulse(2, 100e-6)}",
            f"ipullup2 vdd_io bl_io {pulse(12, 200e-6)}",
            f"igates1 vdd_io 0 {pulse(8, 30e-6)}",
            f"igates2 vdd_io 0 {pulse(18, 30e-6)}",
            f"ipulldown1 bl_io 0 {pulse(3, 45e-6)}",
            f"ipulldown2 blb_io 0 {pulse(13, 45e-6)}",
            make_decks.COLUMN_IO_MEASURES]


@pytest.mark.ngspice
def test_ngspice_column_io_split_known_answer(tmp_path):
    deck = tmp_path / "split.sp"
    deck.write_text("\n".join(split_circuit()))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}
    assert figures["restore_fc"] == pytest.approx(50, rel=0.01)
    assert figures["pullup_fc"] == pytest.approx(150, rel=0.01)
    assert figures["gates_fc"] == pytest.approx(30, abs=0.5)
    assert figures["bitline_ff"] == pytest.approx(50, rel=0.01)


# ------------------------------------------------------------------------------
# Idle column loads
# ------------------------------------------------------------------------------

def schematic_devices():
    """Name to (gate, kind, w, l) of the column I/O and sense amplifier. The
    idle loads tie every terminal but the gate to a rail, so their junctions
    carry no charge and their areas are not compared."""
    devices = {}
    for block in ("cirhold_column_io", "cirhold_sense"):
        for line in (ROOT / "netlist" / f"{block}.sp").read_text().splitlines():
            fields = line.split()
            if len(fields) > 5 and fields[0].startswith("x") and fields[5].startswith("sky130_fd_pr__"):
                values = dict(field.split("=") for field in fields[6:] if "=" in field)
                devices[fields[0]] = (fields[2], fields[5].split("__")[1][:4], float(values["w"]), float(values["l"]))
    return devices


def test_idle_column_gates_follow_the_schematics():
    devices = schematic_devices()
    for name, gate, kind, width, length, _, _ in make_decks.COLUMN_GATES:
        assert devices[name] == (gate, kind, width, length), name


def test_idle_data_gates_follow_the_schematic():
    devices = schematic_devices()
    for line in make_decks.IDLE_DATA.splitlines()[1:-1]:
        fields = line.split()
        if not fields[0].startswith("x"):
            continue
        values = dict(field.split("=") for field in fields[6:])
        gate, kind, width, length = devices[fields[0]]
        assert (fields[2], float(values["w"]), float(values["l"])) == (gate, width, length), fields[0]
