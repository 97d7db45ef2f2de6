import argparse
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import model, noise, rawfile, tone
from .errors import MeasureError, ModelError

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = 24.125e9
OMEGA = 2.0 * math.pi * FREQUENCY
SOURCE_OHM = 50.0
LOAD_OHM = 50.0

# bench elements around a stage; ideal, since they stand for the missing neighbour
CHOKE_H = 3e-9
BLOCK_F = 20e-12
IDLE_OHM = 100.0

# staircase of input levels: each held for whole periods, measured over the last of them
HOLD_PERIODS = 7
MEASURE_PERIODS = 3
STEP_S = 0.5e-12
LEVELS_DBM = {
    "input_hg": (-40, -21, -17, -13, -9, -6),
    "input_lg": (-40, -11, -7, -3, 1, 4),
    "second_hg": (-40, -10, -6, -3, 0, 3),
    "second_lg": (-40, -4, 0, 3, 6, 9),
    "sweep_hg": (-40, -23, -20, -17, -14, -11),
    "sweep_lg": (-40, -14, -11, -8, -5, -2),
}

# two tones, f0 and f0 + f0/24, each at the level given, measured over the last beat period
TONE_SPACING = FREQUENCY / 24
TONES = (24, 25)
BEAT_PERIODS = 1
TWO_TONE_DBM = {"input_hg": -36, "second_hg": -20, "input_lg": -26, "second_lg": -10}

# the core with its straps to the pins (core_pins in design/lna.spice); vccl is the pin end of
# the supply strap, where Lc returns
CORE_PORTS = (
    "b1 b1c e1 e1l c1 x e2 b2 b2c c2 rfout vcc 0 vddl iref en lowgain "
    "vb1 vb2 cr er ca rb cb vd vm vccl"
)
REDEFINED = re.compile(r"redefinition of \.subckt lna_core, ignored", re.IGNORECASE)

# ngspice 45 can exit 0 after any of these
FAILURES = re.compile(
    r"source stepping failed|transient op started|simulation\(s\) aborted"
    r"|operating point (failed|could not)|timestep too small|^\s*error",
    re.IGNORECASE | re.MULTILINE,
)
# a singular matrix at the first Newton step is a failure unless gmin or source stepping
# then reaches a solution
SINGULAR = re.compile(r"singular matrix", re.IGNORECASE)
SOLVED = re.compile(r"stepping completed", re.IGNORECASE)
WRITES = re.compile(r"^\s*write\s+(\S+)", re.IGNORECASE | re.MULTILINE)


# networks that stand for a neighbouring stage at 24.125 GHz

def series_network(name, start, end, impedance):
    """Resistor and one reactance in series from start to end, equal to impedance at f0, open at DC.

    The resistor is noiseless: it stands for a stage whose noise is counted in that stage.
    """
    resistance = impedance.real
    if resistance <= 0:
        raise ModelError(f"network {name}: real part {resistance:.4g} ohm is not positive")

    # a capacitive network blocks DC itself; a block capacitor ahead of it would leave the
    # node between the two capacitors without a DC path, and the operating point would fail
    if impedance.imag < 0:
        return [
            f"r{name} {start} {name}1 {resistance:.6g} noisy=0",
            f"c{name} {name}1 {end} {-1.0 / (OMEGA * impedance.imag):.6g}",
        ]
    reactance = impedance.imag + 1.0 / (OMEGA * BLOCK_F)
    return [
        f"c{name}b {start} {name}1 {BLOCK_F:.6g}",
        f"r{name} {name}1 {name}2 {resistance:.6g} noisy=0",
        f"l{name} {name}2 {end} {reactance / OMEGA:.6g}",
    ]


def choke_admittance():
    return 1.0 / (1j * OMEGA * CHOKE_H)


def load_network(node, admittance):
    """Choke from X for the DC path, with a branch to ground that makes up the admittance."""
    branch = admittance - choke_admittance()
    return [f"lchoke x {node} {CHOKE_H:.6g}"] + series_network("term", node, "0", 1.0 / branch)


