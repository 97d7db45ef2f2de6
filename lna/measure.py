import argparse
import math
import os
import sys

import numpy as np

from . import dc, noise, rawfile, rf, tone
from .errors import MeasureError

PROGRAM = "python3 -m lna.measure"


def _pair(text):
    collector, comma, emitter = text.partition(",")
    if not comma or not collector.strip() or not emitter.strip():
        raise argparse.ArgumentTypeError(f"expected COLLECTOR,EMITTER, got {text!r}")
    return collector.strip(), emitter.strip()


def _named(text):
    name, equals, vector = text.partition("=")
    if not equals or not name.strip() or not vector.strip():
        raise argparse.ArgumentTypeError(f"expected NAME=VECTOR, got {text!r}")
    return name.strip(), vector.strip()


def _signed_vector(plot, text):
    """A real vector, negated when written with a leading minus sign."""
    if text.startswith("-"):
        return -plot.real_vector(text[1:].strip())
    return plot.real_vector(text)


def _load_plots(path):
    base = os.environ.get("SIGNOFF_DIR") or None
    return rawfile.read(rawfile.resolve_path(path, base))


# kinds

def measure_sp(options):
    needed = ["s_1_1", "s_1_2", "s_2_1", "s_2_2"]
    plot = rawfile.select_plot(_load_plots(options.rawfile), needed, options.plot)
    sparameters = rf.SParameters.from_plot(plot)

    frequency, s = sparameters.band(*options.mu_band)
    rf.cross_check(frequency, s)

    mu_min, mu_frequency = rf.least_mu(sparameters, *options.mu_band)
    k_min, _ = rf.least_k(sparameters, *options.mu_band)
    return [
        ("gain_db", rf.gain_db(sparameters, options.freq)),
        ("s11_db", rf.worst_s11_db(sparameters, *options.band)),
        ("mu_min", mu_min),
        ("mu_min_ghz", mu_frequency / 1e9),
        ("k_min", k_min),
    ]


def measure_noise(options):
    plot = rawfile.select_plot(_load_plots(options.rawfile), ["inoise_spectrum"], options.plot)
    kind = plot.type_of("inoise_spectrum")
    if kind != "voltage-density":
        raise MeasureError(
            f"inoise_spectrum is a {kind}; the noise input must be a voltage source"
        )
    density = noise.input_noise_at(plot.scale, plot.vector("inoise_spectrum"), options.freq)
    return [("nf_db", noise.noise_figure_db(density, options.rs))]


def measure_tone(options):
    plot = rawfile.select_plot(_load_plots(options.rawfile), [options.node], options.plot)
    if plot.scale_name.lower() != "time":
        raise MeasureError(f"plot '{plot.plotname}' is not a transient (its scale is {plot.scale_name})")
    amplitudes = tone.harmonic_amplitudes(
        plot.scale, plot.real_vector(options.node), options.freq, options.cycles
    )
    return [
        (options.name, tone.tone_gain_db(amplitudes[1], options.rload, options.pavs_dbm)),
        (options.name + "_h2_dbc", tone.harmonic_dbc(amplitudes[1], amplitudes[2])),
    ]


def sweep_curve(options):
    """Available input and output power of each step of a staircase run, in dBm."""
    plot = rawfile.select_plot(_load_plots(options.rawfile), [options.source, options.node], options.plot)
    if plot.scale_name.lower() != "time":
        raise MeasureError(f"plot '{plot.plotname}' is not a transient (its scale is {plot.scale_name})")
    source, output = tone.staircase(
        plot.scale, plot.real_vector(options.source), plot.real_vector(options.node),
        options.freq, options.hold, options.measure,
    )
    input_dbm = 10.0 * np.log10(source ** 2 / (8.0 * options.rs) / 1e-3)
    output_dbm = 10.0 * np.log10(output ** 2 / (2.0 * options.rload) / 1e-3)
    return input_dbm, output_dbm


