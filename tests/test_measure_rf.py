import numpy as np
import pytest

from lna import rawfile, rf
from lna.errors import MeasureError


def two_port(s11, s12, s21, s22):
    values = [np.atleast_1d(np.asarray(value, dtype=complex)) for value in (s11, s12, s21, s22)]
    count = max(value.size for value in values)
    s = np.empty((count, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1] = (np.broadcast_to(v, count) for v in values)
    return s


def sweep(frequency, **columns):
    defaults = dict(s11=0, s12=0, s21=0, s22=0)
    defaults.update(columns)
    return rf.SParameters(np.asarray(frequency, dtype=float), two_port(**defaults))


# hand-computed stability cases

def test_unilateral_mu_is_inverse_output_reflection():
    # with S12 = 0, mu = (1 - |S11|^2) / (|S22| (1 - |S11|^2)) = 1 / |S22|
    s = two_port(0.3, 0, 2, 0.5j)
    assert rf.mu(s)[0] == pytest.approx(2.0, rel=1e-12)
    assert np.isinf(rf.rollet_k(s)[0])


def test_matched_pad_stability():
    s = two_port(0, 0.5, 0.5, 0)
    assert rf.mu(s)[0] == pytest.approx(4.0, rel=1e-12)
    assert rf.rollet_k(s)[0] == pytest.approx((1 + 1 / 16) / 0.5, rel=1e-12)
    assert abs(rf.delta(s)[0]) == pytest.approx(0.25, rel=1e-12)


def test_unstable_case_with_k_above_one():
    # S11 = S22 = 0, S12 S21 = 2: K = (1 + 4) / 4 = 1.25 but |delta| = 2, and mu = 1/2
    s = two_port(0, 1, 2, 0)
    assert rf.rollet_k(s)[0] == pytest.approx(1.25, rel=1e-12)
    assert abs(rf.delta(s)[0]) == pytest.approx(2.0, rel=1e-12)
    assert rf.mu(s)[0] == pytest.approx(0.5, rel=1e-12)


def test_unilateral_unstable_output():
    s = two_port(0.2, 0, 3, 1.25)
    assert rf.mu(s)[0] == pytest.approx(0.8, rel=1e-12)


def test_mu_general_case_against_expanded_formula():
    s11, s12, s21, s22 = 0.4 - 0.2j, 0.05 + 0.02j, 3.0 - 1.0j, 0.3 + 0.4j
    det = s11 * s22 - s12 * s21
    expected = (1 - abs(s11) ** 2) / (abs(s22 - det * np.conj(s11)) + abs(s12 * s21))
    assert rf.mu(two_port(s11, s12, s21, s22))[0] == pytest.approx(expected, rel=1e-12)


# worst picks over a band

FREQUENCY = [1e9, 2e9, 3e9, 4e9]


@pytest.mark.parametrize("order", [1, -1])
def test_least_mu_worst_first_and_last(order):
    s22 = np.array([0.8, 0.5, 0.4, 0.2])[::order]
    sparameters = sweep(FREQUENCY, s21=2, s22=s22)
    value, frequency = rf.least_mu(sparameters, 1e9, 4e9)
    assert value == pytest.approx(1.25, rel=1e-12)
    assert frequency == (1e9 if order == 1 else 4e9)


def test_least_mu_at_interpolated_band_edge():
    sparameters = sweep(FREQUENCY, s21=2, s22=[0.8, 0.5, 0.4, 0.2])
    value, frequency = rf.least_mu(sparameters, 1.5e9, 3.5e9)
    assert value == pytest.approx(1 / 0.65, rel=1e-12)
    assert frequency == 1.5e9


@pytest.mark.parametrize("order", [1, -1])
def test_worst_s11_both_orders(order):
    s11 = np.array([0.3, 0.1, 0.05, 0.02])[::order]
    sparameters = sweep(FREQUENCY, s11=s11, s21=1)
    assert rf.worst_s11_db(sparameters, 1e9, 4e9) == pytest.approx(20 * np.log10(0.3), abs=1e-9)


def test_worst_s11_inside_and_at_edge():
    sparameters = sweep(FREQUENCY, s11=[0.1, 0.2, 0.05, 0.3], s21=1)
    assert rf.worst_s11_db(sparameters, 1e9, 2.5e9) == pytest.approx(20 * np.log10(0.2), abs=1e-9)
    assert rf.worst_s11_db(sparameters, 2.5e9, 3.5e9) == pytest.approx(20 * np.log10(0.175), abs=1e-9)


def test_s21_complex_interpolation():
    # halfway between 1 and j the complex line gives (1 + j)/2, |.| = -3.0103 dB
    sparameters = sweep([1e9, 2e9], s21=[1, 1j])
    assert rf.gain_db(sparameters, 1.5e9) == pytest.approx(20 * np.log10(np.sqrt(0.5)), abs=1e-9)
    assert rf.gain_db(sparameters, 1.25e9) == pytest.approx(20 * np.log10(abs(0.75 + 0.25j)), abs=1e-9)
    assert rf.gain_db(sparameters, 2e9) == pytest.approx(0.0, abs=1e-12)


def test_outside_sweep_is_an_error():
    sparameters = sweep(FREQUENCY, s21=1)
    with pytest.raises(MeasureError, match="outside the swept range"):
        rf.gain_db(sparameters, 4.5e9)
    with pytest.raises(MeasureError, match="outside the swept range"):
        rf.worst_s11_db(sparameters, 0.5e9, 2e9)
    with pytest.raises(MeasureError, match="must lie below"):
        rf.least_mu(sparameters, 3e9, 2e9)


# scikit-rf cross-check

def test_cross_check_accepts_own_figures():
    frequency = np.array(FREQUENCY)
    s = two_port([0.4 - 0.2j, 0.1, 0.0, 0.5], [0.05, 0.01j, 1, 0], [3, 2, 2, 2], [0.3, 0.2, 0, 0.5])
    rf.cross_check(frequency, s)


def test_cross_check_catches_disagreement(monkeypatch):
    original = rf.rollet_k
    monkeypatch.setattr(rf, "rollet_k", lambda s: original(s) * (1 + 1e-8))
    with pytest.raises(MeasureError, match="Rollet K disagrees"):
        rf.cross_check(np.array([1e9]), two_port(0.1, 0.5, 0.5, 0.1))


# ngspice

def test_forward_transmission_is_s_2_1(spice):
    plot = rawfile.read(spice.raw("asym_sp.cir", "asym_sp.raw"))[0]
    sparameters = rf.SParameters.from_plot(plot)
    np.testing.assert_allclose(sparameters.s[:, 1, 0], -4 / 3, rtol=1e-6)
    np.testing.assert_allclose(sparameters.s[:, 0, 1], 0, atol=1e-12)
    np.testing.assert_allclose(sparameters.s[:, 1, 1], 1 / 3, rtol=1e-6)
    np.testing.assert_allclose(sparameters.s[:, 0, 0], 0, atol=1e-12)


def test_pad_from_ngspice(spice):
    plot = rawfile.read(spice.raw("pad_sp.cir", "pad_sp.raw"))[0]
    sparameters = rf.SParameters.from_plot(plot)
    assert rf.gain_db(sparameters, 24.125e9) == pytest.approx(-6.0, abs=0.01)
    assert rf.worst_s11_db(sparameters, 23.9e9, 24.35e9) < -40
    value, _ = rf.least_mu(sparameters, 1e9, 60e9)
    assert value == pytest.approx(1 / 10 ** (-6 / 10), rel=1e-3)
    frequency, s = sparameters.band(1e9, 60e9)
    rf.cross_check(frequency, s)
