import math
import pathlib
import tempfile
import unittest

import numpy as np

from benches import measure
from benches import model as model_bench
from model import blocks, dac, loop, spectrum
from tests.test_model import LSB, ideal

FREQUENCY = blocks.TRACK_FREQUENCY
CAPACITANCE = 9.45e-12


def currents(lag_p, lag_n, capacitance=CAPACITANCE, amplitude=blocks.TRACK_AMPLITUDE):
    """.ac currents into TOPP and TOPN of a plate charge C v / (1 + j w tau), N driven in antiphase."""
    omega = 2 * math.pi * FREQUENCY
    lag_p, lag_n = np.broadcast_arrays(np.asarray(lag_p, dtype=float), np.asarray(lag_n, dtype=float))
    plate_p = -1j * omega * capacitance * amplitude / (1 + 1j * omega * lag_p)
    plate_n = 1j * omega * capacitance * amplitude / (1 + 1j * omega * lag_n)
    return np.column_stack((plate_p, plate_n))


def printed(values, levels=blocks.TRACK_LEVELS):
    lines = ["Circuit: nilshape track phase", "Doing analysis at TEMP = 27.000000"]
    for index, (level, (plate_p, plate_n)) in enumerate(zip(levels, values)):
        lines.append(f"track {index} {level:.6f} {plate_p.real:.9e} {plate_p.imag:.9e} "
                     f"{plate_n.real:.9e} {plate_n.imag:.9e}")
    return "\n".join(lines) + "\n"


def lagged(lag_p, lag_n, levels=(-0.891, 0.0, 0.891)):
    return ideal(track_input=tuple(levels), track_lag_p=tuple(lag_p), track_lag_n=tuple(lag_n))


class TrackRun(unittest.TestCase):
    def test_known_lags_and_capacitance(self):
        lag, capacitance = blocks.track_lag(currents(8e-9, 6e-9))
        self.assertAlmostEqual(lag[0, 0], 8e-9, delta=1e-14)
        self.assertAlmostEqual(lag[0, 1], 6e-9, delta=1e-14)
        np.testing.assert_allclose(capacitance, CAPACITANCE, rtol=1e-9)

    def test_twice_the_lag_reads_twice(self):
        single, _ = blocks.track_lag(currents(5e-9, 5e-9))
        double, _ = blocks.track_lag(currents(10e-9, 10e-9))
        np.testing.assert_allclose(double / single, 2, rtol=1e-6)

    def test_lines_read_back_in_order(self):
        lags = np.linspace(5e-9, 9e-9, len(blocks.TRACK_LEVELS))
        values = blocks.track_currents(printed(currents(lags, lags[::-1])))
        lag, _ = blocks.track_lag(values)
        np.testing.assert_allclose(lag[:, 0], lags, rtol=1e-6)
        np.testing.assert_allclose(lag[:, 1], lags[::-1], rtol=1e-6)

    def test_missing_or_garbled_lines_fail(self):
        good = printed(currents(7e-9, 7e-9).repeat(len(blocks.TRACK_LEVELS), axis=0))
        lines = good.splitlines()
        broken = {
            "a level missing": "\n".join(lines[:-1]),
            "no level at all": "\n".join(lines[:2]),
            "a value that is not a number": good.replace(lines[3].split()[4], "nan", 1),
            "a word for a number": good.replace(lines[3].split()[4], "ac", 1),
            "levels out of order": "\n".join(lines[:2] + [lines[3], lines[2]] + lines[4:]),
            "another level": good.replace(lines[2].split()[2], "-0.5", 1),
        }
        for name, text in broken.items():
            with self.subTest(name), self.assertRaises(blocks.BlockError):
                blocks.track_currents(text)

    def test_charge_against_its_own_input_fails(self):
        swapped = currents(7e-9, 7e-9)[:, ::-1]
        with self.assertRaises(blocks.BlockError):
            blocks.track_lag(swapped)

    def test_lead_or_a_lag_past_the_low_frequency_limit_fails(self):
        for lag in (-2e-9, 0.0, 1e-6):
            with self.subTest(lag=lag), self.assertRaises(blocks.BlockError):
                blocks.track_lag(currents(lag, 7e-9))

    def test_capacitance_off_the_array_fails_at_either_end(self):
        levels = len(blocks.TRACK_LEVELS)
        for index in (0, levels - 1):
            capacitance = np.full((levels, 2), CAPACITANCE)
            capacitance[index, 1] *= 1.05
            with self.subTest(index=index), self.assertRaises(blocks.BlockError):
                blocks.check_track_capacitance(capacitance, CAPACITANCE)
        blocks.check_track_capacitance(np.full((levels, 2), CAPACITANCE * 1.01), CAPACITANCE)
        with self.assertRaises(blocks.BlockError):
            blocks.check_track_capacitance(np.full((levels, 2), CAPACITANCE / 2), CAPACITANCE)


