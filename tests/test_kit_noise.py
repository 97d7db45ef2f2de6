import math
import os
import shutil
import subprocess
from pathlib import Path

import pytest

BOLTZMANN = 1.380649e-23
DECK = Path(__file__).resolve().parent / "cases" / "kit" / "noise_sources.cir"


def run_kit_deck(deck, folder):
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    spiceinit = pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    assert spiceinit.is_file(), f"no kit set-up at {spiceinit}"
    shutil.copy(spiceinit, folder / ".spiceinit")
    environment = dict(os.environ, PDK_ROOT=str(pdk_root), PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.strip().isidentifier():
            figures[name.strip()] = float(value)
    return figures


def thermal_noise(resistance, temperature=300.15):
    return math.sqrt(4 * BOLTZMANN * temperature * resistance)


# the noise figure is only as good as the kit's noise sources, so both are held to 4kTR
def test_rppd_and_switch_make_thermal_noise(tmp_path):
    figures = run_kit_deck(DECK, tmp_path)
    assert 900 < figures["resistor_ohm"] < 1300
    assert figures["resistor_noise"] == pytest.approx(thermal_noise(figures["resistor_ohm"]), rel=0.01)
    assert 10 < figures["switch_ohm"] < 60
    assert figures["switch_noise"] > 0
    assert figures["switch_noise"] == pytest.approx(thermal_noise(figures["switch_ohm"]), rel=0.1)
