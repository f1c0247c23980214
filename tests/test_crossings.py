# ==============================================================================
# test_crossings.py      log reading of the crossings run
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import crossings  # noqa: E402

CASES = Path(__file__).parent / "cases"


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_figures_take_the_last_value():
    text = (CASES / "column_run.log").read_text()
    found = crossings.figures(text, ["transistor_ns"])
    assert found["transistor_ns"] == pytest.approx(1.234)


def test_figures_read_only_the_wanted_names():
    found = crossings.figures("split_mv = 12.5\nother = 3\nfailures = 2\n", ["split_mv", "failures"])
    assert found == {"split_mv": pytest.approx(12.5), "failures": pytest.approx(2.0)}


def test_garbled_figure_fails():
    with pytest.raises(ValueError):
        crossings.figures("split_mv = 1.2.3\n", ["split_mv"])
    with pytest.raises(ValueError):
        crossings.figures("split_mv = nan\n", ["split_mv"])


def test_missing_figure_is_absent():
    assert crossings.figures("no figures here\n", ["split_mv"]) == {}


# ------------------------------------------------------------------------------
# Offsets
# ------------------------------------------------------------------------------

def test_offset_sigma_of_a_known_set():
    found = crossings.offsets([-2.0, 0.0, 2.0, 4.0])
    assert found["offset_mean_mv"] == pytest.approx(1.0)
    assert found["offset_sigma_mv"] == pytest.approx(2.5820, rel=1e-4)


def test_worst_offset_keeps_its_sign_in_both_orders():
    assert crossings.offsets([3.0, -7.0, 5.0])["offset_worst_mv"] == pytest.approx(-7.0)
    assert crossings.offsets([-7.0, 3.0, 9.0])["offset_worst_mv"] == pytest.approx(9.0)
    assert crossings.offsets([9.0, -7.0, 3.0])["offset_worst_mv"] == pytest.approx(9.0)


def test_one_offset_sample_fails():
    with pytest.raises(ValueError):
        crossings.offsets([1.0])
    with pytest.raises(ValueError):
        crossings.offsets([])


# ------------------------------------------------------------------------------
# Rows and verdicts
# ------------------------------------------------------------------------------

def test_rows_are_read_from_signoff_lines():
    text = ("row late_address_glitch, met on the schematic: 2.073 mV (at most 300) at sf_cold\n"
            "column sf_cold: access_ns=1.2\n"
            "row read_fast, not measured: 1 of 1 runs gave no value\n")
    assert crossings.rows(text) == [
        ("late_address_glitch", "met on the schematic", "2.073 mV (at most 300) at sf_cold"),
        ("read_fast", "not measured", "1 of 1 runs gave no value"),
    ]


def record(**values):
    base = {"status": "ran", "problems": [], "rows": [], "figures": {}}
    base.update(values)
    return base


def test_clean_record_has_no_verdict():
    assert crossings.verdicts(record(figures={"failures": 0.0, "sense_margin_ns": 0.2})) == []


def test_failures_and_negative_margins_are_listed():
    found = crossings.verdicts(record(figures={"failures": 2.0, "sense_margin_ns": -0.1, "done_slack_ns": 0.3}))
    assert len(found) == 2
    assert "2 read or write failures" in found
    assert any("sense_margin_ns" in verdict for verdict in found)


def test_missed_and_unmeasured_rows_are_listed():
    rows = [("strike_charge", "missed on the schematic", "80 fC"), ("read_fast", "not measured", "no value"),
            ("hold_leakage", "met on the schematic", "3 nA"), ("offset_sigma_cold", "measured", "8 mV"),
            ("strike_charge_stretch", "missed on the schematic", "80 fC")]
    found = crossings.verdicts(record(rows=rows))
    assert len(found) == 2
    assert any("strike_charge " in verdict for verdict in found)


def test_failed_run_and_access_miss_are_listed():
    found = crossings.verdicts(record(status="timed out after 7 minutes",
                                      figures={"access_ns": 3.6},
                                      access_checks=[("read_fast", 3.5, False), ("read_fast_stretch", 2.5, False)]))
    assert found[0] == "timed out after 7 minutes"
    assert len(found) == 2
    assert "read_fast " in found[1]


def test_borrowed_clock_to_output_explains_the_post():
    line = ("column sf_cold robust=0.0: the post of bench column exited with 1: "
            "no clock-to-output delay for corner sf_cold")
    base = {"timed_out": False, "limit_minutes": 7, "missing": [], "exit": 1, "problems": [line]}
    assert crossings.status_of(dict(base, sequencer="0.809 ns of ss_cold")) == "ran"
    assert crossings.status_of(base) == "signoff exited with 1"
    assert crossings.status_of(dict(base, sequencer="0.809 ns of ss_cold",
                                    problems=[line, "ngspice error"])) == "signoff exited with 1"