def staircase_sources(name, positive, negative, resistance, levels_dbm):
    """Series sine sources whose sum steps through the levels, in phase, at whole periods.

    The EMF gives the level as available power from the resistance.
    """
    period = 1.0 / FREQUENCY
    emf = [math.sqrt(8.0 * resistance * float(model.dbm_to_watt(level))) for level in levels_dbm]
    nodes = [negative] + [f"{name}{index}" for index in range(1, len(emf))] + [positive]
    lines = []
    previous = 0.0
    for index, amplitude in enumerate(emf):
        delay = index * HOLD_PERIODS * period
        ac = " ac 1" if index == 0 else ""
        lines.append(
            f"v{name}{index} {nodes[index + 1]} {nodes[index]} dc 0{ac} "
            f"sin(0 {amplitude - previous:.6g} {FREQUENCY:.6g} {delay:.12g} 0 0)"
        )
        previous = amplitude
    return lines


def two_tone_sources(name, positive, negative, resistance, level_dbm):
    """Two series sine sources at f0 and the next tone, each giving the level as available power."""
    emf = math.sqrt(8.0 * resistance * float(model.dbm_to_watt(level_dbm)))
    low, high = (TONE_SPACING * tone for tone in TONES)
    return [
        f"v{name}0 {name}1 {negative} dc 0 sin(0 {emf:.6g} {low:.12g} 0 0 0)",
        f"v{name}1 {positive} {name}1 dc 0 sin(0 {emf:.6g} {high:.12g} 0 0 0)",
    ]


# decks

def stage_nodeset():
    """The fixture's starting point for Newton, for a deck that places the core without the
    amplifier's top cell: the same nets and thermal nodes with the instance name xdut taken off."""
    fixture = ROOT / "benches" / "fixture.spice"
    lines = [line for line in fixture.read_text().splitlines() if line.startswith(".nodeset")]
    if not lines:
        raise ModelError(f"{fixture} holds no .nodeset")
    return [line.replace("v(xdut.", "v(") for line in lines]


def _head(title, header, netlist, lowgain):
    return [
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'design' / 'lna.spice'}",
        f".param lowgain_on = {lowgain}",
        f".include {ROOT / 'benches' / 'supplies.spice'}",
        "",
        f"xcore {CORE_PORTS} core_pins",
        *stage_nodeset(),
        "xoutput c2 rfout vccl 0 output_network",
        "cmixer rfout 0 30f",
        f"rmixer rfout 0 {LOAD_OHM:g} noisy=0",
    ]


def _stop_time(count):
    return count * HOLD_PERIODS / FREQUENCY


def _ac_in_both_modes(name, vector):
    return [
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        f"write {name}_hg.raw {vector}",
        "alterparam lowgain_on = 1",
        "reset",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        f"write {name}_lg.raw {vector}",
    ]


def amplifier_deck(header, netlist):
    lines = [
        "amplifier: whole LNA at 24.125 GHz, small signal",
        f".include {header}",
        f".include {netlist}",
        ".param lowgain_on = 0",
        f".include {ROOT / 'benches' / 'fixture.spice'}",
        "vsource source 0 dc 0 ac 1",
        f"rsource source rfin {SOURCE_OHM:g} noisy=0",
        f"rmixer rfout 0 {LOAD_OHM:g} noisy=0",
        ".control",
        f"noise v(rfout) vsource lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        "setplot noise1",
        "write amplifier_noise.raw inoise_spectrum",
        "save v(rfout) @r.xdut.xinput.xle.rdc[i]",
        "op",
        "write amplifier_op.raw",
        *_ac_in_both_modes("amplifier", "v(rfout)"),
        ".endc",
        ".end",
    ]
    return lines


def sweep_deck(header, netlist, mode):
    """Whole amplifier from 50 ohm, a staircase of input levels as in benches/sweep.spice."""
    name = f"sweep_{mode}"
    levels = LEVELS_DBM[name]
    lines = [
        f"{name}: whole LNA, staircase of input levels",
        f".include {header}",
        f".include {netlist}",
        f".param lowgain_on = {1 if mode == 'lg' else 0}",
        f".include {ROOT / 'benches' / 'fixture.spice'}",
        *staircase_sources("sig", "emf", "0", SOURCE_OHM, levels),
        f"rsource emf rfin {SOURCE_OHM:g} noisy=0",
        f"rmixer rfout 0 {LOAD_OHM:g} noisy=0",
        ".control",
        "save v(emf) v(rfout)",
        f"tran {STEP_S:g} {_stop_time(len(levels)):.12g}",
        f"write {name}.raw v(emf) v(rfout)",
        ".endc",
        ".end",
    ]
    return lines


