import pathlib
import tempfile
import unittest

import numpy as np

from benches import measure

HIGH = 1.2


def pulses(codes, period=1e-6, width=31.25e-9, points=4000):
    """Valid and code-bit waveforms with 100 ps edges, one pulse a code."""
    time = np.linspace(0, period * (len(codes) + 1), points * (len(codes) + 1))
    valid = np.zeros_like(time)
    bits = [np.zeros_like(time) for _ in range(11)]
    for number, code in enumerate(codes):
        start = period * (number + 0.5)
        on = (time > start) & (time < start + width)
        valid[on] = HIGH
        held = (time > start - width) & (time < start + 2 * width)
        for index in range(11):
            if code >> (10 - index) & 1:
                bits[index][held] = HIGH
    return time, valid, bits


class Codes(unittest.TestCase):
    def test_known_codes(self):
        codes = [527, 1055, 0, 1, 1024, 300]
        time, valid, bits = pulses(codes)
        self.assertEqual(measure.read_codes(time, valid, bits, HIGH), codes)

    def test_bit_order_matters(self):
        time, valid, bits = pulses([1])
        self.assertEqual(measure.read_codes(time, valid, bits[::-1], HIGH), [1024])

    def test_no_valid_pulse_fails(self):
        time, valid, bits = pulses([5])
        with self.assertRaises(measure.MeasureError):
            measure.read_codes(time, np.zeros_like(valid), bits, HIGH)

    def test_merged_pulses_give_fewer_codes(self):
        # the bench then fails on its count of codes
        time, valid, bits = pulses([527, 300, 12])
        merged = valid.copy()
        merged[(time > 1.5e-6) & (time < 2.5e-6)] = HIGH
        self.assertEqual(len(measure.read_codes(time, merged, bits, HIGH)), 2)

    def test_pulse_cut_by_end_of_run_is_left_out(self):
        time, valid, bits = pulses([527, 300])
        cut = time < 1.51e-6
        self.assertEqual(measure.read_codes(time[cut], valid[cut], [bit[cut] for bit in bits], HIGH), [527])

    def test_edges_by_direction(self):
        time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
        value = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
        self.assertEqual(list(measure.crossings(time, value, 0.5, rising=True)), [0.5])
        self.assertEqual(list(measure.crossings(time, value, 0.5, rising=False)), [2.5])


class Ramp(unittest.TestCase):
    def setUp(self):
        self.expected = [527.25 + step * 0.5 for step in range(20)]

    def test_exact_ramp(self):
        codes = [value - 0.25 for value in self.expected]
        self.assertAlmostEqual(measure.ramp_error(codes, self.expected, 5, 20), 0.25)

    def test_worst_in_either_order(self):
        codes = [value - 0.25 for value in self.expected]
        early, late = list(codes), list(codes)
        early[5] += 3
        early[15] -= 2
        late[5] -= 2
        late[15] += 3
        for case in (early, late):
            error = measure.ramp_error(case, self.expected, 5, 20)
            self.assertAlmostEqual(error, 2.75)

    def test_below_ramp_counts(self):
        codes = [value - 0.25 for value in self.expected]
        codes[10] -= 6
        self.assertAlmostEqual(measure.ramp_error(codes, self.expected, 5, 20), 6.25)

    def test_first_four_not_judged(self):
        codes = [value - 0.25 for value in self.expected]
        codes[3] += 40
        self.assertAlmostEqual(measure.ramp_error(codes, self.expected, 5, 20), 0.25)
        codes[4] += 40
        self.assertGreater(measure.ramp_error(codes, self.expected, 5, 20), 39)

    def test_short_run_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.ramp_error([527] * 19, self.expected, 5, 20)


class MeanError(unittest.TestCase):
    def setUp(self):
        self.expected = [527.25 + step * 0.5 for step in range(20)]

    def test_offset_keeps_its_sign(self):
        above = [value + 1.5 for value in self.expected]
        below = [value - 1.5 for value in self.expected]
        self.assertAlmostEqual(measure.mean_error(above, self.expected, 5, 20), 1.5)
        self.assertAlmostEqual(measure.mean_error(below, self.expected, 5, 20), -1.5)

    def test_only_judged_conversions_count(self):
        codes = list(self.expected)
        codes[0] += 100
        codes[19] += 16
        self.assertAlmostEqual(measure.mean_error(codes, self.expected, 5, 20), 1.0)

    def test_short_run_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.mean_error([527] * 19, self.expected, 5, 20)


