import numpy as np

from .errors import MeasureError
from .sweep import check_sweep, clamp_to_sweep, interpolate

BOLTZMANN = 1.380649e-23
T0 = 290.0


def noise_factor(input_noise, source_resistance):
    """F = 1 + vn^2 / (4 k T0 Rs), vn the input-referred density in V/sqrt(Hz)."""
    if source_resistance <= 0:
        raise MeasureError(f"source resistance must be positive, got {source_resistance}")
    return 1.0 + input_noise ** 2 / (4.0 * BOLTZMANN * T0 * source_resistance)


def noise_figure_db(input_noise, source_resistance):
    return float(10.0 * np.log10(noise_factor(input_noise, source_resistance)))


def input_noise_at(frequency, input_noise, point):
    """Input-referred density at one frequency, interpolated in power."""
    frequency = check_sweep(frequency)
    input_noise = np.asarray(input_noise)
    if np.iscomplexobj(input_noise):
        raise MeasureError("input noise density is complex, a real spectrum is needed")
    if not np.all(np.isfinite(input_noise)) or np.any(input_noise < 0):
        raise MeasureError("input noise density holds negative or non-finite values")
    if frequency.size == 1:
        clamp_to_sweep(frequency, point)
        return float(input_noise[0])
    return float(np.sqrt(interpolate(frequency, input_noise ** 2, point)))
