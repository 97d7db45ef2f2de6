import math
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent / "cases" / "kit" / "ground_node.cir"


# the core's ground is named vss because ngspice reads gnd as node 0 inside every subcircuit,
# which shorts any ground impedance placed outside it
def test_gnd_port_is_node_zero_and_vss_is_not(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    result = subprocess.run([ngspice, "-b", str(DECK)], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        # ngspice's echo prints a value of exactly 1 as name=1, without the spaces
        name, equals, value = line.partition("=")
        if equals and name.strip().isidentifier():
            figures[name.strip()] = float(value)
    assert figures["named_gnd_ohm"] == pytest.approx(1.0, rel=1e-6)
    assert figures["named_vss_ohm"] == pytest.approx(math.hypot(1.0, 2 * math.pi), rel=1e-6)
