# ==============================================================================
# test_sequencer.py      refused accesses and the d_cosim port lists
# ==============================================================================

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


# ------------------------------------------------------------------------------
# Refused accesses in Icarus
# ------------------------------------------------------------------------------

def test_refused_accesses_raise_late(tmp_path):
    image = tmp_path / "sequencer_late.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl/cirhold_sequencer.sv"),
                    str(ROOT / "bench/sequencer_late.sv")], check=True, timeout=60)
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0
    assert done.stdout.splitlines()[-1] == "failures = 0", done.stdout


# ------------------------------------------------------------------------------
# Wrapper and ngspice view
# ------------------------------------------------------------------------------

def test_view_bridges_match_the_wrapper():
    wrapper = (ROOT / "rtl/cirhold_sequencer_cosim.sv").read_text()
    widths = {name: int(msb) + 1 for msb, name in re.findall(r"logic \[(\d+):0\] (digital_\w+)", wrapper)}
    view = (ROOT / "rtl/cirhold_sequencer.spice").read_text().replace("\n+ ", " ")
    instance = re.search(r"^a_sequencer (\[[^]]*\]) (\[[^]]*\])", view, re.M)
    inputs, outputs = (group.strip("[]").split() for group in instance.groups())
    assert len(inputs) == widths["digital_in"]
    assert len(outputs) == widths["digital_out"]
    assert outputs[-1] == "d_late"
    for node in outputs:
        assert re.search(rf"^a_out_\w+ +\[{node}\] +\[seq_{node[2:]}\] ", view, re.M)
