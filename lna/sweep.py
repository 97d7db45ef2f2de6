import numpy as np

from .errors import MeasureError

# ngspice builds sweep points by accumulating the step, so the last point can
# miss the written stop frequency by a few ulps. Frequencies this close to a
# sweep end are taken as that end.
EDGE_SLACK = 1e-9


def check_sweep(scale, what="frequency"):
    scale = np.asarray(scale, dtype=float)
    if scale.ndim != 1 or scale.size == 0:
        raise MeasureError(f"{what} sweep is empty")
    if not np.all(np.isfinite(scale)):
        raise MeasureError(f"{what} sweep holds non-finite values")
    if scale.size > 1 and not np.all(np.diff(scale) > 0):
        raise MeasureError(f"{what} sweep is not strictly increasing")
    return scale


def clamp_to_sweep(scale, point, what="frequency"):
    low, high = scale[0], scale[-1]
    slack = EDGE_SLACK * max(abs(low), abs(high))
    if point < low - slack or point > high + slack:
        raise MeasureError(
            f"{what} {point:.6g} is outside the swept range {low:.6g} to {high:.6g}"
        )
    return min(max(point, low), high)


def interpolate(scale, values, point, what="frequency"):
    """Linear interpolation along the first axis, real or complex, inside the sweep only."""
    point = clamp_to_sweep(scale, point, what)
    upper = int(np.searchsorted(scale, point, side="left"))
    if upper < scale.size and scale[upper] == point:
        return values[upper]
    lower = upper - 1
    weight = (point - scale[lower]) / (scale[upper] - scale[lower])
    return values[lower] + (values[upper] - values[lower]) * weight


def band(scale, values, start, stop, what="frequency"):
    """Samples over [start, stop]: both edges interpolated, plus every point inside."""
    if not start < stop:
        raise MeasureError(f"band start {start:.6g} must lie below its stop {stop:.6g}")
    start = clamp_to_sweep(scale, start, what)
    stop = clamp_to_sweep(scale, stop, what)
    inside = (scale > start) & (scale < stop)
    points = np.concatenate(([start], scale[inside], [stop]))
    samples = np.concatenate((
        [interpolate(scale, values, start, what)],
        values[inside],
        [interpolate(scale, values, stop, what)],
    ))
    return points, samples
