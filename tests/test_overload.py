import pathlib
import re
import tempfile
import unittest

import numpy as np

from benches import overload
from benches.overload import OverloadError
from tools import figures
from tools import overload as generator

LSB = 2.0 / 1056
PERIOD = 31.25e-9


def record(overloaded=9, back=15, sign=1):
    """Ideal codes of an overload of sign followed by inputs near zero."""
    vin = [sign * 1.3] * overloaded + [0.0] * back
    return overload.full_scale_codes(vin, LSB)


class Inputs(unittest.TestCase):
    def test_ideal_codes_keep_their_sign_past_full_scale(self):
        codes = overload.full_scale_codes([0.0, 1.3, -1.3, 0.5], LSB)
        np.testing.assert_allclose(codes, [527.5, 527.5 + 686.4, 527.5 - 686.4, 527.5 + 264.0])

    def test_return_of_either_sign(self):
        self.assertEqual(overload.returned(record(sign=1)), 9)
        self.assertEqual(overload.returned(record(overloaded=3, sign=-1)), 3)

    def test_edges_of_full_scale(self):
        self.assertEqual(overload.returned([1055.6, 1055.4, 527.5]), 1)
        self.assertEqual(overload.returned([-0.6, -0.4, 527.5]), 1)

    def test_record_without_overload_or_return_fails(self):
        for ideal in (record(overloaded=0), record(back=0), np.concatenate((record(), [1300.0, 527.5])), []):
            with self.assertRaises(OverloadError):
                overload.returned(ideal)


class Deck(unittest.TestCase):
    def test_input_at_each_sampling_edge(self):
        env = {"SIGNOFF_VREF": "1.0"}
        frame = 32 * PERIOD
        for sign in (1, -1):
            differential, step = overload.inputs(env, sign)
            edges = overload.first_sample() + frame * np.arange(overload.CONVERSIONS)
            values = differential(edges)
            np.testing.assert_allclose(values[:9], sign * 1.3)
            # the ramp of the adc bench, 4 LSB below zero at the return and 8 LSB over 19 conversions
            np.testing.assert_allclose(values[9:] / LSB, -4 + 8 * np.arange(15) / 19, atol=1e-9)
            self.assertTrue(edges[8] < step < edges[9] - 12 * PERIOD)

    def test_return_near_full_scale(self):
        env = {"SIGNOFF_VREF": "1.0"}
        differential, _ = overload.inputs(env, 1, 0.9)
        edges = overload.first_sample() + 32 * PERIOD * np.arange(overload.CONVERSIONS)
        values = differential(edges)
        np.testing.assert_allclose(values[:9], 1.3)
        np.testing.assert_allclose((values[9:] - 0.9) / LSB, 8 * np.arange(15) / 19, atol=1e-9)


class FullScaleCase(unittest.TestCase):
    def test_record_names_the_level_the_bench_runs(self):
        config = (pathlib.Path(__file__).resolve().parent.parent / "tools" / "overload.toml").read_text()
        command = re.search(r'name = "overload_full_scale"\ncommand = "([^"]*)"', config).group(1)
        self.assertIn(f"--back={generator.FULL_SCALE_BACK}", command.split())
        # +0.9 V is ideal code 1002.7, 52.3 LSB below code 1055
        self.assertAlmostEqual(generator.FULL_SCALE_MARGIN, 52.3, delta=0.05)


class Recovery(unittest.TestCase):
    def test_largest_error_from_the_fifth_conversion_after_the_return(self):
        ideal = record(overloaded=2, back=14)
        codes = np.round(ideal).astype(int)
        codes[:2] = 1055
        # the fourth after the return is not judged, the fifth is
        codes[2 + 3] += 40
        self.assertEqual(overload.recovery_error(codes, ideal, 2), 0.5)
        codes[2 + 4] += 3
        self.assertEqual(overload.recovery_error(codes, ideal, 2), 3.5)

    def test_worst_in_either_order(self):
        ideal = np.full(16, 527.5)
        first, second = ideal.copy(), ideal.copy()
        first[6], first[14] = 530.5, 533.5
        second[6], second[14] = 533.5, 530.5
        self.assertEqual(overload.recovery_error(first, ideal, 2), 6.0)
        self.assertEqual(overload.recovery_error(second, ideal, 2), 6.0)
        below = ideal.copy()
        below[9] = 520.5
        self.assertEqual(overload.recovery_error(below, ideal, 2), 7.0)

    def test_too_few_judged_or_unequal_records_fail(self):
        ideal = np.full(15, 527.5)
        with self.assertRaises(OverloadError):
            overload.recovery_error(ideal, ideal, 2)
        with self.assertRaises(OverloadError):
            overload.recovery_error(ideal[:-1], np.full(16, 527.5), 2)