class RmsDifference(unittest.TestCase):
    def test_known_answer(self):
        # differences 0, 2, -2, 0: rms sqrt(2)
        self.assertAlmostEqual(measure.rms_difference([10, 12, 8, 5], [10, 10, 10, 5]), 2 ** 0.5)

    def test_order_and_sign_do_not_matter(self):
        self.assertAlmostEqual(measure.rms_difference([1, 2, 3], [3, 2, 1]),
                               measure.rms_difference([3, 2, 1], [1, 2, 3]))
        self.assertAlmostEqual(measure.rms_difference([0, 0], [-3, 3]), 3.0)

    def test_equal_codes_agree(self):
        self.assertEqual(measure.rms_difference([527, 528], [527, 528]), 0.0)

    def test_unequal_lengths_or_empty_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.rms_difference([1, 2, 3], [1, 2])
        with self.assertRaises(measure.MeasureError):
            measure.rms_difference([], [])

    def test_garbled_code_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.rms_difference([1, float("nan")], [1, 2])


class LongestAbove(unittest.TestCase):
    def test_known_stretches_in_either_order(self):
        # 10 ns and 30 ns above 1.2 V, in either order
        time = np.linspace(0, 100e-9, 10001)
        for short, long in (((20e-9, 30e-9), (50e-9, 80e-9)), ((70e-9, 80e-9), (10e-9, 40e-9))):
            value = np.where(((time > short[0]) & (time < short[1])) | ((time > long[0]) & (time < long[1])),
                             1.5, 1.0)
            self.assertAlmostEqual(measure.longest_above(time, value, 1.2) / 30e-9, 1.0, places=2)

    def test_edges_are_interpolated(self):
        time = np.array([0.0, 10e-9, 20e-9, 30e-9])
        value = np.array([1.0, 1.4, 1.4, 1.0])
        # crosses 1.2 V halfway up and halfway down: 20 ns
        self.assertAlmostEqual(measure.longest_above(time, value, 1.2), 20e-9, delta=1e-15)

    def test_stretch_at_the_ends_counts(self):
        time = np.linspace(0, 10e-9, 11)
        self.assertAlmostEqual(measure.longest_above(time, np.full_like(time, 2.0), 1.2), 10e-9)
        self.assertEqual(measure.longest_above(time, np.zeros_like(time), 1.2), 0.0)

    def test_garbled_waveform_fails(self):
        time = np.linspace(0, 1e-9, 5)
        for value in (np.array([0.0, np.nan, 0.0, 0.0, 0.0]), np.zeros(3)):
            with self.assertRaises(measure.MeasureError):
                measure.longest_above(time, value, 1.2)


class Power(unittest.TestCase):
    def test_constant(self):
        time = np.linspace(0, 1e-6, 1001)
        voltage = np.full_like(time, 1.2)
        current = np.full_like(time, 2e-6)
        power = measure.average_power(time, voltage, current, 0.1e-6, 0.9e-6)
        self.assertAlmostEqual(power / 2.4e-6, 1.0, places=6)

    def test_pulse_train(self):
        # 10 uA for a tenth of each 100 ns period at 1.2 V: 1.2 uW
        time = np.linspace(0, 1e-6, 100001)
        current = np.where((time % 100e-9) < 10e-9, 10e-6, 0.0)
        power = measure.average_power(time, np.full_like(time, 1.2), current, 0, 1e-6)
        self.assertAlmostEqual(power / 1.2e-6, 1.0, places=2)

    def test_sign_follows_current(self):
        time = np.linspace(0, 1e-6, 11)
        power = measure.average_power(time, np.ones_like(time), -np.ones_like(time), 0, 1e-6)
        self.assertLess(power, 0)

    def test_window_outside_run_fails(self):
        time = np.linspace(0, 1e-6, 11)
        with self.assertRaises(measure.MeasureError):
            measure.average_power(time, time, time, 0.5e-6, 2e-6)