class Sampling(unittest.TestCase):
    def test_a_rising_input_is_kept_one_lag_late(self):
        params = lagged((10e-9,) * 3, (10e-9,) * 3)
        np.testing.assert_allclose(loop.sampled(params, np.array([0.2, -0.2]), np.array([1e5, -1e5])),
                                   [0.2 - 1e-3, -0.2 + 1e-3])

    def test_lag_is_the_mean_of_the_sides_at_each_level(self):
        params = lagged((4e-9, 8e-9, 12e-9), (20e-9, 8e-9, 4e-9))
        np.testing.assert_allclose(loop.track_lag(params, np.array([-0.891, -0.4455, 0.0, 0.4455, 2.0])),
                                   [12e-9, 10e-9, 8e-9, 8e-9, 8e-9])

    def test_the_lag_moves_the_code(self):
        # 20 ns at 1e6 V/s keeps 20 mV less, 10.56 LSB
        params = lagged((20e-9,) * 3, (20e-9,) * 3)
        held, _ = loop.step(0.1001, params, (0.0, 0.0))
        rising, _ = loop.step(0.1001, params, (0.0, 0.0), slope=1e6)
        falling, _ = loop.step(0.1001, params, (0.0, 0.0), slope=-1e6)
        self.assertEqual(held, round(0.1001 / LSB + dac.MID_CODE))
        self.assertEqual(rising, round(0.0801 / LSB + dac.MID_CODE))
        self.assertEqual(falling, round(0.1201 / LSB + dac.MID_CODE))

    def test_no_slope_leaves_the_codes(self):
        params = lagged((20e-9,) * 3, (20e-9,) * 3)
        vin = spectrum.tone(600, amplitude=0.5, frequency=25e3)
        np.testing.assert_array_equal(loop.convert(vin, params)[0], loop.convert(vin, ideal())[0])

    def test_tone_slope_is_the_derivative(self):
        length, frequency = 200, 25e3
        points = spectrum.tone(length, frequency=frequency)
        estimate = (points[2:] - points[:-2]) * spectrum.RATE / 2
        exact = spectrum.tone_slope(length, frequency=frequency)[1:-1]
        # central differences read low by (w T)^2 / 6
        scale = 1 - (2 * math.pi * frequency / spectrum.RATE) ** 2 / 6
        np.testing.assert_allclose(estimate, exact * scale, atol=2e-4 * np.max(exact))

    def test_garbled_lag_tables_fail(self):
        cases = {
            "two levels": dict(track_input=(-1.0, 1.0), track_lag_p=(1e-9, 1e-9), track_lag_n=(1e-9, 1e-9)),
            "short N": dict(track_input=(-1.0, 0.0, 1.0), track_lag_p=(1e-9,) * 3, track_lag_n=(1e-9,) * 2),
            "falling levels": dict(track_input=(1.0, 0.0, -1.0), track_lag_p=(1e-9,) * 3, track_lag_n=(1e-9,) * 3),
            "negative lag": dict(track_input=(-1.0, 0.0, 1.0), track_lag_p=(1e-9, -1e-9, 1e-9),
                                 track_lag_n=(1e-9,) * 3),
            "not a number": dict(track_input=(-1.0, 0.0, 1.0), track_lag_p=(1e-9,) * 3,
                                 track_lag_n=(1e-9, float("nan"), 1e-9)),
            "lag past twelve in track": dict(track_input=(-1.0, 0.0, 1.0), track_lag_p=(1e-9,) * 3,
                                             track_lag_n=(1e-9, 40e-9, 1e-9)),
        }
        for name, values in cases.items():
            with self.subTest(name), self.assertRaises(loop.ParameterError):
                ideal(**values)


