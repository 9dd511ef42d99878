import numpy as np
import pytest

from icwear.characterise.measure import MeasurementError, charge, crossings, edge, settle_time

VDD = 1.2


def ramp(start, duration, rising, stop=10.0, step=0.01):
    time = np.arange(0.0, stop, step)
    share = np.clip((time - start) / duration, 0, 1)
    return time, VDD * (share if rising else 1 - share)


@pytest.mark.parametrize("rising", [True, False])
def test_edge_of_a_straight_ramp(rising):
    # a ramp from 2 to 6 passes 50% at 4 and spends 60% of 4 = 2.4 between 20% and 80%
    time, volts = ramp(2.0, 4.0, rising)
    at, slew = edge(time, volts, 0.0, 10.0, rising, VDD, (0.5, 0.2, 0.8))
    assert at == pytest.approx(4.0)
    assert slew == pytest.approx(2.4)


def test_wrong_direction_fails():
    time, volts = ramp(2.0, 4.0, True)
    with pytest.raises(MeasurementError):
        edge(time, volts, 0.0, 10.0, False, VDD, (0.5, 0.2, 0.8))


def test_window_without_samples_fails():
    time, volts = ramp(2.0, 4.0, True)
    with pytest.raises(MeasurementError):
        edge(time, volts, 20.0, 30.0, True, VDD, (0.5, 0.2, 0.8))


def test_last_crossing_is_taken_after_a_glitch():
    time, volts = ramp(5.0, 2.0, True)
    volts = np.where((time > 1.0) & (time < 1.5), VDD, volts)
    at, _ = edge(time, volts, 0.0, 10.0, True, VDD, (0.5, 0.2, 0.8))
    assert at == pytest.approx(6.0)


def test_crossings_interpolate():
    assert crossings(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 0.25, True) == pytest.approx([0.25])


def test_settle_time():
    time, volts = ramp(2.0, 4.0, True)
    # within 1% of 1.2 V from 0.99 of the ramp, at 5.96
    assert settle_time(time, volts, 0.0, 10.0, VDD, VDD) == pytest.approx(5.97, abs=0.011)
    assert settle_time(time, volts, 0.0, 3.0, VDD, VDD) == np.inf


def test_charge_of_a_constant_current():
    time = np.linspace(0, 1e-9, 101)
    assert charge(time, np.full(101, 2e-6), 0, 1e-9) == pytest.approx(2e-15)


def test_charge_window_between_samples():
    # i = t on a 1 ps grid; the integral from 0.25 ps to 7.5 ps is (7.5^2 - 0.25^2) / 2 in A*ps
    time = np.arange(11) * 1e-12
    found = charge(time, time * 1e12, 0.25e-12, 7.5e-12)
    assert found == pytest.approx((7.5**2 - 0.25**2) / 2 * 1e-12, rel=1e-12)


def test_charge_window_past_the_wave_fails():
    time = np.arange(11) * 1e-12
    with pytest.raises(MeasurementError):
        charge(time, np.ones(11), 2e-12, 11e-12)
