import numpy as np
import pytest

from lna import noise, rawfile
from lna.errors import MeasureError

PAD_LOSS = 10 ** 0.6


def pad_noise_figure_db(kelvin):
    return 10 * np.log10(1 + (PAD_LOSS - 1) * kelvin / noise.T0)


def read_density(path, frequency=24.125e9):
    plot = rawfile.select_plot(rawfile.read(path), ["inoise_spectrum"])
    assert plot.type_of("inoise_spectrum") == "voltage-density"
    return noise.input_noise_at(plot.scale, plot.vector("inoise_spectrum"), frequency)


def test_source_noise_alone_doubles_power():
    density = np.sqrt(4 * noise.BOLTZMANN * noise.T0 * 50)
    assert noise.noise_factor(density, 50) == pytest.approx(2.0, rel=1e-12)
    assert noise.noise_figure_db(density, 50) == pytest.approx(10 * np.log10(2), abs=1e-12)
    assert noise.noise_figure_db(density, 100) == pytest.approx(10 * np.log10(1.5), abs=1e-12)


def test_pad_at_290_k(spice):
    density = read_density(spice.raw("pad_noise_290.cir", "pad_noise_290.raw"))
    assert noise.noise_figure_db(density, 50) == pytest.approx(6.0, abs=0.02)


def test_pad_at_85_c(spice):
    density = read_density(spice.raw("pad_noise_85.cir", "pad_noise_85.raw"))
    expected = pad_noise_figure_db(273.15 + 85)
    assert expected == pytest.approx(6.70, abs=0.005)
    assert noise.noise_figure_db(density, 50) == pytest.approx(expected, abs=0.02)


def test_interpolation_in_power():
    frequency = np.array([1e9, 2e9])
    assert noise.input_noise_at(frequency, np.array([1.0, 3.0]), 1.5e9) == pytest.approx(np.sqrt(5))
    assert noise.input_noise_at(frequency, np.array([1.0, 3.0]), 2e9) == pytest.approx(3.0)


def test_single_point_must_match_frequency():
    assert noise.input_noise_at(np.array([24.125e9]), np.array([2e-9]), 24.125e9) == 2e-9
    with pytest.raises(MeasureError, match="outside the swept range"):
        noise.input_noise_at(np.array([24.125e9]), np.array([2e-9]), 24e9)


def test_outside_sweep_fails():
    with pytest.raises(MeasureError, match="outside the swept range"):
        noise.input_noise_at(np.array([20e9, 28e9]), np.array([1e-9, 1e-9]), 30e9)


def test_bad_source_resistance_fails():
    with pytest.raises(MeasureError):
        noise.noise_factor(1e-9, 0)
