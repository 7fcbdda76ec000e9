import pathlib
import tempfile
import unittest

from tools import end_codes


def log_text(ramp_error=1.2, model_rms=0.6):
    lines = [f"conversion {number:2d}: code {number:4d}, model {number:4d}, model one step {number:4d}, "
             f"ramp {number - 1:8.2f}" for number in range(1, 21)]
    lines += [f"ramp_error = {ramp_error}", "mean_error = 0.400", f"model_rms_error = {model_rms}",
              "model_one_step_error = 0.3", "loop_gain = 17.500", "cpu_seconds = 1100.0"]
    return "\n".join(lines) + "\n"


class EndCodes(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = pathlib.Path(self.folder.name) / "command.log"

    def tearDown(self):
        self.folder.cleanup()

    def cells(self, **figures_):
        self.path.write_text(log_text(**figures_))
        return end_codes.run_cells(self.path, "", end_codes.LIMITS)

    def test_ramp_error_is_judged_and_agreement_is_only_printed(self):
        cells, conversions, misses = self.cells(ramp_error=3.9, model_rms=1.5)
        self.assertEqual(misses, [])
        self.assertEqual((cells[0], cells[2], len(conversions)), ("3.90", "1.50", 20))
        _, _, misses = self.cells(ramp_error=7.58)
        self.assertEqual(len(misses), 1)
        self.assertIn("ramp_error 7.58 over 4", misses[0])

    def test_missing_or_short_log_fails(self):
        cells, _, misses = end_codes.run_cells(self.path, "", end_codes.LIMITS)
        self.assertTrue(misses and all(cell.startswith("FAIL") for cell in cells))
        self.path.write_text("\n".join(log_text().splitlines()[1:]))
        cells, conversions, misses = end_codes.run_cells(self.path, "", end_codes.LIMITS)
        self.assertTrue(misses and all(cell.startswith("FAIL") for cell in cells))
        self.assertEqual(conversions, [])

    def test_cases_cover_both_ends(self):
        benches = {bench: corners for bench, corners, _ in end_codes.CASES}
        self.assertEqual(benches["adc_high_end"], ["tt", "ss_cold", "ff_hot"])
        self.assertEqual(benches["adc_low_end"], ["ss_cold", "ff_hot"])


if __name__ == "__main__":
    unittest.main()