def input_impedance_deck(header, netlist):
    """Q1 alone: impedance into its collector, with the source at its input and no signal."""
    lines = _head("input_impedance: output impedance of the input stage", header, netlist, 0)
    lines += [
        "xinput rfin b1 b1c e1 e1l 0 input_network",
        f"rsource rfin 0 {SOURCE_OHM:g} noisy=0",
        "xinter x c1t e2 b2 b2c 0 interstage",
        f"ridle c1t c1ti {IDLE_OHM:g}",
        f"cidle c1ti 0 {BLOCK_F:g}",
        f"lchoke x c1 {CHOKE_H:g}",
        "iprobe 0 c1 dc 0 ac 1",
        ".control",
        *_ac_in_both_modes("input_impedance", "v(c1)"),
        ".endc",
        ".end",
    ]
    return lines


def second_impedance_deck(header, netlist):
    """Q2 alone: impedance into the interstage's primary, Q1 idle on a stand-in load."""
    lines = _head("second_impedance: input impedance of the second stage", header, netlist, 0)
    lines += [
        "xinput rfin b1 b1c e1 e1l 0 input_network",
        f"rsource rfin 0 {SOURCE_OHM:g} noisy=0",
        f"lchoke x c1 {CHOKE_H:g}",
        f"ridle c1 c1i {IDLE_OHM:g}",
        f"cidle c1i 0 {BLOCK_F:g}",
        "xinter x c1d e2 b2 b2c 0 interstage",
        "iprobe 0 c1d dc 0 ac 1",
        ".control",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        "write second_impedance.raw v(c1d)",
        ".endc",
        ".end",
    ]
    return lines


def _two_tone_run(name, source, output):
    stop = HOLD_PERIODS / FREQUENCY + BEAT_PERIODS / TONE_SPACING
    return [
        ".control",
        f"save v({source}) v({output})",
        f"tran {STEP_S:g} {stop:.12g}",
        f"write {name}.raw v({source}) v({output})",
        ".endc",
        ".end",
    ]


def _dc_and_runs(name, source, output, stop):
    return [
        ".control",
        f"noise v({output}) vsig0 lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        "setplot noise1",
        f"write {name}_noise.raw inoise_spectrum",
        f"save v(c1) v(e1) v(c2) v(e2) v(x) i(lchoke) v({source}) v({output})",
        "op",
        f"write {name}_op.raw",
        f"tran {STEP_S:g} {stop:.12g}",
        f"write {name}_tran.raw v({source}) v({output})",
        ".endc",
        ".end",
    ]


def _input_stage(title, header, netlist, mode, zout1, yin2):
    """Q1 driven from 50 ohm at src, its collector on the network that stands for the second stage."""
    lines = _head(title, header, netlist, 1 if mode == "lg" else 0)
    lines += [
        "xinput rfin b1 b1c e1 e1l 0 input_network",
        "* Q2 idle, its interstage fed from the input stage's output impedance",
        "xinter x c1t e2 b2 b2c 0 interstage",
    ]
    lines += series_network("idle", "c1t", "0", zout1)
    lines += ["* the second stage as seen from Q1's collector"]
    lines += load_network("c1", yin2)
    lines += [f"rsource src rfin {SOURCE_OHM:g} noisy=0"]
    return lines


def _second_stage(title, header, netlist, mode, zout1, yin2):
    """Q2 driven from emf through the input stage's output impedance, Q1 idle on its own load."""
    lines = _head(title, header, netlist, 1 if mode == "lg" else 0)
    lines += [
        "xinput rfin b1 b1c e1 e1l 0 input_network",
        f"rsource rfin 0 {SOURCE_OHM:g} noisy=0",
        "* Q1 idle on the network that stands for the second stage",
    ]
    lines += load_network("c1", yin2)
    lines += ["xinter x c1d e2 b2 b2c 0 interstage", "* the input stage as seen from the interstage"]
    lines += series_network("src", "c1d", "emf", zout1)
    return lines