def measure_sweep(options):
    input_dbm, output_dbm = sweep_curve(options)
    ip1db, op1db = tone.one_db_point(input_dbm, output_dbm)
    return [
        (f"gain_{options.name}_db", float(output_dbm[0] - input_dbm[0])),
        (f"ip1db_{options.name}_dbm", ip1db),
        (f"op1db_{options.name}_dbm", op1db),
    ]


def measure_two_tone(options):
    plot = rawfile.select_plot(_load_plots(options.rawfile), [options.source, options.node], options.plot)
    if plot.scale_name.lower() != "time":
        raise MeasureError(f"plot '{plot.plotname}' is not a transient (its scale is {plot.scale_name})")
    intercepts = tone.two_tone_iip3(
        plot.scale, plot.real_vector(options.source), plot.real_vector(options.node),
        options.spacing, options.tones, options.cycles,
    )
    lower, upper = (10.0 * np.log10(emf ** 2 / (8.0 * options.rs) / 1e-3) for emf in intercepts)
    return [
        ("iip3_dbm", float(0.5 * (lower + upper))),
        ("iip3_lower_dbm", float(lower)),
        ("iip3_upper_dbm", float(upper)),
    ]


def measure_dc(options):
    plots = _load_plots(options.rawfile)
    if options.plot is not None:
        plot = rawfile.select_plot(plots, [], options.plot)
    else:
        plot = rawfile.select_plot(plots, ["time"])
    time = plot.scale
    if plot.scale_name.lower() != "time":
        raise MeasureError(f"plot '{plot.plotname}' is not a transient (its scale is {plot.scale_name})")

    wants_supply = options.vcc_source or options.supply or options.current_supply
    if not (wants_supply or options.edge is not None or options.vce or options.node or options.current):
        raise MeasureError("dc needs at least one figure: give --vcc-source, --vce, --node or --current")
    if (wants_supply or options.edge is not None or options.node or options.current) and not options.window:
        raise MeasureError("--window T0 T1 is needed for supply power, t_on and window means")
    if options.edge is not None and not options.vcc_source:
        raise MeasureError("--edge needs --vcc-source, whose current is judged for t_on")

    figures = []
    if wants_supply:
        power = np.zeros_like(time)
        for source, node in ([options.vcc_source] if options.vcc_source else []) + (options.supply or []):
            power += dc.delivered_power(plot.node_voltage(node), plot.branch_current(source))
        for node, source in options.current_supply or []:
            # a current source written I... 0 NODE pushes its current into NODE
            power += plot.node_voltage(node) * plot.branch_current(source)
        figures.append(("pdc_mw", 1e3 * dc.window_mean(time, power, *options.window)))

    if options.edge is not None:
        current = plot.branch_current(options.vcc_source[0])
        figures.append(("t_on_ns", 1e9 * dc.turn_on_time(time, current, options.edge, *options.window)))

    if options.vce:
        pairs = {
            f"{collector},{emitter}": (plot.node_voltage(collector), plot.node_voltage(emitter))
            for collector, emitter in options.vce
        }
        value, label, when = dc.highest_vce(time, pairs)
        figures.append(("vce_max_v", value))
        print(f"{PROGRAM}: vce_max_v is across {label} at {when:.6g} s", file=sys.stderr)

    for name, vector in options.node or []:
        figures.append((name, dc.window_mean(time, _signed_vector(plot, vector), *options.window)))
    for name, vector in options.current or []:
        figures.append((name, 1e3 * dc.window_mean(time, _signed_vector(plot, vector), *options.window)))
    return figures


