"""Datasheet plots from the raw files of a typical-corner run (make figures)."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import noise, rawfile
from .errors import MeasureError
from .results import configured_netlist
from .rf import SParameters, db20, mu

RUNS = Path("build/signoff")


# benches of the datasheet's plots alone live in benches/figures.toml
CONFIGS = {"noise_band": ("figures", "benches/figures.toml")}


def run_folder(bench):
    return RUNS / f"{CONFIGS.get(bench, ('lna',))[0]}.sim.{bench}"


def raw_of(bench, name, corner="tt"):
    path = run_folder(bench) / "spec" / bench / corner / name
    if not path.is_file():
        config = CONFIGS.get(bench, (None, "signoff/lna.toml"))[1]
        raise MeasureError(f"no raw file {path}; run 'signoff sim {config} {bench} --corner {corner}' first")
    return rawfile.read(path)


def netlist_of(bench):
    """'extracted core' when the run simulated the netlist extracted from the drawn core."""
    folder = run_folder(bench)
    return "extracted core" if configured_netlist(folder) == "extracted" else "schematic"


def sparameters(bench):
    plot = rawfile.select_plot(raw_of(bench, f"{bench}.raw"), ["s_2_1"])
    return SParameters.from_plot(plot)


def finish(figure, axes, path, title, ylabel, ylim):
    axes.set_xlim(1, 60)
    axes.set_ylim(*ylim)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.grid(True, alpha=0.4)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_gain(out):
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for bench, label in (("sp_hg", "high gain"), ("sp_lg", "low gain")):
        data = sparameters(bench)
        ghz = data.frequency / 1e9
        axes.plot(ghz, db20(data.s[:, 1, 0]), label=f"S21, {label}")
        axes.plot(ghz, db20(data.s[:, 0, 0]), "--", label=f"S11, {label}")
    axes.axvspan(23.9, 24.35, color="0.85")
    finish(figure, axes, out / "sparameters_tt.png",
           f"S-parameters at tt, {netlist_of('sp_hg')}, into 50 ohm with 30 fF", "dB", (-30, 25))


def plot_stability(out):
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    for bench, label in (("sp_hg", "high gain"), ("sp_lg", "low gain")):
        data = sparameters(bench)
        axes.plot(data.frequency / 1e9, mu(data.s), label=label)
    axes.axhline(1.0, color="k", linewidth=0.8)
    finish(figure, axes, out / "stability_tt.png", f"stability factor mu at tt, {netlist_of('sp_hg')}", "mu", (0.95, 1.3))


def plot_noise(out):
    plot = rawfile.select_plot(raw_of("noise_band", "noise_band.raw"), ["inoise_spectrum"])
    ghz = plot.scale / 1e9
    figure_db = 10 * np.log10(noise.noise_factor(np.real(plot.vector("inoise_spectrum")), 50.0))
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axes.plot(ghz, figure_db, label="high gain")
    axes.axvspan(23.9, 24.35, color="0.85")
    axes.set_xlim(ghz[0], ghz[-1])
    axes.set_ylim(0, 8)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("noise figure (dB)")
    axes.set_title(f"noise figure at tt, {netlist_of('noise_band')}, source noise at 290 K")
    axes.grid(True, alpha=0.4)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "noise_tt.png")
    plt.close(figure)


def plot_sequence(out):
    plot = raw_of("dc", "dc.raw")[0]
    time = plot.scale * 1e6
    supply = -np.real(plot.vector("i(vvcc)")) * 1e3
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True)
    top.plot(time, supply)
    top.set_ylabel("VCC current (mA)")
    top.set_title(f"dc bench at tt, {netlist_of('dc')}: supply, enable and reference sequence")
    top.grid(True, alpha=0.4)
    for name, label in (("v(vcc)", "VCC"), ("v(xdut.x)", "X"), ("v(en)", "EN"), ("v(iref)", "IREF pin")):
        if plot.has(name):
            bottom.plot(time, np.real(plot.vector(name)), label=label)
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("V")
    bottom.grid(True, alpha=0.4)
    bottom.legend(fontsize=8, ncol=4)
    figure.tight_layout()
    figure.savefig(out / "sequence_tt.png")
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna.figures", description=__doc__)
    parser.add_argument("--out", default="doc/figures")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        plot_gain(out)
        plot_stability(out)
        plot_noise(out)
        plot_sequence(out)
    except MeasureError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
