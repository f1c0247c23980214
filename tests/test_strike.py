# ==============================================================================
# test_strike.py      strike current, bisection and recovery measurement
# ==============================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import strike  # noqa: E402

CASES = Path(__file__).parent / "cases"


# ------------------------------------------------------------------------------
# Strike current
# ------------------------------------------------------------------------------

def test_peak_current_carries_the_charge():
    # 90 fC over a 100 ps fall and 10 ps rise needs exactly 1 mA
    assert strike.peak_current(90.0) == pytest.approx(1e-3, rel=1e-9)
    assert strike.peak_current(180.0) == pytest.approx(2e-3, rel=1e-9)


def test_peak_current_refuses_swapped_time_constants():
    with pytest.raises(ValueError):
        strike.peak_current(100.0, rise_s=100e-12, fall_s=10e-12)


def test_strike_direction_upsets_the_node():
    high = [line.split() for line in strike.strike_source("x.q", True, 100.0).splitlines()]
    low = [line.split() for line in strike.strike_source("x.q", False, 100.0).splitlines()]
    assert high[0][:3] == ["istrike", "x.q", "strike_return"]
    assert high[1] == ["vstrike", "strike_return", "0", "0"]
    assert low[0][:3] == ["istrike", "strike_return", "x.q"]
    assert low[1] == ["vstrike", "0", "strike_return", "0"]


def test_levels_follow_the_side():
    assert strike.levels(["q", "qc", "qb", "qbc"], True) == {"q": True, "qc": True, "qb": False, "qbc": False}
    assert strike.levels(["q", "qb"], False) == {"q": False, "qb": True}


# ------------------------------------------------------------------------------
# Bisection
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("threshold", [3.7, 137.0, 1234.5])
def test_bisection_finds_a_synthetic_threshold(threshold):
    calls = []

    def flips(charge):
        calls.append(charge)
        return charge >= threshold

    charge, above = strike.bisect_charge(flips)
    assert not above
    assert threshold <= charge <= threshold * strike.STEP_RATIO
    assert len(calls) < 20


def test_bisection_reports_above_range():
    assert strike.bisect_charge(lambda charge: False) == (strike.HIGH_FC, True)


def test_bisection_reports_the_bottom_of_the_range():
    assert strike.bisect_charge(lambda charge: True) == (strike.LOW_FC, False)


def test_bisection_refuses_a_bad_range():
    with pytest.raises(ValueError):
        strike.bisect_charge(lambda charge: True, low=10, high=1)
    with pytest.raises(ValueError):
        strike.bisect_charge(lambda charge: True, ratio=1.0)


# ------------------------------------------------------------------------------
# Recovery
# ------------------------------------------------------------------------------

def exponential_return(rail_high, tau=0.3e-9, vdd=1.8, strike_s=1e-9):
    times = [i * 5e-12 for i in range(2000)]
    volts = []
    for time in times:
        if time < strike_s:
            volts.append(vdd if rail_high else 0.0)
        else:
            away = math.exp(-(time - strike_s) / tau)
            volts.append(vdd * (1 - away) if rail_high else vdd * away)
    return times, volts


@pytest.mark.parametrize("rail_high", [True, False])
def test_recovery_of_a_known_exponential(rail_high):
    times, volts = exponential_return(rail_high)
    rail = 1.8 if rail_high else 0.0
    recovery = strike.recovery_time(times, volts, 1e-9, rail, 1.8)
    assert recovery == pytest.approx(0.3e-9 * math.log(10), rel=0.02)


def test_recovery_against_the_wrong_rail_never_ends():
    times, volts = exponential_return(True)
    assert strike.recovery_time(times, volts, 1e-9, 0.0, 1.8) == math.inf


def test_recovery_of_an_undisturbed_node_is_zero():
    times = [0.0, 1e-9, 2e-9]
    assert strike.recovery_time(times, [1.8, 1.79, 1.8], 1e-9, 1.8, 1.8) == 0.0


def test_recovery_refuses_a_broken_waveform():
    with pytest.raises(ValueError):
        strike.recovery_time([0.0, 1e-9], [1.8], 0.0, 1.8, 1.8)
    with pytest.raises(ValueError):
        strike.recovery_time([0.0, 2e-9, 1e-9], [1.8, 1.8, 1.8], 0.0, 1.8, 1.8)


# ------------------------------------------------------------------------------
# Worst and least
# ------------------------------------------------------------------------------

def test_worst_and_least_in_both_orders():
    records = [{"x": 1.5}, {"x": 0.2}]
    assert strike.worst(records, "x") == 1.5
    assert strike.worst(list(reversed(records)), "x") == 1.5
    assert strike.least(records, "x") == 0.2
    assert strike.least(list(reversed(records)), "x") == 0.2


def test_worst_keeps_infinity_and_nan():
    assert strike.worst([{"x": 1.0}, {"x": math.inf}], "x") == math.inf
    assert math.isnan(strike.worst([{"x": math.nan}, {"x": 1.0}], "x"))
    assert math.isnan(strike.least([{"x": 1.0}, {"x": math.nan}], "x"))
    with pytest.raises(ValueError):
        strike.worst([], "x")


# ------------------------------------------------------------------------------
# Simulator output
# ------------------------------------------------------------------------------

def test_garbled_waveform_fails():
    with pytest.raises(ValueError):
        strike.read_wrdata(CASES / "garbled.dat")


def test_missing_waveform_fails():
    with pytest.raises(OSError):
        strike.read_wrdata(CASES / "absent.dat")


def test_missing_value_fails():
    with pytest.raises(strike.SimulationError):
        strike.value(["vdd = 1.8\n"], "qcrit")


def test_error_lines_fail():
    with pytest.raises(strike.SimulationError):
        strike.check(["Error: unknown subckt: xcell\n"], "case")


@pytest.mark.ngspice
def test_bench_fails_without_its_cells(tmp_path):
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_VDD="1.8")
    done = subprocess.run([sys.executable, str(ROOT / "bench/strike.py")], env=environment,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert "qcrit_fc" not in done.stdout
