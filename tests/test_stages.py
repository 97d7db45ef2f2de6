import math

import pytest

from lna import stages
from lna.errors import ModelError

OMEGA = 2 * math.pi * 24.125e9


def impedance_of(lines):
    """Series impedance at 24.125 GHz of the lines that series_network writes."""
    total = 0j
    for line in lines:
        name, _, _, value = line.split()[:4]
        value = float(value)
        if name.startswith("r"):
            total += value
        elif name.startswith("l"):
            total += 1j * OMEGA * value
        elif name.startswith("c"):
            total += 1 / (1j * OMEGA * value)
        else:
            raise AssertionError(f"unexpected element {name}")
    return total


@pytest.mark.parametrize("impedance", [13.6 - 31.1j, 8.5 + 14.8j, 28.0 - 0.2j])
def test_series_network_has_the_impedance(impedance):
    lines = stages.series_network("x", "a", "b", impedance)
    assert impedance_of(lines) == pytest.approx(impedance, abs=1e-4)
    assert any(line.startswith("rx ") and line.endswith("noisy=0") for line in lines)


def test_series_network_refuses_a_negative_resistance():
    with pytest.raises(ModelError, match="not positive"):
        stages.series_network("x", "a", "b", -5 + 10j)


def test_load_network_with_choke_has_the_admittance():
    admittance = 1 / (8.5 + 14.8j)
    lines = stages.load_network("c1", admittance)
    choke = [line for line in lines if line.startswith("lchoke")]
    assert choke == [f"lchoke x c1 {stages.CHOKE_H:.6g}"]
    branch = impedance_of([line for line in lines if not line.startswith("lchoke")])
    total = 1 / branch + 1 / (1j * OMEGA * stages.CHOKE_H)
    assert total == pytest.approx(admittance, rel=1e-5)


def test_staircase_sums_to_each_level():
    levels = (-40, -20, -10)
    lines = stages.staircase_sources("sig", "top", "0", 50.0, levels)
    increments = [float(line.split("sin(")[1].split()[1]) for line in lines]
    delays = [float(line.split("sin(")[1].split()[3]) for line in lines]
    for count, level in enumerate(levels, start=1):
        # available power from 50 ohm: EMF^2 / (8 * 50)
        assert sum(increments[:count]) ** 2 / 400 == pytest.approx(1e-3 * 10 ** (level / 10), rel=1e-5)
    hold = stages.HOLD_PERIODS / 24.125e9
    assert delays == pytest.approx([0, hold, 2 * hold], rel=1e-9)
    # one source carries the AC reference for .noise, and the chain ends on the named nodes
    assert sum(" ac 1 " in line for line in lines) == 1
    assert lines[0].split()[2] == "0" and lines[-1].split()[1] == "top"


def test_runs_only_under_signoff(monkeypatch, capsys):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(key, raising=False)
    assert stages.main([]) == 1
    assert "not set" in capsys.readouterr().err


def test_netlist_without_the_core_fails(monkeypatch, tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\nr1 a b 1k\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stages.main([]) == 1
    assert "does not define lna_core" in capsys.readouterr().err