def test_timeout_and_missing_figures_are_statuses():
    base = {"timed_out": True, "limit_minutes": 7, "missing": ["qcrit_fc"], "exit": -9, "problems": []}
    assert crossings.status_of(base) == "timed out after 7 minutes"
    assert crossings.status_of(dict(base, timed_out=False, exit=0)) == "no value for qcrit_fc"


# ------------------------------------------------------------------------------
# Borrowed sequencer delays
# ------------------------------------------------------------------------------

def column_record(restore, done, transistor=1.0):
    return {"corner": "fs_cold", "figures": {"transistor_ns": transistor, "restore_slack_ns": restore,
                                             "done_slack_ns": done, "wordline_release_ns": 0.4},
            "command": "signoff sim -j 1 bench/crossings.toml column --corner fs_cold --at robust=0 --samples 0"}


def test_borrowed_delays_of_a_known_column(monkeypatch):
    monkeypatch.setattr(crossings.access, "TABLE", CASES / "clock_to_output.txt")
    monkeypatch.setattr(crossings.access, "CLEAR_TABLE", CASES / "clear_to_output.txt")
    monkeypatch.setattr(crossings.access, "WRITE_TABLE", CASES / "write_to_output.txt")
    limits = crossings.access_limits()
    for restore, done in ((3.0, 4.0), (4.0, 3.0)):
        record = column_record(restore, done)
        crossings.sequencer_terms(record, limits)
        assert record["figures"]["access_ns"] == pytest.approx(1.809)
        # write_enable leaves later than the word line in the borrowed ss_cold entries
        assert record["figures"]["completion_margin_ns"] == pytest.approx(3.0 - 1.100 - 0.510)
        assert record["figures"]["wordline_release_margin_ns"] == pytest.approx(0.4 - 0.510)
        assert "ss_cold" in record["sequencer"]
        assert ("read_fast", 3.5, True) in record["access_checks"]


def test_slow_column_misses_the_read_row(monkeypatch):
    monkeypatch.setattr(crossings.access, "TABLE", CASES / "clock_to_output.txt")
    monkeypatch.setattr(crossings.access, "CLEAR_TABLE", CASES / "clear_to_output.txt")
    monkeypatch.setattr(crossings.access, "WRITE_TABLE", CASES / "write_to_output.txt")
    record = dict(column_record(0.5, 0.4, transistor=2.9), status="ran", problems=[], rows=[])
    crossings.sequencer_terms(record, crossings.access_limits())
    found = crossings.verdicts(record)
    assert any("read_fast " in verdict for verdict in found)
    assert any("completion_margin_ns" in verdict for verdict in found)
    assert any("wordline_release_margin_ns" in verdict for verdict in found)


def test_missing_write_table_fails(monkeypatch):
    monkeypatch.setattr(crossings.access, "TABLE", CASES / "clock_to_output.txt")
    monkeypatch.setattr(crossings.access, "CLEAR_TABLE", CASES / "clear_to_output.txt")
    monkeypatch.setattr(crossings.access, "WRITE_TABLE", CASES / "absent.txt")
    with pytest.raises(OSError):
        crossings.sequencer_terms(column_record(3.0, 4.0), crossings.access_limits())


def test_garbled_sequencer_table_fails(monkeypatch):
    monkeypatch.setattr(crossings.access, "TABLE", CASES / "clock_to_output_garbled.txt")
    with pytest.raises(ValueError):
        crossings.sequencer_terms(column_record(3.0, 4.0), crossings.access_limits())


# ------------------------------------------------------------------------------
# Summary tables
# ------------------------------------------------------------------------------

def test_summary_keeps_the_run_with_figures_in_both_orders():
    failed = {"corner": "sf_cold", "case": "column_fast", "status": "signoff exited with 1", "figures": {}}
    passed = {"corner": "sf_cold", "case": "column_fast", "status": "ran", "figures": {"access_ns": 1.927}}
    for records in ([failed, passed], [passed, failed]):
        text = crossings.summary_tables(records)
        assert "1.927" in text
        assert "signoff exited" not in text.split("robust")[0]


def test_summary_shows_a_failed_case():
    failed = {"corner": "fs_cold", "case": "leakage", "status": "signoff exited with 1", "figures": {}}
    text = crossings.summary_tables([failed])
    assert "signoff exited with 1" in text
    assert "not run" in text
