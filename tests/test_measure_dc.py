import numpy as np
import pytest

from lna import dc, rawfile
from lna.errors import MeasureError

EDGE = 100e-9
TAU = 100e-9


def uneven_time(stop, count=6000, seed=2):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.2, 1.8, count)
    return np.concatenate(([0.0], np.cumsum(steps) * stop / steps.sum()))


def rising(time, final=-2e-3):
    after = np.clip(time - EDGE, 0, None)
    return final * (1 - np.exp(-after / TAU))


def test_window_mean_is_trapezoidal():
    time = uneven_time(10.0, count=50)
    assert dc.window_mean(time, time, 2.5, 7.5) == pytest.approx(5.0, rel=1e-12)
    assert dc.window_mean(time, 3 * np.ones_like(time), 0.1, 9.9) == pytest.approx(3.0, rel=1e-12)
    with pytest.raises(MeasureError, match="outside the run"):
        dc.window_mean(time, time, 5.0, 11.0)


def test_supplying_source_delivers_positive_power():
    # a 2.5 V source feeding 1 mA reports i(v) = -1 mA
    assert dc.delivered_power(2.5, -1e-3) == pytest.approx(2.5e-3)
    assert dc.delivered_power(2.5, 1e-3) == pytest.approx(-2.5e-3)


def test_exponential_settling():
    time = uneven_time(1.5e-6)
    t_on = dc.turn_on_time(time, rising(time), EDGE, 1.0e-6, 1.5e-6)
    assert t_on == pytest.approx(TAU * np.log(20), rel=2e-3)


def test_settling_from_above():
    time = uneven_time(1.5e-6)
    after = np.clip(time - EDGE, 0, None)
    current = np.where(time < EDGE, 0.0, 1e-3 * (1 + 2 * np.exp(-after / TAU)))
    t_on = dc.turn_on_time(time, current, EDGE, 1.0e-6, 1.5e-6)
    assert t_on == pytest.approx(TAU * np.log(40), rel=2e-3)


def test_step_with_known_last_crossing():
    time = np.array([0, 50e-9, 100e-9, 200e-9, 400e-9, 400.001e-9, 700e-9, 1e-6, 1.5e-6])
    current = np.array([0, 0, 0, 3e-3, 0.5e-3, 1e-3, 1e-3, 1e-3, 1e-3])
    # the last excursion ends between 400 ns (0.5 mA) and 1 ps later (1 mA), at 0.95 mA
    t_on = dc.turn_on_time(time, current, EDGE, 1e-6, 1.5e-6)
    assert t_on == pytest.approx(300e-9 + 0.9e-12, abs=1e-15)


def test_never_settles_fails():
    time = uneven_time(1.5e-6)
    slow = np.clip(time - EDGE, 0, None)
    current = -2e-3 * (1 - np.exp(-slow / 600e-9))
    with pytest.raises(MeasureError, match="never settles"):
        dc.turn_on_time(time, current, EDGE, 1.0e-6, 1.5e-6)


def test_leaving_the_band_at_window_end_fails():
    time = uneven_time(1.5e-6)
    current = rising(time)
    current[-1] *= 1.2
    with pytest.raises(MeasureError, match="never settles"):
        dc.turn_on_time(time, current, EDGE, 1.0e-6, 1.5e-6)


def test_edge_after_window_fails():
    time = uneven_time(1.5e-6)
    with pytest.raises(MeasureError, match="before the window"):
        dc.turn_on_time(time, rising(time), 1.2e-6, 1.0e-6, 1.5e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_vce_worst_in_both_orders(order):
    time = np.linspace(0, 1e-6, 11)
    ramp = np.linspace(0.5, 1.4, 11)
    entries = [
        ("q1.c,q1.e", (ramp, np.zeros(11))),
        ("q2.c,q2.e", (np.full(11, 2.0), np.full(11, 0.9))),
        ("q3.c,q3.e", (np.full(11, 1.6), np.full(11, 0.3))),
    ][::order]
    value, label, when = dc.highest_vce(time, dict(entries))
    assert value == pytest.approx(1.4)
    assert label == "q1.c,q1.e"
    assert when == pytest.approx(1e-6)


def test_ngspice_supply_sign_and_settling(spice):
    plot = rawfile.read(spice.raw("supply.cir", "supply.raw"))[0]
    time = plot.scale
    current = plot.branch_current("vvcc")
    assert dc.window_mean(time, current, 1e-6, 1.5e-6) == pytest.approx(-1e-3, rel=1e-3)
    power = dc.delivered_power(plot.node_voltage("vcc"), current)
    assert dc.window_mean(time, power, 1e-6, 1.5e-6) == pytest.approx(2.5e-3, rel=1e-3)
    # about half of the 1 ns EN rise adds to 100 ns * ln(20)
    t_on = dc.turn_on_time(time, current, EDGE, 1e-6, 1.5e-6)
    assert t_on == pytest.approx(TAU * np.log(20) + 0.5e-9, abs=1e-9)