def input_stage_deck(header, netlist, mode, zout1, yin2):
    name = f"input_{mode}"
    levels = LEVELS_DBM[name]
    lines = _input_stage(f"{name}: input stage alone, next stage replaced by a network",
                         header, netlist, mode, zout1, yin2)
    lines += staircase_sources("sig", "src", "0", SOURCE_OHM, levels)
    lines += _dc_and_runs(name, "src", "c1", _stop_time(len(levels)))
    return lines


def second_stage_deck(header, netlist, mode, zout1, yin2):
    name = f"second_{mode}"
    levels = LEVELS_DBM[name]
    lines = _second_stage(f"{name}: second stage alone, driven through a network",
                          header, netlist, mode, zout1, yin2)
    lines += staircase_sources("sig", "emf", "0", zout1.real, levels)
    lines += _dc_and_runs(name, "emf", "rfout", _stop_time(len(levels)))
    return lines


def input_two_tone_deck(header, netlist, mode, zout1, yin2):
    name = f"input_{mode}"
    lines = _input_stage(f"{name}_two_tone: input stage alone, two tones",
                         header, netlist, mode, zout1, yin2)
    lines += two_tone_sources("sig", "src", "0", SOURCE_OHM, TWO_TONE_DBM[name])
    lines += _two_tone_run(f"{name}_two_tone", "src", "c1")
    return lines


def second_two_tone_deck(header, netlist, mode, zout1, yin2):
    name = f"second_{mode}"
    lines = _second_stage(f"{name}_two_tone: second stage alone, two tones",
                          header, netlist, mode, zout1, yin2)
    lines += two_tone_sources("sig", "emf", "0", zout1.real, TWO_TONE_DBM[name])
    lines += _two_tone_run(f"{name}_two_tone", "emf", "rfout")
    return lines


# runs

SPICEINIT = """set num_threads=1
set ng_nomodcheck
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
osdi {osdi}/r3_cmc.osdi
osdi {osdi}/mosvar.osdi
"""


def prepare(folder):
    folder.mkdir(parents=True, exist_ok=True)
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    osdi = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    if not osdi.is_dir():
        raise ModelError(f"the kit's OSDI folder {osdi} is missing")
    (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=osdi))


def run_deck(folder, name, lines):
    """Runs one deck in folder and returns its log, or fails on any sign of a bad run."""
    deck = folder / f"{name}.sp"
    source = "\n".join(lines) + "\n"
    deck.write_text(source)
    outputs = [folder / output for output in WRITES.findall(source)]
    for output in outputs:
        output.unlink(missing_ok=True)

    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT
        )
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise ModelError(f"ngspice failed on {deck} (exit {result.returncode}); see {log}")
    failure = SINGULAR.search(text)
    if failure and SOLVED.search(text, failure.end()):
        failure = None
    failure = failure or FAILURES.search(text)
    if failure:
        start = text.rfind("\n", 0, failure.start()) + 1
        end = text.find("\n", failure.end())
        raise ModelError(f"{log}: {text[start:end if end >= 0 else None].strip()}")
    missing = [output.name for output in outputs if not output.is_file()]
    if missing:
        raise ModelError(f"{deck} wrote no {', '.join(missing)}; see {log}")
    return text


def run_core_deck(folder, name, lines):
    text = run_deck(folder, name, lines)
    # the extracted core is included ahead of lna.spice, whose own copy ngspice must then ignore
    if not REDEFINED.search(text):
        raise ModelError(f"{folder / name}.log: the schematic core was not overridden by the netlist under test")
    return name


def run_all(folder, decks, workers):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_core_deck, folder, name, lines) for name, lines in decks]
        for future in futures:
            future.result()


def _plot(folder, name, needed):
    return rawfile.select_plot(rawfile.read(folder / name), needed, None)


def ac_value(folder, name, vector):
    plot = _plot(folder, name, [vector])
    values = plot.vector(vector)
    if values.size != 1 or not np.iscomplexobj(values):
        raise ModelError(f"{name}: '{vector}' is not one complex point")
    return complex(values[0])


def input_noise_factor(folder, name, resistance):
    plot = _plot(folder, name, ["inoise_spectrum"])
    density = noise.input_noise_at(plot.scale, plot.vector("inoise_spectrum"), FREQUENCY)
    return noise.noise_factor(density, resistance)