def measure_integration(options):
    """Least mu and gain over the integration cases, and the least resistance at the VCC pin.

    The bench writes PREFIX_MODE_CASE.raw (S-parameters) and PREFIX_MODE_vcc.raw (the voltage
    at the VCC pin for 1 A into it) for every mode and case; a missing file is an error.
    """
    needed = ["s_1_1", "s_1_2", "s_2_1", "s_2_2"]
    figures = []
    mu_of_mode, gains, resistances = {}, {}, {}
    for mode in options.modes:
        mu_of_case = {}
        for case in options.cases:
            plot = rawfile.select_plot(_load_plots(f"{options.prefix}_{mode}_{case}.raw"), needed)
            sparameters = rf.SParameters.from_plot(plot)
            mu_of_case[case], _ = rf.least_mu(sparameters, *options.mu_band)
            figures.append((f"mu_{mode}_{case}", mu_of_case[case]))
            if mode == options.gain_mode:
                gains[case] = rf.gain_db(sparameters, options.freq)
                figures.append((f"gain_{mode}_{case}_db", gains[case]))
        mu_of_mode[mode] = rf.least_of_cases(mu_of_case)

        plot = rawfile.select_plot(_load_plots(f"{options.prefix}_{mode}_vcc.raw"), [options.node])
        resistances[mode] = rf.least_resistance(
            plot.scale, plot.vector(options.node) / options.current, *options.z_band)

    for mode, (case, value) in mu_of_mode.items():
        figures.append((f"mu_{mode}_min", value))
        print(f"{PROGRAM}: mu_{mode}_min is at case {case}", file=sys.stderr)
    if gains:
        case, value = rf.least_of_cases(gains)
        figures.append(("gain_db", value))
        print(f"{PROGRAM}: gain_db is at case {case}", file=sys.stderr)
    mode, (value, frequency) = min(resistances.items(), key=lambda item: item[1][0])
    figures.append(("vcc_rmin_ohm", value))
    print(f"{PROGRAM}: vcc_rmin_ohm is in mode {mode} at {frequency / 1e9:.4g} GHz", file=sys.stderr)
    return figures


# command line

DESCRIPTION = """\
Measure LNA24 figures from an ngspice raw file and print them as 'name = value'.
A relative RAWFILE is looked up under $SIGNOFF_DIR when it is set. Any error
exits non-zero with a message on stderr and prints no figure.
"""

KINDS_HELP = """\
kinds:
  sp     RAWFILE [--freq F] [--band F1 F2] [--mu-band F1 F2] [--plot N]
         prints gain_db, s11_db, mu_min, mu_min_ghz, k_min
  noise  RAWFILE [--rs OHM] [--freq F] [--plot N]
         prints nf_db
  tone   RAWFILE --node VECTOR --name NAME [--freq F] [--pavs-dbm P]
         [--rload OHM] [--cycles N] [--plot N]
         prints NAME and NAME_h2_dbc
  sweep  RAWFILE --source VECTOR --node VECTOR --name NAME --hold N
         [--measure N] [--rs OHM] [--rload OHM] [--freq F] [--plot N]
         prints gain_NAME_db, ip1db_NAME_dbm and op1db_NAME_dbm
  two_tone  RAWFILE --source VECTOR --node VECTOR --spacing F --tones N1 N2
         [--cycles N] [--rs OHM] [--plot N]
         prints iip3_dbm, iip3_lower_dbm and iip3_upper_dbm
  dc     RAWFILE --window T0 T1 [--vcc-source SOURCE NODE] [--edge T]
         [--supply SOURCE NODE]... [--current-supply NODE SOURCE]...
         [--vce COLLECTOR,EMITTER]... [--node NAME=VECTOR]...
         [--current NAME=VECTOR]... [--plot N]
         prints pdc_mw, t_on_ns, vce_max_v and the named means
  integration  PREFIX --modes MODE... --cases CASE... [--gain-mode MODE] [--freq F]
         [--mu-band F1 F2] [--node VECTOR] [--current A] [--z-band F1 F2]
         prints mu_MODE_CASE, gain_MODE_CASE_db, mu_MODE_min, gain_db and vcc_rmin_ohm

Run '%(prog)s KIND --help' for the options of one kind.
"""


