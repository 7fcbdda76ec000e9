import math
import pathlib
import tempfile
import unittest

import numpy as np

from benches import sine
from tools import figures
from tools import sine as generator

PERIOD = 31.25e-9


class Input(unittest.TestCase):
    def test_zero_and_steepest_at_the_crossing(self):
        edges = sine.zero_crossing() + np.array([0.0, 10e-6, 20e-6])
        np.testing.assert_allclose(sine.differential(edges), [0.0, 0.891, 0.0], atol=1e-12)
        steepest = 2 * math.pi * 25e3 * 0.891
        np.testing.assert_allclose(sine.slope(edges), [steepest, 0.0, -steepest], atol=1e-6 * steepest)

    def test_slope_is_the_derivative(self):
        edges = sine.zero_crossing() + np.linspace(0, 40e-6, 41)
        step = 1e-10
        estimate = (sine.differential(edges + step) - sine.differential(edges - step)) / (2 * step)
        np.testing.assert_allclose(sine.slope(edges), estimate, atol=1e-3 * np.max(np.abs(estimate)))

    def test_deck_sources_match_the_function(self):
        env = {"SIGNOFF_VDD": "1.2", "SIGNOFF_VDDD": "1.2", "SIGNOFF_VREF": "1.0", "SIGNOFF_VCM": "0.5",
               "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
        text = sine.deck(env, "logic.vvp", 8)
        sources = {}
        for line in text.splitlines():
            words = line.replace("(", " ").replace(")", " ").split()
            if words and words[0] in ("VINDP", "VINDN"):
                sources[words[0]] = [float(word) for word in words[4:10]]
        self.assertEqual(set(sources), {"VINDP", "VINDN"})
        time = sine.zero_crossing() + np.linspace(0, 40e-6, 97)
        sides = {}
        for name, (offset, amplitude, frequency, delay, damping, phase) in sources.items():
            self.assertEqual((delay, damping), (0.0, 0.0))
            sides[name] = offset + amplitude * np.sin(2 * math.pi * frequency * time + math.radians(phase))
        np.testing.assert_allclose(sides["VINDP"] - sides["VINDN"], sine.differential(time), atol=1e-6)
        np.testing.assert_allclose(sides["VINDP"] + sides["VINDN"], 1.0, atol=1e-6)


class Misses(unittest.TestCase):
    def test_misses_from_the_fifth_conversion(self):
        codes = np.array([500, 510, 520, 530, 540, 550, 560, 570])
        model = codes.copy()
        model[[1, 4, 7]] += 1
        self.assertEqual(sine.misses(codes, model), [5, 8])

    def test_behind_counts_the_slope_side_in_either_order(self):
        codes = np.array([500, 500, 500, 500, 500, 500])
        model = np.array([500, 500, 500, 500, 501, 499])
        rising = np.array([1.0] * 6)
        self.assertEqual(sine.behind(codes, model, rising, [5, 6]), 1)
        self.assertEqual(sine.behind(codes, model, -rising, [5, 6]), 1)
        self.assertEqual(sine.behind(codes, model[::-1], rising, [1, 2]), 1)
        self.assertEqual(sine.behind(codes, np.array([500, 500, 500, 500, 501, 501]), rising, [5, 6]), 2)
        self.assertEqual(sine.behind(codes, np.array([500, 500, 500, 500, 501, 501]), -rising, [5, 6]), 0)

    def test_unequal_records_fail(self):
        with self.assertRaises(sine.SineError):
            sine.misses([1, 2, 3], [1, 2])


def log_text(one_step=0.2, drop=0, garble=False, missing=None):
    lines = []
    for number in range(1, sine.CONVERSIONS + 1 - drop):
        step = 600 + number + (1 if number == 12 else 0)
        lines.append(f"conversion {number:2d}: code {600 + number:4d}, model {601 + number:4d}, "
                     f"model one step {step:4d}, without lag {step:4d}, input {600.4 + number:8.2f}, lag -0.310")
    if garble:
        lines[6] = lines[6].replace("without lag", "without lg")
    figures_printed = {"sine_error": 1.3, "model_rms_error": 0.7, "model_one_step_error": one_step,
                       "model_rms_error_without_lag": 0.8, "model_one_step_error_without_lag": 0.47,
                       "one_step_misses": 1, "one_step_misses_behind": 1, "one_step_misses_without_lag": 9,
                       "one_step_misses_without_lag_behind": 8, "lag_largest_lsb": 0.59, "loop_gain": 17.7,
                       "filter_error": 2.5, "cpu_seconds": 5100.0}
    lines += [f"{name} = {value}" for name, value in figures_printed.items() if name != missing]
    return "\n".join(lines) + "\n"


class Record(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = pathlib.Path(self.folder.name) / "command.log"

    def tearDown(self):
        self.folder.cleanup()

    def test_conversions_and_figures_read(self):
        self.path.write_text(log_text())
        cells, conversions, misses = generator.run_cells(self.path, "")
        self.assertEqual(misses, [])
        self.assertEqual(len(conversions), sine.CONVERSIONS)
        self.assertEqual(conversions[0], (601, 602, 601, 601, 601.4, -0.31))
        self.assertEqual(cells[2], "0.20")
        rows = generator.code_rows(conversions)
        self.assertEqual(rows[11][4], "**613**")
        self.assertEqual(rows[10][4], "611")

    def test_a_miss_before_the_fifth_is_not_marked(self):
        conversions = [(600, 600, 601, 600, 600.0, 0.0)] * 6
        rows = generator.code_rows(conversions)
        self.assertEqual([row[4] for row in rows], ["601"] * 4 + ["**601**"] * 2)

    def test_agreement_over_the_limit_is_listed(self):
        self.path.write_text(log_text(one_step=1.2))
        _, _, misses = generator.run_cells(self.path, "")
        self.assertEqual(len(misses), 1)
        self.assertIn("model_one_step_error", misses[0])

    def test_short_garbled_or_missing_log_fails(self):
        for text in (log_text(drop=1), log_text(garble=True)):
            self.path.write_text(text)
            with self.assertRaises(figures.FigureError):
                generator.read_conversions(self.path)
        self.path.write_text(log_text(missing="one_step_misses"))
        cells, _, misses = generator.run_cells(self.path, "")
        self.assertTrue(any("one_step_misses" in miss for miss in misses))
        self.assertTrue(cells[3].startswith("FAIL"))
        self.path.unlink()
        cells, _, misses = generator.run_cells(self.path, "")
        self.assertTrue(misses)
        self.assertTrue(all(cell.startswith("FAIL") for cell in cells))

    def test_failed_run_fails_every_cell(self):
        self.path.write_text(log_text())
        cells, _, misses = generator.run_cells(self.path, "the command exited with 1")
        self.assertTrue(all(cell.startswith("FAIL") for cell in cells))
        self.assertEqual(misses, ["the run failed"])


if __name__ == "__main__":
    unittest.main()
