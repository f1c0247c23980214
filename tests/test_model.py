# ==============================================================================
# test_model.py      real-number model, its figures and its bench
# ==============================================================================

import math
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
MODEL = ROOT / "model/cirhold_model.sv"

FIGURES = ["access_fast_ns", "access_robust_ns", "transistor_fast_ns", "transistor_robust_ns", "split_fast_mv",
           "split_robust_mv", "write_ns", "read_energy_pj", "write_energy_pj", "leakage_ua"]


def compile_top(folder, *sources):
    image = folder / "top.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(MODEL), *map(str, sources)], check=True, timeout=60)
    return image


def run_image(image, parameters):
    return subprocess.run(["vvp", "-n", str(image), f"+parameters={parameters}"], capture_output=True, text=True,
                          timeout=60)


def parse(output):
    found = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return found


@pytest.fixture(scope="module")
def figures_image(tmp_path_factory):
    return compile_top(tmp_path_factory.mktemp("figures"), ROOT / "model/cirhold_model_figures.sv")


def figures(image, parameters):
    done = run_image(image, parameters)
    assert done.returncode == 0, done.stdout
    found = parse(done.stdout)
    assert list(found) == FIGURES
    return found


# ------------------------------------------------------------------------------
# Read access as the sum of its terms
# ------------------------------------------------------------------------------

def read_access(clock_to_output, decoder, timer, slope, vdd, tau, base, output):
    split = min(slope * timer, vdd)
    return clock_to_output + decoder + timer + base + tau * math.log(vdd / split) + output, split


def test_known_set_gives_the_sum_of_its_terms(figures_image):
    found = figures(figures_image, CASES / "model_known.params")
    fast, split_fast = read_access(0.4, 0.5, 0.6, 500, 1800, 0.05, 0.1, 0.2)
    robust, split_robust = read_access(0.4, 0.5, 1.2, 500, 1800, 0.05, 0.1, 0.2)
    assert found["access_fast_ns"] == pytest.approx(fast, abs=2e-4)
    assert found["access_robust_ns"] == pytest.approx(robust, abs=2e-4)
    assert found["transistor_fast_ns"] == pytest.approx(fast - 0.4, abs=2e-4)
    assert found["transistor_robust_ns"] == pytest.approx(robust - 0.4, abs=2e-4)
    assert found["split_fast_mv"] == pytest.approx(split_fast, abs=0.01)
    assert found["split_robust_mv"] == pytest.approx(split_robust, abs=0.01)
    assert found["write_ns"] == pytest.approx(0.4 + 0.5 + 3.0, abs=2e-4)
    assert found["read_energy_pj"] == pytest.approx(5.0, abs=1e-4)
    assert found["write_energy_pj"] == pytest.approx(7.0, abs=1e-4)
    assert found["leakage_ua"] == pytest.approx(0.25, rel=1e-4)


def test_swapped_taps_energies_and_done(figures_image):
    # Each mode keeps its own tap, and done after dout leaves the access alone
    found = figures(figures_image, CASES / "model_swapped.params")
    fast, split_fast = read_access(0.4, 0.5, 1.2, 500, 1800, 0.05, 0.1, 0.2)
    robust, split_robust = read_access(0.4, 0.5, 0.6, 500, 1800, 0.05, 0.1, 0.2)
    assert found["access_fast_ns"] == pytest.approx(fast, abs=2e-4)
    assert found["access_robust_ns"] == pytest.approx(robust, abs=2e-4)
    assert found["split_fast_mv"] == pytest.approx(split_fast, abs=0.01)
    assert found["split_robust_mv"] == pytest.approx(split_robust, abs=0.01)
    assert found["read_energy_pj"] == pytest.approx(7.0, abs=1e-4)
    assert found["write_energy_pj"] == pytest.approx(5.0, abs=1e-4)


def test_split_is_held_to_the_supply(figures_image):
    found = figures(figures_image, CASES / "model_split_clamped.params")
    fast, split_fast = read_access(0.4, 0.5, 0.6, 2000, 1800, 0.05, 0.1, 0.2)
    robust, split_robust = read_access(0.4, 0.5, 1.2, 2000, 1800, 0.05, 0.1, 0.2)
    assert split_fast < 1800 and split_robust == 1800
    assert found["split_fast_mv"] == pytest.approx(split_fast, abs=0.01)
    assert found["split_robust_mv"] == pytest.approx(1800, abs=0.01)
    assert found["access_fast_ns"] == pytest.approx(fast, abs=2e-4)
    assert found["access_robust_ns"] == pytest.approx(robust, abs=2e-4)


