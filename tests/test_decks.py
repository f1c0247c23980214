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
        assert "v(late)" in deck.split("\n.save ")[-1].splitlines()[0]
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