def staircase_levels(folder, name, source, output, resistance):
    """Available input power from the EMF, and the output's fundamental, at each step, in dBm and volts."""
    plot = _plot(folder, name, [source, output])
    emf, swing = tone.staircase(
        plot.scale, plot.real_vector(source), plot.real_vector(output),
        FREQUENCY, HOLD_PERIODS, MEASURE_PERIODS,
    )
    return model.watt_to_dbm(emf ** 2 / (8.0 * resistance)), swing


def two_tone_iip3_dbm(folder, name, source, output, resistance):
    """IIP3 in available power per tone: the mean, in dB, of the lower and the upper product's figure."""
    plot = _plot(folder, name, [source, output])
    intercepts = tone.two_tone_iip3(
        plot.scale, plot.real_vector(source), plot.real_vector(output), TONE_SPACING, TONES, BEAT_PERIODS,
    )
    lower, upper = (float(model.watt_to_dbm(emf ** 2 / (8.0 * resistance))) for emf in intercepts)
    return 0.5 * (lower + upper), lower, upper


def sweep_ip1db_dbm(folder, name):
    levels, swing = staircase_levels(folder, name, "v(emf)", "v(rfout)", SOURCE_OHM)
    return tone.one_db_point(levels, model.watt_to_dbm(0.5 * swing ** 2 / LOAD_OHM))[0]


def operating_point(folder, name):
    plot = _plot(folder, name, ["v(c1)", "v(e1)", "v(c2)", "v(e2)", "v(x)"])
    value = {vector: float(np.real(plot.vector(vector))[0]) for vector in plot.names}
    current = next((key for key in value if key.lower() in ("i(lchoke)", "lchoke#branch")), None)
    if current is None:
        raise ModelError(f"{name}: the choke current was not saved")
    return {
        "ic1_ma": 1e3 * value[current],
        "vce1_v": value[plot.find("v(c1)")] - value[plot.find("v(e1)")],
        "vce2_v": value[plot.find("v(c2)")] - value[plot.find("v(e2)")],
        "vx_v": value[plot.find("v(x)")],
    }


def characterise(folder, header, netlist, workers):
    prepare(folder)

    # the whole amplifier's staircases (the longest runs, so first), its small-signal figures and
    # each stage's port impedance at the interface
    run_all(folder, [
        ("sweep_hg", sweep_deck(header, netlist, "hg")),
        ("sweep_lg", sweep_deck(header, netlist, "lg")),
        ("amplifier", amplifier_deck(header, netlist)),
        ("input_impedance", input_impedance_deck(header, netlist)),
        ("second_impedance", second_impedance_deck(header, netlist)),
    ], workers)
    amplifier = {
        "gain_hg_db": 20.0 * math.log10(2.0 * abs(ac_value(folder, "amplifier_hg.raw", "v(rfout)"))),
        "gain_lg_db": 20.0 * math.log10(2.0 * abs(ac_value(folder, "amplifier_lg.raw", "v(rfout)"))),
        "nf_db": 10.0 * math.log10(input_noise_factor(folder, "amplifier_noise.raw", SOURCE_OHM)),
    }
    stack = "i(@r.xdut.xinput.xle.rdc[i])"
    amplifier["stack_ma"] = 1e3 * float(np.real(_plot(folder, "amplifier_op.raw", [stack]).vector(stack))[0])
    for mode in model.MODES:
        amplifier[f"ip1db_{mode}_dbm"] = sweep_ip1db_dbm(folder, f"sweep_{mode}.raw")

    zout1 = {}
    for mode in model.MODES:
        measured = ac_value(folder, f"input_impedance_{mode}.raw", "v(c1)")
        zout1[mode] = 1.0 / (1.0 / measured - choke_admittance())
    zin2 = ac_value(folder, "second_impedance.raw", "v(c1d)")
    yin2 = 1.0 / zin2

    # each stage alone at the corner: operating point, noise, the staircase of levels and two tones
    decks = []
    for mode in model.MODES:
        decks.append((f"input_{mode}", input_stage_deck(header, netlist, mode, zout1[mode], yin2)))
        decks.append((f"second_{mode}", second_stage_deck(header, netlist, mode, zout1[mode], yin2)))
    for mode in model.MODES:
        decks.append((f"input_{mode}_two_tone", input_two_tone_deck(header, netlist, mode, zout1[mode], yin2)))
        decks.append((f"second_{mode}_two_tone", second_two_tone_deck(header, netlist, mode, zout1[mode], yin2)))
    run_all(folder, decks, workers)

    stages = {}
    operating = {}
    for mode in model.MODES:
        # mismatch between the input stage's output and the second stage's input
        mismatch = 4.0 * zout1[mode].real * zin2.real / abs(zout1[mode] + zin2) ** 2

        name = f"input_{mode}"
        levels, swing = staircase_levels(folder, f"{name}_tran.raw", "v(src)", "v(c1)", SOURCE_OHM)
        delivered = 0.5 * swing ** 2 * yin2.real
        available_dbm = model.watt_to_dbm(delivered / mismatch)
        factor = input_noise_factor(folder, f"{name}_noise.raw", SOURCE_OHM)
        fit = model.fit_stage(name, levels, available_dbm, factor)
        intercept = two_tone_iip3_dbm(folder, f"{name}_two_tone.raw", "v(src)", "v(c1)", SOURCE_OHM)
        stages[name] = _stage_record(levels, available_dbm, *fit, *intercept)
        operating[name] = operating_point(folder, f"{name}_op.raw")

        name = f"second_{mode}"
        levels, swing = staircase_levels(folder, f"{name}_tran.raw", "v(emf)", "v(rfout)", zout1[mode].real)
        output_dbm = model.watt_to_dbm(0.5 * swing ** 2 / LOAD_OHM)
        factor = input_noise_factor(folder, f"{name}_noise.raw", zout1[mode].real)
        fit = model.fit_stage(name, levels, output_dbm, factor)
        intercept = two_tone_iip3_dbm(folder, f"{name}_two_tone.raw", "v(emf)", "v(rfout)", zout1[mode].real)
        stages[name] = _stage_record(levels, output_dbm, *fit, *intercept)
        operating[name] = operating_point(folder, f"{name}_op.raw")

    return {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "netlist": str(netlist),
        "stages": stages,
        "amplifier": amplifier,
        "interface": {
            "zout1_hg_ohm": [zout1["hg"].real, zout1["hg"].imag],
            "zout1_lg_ohm": [zout1["lg"].real, zout1["lg"].imag],
            "zin2_ohm": [zin2.real, zin2.imag],
        },
        "operating_point": operating,
    }