class Slopes(unittest.TestCase):
    def test_ramp_and_sine_slopes(self):
        time = np.linspace(0, 4e-6, 40001)
        samples = np.array([1.1e-6, 2.3e-6, 3.5e-6])
        ramp = measure.sampled_slopes(time, 0.1 + 800.0 * time, samples)
        np.testing.assert_allclose(ramp, 800.0, rtol=1e-9)
        omega = 2 * math.pi * 25e3
        sine = measure.sampled_slopes(time, 0.891 * np.sin(omega * time), samples)
        np.testing.assert_allclose(sine, 0.891 * omega * np.cos(omega * samples), atol=0.005 * 0.891 * omega)

    def test_a_step_before_the_span_is_left_out(self):
        time = np.linspace(0, 2e-6, 20001)
        stepped = np.where(time < 0.9e-6, 1.3, -0.004 + 100.0 * time)
        np.testing.assert_allclose(measure.sampled_slopes(time, stepped, [1.0e-6]), 100.0, rtol=1e-9)

    def test_an_edge_outside_the_run_or_no_span_fails(self):
        time = np.linspace(0, 1e-6, 1001)
        with self.assertRaises(measure.MeasureError):
            measure.sampled_slopes(time, time, [0.03e-6])
        with self.assertRaises(measure.MeasureError):
            measure.sampled_slopes(time, time, [1.2e-6])
        with self.assertRaises(measure.MeasureError):
            measure.sampled_slopes(time, time, [0.5e-6], span=0.0)


class Sweep(unittest.TestCase):
    def rows(self):
        return [[1037.6, 80.1, 85.2, 80.2, 86.0], [10192.87, 78.4, 78.9, 84.0, 86.5],
                [31066.89, 87.5, 100.2, 87.6, 101.3]]

    def test_round_trip(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / model_bench.SWEEP_FILE
            model_bench.write_sweep(path, self.rows(), "tt")
            columns = model_bench.read_sweep(path)
        np.testing.assert_allclose(columns["sfdr_db"], [85.2, 78.9, 100.2])
        np.testing.assert_allclose(columns["frequency_hz"], [1037.6, 10192.87, 31066.89])

    def test_missing_or_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / model_bench.SWEEP_FILE
            with self.assertRaises(model_bench.SweepError):
                model_bench.read_sweep(path)
            model_bench.write_sweep(path, self.rows(), "tt")
            good = path.read_text()
            lines = good.splitlines()
            broken = {
                "no header": "\n".join([lines[0]] + lines[2:]),
                "one frequency": "\n".join(lines[:3]),
                "short row": good.replace(lines[3], lines[3].rsplit(",", 1)[0]),
                "word": good.replace("78.900", "low"),
                "out of order": "\n".join(lines[:2] + [lines[3], lines[2]] + lines[4:]),
            }
            for name, text in broken.items():
                path.write_text(text)
                with self.subTest(name), self.assertRaises(model_bench.SweepError):
                    model_bench.read_sweep(path)

    def test_lag_costs_the_sfdr_of_a_tone_whose_third_harmonic_is_in_band(self):
        # a lag that rises by 20 ns from the centre to full scale puts the third harmonic of a
        # 10.19 kHz tone at 20 ns w / 4, -69.9 dBc, and leaves a 20.6 kHz tone's out of band
        levels = tuple(np.linspace(-0.891, 0.891, 9))
        lags = tuple(5e-9 + 20e-9 * (np.asarray(levels) / 0.891) ** 2)
        params = ideal(track_input=levels, track_lag_p=lags, track_lag_n=lags)
        array = dac.nominal(params.unit_capacitance, params.top_parasitic)
        rows = model_bench.sweep(params, array, np.random.default_rng(1), cycles=(167, 337))
        (_, _, sfdr_low, _, sfdr_low_without), (_, _, sfdr_high, _, sfdr_high_without) = rows
        self.assertTrue(68 < sfdr_low < 72, sfdr_low)
        self.assertGreater(sfdr_low_without, 80)
        self.assertGreater(sfdr_high, 80)
        self.assertGreater(sfdr_high_without, 80)


if __name__ == "__main__":
    unittest.main()
