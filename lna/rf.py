from dataclasses import dataclass
import warnings

import numpy as np

from .errors import MeasureError
from .sweep import band, check_sweep, interpolate

CROSS_CHECK_RTOL = 1e-9
CROSS_CHECK_ATOL = 1e-15


def db20(value):
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(np.abs(value))


@dataclass(frozen=True)
class SParameters:
    frequency: np.ndarray
    s: np.ndarray  # s[:, row, column] holds S_{row+1}_{column+1}

    @classmethod
    def from_plot(cls, plot):
        frequency = check_sweep(plot.scale)
        s = np.empty((frequency.size, 2, 2), dtype=complex)
        for row in range(2):
            for column in range(2):
                s[:, row, column] = plot.vector(f"s_{row + 1}_{column + 1}")
        if not np.all(np.isfinite(s)):
            raise MeasureError("S-parameters hold non-finite values")
        return cls(frequency, s)

    def at(self, frequency):
        return interpolate(self.frequency, self.s, frequency)

    def band(self, start, stop):
        return band(self.frequency, self.s, start, stop)


def delta(s):
    return s[..., 0, 0] * s[..., 1, 1] - s[..., 0, 1] * s[..., 1, 0]


def rollet_k(s):
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    numerator = 1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta(s)) ** 2
    denominator = 2 * abs(s12 * s21)
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.where(denominator > 0, numerator / denominator, np.inf)


def mu(s):
    """Edwards-Sinsky load-side stability factor."""
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    numerator = 1 - abs(s11) ** 2
    denominator = abs(s22 - delta(s) * np.conj(s11)) + abs(s12 * s21)
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.where(denominator > 0, numerator / denominator, np.inf)


def gain_db(sparameters, frequency):
    return float(db20(sparameters.at(frequency)[1, 0]))


def worst_s11_db(sparameters, start, stop):
    _, s = sparameters.band(start, stop)
    return float(np.max(db20(s[:, 0, 0])))


def least_mu(sparameters, start, stop):
    frequency, s = sparameters.band(start, stop)
    values = mu(s)
    index = int(np.argmin(values))
    return float(values[index]), float(frequency[index])


def least_k(sparameters, start, stop):
    frequency, s = sparameters.band(start, stop)
    values = rollet_k(s)
    index = int(np.argmin(values))
    return float(values[index]), float(frequency[index])


def least_of_cases(values):
    """Name and value of the least figure over named cases."""
    if not values:
        raise MeasureError("no case to pick the least figure from")
    name = min(values, key=lambda case: values[case])
    return name, float(values[name])


def least_resistance(frequency, impedance, start, stop):
    """Least real part of an impedance sweep over a band, and its frequency."""
    band_frequency, band_impedance = band(check_sweep(frequency), np.asarray(impedance), start, stop)
    index = int(np.argmin(band_impedance.real))
    return float(band_impedance.real[index]), float(band_frequency[index])


def to_network(frequency, s):
    import skrf

    return skrf.Network(frequency=frequency, s=s, f_unit="Hz", z0=50)


def cross_check(frequency, s):
    """Compare K and |delta| with scikit-rf on the same samples; raise on any disagreement."""
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        network = to_network(frequency, s)
        k_skrf = np.asarray(network.stability, dtype=float)
        # scikit-rf keeps the determinant internal, so take it from the network's own matrix
        delta_skrf = np.abs(np.linalg.det(network.s))
    if not np.array_equal(network.s, s):
        raise MeasureError("scikit-rf changed the S-matrix it was given")

    checks = (("Rollet K", rollet_k(s), k_skrf), ("|delta|", np.abs(delta(s)), delta_skrf))
    for label, own, reference in checks:
        both_infinite = np.isinf(own) & np.isinf(reference) & (np.sign(own) == np.sign(reference))
        finite = ~both_infinite
        close = np.isclose(
            own[finite], reference[finite], rtol=CROSS_CHECK_RTOL, atol=CROSS_CHECK_ATOL
        )
        if not np.all(close):
            index = np.flatnonzero(finite)[np.argmin(close)]
            raise MeasureError(
                f"{label} disagrees with scikit-rf at {frequency[index]:.6g} Hz: "
                f"{own[index]!r} against {reference[index]!r}"
            )