def _stage_record(levels, output_dbm, stage, residual, used, iip3_dbm, lower_dbm, upper_dbm):
    return {
        "gain_db": stage.gain_db,
        "noise_factor": stage.noise_factor,
        "saturation_dbm": stage.saturation_dbm,
        "ip1db_dbm": stage.ip1db_dbm,
        "iip3_dbm": iip3_dbm,
        "iip3_lower_dbm": lower_dbm,
        "iip3_upper_dbm": upper_dbm,
        "fit_rms_db": residual,
        "input_dbm": [float(level) for level in levels],
        "output_dbm": [float(level) for level in output_dbm],
        "fitted": [bool(flag) for flag in used],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m lna.stages",
        description="stage benches at the corner of the run, the stage model and its figures",
    )
    parser.add_argument("--workers", type=int, default=4, help="ngspice runs at once")
    options = parser.parse_args(argv)
    try:
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(key)]
        if missing:
            raise ModelError(f"{', '.join(missing)} not set; this runs as the model bench of signoff")
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"]) / "model"
        if not re.search(r"^\s*\.subckt\s+lna_core\s", netlist.read_text(), re.IGNORECASE | re.MULTILINE):
            raise ModelError(f"{netlist} does not define lna_core")

        record = characterise(folder, header, netlist, options.workers)
        path = folder / "model_parameters.json"
        path.write_text(json.dumps(record, indent=1) + "\n")

        cascades, reference = model.load_parameters(path)
        for name, value in model.figures(cascades, reference):
            print(f"{name} = {value:.6g}")
        print(f"amplifier_gain_db = {record['amplifier']['gain_hg_db']:.6g}")
        print(f"amplifier_nf_db = {record['amplifier']['nf_db']:.6g}")
        for name, stage in record["stages"].items():
            print(f"{name}_gain_db = {stage['gain_db']:.6g}")
            print(f"{name}_ip1db_dbm = {stage['ip1db_dbm']:.6g}")
            print(f"{name}_iip3_dbm = {stage['iip3_dbm']:.6g}")
    except (MeasureError, OSError) as error:
        print(f"python3 -m lna.stages: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
