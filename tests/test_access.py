# ==============================================================================
# test_access.py      read time with the sequencer term added
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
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
