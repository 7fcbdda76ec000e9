import pathlib
import tempfile
import unittest

import numpy as np

from benches import power_up
from benches.power_up import PowerUpError
from tools import figures
from tools import power_up as generator

VDD = 1.2


def supply_and_current(settle=3e-6, final=1.2e-6, end=7e-6):
    """A 2 us supply ramp and a current that jumps to 3 times its final value and decays.

    The current stays outside the 2% band until the start plus settle.
    """
    time = np.linspace(0, 8e-6, 80001)
    supply = np.clip(time / 2e-6, 0, 1) * VDD
    start = 0.2e-6
    # 2 * exp(-t / tau) falls to 0.02 at t = tau ln(100)
    tau = settle / np.log(100)
    drawn = np.where(time < start, 0.0, final * (1 + 2 * np.exp(-(time - start) / tau)))
    drawn[time > end] = 50e-6
    return time, supply, drawn


class Startup(unittest.TestCase):
    def test_known_settling(self):
        time, supply, drawn = supply_and_current(settle=3e-6)
        startup, final = power_up.startup_time(time, supply, drawn, VDD, 7e-6)
        self.assertAlmostEqual(startup, 3e-6, delta=0.02e-6)
        self.assertAlmostEqual(final, 1.2e-6, delta=0.002e-6)

    def test_slower_settling_reads_longer(self):
        fast = power_up.startup_time(*supply_and_current(settle=2e-6)[:3], VDD, 7e-6)[0]
        slow = power_up.startup_time(*supply_and_current(settle=4e-6)[:3], VDD, 7e-6)[0]
        self.assertAlmostEqual(fast, 2e-6, delta=0.05e-6)
        self.assertAlmostEqual(slow, 4e-6, delta=0.05e-6)

    def test_ripple_is_averaged_out(self):
        time, supply, drawn = supply_and_current(settle=3e-6)
        ripple = drawn * (1 + 0.1 * np.sign(np.sin(2 * np.pi * 32e6 * time)))
        startup, final = power_up.startup_time(time, supply, ripple, VDD, 7e-6)
        self.assertAlmostEqual(startup, 3e-6, delta=0.05e-6)
        self.assertAlmostEqual(final, 1.2e-6, delta=0.01e-6)

    def test_bias_that_never_starts_fails(self):
        time, supply, drawn = supply_and_current(final=0.05e-6)
        with self.assertRaises(PowerUpError):
            power_up.startup_time(time, supply, drawn, VDD, 7e-6)

    def test_current_still_moving_fails(self):
        time, supply, drawn = supply_and_current(settle=3e-6)
        drawn[(time > 6.9e-6) & (time <= 7e-6)] *= 1.1
        with self.assertRaises(PowerUpError):
            power_up.startup_time(time, supply, drawn, VDD, 7e-6)

    def test_supply_that_never_rises_fails(self):
        time, _, drawn = supply_and_current()
        with self.assertRaises(PowerUpError):
            power_up.startup_time(time, np.zeros_like(time), drawn, VDD, 7e-6)


class Currents(unittest.TestCase):
    def test_delivered_current_reads_positive(self):
        # a source delivering 2 mA reads -2 mA in ngspice
        time = np.linspace(0, 1e-6, 101)
        current = np.zeros_like(time)
        current[30] = -2e-3
        current[60] = 1e-3
        self.assertAlmostEqual(power_up.largest_drawn(time, current, 0, 1e-6), 2e-3)

    def test_largest_in_both_orders(self):
        time = np.linspace(0, 1e-6, 101)
        first, second = np.zeros_like(time), np.zeros_like(time)
        first[20], first[70] = -5e-6, -9e-6
        second[20], second[70] = -9e-6, -5e-6
        self.assertAlmostEqual(power_up.largest_drawn(time, first, 0, 1e-6), 9e-6)
        self.assertAlmostEqual(power_up.largest_drawn(time, second, 0, 1e-6), 9e-6)

    def test_window_is_kept(self):
        time = np.linspace(0, 1e-6, 101)
        current = np.zeros_like(time)
        current[90] = -7e-3
        self.assertAlmostEqual(power_up.largest_drawn(time, current, 0, 0.5e-6), 0)

    def test_empty_window_fails(self):
        time = np.linspace(0, 1e-6, 101)
        with self.assertRaises(PowerUpError):
            power_up.largest_drawn(time, np.zeros_like(time), 2e-6, 3e-6)


class Order(unittest.TestCase):
    def test_supplies_first_then_references_then_input_then_release(self):
        order = power_up.ORDER
        self.assertEqual(order["supplies"][0], 0)
        self.assertLessEqual(order["supplies"][1], order["references"][0])
        self.assertLessEqual(order["references"][1], order["input"][0])
        self.assertLess(order["input"][1], order["release"])

    def test_input_ramp_is_centred_on_the_conversions(self):
        order = power_up.ORDER
        first = power_up.first_sample(order)
        last = first + (power_up.CONVERSIONS - 1) * 32 * power_up.PERIOD
        self.assertAlmostEqual(power_up.differential(order, first), -power_up.differential(order, last))
        self.assertAlmostEqual(power_up.differential(order, last) - power_up.differential(order, first),
                               (power_up.CONVERSIONS - 1) * 8 / 19)


def codes_text(count=8, garble=None):
    lines = []
    for number in range(1, count + 1):
        line = f"conversion {number:2d}: code {526 + number:4d}, ramp {525.9 + 0.42 * number:8.2f}"
        if number == garble:
            line = line.replace("code", "cod")
        lines.append(line)
    return "\n".join(lines + ["ramp_error = 1.2"]) + "\n"


class RunLog(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = pathlib.Path(self.folder.name) / "command.log"

    def tearDown(self):
        self.folder.cleanup()

    def test_good_codes(self):
        self.path.write_text(codes_text())
        rows = generator.read_codes(self.path)
        self.assertEqual(rows[0], (527, 526.32))
        self.assertEqual(len(rows), 8)

    def test_missing_log_fails(self):
        with self.assertRaises(figures.FigureError):
            generator.read_codes(self.path)

    def test_garbled_line_fails(self):
        self.path.write_text(codes_text(garble=3))
        with self.assertRaises(figures.FigureError):
            generator.read_codes(self.path)

    def test_short_log_fails(self):
        self.path.write_text(codes_text(count=6))
        with self.assertRaises(figures.FigureError):
            generator.read_codes(self.path)

    def test_missing_figure_fails(self):
        self.path.write_text(codes_text())
        cells, broken = generator.column_cells(self.path, generator.COLUMNS, "")
        self.assertTrue(broken)
        self.assertEqual(cells[0], "1.20")
        self.assertTrue(cells[1].startswith("FAIL"))

    def test_failed_run_fails(self):
        self.path.write_text(codes_text())
        cells, broken = generator.column_cells(self.path, generator.COLUMNS, "ngspice failed")
        self.assertTrue(broken)
        self.assertTrue(all(cell.startswith("FAIL") for cell in cells))


if __name__ == "__main__":
    unittest.main()
