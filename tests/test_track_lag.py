import math
import types
import unittest

import numpy as np

from benches import track_lag


class SineCheck(unittest.TestCase):
    """A plate charge -C (v - tau(v) dv/dt) with tau = TAU0 + TAU2 v^2, tracking A sin(w (t - START)).

    Over a period the lag reads TAU0 + TAU2 A^2 / 4, and the level dependence gives a third
    harmonic of TAU2 A^2 w / 4 in quadrature with the fundamental.
    """
    TAU0, TAU2, START, CAPACITANCE = 15e-9, 8e-9, 1e-6, 10e-12

    def current(self, cubic=0.0, points=30000):
        rng = np.random.default_rng(5)
        stop = self.START + 1 / track_lag.FREQUENCY
        time = np.sort(np.concatenate(([0.0, stop], rng.uniform(0, stop, points))))
        amplitude, omega = track_lag.AMPLITUDE, 2 * math.pi * track_lag.FREQUENCY
        theta = omega * (time - self.START)
        vin, rate = amplitude * np.sin(theta), amplitude * omega * np.cos(theta)
        acceleration = -amplitude * omega ** 2 * np.sin(theta)
        lag = self.TAU0 + self.TAU2 * vin ** 2
        kept_rate = rate - (2 * self.TAU2 * vin * rate * rate + lag * acceleration) + 3 * cubic * vin ** 2 * rate
        return time, -self.CAPACITANCE * kept_rate

    def expected(self):
        amplitude, omega = track_lag.AMPLITUDE, 2 * math.pi * track_lag.FREQUENCY
        return self.TAU0 + self.TAU2 * amplitude ** 2 / 4, self.TAU2 * amplitude ** 2 * omega / 4

    def test_known_lag_and_quadrature_third(self):
        time, current = self.current()
        lag, relative = track_lag.charge_figures(
            track_lag.harmonics(time, current, track_lag.FREQUENCY, self.START), track_lag.FREQUENCY)
        expected_lag, expected_third = self.expected()
        self.assertAlmostEqual(lag, expected_lag, delta=1e-3 * expected_lag)
        self.assertAlmostEqual(relative[3].imag, expected_third, delta=0.01 * expected_third)
        self.assertLess(abs(relative[3].real), 0.01 * expected_third)

    def test_a_static_cubic_reads_in_phase(self):
        time, current = self.current(cubic=0.01)
        _, relative = track_lag.charge_figures(
            track_lag.harmonics(time, current, track_lag.FREQUENCY, self.START), track_lag.FREQUENCY)
        self.assertAlmostEqual(relative[3].real, -0.01 * track_lag.AMPLITUDE ** 2 / 4, delta=2e-5)

    def test_the_model_table_predicts_the_same(self):
        levels = np.linspace(-0.891, 0.891, 401)
        lags = tuple(self.TAU0 + self.TAU2 * levels ** 2)
        params = types.SimpleNamespace(track_input=tuple(levels), track_lag_p=lags, track_lag_n=lags)
        lag, relative = track_lag.predicted(params)
        expected_lag, expected_third = self.expected()
        self.assertAlmostEqual(lag, expected_lag, delta=1e-3 * expected_lag)
        self.assertAlmostEqual(relative[3].imag, expected_third, delta=0.01 * expected_third)

    def test_short_or_garbled_waveform_fails(self):
        time, current = self.current()
        end = time < self.START + 0.9 / track_lag.FREQUENCY
        cases = {"short of a period": (time[end], current[end]),
                 "not finite": (time, np.where(time > 2e-6, np.nan, current)),
                 "too few points": (time[::200], current[::200])}
        for name, (points, values) in cases.items():
            with self.subTest(name), self.assertRaises(track_lag.TrackError):
                track_lag.harmonics(points, values, track_lag.FREQUENCY, self.START)


if __name__ == "__main__":
    unittest.main()
