import math
import subprocess
from collections import defaultdict
from pathlib import Path

import pytest

from lna import model, rawfile, stages
from lna.errors import ModelError

OMEGA = 2 * math.pi * 24.125e9
CASES = Path(__file__).resolve().parent / "cases" / "stages"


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


def test_series_network_blocks_dc_with_one_capacitor():
    capacitive = stages.series_network("x", "a", "b", 13.6 - 31.1j)
    assert [line.split()[0] for line in capacitive] == ["rx", "cx"]
    inductive = stages.series_network("x", "a", "b", 8.5 + 14.8j)
    assert [line.split()[0] for line in inductive] == ["cxb", "rx", "lx"]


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


def test_two_tone_sources_give_the_level_in_each_tone():
    lines = stages.two_tone_sources("sig", "top", "0", 13.6, -20.0)
    fields = [line.split("sin(")[1].split() for line in lines]
    for _, emf, *_ in fields:
        assert float(emf) ** 2 / (8 * 13.6) == pytest.approx(1e-5, rel=1e-5)
    frequencies = [float(field[2]) for field in fields]
    assert frequencies == pytest.approx([24.125e9, 24.125e9 * 25 / 24], rel=1e-9)
    assert lines[0].split()[2] == "0" and lines[-1].split()[1] == "top"


def floating_nodes(lines):
    """Nodes of the deck's own elements with no DC path to ground or to a subcircuit pin."""
    links = defaultdict(set)
    nodes = set()
    for line in lines[1:]:
        fields = line.split()
        if fields and fields[0].lower() == ".control":
            break
        if not fields or fields[0][0].lower() not in "rclvix":
            continue
        kind = fields[0][0].lower()
        if kind == "x":
            # the last field names the subcircuit; its pins are taken as held at DC
            for node in fields[1:-1]:
                links[node].add("0")
                links["0"].add(node)
            continue
        first, second = fields[1:3]
        nodes.update((first, second))
        if kind in "rlv":
            links[first].add(second)
            links[second].add(first)
    held, frontier = {"0"}, ["0"]
    while frontier:
        for node in links[frontier.pop()] - held:
            held.add(node)
            frontier.append(node)
    return sorted(nodes - held)


def test_no_deck_holds_a_node_between_capacitors():
    header, netlist = Path("header.spice"), Path("cells.spice")
    yin2 = 1 / (8.5 + 14.8j)
    decks = {
        "amplifier": stages.amplifier_deck(header, netlist),
        "input_impedance": stages.input_impedance_deck(header, netlist),
        "second_impedance": stages.second_impedance_deck(header, netlist),
    }
    for mode in model.MODES:
        decks[f"sweep_{mode}"] = stages.sweep_deck(header, netlist, mode)
        # Zout1 is capacitive in both modes, and an inductive one takes the other branch
        for zout1 in (13.6 - 31.1j, 8.0 + 20.0j):
            decks[f"input_{mode}_{zout1}"] = stages.input_stage_deck(header, netlist, mode, zout1, yin2)
            decks[f"second_{mode}_{zout1}"] = stages.second_stage_deck(header, netlist, mode, zout1, yin2)
            decks[f"input_two_tone_{mode}_{zout1}"] = stages.input_two_tone_deck(header, netlist, mode, zout1, yin2)
            decks[f"second_two_tone_{mode}_{zout1}"] = stages.second_two_tone_deck(
                header, netlist, mode, zout1, yin2)
    for name, lines in decks.items():
        assert floating_nodes(lines) == [], name
    assert floating_nodes(CASES.joinpath("floating_node.cir").read_text().splitlines()) == ["n"]


def test_stage_decks_take_the_fixture_nodeset_without_the_top_instance():
    fixture = Path(stages.ROOT, "benches", "fixture.spice").read_text().splitlines()
    amplifier = [line for line in fixture if line.startswith(".nodeset")]
    lines = stages.input_impedance_deck(Path("header.spice"), Path("cells.spice"))
    nodeset = [line for line in lines if line.startswith(".nodeset")]
    assert len(nodeset) == len(amplifier) > 0
    assert not any("xdut." in line for line in nodeset)
    # Q2's thermal node under the stage decks' core instance
    assert "v(xcore.xcore.x174.t)=9.27" in " ".join(nodeset)


def run_case(folder, name):
    return stages.run_deck(folder, name, (CASES / f"{name}.cir").read_text().splitlines())


def test_runner_refuses_a_floating_node(tmp_path):
    with pytest.raises(ModelError, match="singular matrix"):
        run_case(tmp_path, "floating_node")


def test_runner_refuses_an_aborted_analysis(tmp_path):
    with pytest.raises(ModelError):
        run_case(tmp_path, "aborted_ac")


# lines of ngspice 45's own logs from failed runs; it can exit 0 after each of them
FAILURE_LINES = [
    "Warning: singular matrix:  check node idle1",
    "Warning: source stepping failed",
    "Note: Transient op started",
    "Error: The operating point could not be simulated successfully.",
    "ac simulation(s) aborted",
    'doAnalyses: TRAN:  Timestep too small; time = 1.2e-10, timestep = 1.25e-25: trouble with node "c1"',
    "Error during 'write': no writable vector found.",
]


def fake_ngspice(monkeypatch, log):
    def run(command, cwd, stdout, stderr):
        stdout.write(log)
        return subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(stages.subprocess, "run", run)


@pytest.mark.parametrize("line", FAILURE_LINES)
def test_runner_reads_failures_from_the_log(tmp_path, monkeypatch, line):
    deck = ["failure: nothing to write", ".end"]
    fake_ngspice(monkeypatch, f"Note: Starting dynamic gmin stepping\n{line}\n\nCircuit: failure\n")
    with pytest.raises(ModelError) as caught:
        stages.run_deck(tmp_path, "failure", deck)
    assert line.strip() in str(caught.value)

    fake_ngspice(monkeypatch, "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    stages.run_deck(tmp_path, "failure", deck)


def test_runner_takes_a_singular_start_that_gmin_stepping_solves(tmp_path, monkeypatch):
    deck = ["solved: nothing to write", ".end"]
    fake_ngspice(monkeypatch, "Warning: singular matrix:  check node n\n"
                              "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    stages.run_deck(tmp_path, "solved", deck)

    fake_ngspice(monkeypatch, "Warning: singular matrix:  check node n\n"
                              "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n")
    with pytest.raises(ModelError, match="singular matrix"):
        stages.run_deck(tmp_path, "solved", deck)


def test_runner_refuses_a_failed_write(tmp_path):
    with pytest.raises(ModelError, match="Error during 'write'"):
        run_case(tmp_path, "bad_write")


def test_runner_replaces_a_stale_raw_file(tmp_path):
    stale = tmp_path / "divider.raw"
    stale.write_text("stale")
    run_case(tmp_path, "divider")
    plot = rawfile.select_plot(rawfile.read(stale), ["v(b)"])
    assert plot.vector("v(b)")[0] == pytest.approx(0.75, rel=1e-6)


def test_runner_removes_a_stale_raw_file_that_the_run_does_not_write(tmp_path):
    stale = tmp_path / "skipped_write.raw"
    stale.write_text("stale")
    with pytest.raises(ModelError, match="wrote no skipped_write.raw"):
        run_case(tmp_path, "skipped_write")
    assert not stale.exists()