class Filter(unittest.TestCase):
    a1, a2, gain = 0.25, 25 / 185, 17.0

    def loop(self, reversed_b=True, conversions=20, offset=0.0):
        rng = np.random.default_rng(7)
        residue = rng.uniform(-1e-3, 1e-3, conversions)
        cres = self.gain * (residue + offset)
        x1 = np.zeros(conversions)
        x2 = np.zeros(conversions)
        for n in range(conversions):
            previous = x1[n - 1] if n else 0.0
            x1[n] = (1 - self.a1) * previous + self.a1 * cres[n]
            if n + 1 < conversions:
                share = 2 * x1[n] if reversed_b else 0.0
                x2[n + 1] = x2[n] + self.a2 * (share - x2[n])
        return residue, cres, x1, x2

    def test_ideal_loop_agrees(self):
        error, gain = measure.filter_error(*self.loop(), self.a1, self.a2)
        self.assertLess(error, 1)
        self.assertAlmostEqual(gain, self.gain, places=6)

    def test_amplifier_offset_is_fitted(self):
        # 1.5 mV of input offset, more than any residue, as under mismatch
        for offset in (1.5e-3, -1.5e-3):
            error, gain = measure.filter_error(*self.loop(offset=offset), self.a1, self.a2)
            self.assertLess(error, 1)
            self.assertAlmostEqual(gain, self.gain, places=6)

    def test_offset_does_not_hide_an_unreversed_slice(self):
        error, _ = measure.filter_error(*self.loop(reversed_b=False, offset=1.5e-3), self.a1, self.a2)
        self.assertGreater(error, 50)

    def test_unreversed_slice_is_caught(self):
        error, _ = measure.filter_error(*self.loop(reversed_b=False), self.a1, self.a2)
        self.assertGreater(error, 50)

    def test_wrong_sign_is_caught(self):
        residue, cres, x1, x2 = self.loop()
        error, _ = measure.filter_error(residue, cres, x1, -x2, self.a1, self.a2)
        self.assertGreater(error, 50)

    def test_half_coefficient_is_caught(self):
        error, _ = measure.filter_error(*self.loop(), self.a1, self.a2 / 2)
        self.assertGreater(error, 20)

    def test_too_short_or_empty_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.filter_error([1e-3, 2e-3], [1, 2], [0, 0], [0, 0], self.a1, self.a2)
        with self.assertRaises(measure.MeasureError):
            measure.filter_error([0.0] * 5, [0.0] * 5, [0.0] * 5, [0.0] * 5, self.a1, self.a2)


class Waveforms(unittest.TestCase):
    def write(self, text):
        folder = pathlib.Path(tempfile.mkdtemp())
        path = folder / "waves.txt"
        path.write_text(text)
        return path

    def test_reads_columns(self):
        path = self.write(" time v(a) i(v1)\n 0 1.0 -2e-6\n 1e-9 1.1 -3e-6\n")
        time, columns = measure.read_wrdata(path, ["v(a)", "i(v1)"])
        self.assertEqual(list(time), [0, 1e-9])
        self.assertEqual(list(columns["i(v1)"]), [-2e-6, -3e-6])

    def test_garbled_fails(self):
        for text in (" time v(a)\n 0 x\n", " time v(a)\n 0 1 2\n", " time v(a)\n 0 nan\n",
                     " time v(a)\n 1e-9 1\n 0 1\n", ""):
            with self.assertRaises(measure.MeasureError, msg=text):
                measure.read_wrdata(self.write(text), ["v(a)"])

    def test_missing_column_or_file_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_wrdata(self.write(" time v(a)\n 0 1\n"), ["v(b)"])
        with self.assertRaises(measure.MeasureError):
            measure.read_wrdata(pathlib.Path("/nonexistent/waves.txt"), ["v(a)"])


if __name__ == "__main__":
    unittest.main()


class SampledInputsTest(unittest.TestCase):
    def test_reads_before_the_kick(self):
        # a ramp of 1 mV/ns with a 5 mV kick for 0.5 ns at each edge
        time = np.arange(0, 100.01, 0.01) * 1e-9
        difference = 1e6 * time
        edges = [30e-9, 60e-9]
        for edge in edges:
            difference = difference + np.where((time >= edge) & (time < edge + 0.5e-9), 5e-3, 0.0)
        values = measure.sampled_inputs(time, difference, edges)
        self.assertTrue(np.allclose(values, [29e-3, 59e-3], atol=1e-6))
        # at the edge itself the kick would be read
        self.assertTrue(np.allclose(measure.sampled_inputs(time, difference, edges, lead=0.0),
                                    [35e-3, 65e-3], atol=1e-6))

    def test_edge_outside_the_waveform_fails(self):
        time = np.linspace(0, 10e-9, 11)
        with self.assertRaises(measure.MeasureError):
            measure.sampled_inputs(time, time, [0.5e-9])
        with self.assertRaises(measure.MeasureError):
            measure.sampled_inputs(time, time, [11e-9])