# ------------------------------------------------------------------------------
# Parameter files that must fail
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["model_garbled.params", "model_nan.params", "model_missing_name.params",
                                  "model_unknown_name.params", "absent.params"])
def test_bad_parameter_file_fails(figures_image, case):
    done = run_image(figures_image, CASES / case)
    assert done.returncode != 0
    assert "access_fast_ns" not in done.stdout


@pytest.mark.parametrize("line", ["output_ns inf", "output_ns 0.2ns", "output_ns 1.2.3", "output_ns -0.2",
                                  "output_ns", "output_ns 0.2 0.3", "output_ns 1e999", "decoder_ns 0.5"])
def test_bad_line_fails(figures_image, tmp_path, line):
    # Each line replaces output_ns, or repeats decoder_ns
    text = (CASES / "model_known.params").read_text()
    if not line.startswith("decoder_ns"):
        text = "\n".join(row for row in text.splitlines() if not row.startswith("output_ns"))
    parameters = tmp_path / "bad.params"
    parameters.write_text(text + "\n" + line + "\n")
    done = run_image(figures_image, parameters)
    assert done.returncode != 0
    assert "access_fast_ns" not in done.stdout


def test_no_parameter_file_fails(figures_image):
    done = subprocess.run(["vvp", "-n", str(figures_image)], capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "access_fast_ns" not in done.stdout


def test_plusarg_wins_over_the_module_parameter(tmp_path):
    top = tmp_path / "top.sv"
    top.write_text(f"""
module top;
    logic done, sense_enable;
    logic [15:0] dout;
    cirhold_model #(.PARAMETERS("{CASES / 'model_garbled.params'}")) model (
        1'b0, 1'b0, 1'b0, 1'b0, 4'd0, 16'd0, done, sense_enable, dout);
    initial begin
        wait (model.loaded);
        $display("decoder_ns = %f", model.decoder_ns);
    end
endmodule
""")
    image = compile_top(tmp_path, top)
    assert parse(run_image(image, CASES / "model_known.params").stdout) == {"decoder_ns": 0.5}
    assert subprocess.run(["vvp", "-n", str(image)], capture_output=True, timeout=60).returncode != 0


# ------------------------------------------------------------------------------
# Write held short
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("held_ns, kept", [(2.9, True), (3.1, False)])
def test_early_word_line_drop_keeps_the_old_word(tmp_path, held_ns, kept):
    # done_write_ns is 3.0 in the known set, and the word line is held from
    # its rise at the decoder's output
    top = tmp_path / "top.sv"
    top.write_text(f"""
`timescale 1ps / 1fs
module top;
    logic precharge_n = 0, wordline_enable = 0, write_enable = 0, tap_long = 0;
    logic [3:0] address = 4'd5;
    logic [15:0] data = 16'h1234;
    logic done, sense_enable;
    logic [15:0] dout;
    cirhold_model model (.*);
    initial begin
        wait (model.loaded);
        #1000 {{precharge_n, wordline_enable, write_enable, tap_long}} = 4'b1111;
        #({held_ns} * 1000.0) {{precharge_n, wordline_enable, write_enable}} = 3'b000;
        #10000 $display("stored = %0d", model.memory[5] == 16'h1234);
        $display("errors = %0d", model.errors);
        $finish;
    end
endmodule
""")
    done = run_image(compile_top(tmp_path, top), CASES / "model_known.params")
    assert done.returncode == 0
    assert parse(done.stdout) == {"stored": 0 if kept else 1, "errors": 1 if kept else 0}
    assert ("ERROR" in done.stdout) == kept


# ------------------------------------------------------------------------------
# Sequencer bench around the model
# ------------------------------------------------------------------------------

def bench_image(folder):
    return compile_top(folder, ROOT / "bench/logic_bench.sv", ROOT / "rtl/cirhold_sequencer.sv")


def test_logic_bench_passes_on_the_known_set(tmp_path):
    done = run_image(bench_image(tmp_path), CASES / "model_known.params")
    assert done.returncode == 0
    lines = done.stdout.splitlines()
    assert lines[-1] == "failures = 0", done.stdout
    assert lines[-2].startswith("checks = ") and int(lines[-2].split(" = ")[1]) > 1000


def test_logic_bench_fails_on_a_bad_parameter_file(tmp_path):
    done = run_image(bench_image(tmp_path), CASES / "model_nan.params")
    assert done.returncode != 0
    assert "failures = " not in done.stdout
