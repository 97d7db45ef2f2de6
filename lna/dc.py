import numpy as np

from .errors import MeasureError
from .sweep import EDGE_SLACK
from .tone import check_time

SETTLE_BAND = 0.05


def _check_window(time, start, stop):
    if not start < stop:
        raise MeasureError(f"window start {start:.6g} s must lie before its stop {stop:.6g} s")
    slack = EDGE_SLACK * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(
            f"window {start:.6g} to {stop:.6g} s is outside the run "
            f"({time[0]:.6g} to {time[-1]:.6g} s)"
        )
    return max(start, time[0]), min(stop, time[-1])


def _section(time, values, start, stop):
    """Samples over [start, stop] with both ends interpolated."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate((
        [np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]
    ))
    return points, samples


def window_mean(time, values, start, stop):
    """Trapezoidal time average over [start, stop]."""
    time, values = check_time(time, values)
    start, stop = _check_window(time, start, stop)
    points, samples = _section(time, values, start, stop)
    area = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(points))
    return float(area / (stop - start))


def delivered_power(voltage, current):
    """Power a source delivers, from its voltage and its ngspice branch current.

    ngspice reports the current flowing into the + terminal, so a source that
    supplies the circuit has a negative current and delivers -V*I.
    """
    return -np.asarray(voltage) * np.asarray(current)


def turn_on_time(time, current, edge, start, stop, band=SETTLE_BAND):
    """Time from edge until the current last leaves final +/- band; final is the window mean."""
    time, current = check_time(time, current)
    start, stop = _check_window(time, start, stop)
    if not time[0] <= edge < start:
        raise MeasureError(
            f"enable edge {edge:.6g} s must lie in the run and before the window {start:.6g} s"
        )
    final = window_mean(time, current, start, stop)
    if final == 0:
        raise MeasureError("supply current is zero in the window, settling cannot be judged")
    limit = band * abs(final)

    points, samples = _section(time, current, edge, stop)
    error = samples - final
    outside = np.abs(error) > limit
    in_window = points >= start
    if np.any(outside & in_window):
        worst = points[np.flatnonzero(outside & in_window)[-1]]
        raise MeasureError(
            f"supply current never settles: it is outside {final:.6g} +/- {100 * band:g} % "
            f"at {worst:.6g} s, inside the window"
        )
    if not np.any(outside):
        return 0.0

    last = int(np.flatnonzero(outside)[-1])
    boundary = np.sign(error[last]) * limit
    fraction = (boundary - error[last]) / (error[last + 1] - error[last])
    crossing = points[last] + fraction * (points[last + 1] - points[last])
    return float(crossing - edge)


def highest_vce(time, pairs):
    """Largest V(collector) - V(emitter) over the run; pairs maps a label to (vc, ve)."""
    if not pairs:
        raise MeasureError("no collector-emitter pair given")
    best = None
    for label, (collector, emitter) in pairs.items():
        vce = np.asarray(collector, dtype=float) - np.asarray(emitter, dtype=float)
        if vce.size == 0 or not np.all(np.isfinite(vce)):
            raise MeasureError(f"collector-emitter voltage of {label} is empty or non-finite")
        index = int(np.argmax(vce))
        if best is None or vce[index] > best[0]:
            best = (float(vce[index]), label, float(time[index]))
    return best