class Held(unittest.TestCase):
    def waves(self, codes, high=1.2):
        """LFRST as the rule drives it: high from cycle 24 of a frame whose code is 0 or 1055
        to cycle 24 of the next."""
        frame = 32 * PERIOD
        samples = 1e-6 + frame * np.arange(len(codes))
        time = np.arange(0, samples[-1] + frame, 0.1e-9)
        lfrst = np.zeros_like(time)
        for number, code in enumerate(codes):
            if code in (0, 1055):
                start = samples[number] + 12 * PERIOD
                lfrst[(time >= start) & (time < start + frame)] = high
        return time, lfrst, samples

    def test_held_conversions_follow_the_codes_before_them(self):
        codes = [527, 1055, 1055, 530, 0, 526, 527]
        time, lfrst, samples = self.waves(codes)
        expected = [False, False, True, True, False, True, False]
        self.assertEqual(overload.held_frames(time, lfrst, samples, 1.2), expected)
        self.assertEqual(overload.rule_holds(codes), expected)

    def test_no_hold_without_an_extreme_code(self):
        codes = [1, 1054, 527]
        time, lfrst, samples = self.waves(codes)
        self.assertEqual(overload.held_frames(time, lfrst, samples, 1.2), [False] * 3)
        self.assertEqual(overload.rule_holds(codes), [False] * 3)

    def test_run_ending_inside_a_conversion_fails(self):
        time, lfrst, samples = self.waves([527, 527])
        inside = time < samples[-1] + 2 * PERIOD
        with self.assertRaises(OverloadError):
            overload.held_frames(time[inside], lfrst[inside], samples, 1.2)


def log_text(count=24, garble=None, recovery=1.5):
    lines = []
    for number in range(1, count + 1):
        code = 1055 if number <= 9 else 518 + number
        line = (f"conversion {number:2d}: input {1214.5 if number <= 9 else 514.0 + number:8.2f}, code {code:4d}, "
                f"model {code:4d}, model without rule {code:4d}, held {int(number == 10)}")
        if number == garble:
            line = line.replace("model without rule", "model without")
        lines.append(line)
    names = [name for name, _, _ in generator.COLUMNS if name != "recovery_error"]
    return "\n".join(lines + [f"recovery_error = {recovery}"] + [f"{name} = 1.0" for name in names]) + "\n"


class RunLog(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = pathlib.Path(self.folder.name) / "command.log"

    def tearDown(self):
        self.folder.cleanup()

    def test_good_conversions(self):
        self.path.write_text(log_text())
        rows = generator.read_conversions(self.path)
        self.assertEqual(len(rows), 24)
        self.assertEqual(rows[0], (1214.5, 1055, 1055, 1055, False))
        self.assertEqual(rows[9], (524.0, 528, 528, 528, True))

    def test_missing_log_fails(self):
        with self.assertRaises(figures.FigureError):
            generator.read_conversions(self.path)

    def test_garbled_or_short_log_fails(self):
        for text in (log_text(garble=12), log_text(count=23)):
            self.path.write_text(text)
            with self.assertRaises(figures.FigureError):
                generator.read_conversions(self.path)

    def test_recovery_within_and_beyond_the_limit(self):
        self.path.write_text(log_text(recovery=3.9))
        cells, broken, recovered = generator.case_cells(self.path, "")
        self.assertEqual((cells[0], broken, recovered), ("3.90", False, True))
        self.path.write_text(log_text(recovery=4.1))
        cells, broken, recovered = generator.case_cells(self.path, "")
        self.assertEqual((cells[0], broken, recovered), ("4.10", False, False))

    def test_missing_figure_or_failed_run_fails(self):
        self.path.write_text(log_text().replace("held_frames = 1.0\n", ""))
        cells, broken, _ = generator.case_cells(self.path, "")
        self.assertTrue(broken)
        self.assertTrue(any(cell.startswith("FAIL") for cell in cells))
        self.path.write_text(log_text())
        cells, broken, recovered = generator.case_cells(self.path, "ngspice failed")
        self.assertTrue(broken and not recovered)
        self.assertTrue(all(cell.startswith("FAIL") for cell in cells))


if __name__ == "__main__":
    unittest.main()
