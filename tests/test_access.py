# ==============================================================================
# test_access.py      read time with the sequencer term added
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import access  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_clock_to_output_of_each_corner():
    table = (CASES / "clock_to_output.txt").read_text()
    assert access.clock_to_output(table, "ss_cold") == pytest.approx(0.809)
    assert access.clock_to_output(table, "tt") == pytest.approx(0.396)


def test_clock_to_output_needs_the_corner():
    with pytest.raises(ValueError):
        access.clock_to_output((CASES / "clock_to_output.txt").read_text(), "no_such_corner")


def test_garbled_clock_to_output_fails():
    with pytest.raises(ValueError):
        access.clock_to_output((CASES / "clock_to_output_garbled.txt").read_text(), "tt")


def test_transistor_time_takes_the_last_value():
    assert access.transistor_time((CASES / "column_run.log").read_text()) == pytest.approx(1.234)


def test_failed_transistor_time_fails():
    with pytest.raises(ValueError):
        access.transistor_time((CASES / "column_failed.log").read_text())
    with pytest.raises(ValueError):
        access.transistor_time("no figures here\n")


# ------------------------------------------------------------------------------
# main()
# ------------------------------------------------------------------------------

def run_main(monkeypatch, capsys, tmp_path, corner, table="clock_to_output.txt", log="column_run.log",
             clear="clear_to_output.txt", write="write_to_output.txt"):
    monkeypatch.setattr(access, "TABLE", CASES / table)
    monkeypatch.setattr(access, "CLEAR_TABLE", CASES / clear)
    monkeypatch.setattr(access, "WRITE_TABLE", CASES / write)
    if log is not None:
        (tmp_path / "run.log").write_text((CASES / log).read_text())
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    access.main()
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


@pytest.mark.parametrize("corner, sequencer", [("tt", 0.396), ("ss_cold", 0.809), ("ff_hot", 0.272)])
def test_main_adds_both_delays(monkeypatch, capsys, tmp_path, corner, sequencer):
    found = run_main(monkeypatch, capsys, tmp_path, corner)
    assert found["sequencer_ns"] == pytest.approx(sequencer, abs=1e-4)
    assert found["access_ns"] == pytest.approx(1.234 + sequencer, abs=1e-4)


# The word line launches later than write_enable at tt and earlier at ss_cold
@pytest.mark.parametrize("corner, start, clear", [("tt", 0.396, 0.350), ("ss_cold", 1.100, 0.510)])
@pytest.mark.parametrize("log, slack", [("column_run.log", 3.5), ("column_done_late.log", 1.75)])
def test_completion_margin_takes_the_smaller_slack_less_the_later_start_and_clear(
        monkeypatch, capsys, tmp_path, corner, start, clear, log, slack):
    # Restore is the smaller slack in one log and done in the other
    found = run_main(monkeypatch, capsys, tmp_path, corner, log=log)
    assert found["clear_ns"] == pytest.approx(clear, abs=1e-4)
    assert found["completion_margin_ns"] == pytest.approx(slack - start - clear, abs=1e-4)


def test_write_delay_is_printed(monkeypatch, capsys, tmp_path):
    found = run_main(monkeypatch, capsys, tmp_path, "ss_hot")
    assert found["write_ns"] == pytest.approx(0.990, abs=1e-4)


@pytest.mark.parametrize("log", ["column_no_slack.log", "column_slack_garbled.log"])
def test_completion_margin_fails_without_both_slacks(monkeypatch, capsys, tmp_path, log):
    with pytest.raises(ValueError):
        run_main(monkeypatch, capsys, tmp_path, "tt", log=log)
    assert "completion_margin_ns" not in capsys.readouterr().out


@pytest.mark.parametrize("corner, clear", [("tt", 0.350), ("ss_cold", 0.510)])
def test_wordline_release_margin_takes_off_the_clear(monkeypatch, capsys, tmp_path, corner, clear):
    found = run_main(monkeypatch, capsys, tmp_path, corner)
    assert found["wordline_release_margin_ns"] == pytest.approx(5.8 - clear, abs=1e-4)


@pytest.mark.parametrize("log", ["column_no_release.log", "column_release_garbled.log"])
def test_wordline_release_margin_fails_without_its_figure(monkeypatch, capsys, tmp_path, log):
    with pytest.raises(ValueError):
        run_main(monkeypatch, capsys, tmp_path, "tt", log=log)
    assert "wordline_release_margin_ns" not in capsys.readouterr().out


def test_missing_clear_table_fails(monkeypatch, capsys, tmp_path):
    with pytest.raises(OSError):
        run_main(monkeypatch, capsys, tmp_path, "tt", clear="absent.txt")


def test_missing_write_table_fails(monkeypatch, capsys, tmp_path):
    with pytest.raises(OSError):
        run_main(monkeypatch, capsys, tmp_path, "tt", write="absent.txt")
    assert "completion_margin_ns" not in capsys.readouterr().out


@pytest.mark.parametrize("table, log", [("clock_to_output_garbled.txt", "column_run.log"),
                                        ("clock_to_output_nan.txt", "column_run.log"),
                                        ("clock_to_output.txt", "column_failed.log"),
                                        ("clock_to_output.txt", "column_nan.log")])
def test_main_fails_on_garbled_or_nan_input(monkeypatch, capsys, tmp_path, table, log):
    with pytest.raises(ValueError):
        run_main(monkeypatch, capsys, tmp_path, "tt", table, log)
    assert "access_ns" not in capsys.readouterr().out


def test_main_fails_on_missing_input(monkeypatch, capsys, tmp_path):
    with pytest.raises(OSError):
        run_main(monkeypatch, capsys, tmp_path, "tt", log=None)
    with pytest.raises(OSError):
        run_main(monkeypatch, capsys, tmp_path, "tt", table="absent.txt")
    with pytest.raises(ValueError):
        run_main(monkeypatch, capsys, tmp_path, "no_such_corner")


def test_clock_to_output_refuses_nan_and_negative():
    with pytest.raises(ValueError):
        access.clock_to_output("tt nan\n", "tt")
    with pytest.raises(ValueError):
        access.clock_to_output("tt -0.396\n", "tt")


def test_the_script_exits_non_zero_without_its_inputs(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "bench/access.py")], cwd=tmp_path,
                          env=dict(os.environ, SIGNOFF_CORNER="tt", SIGNOFF_DIR=str(tmp_path)),
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "access_ns" not in done.stdout