def build_parser():
    parser = argparse.ArgumentParser(
        prog=PROGRAM,
        description=DESCRIPTION,
        epilog=KINDS_HELP % {"prog": PROGRAM},
        formatter_class=argparse.RawDescriptionHelpFormatter,
    )
    kinds = parser.add_subparsers(dest="kind", required=True, metavar="KIND")

    def add_kind(name, summary, handler):
        kind = kinds.add_parser(name, help=summary, description=summary)
        kind.add_argument("rawfile", metavar="RAWFILE", help="ngspice raw file, binary or ascii")
        kind.add_argument("--plot", type=int, metavar="N",
                          help="0-based plot index, needed when several plots qualify")
        kind.set_defaults(handler=handler)
        return kind

    sp = add_kind("sp", "S21, worst S11 and least mu from an .sp run", measure_sp)
    sp.add_argument("--freq", type=float, default=24.125e9, metavar="F",
                    help="frequency of gain_db in Hz (default 24.125e9)")
    sp.add_argument("--band", type=float, nargs=2, default=[23.9e9, 24.35e9], metavar=("F1", "F2"),
                    help="band of s11_db in Hz (default 23.9e9 24.35e9)")
    sp.add_argument("--mu-band", type=float, nargs=2, default=[1e9, 60e9], metavar=("F1", "F2"),
                    help="band of mu_min and k_min in Hz (default 1e9 60e9)")

    nz = add_kind("noise", "noise figure from a .noise run with a noiseless source resistor",
                  measure_noise)
    nz.add_argument("--rs", type=float, default=50.0, metavar="OHM",
                    help="source resistance (default 50)")
    nz.add_argument("--freq", type=float, default=24.125e9, metavar="F",
                    help="frequency in Hz (default 24.125e9)")

    tn = add_kind("tone", "gain and second harmonic of a tone from a transient run", measure_tone)
    tn.add_argument("--node", required=True, metavar="VECTOR", help="output vector, e.g. v(rfout)")
    tn.add_argument("--name", required=True, help="figure name, e.g. gain_hg_db")
    tn.add_argument("--freq", type=float, default=24.125e9, metavar="F",
                    help="tone frequency in Hz (default 24.125e9)")
    tn.add_argument("--pavs-dbm", type=float, default=-40.0, metavar="P",
                    help="available source power in dBm (default -40)")
    tn.add_argument("--rload", type=float, default=50.0, metavar="OHM",
                    help="load resistance (default 50)")
    tn.add_argument("--cycles", type=int, default=20, metavar="N",
                    help="whole periods at the end of the run (default 20)")

    sw = add_kind("sweep", "small-signal gain and 1 dB point from a staircase of input levels",
                  measure_sweep)
    sw.add_argument("--source", required=True, metavar="VECTOR",
                    help="EMF of the source, e.g. v(emf); each step's available power is read from it")
    sw.add_argument("--node", required=True, metavar="VECTOR", help="output vector, e.g. v(rfout)")
    sw.add_argument("--name", required=True, help="figure name part, e.g. hg")
    sw.add_argument("--hold", type=int, required=True, metavar="N", help="periods in each step")
    sw.add_argument("--measure", type=int, default=4, metavar="N",
                    help="periods measured at the end of each step (default 4)")
    sw.add_argument("--rs", type=float, default=50.0, metavar="OHM", help="source resistance (default 50)")
    sw.add_argument("--rload", type=float, default=50.0, metavar="OHM", help="load resistance (default 50)")
    sw.add_argument("--freq", type=float, default=24.125e9, metavar="F",
                    help="tone frequency in Hz (default 24.125e9)")

    tt = add_kind("two_tone", "input third-order intercept from a two-tone transient", measure_two_tone)
    tt.add_argument("--source", required=True, metavar="VECTOR",
                    help="EMF of the source, e.g. v(emf); each tone's available power is read from it")
    tt.add_argument("--node", required=True, metavar="VECTOR", help="output vector, e.g. v(rfout)")
    tt.add_argument("--spacing", type=float, required=True, metavar="F",
                    help="tone spacing in Hz; both tones are whole multiples of it")
    tt.add_argument("--tones", type=int, nargs=2, required=True, metavar=("N1", "N2"),
                    help="the tones as multiples of the spacing, e.g. 24 25")
    tt.add_argument("--cycles", type=int, default=1, metavar="N",
                    help="periods of the spacing measured at the end of the run (default 1)")
    tt.add_argument("--rs", type=float, default=50.0, metavar="OHM", help="source resistance (default 50)")

    dcp = add_kind("dc", "supply power, start-up time and VCE from one long transient", measure_dc)
    dcp.add_argument("--window", type=float, nargs=2, metavar=("T0", "T1"),
                     help="settled window in s for means, pdc_mw and the final current")
    dcp.add_argument("--vcc-source", nargs=2, metavar=("SOURCE", "NODE"),
                     help="main voltage supply and its + node (- at ground), e.g. vvcc vcc; "
                          "its current is judged for t_on")
    dcp.add_argument("--supply", nargs=2, action="append", metavar=("SOURCE", "NODE"),
                     help="further voltage supply and its + node (repeatable)")
    dcp.add_argument("--current-supply", nargs=2, action="append", metavar=("NODE", "SOURCE"),
                     help="current source feeding NODE (written I... 0 NODE); adds V(NODE)*I "
                          "(repeatable)")
    dcp.add_argument("--edge", type=float, metavar="T",
                     help="time of the enabling edge in s; prints t_on_ns")
    dcp.add_argument("--vce", type=_pair, action="append", metavar="COLLECTOR,EMITTER",
                     help="collector and emitter nodes (repeatable); prints vce_max_v")
    dcp.add_argument("--node", type=_named, action="append", metavar="NAME=VECTOR",
                     help="prints NAME = window mean of VECTOR; -VECTOR negates (repeatable)")
    dcp.add_argument("--current", type=_named, action="append", metavar="NAME=VECTOR",
                     help="prints NAME = window mean of VECTOR in mA; -VECTOR negates (repeatable)")

    ig = kinds.add_parser("integration", help="least mu and gain over integration cases, and the "
                          "least resistance at the VCC pin",
                          description="least mu and gain over integration cases, and the least "
                          "resistance at the VCC pin")
    ig.add_argument("prefix", metavar="PREFIX",
                    help="raw files PREFIX_MODE_CASE.raw and PREFIX_MODE_vcc.raw")
    ig.add_argument("--modes", nargs="+", required=True, metavar="MODE", help="e.g. hg lg")
    ig.add_argument("--cases", nargs="+", required=True, metavar="CASE", help="e.g. nominal ground5")
    ig.add_argument("--gain-mode", default="hg", metavar="MODE",
                    help="mode whose S21 is judged (default hg)")
    ig.add_argument("--freq", type=float, default=24.125e9, metavar="F",
                    help="frequency of the gain in Hz (default 24.125e9)")
    ig.add_argument("--mu-band", type=float, nargs=2, default=[1e9, 60e9], metavar=("F1", "F2"),
                    help="band of mu in Hz (default 1e9 60e9)")
    ig.add_argument("--node", default="v(vcc)", metavar="VECTOR",
                    help="voltage at the VCC pin (default v(vcc))")
    ig.add_argument("--current", type=float, default=1.0, metavar="A",
                    help="AC test current into the VCC pin (default 1)")
    ig.add_argument("--z-band", type=float, nargs=2, default=[0.1e9, 1e9], metavar=("F1", "F2"),
                    help="band of vcc_rmin_ohm in Hz (default 0.1e9 1e9)")
    ig.set_defaults(handler=measure_integration)
    return parser


def format_value(value):
    return f"{value:.8g}"


def main(argv=None):
    options = build_parser().parse_args(argv)
    try:
        figures = options.handler(options)
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite ({value})")
    except MeasureError as error:
        print(f"{PROGRAM} {options.kind}: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {format_value(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
