import math
import pathlib
import tempfile
import unittest

import numpy as np

from model import blocks, noise

ROOT = pathlib.Path(__file__).resolve().parent.parent
FREQUENCY = np.geomspace(1e3, 1e9, 61)


def closed_form(temperature, gamma, gm, current, capacitance, swing):
    return 4 * noise.kt(temperature) * gamma / ((gm / current) * capacitance * swing)


def white_pair(temperature, gamma, gm, window, points=17):
    times = np.linspace(0.0, window, points)
    density = np.full((points, len(FREQUENCY)), math.sqrt(4 * noise.kt(temperature) * gamma * gm))
    return times, density, np.full(points, gm)


class Integration(unittest.TestCase):
    def test_white_noise_against_the_closed_form(self):
        # near the tt and ss_cold figures of the comparator, and far from both
        for temperature, gamma, gm, current, capacitance, swing in ((27, 0.9, 140e-6, 15e-6, 5e-15, 0.42),
                                                                    (-40, 1.0, 90e-6, 8e-6, 6e-15, 0.53),
                                                                    (105, 0.7, 300e-6, 40e-6, 2e-15, 0.3)):
            window = capacitance * swing / current
            times, density, gm_points = white_pair(temperature, gamma, gm, window)
            variance = noise.integration_variance(times, FREQUENCY, density, gm_points)
            expected = closed_form(temperature, gamma, gm, current, capacitance, swing)
            self.assertAlmostEqual(variance / expected, 1.0, delta=0.03, msg=f"{window * 1e9:.3f} ns")

    def test_both_devices_are_counted(self):
        # one device alone would read half the variance
        times, density, gm_points = white_pair(27, 1.0, 100e-6, 0.3e-9)
        variance = noise.integration_variance(times, FREQUENCY, density, gm_points)
        one_device = 4 * noise.kt(27) * 100e-6 * 0.3e-9 / 2 / (100e-6 * 0.3e-9) ** 2
        self.assertAlmostEqual(variance / one_device, 2.0, delta=0.06)

    def test_gm_and_noise_follow_the_bias_in_time(self):
        # gm rising linearly from zero integrates to half of its end value
        window, gm = 0.4e-9, 120e-6
        times, density, _ = white_pair(27, 1.0, gm, window)
        rising = np.linspace(0.0, gm, len(times))
        variance = noise.integration_variance(times, FREQUENCY, density, rising)
        expected = 4 * noise.kt(27) * gm * window / (gm * window / 2) ** 2
        self.assertAlmostEqual(variance / expected, 1.0, delta=0.03)

    def test_flicker_adds_to_the_white_noise(self):
        times, density, gm_points = white_pair(27, 1.0, 100e-6, 0.3e-9)
        white = noise.integration_variance(times, FREQUENCY, density, gm_points)
        corner = 1e8
        flicker = density * np.sqrt(1 + corner / FREQUENCY)
        coloured = noise.integration_variance(times, FREQUENCY, flicker, gm_points)
        self.assertGreater(coloured, 1.05 * white)
        self.assertLess(coloured, 2 * white)

    def test_garbled_points_fail(self):
        times, density, gm_points = white_pair(27, 1.0, 100e-6, 0.3e-9)
        cases = {"times backwards": (times[::-1], density, gm_points),
                 "one point": (times[:1], density[:1], gm_points[:1]),
                 "short gm": (times, density, gm_points[:-1]),
                 "nan density": (times, np.where(density > 0, np.nan, 0.0), gm_points),
                 "no noise": (times, np.zeros_like(density), gm_points),
                 "negative gm": (times, density, -gm_points),
                 "no gm": (times, density, np.zeros_like(gm_points))}
        for name, (case_times, case_density, case_gm) in cases.items():
            with self.assertRaises(ValueError, msg=name):
                noise.integration_variance(case_times, FREQUENCY, case_density, case_gm)

    def test_figures_of_a_white_pair(self):
        window = 0.28e-9
        times, density, gm_points = white_pair(27, 0.85, 125e-6, window)
        sigma, details = blocks.integration_figures(times, FREQUENCY, density, gm_points, 27.0)
        self.assertAlmostEqual(details["window"], window, delta=1e-15)
        self.assertAlmostEqual(details["gm_integral"] / (125e-6 * window), 1.0, delta=1e-9)
        self.assertAlmostEqual(details["gamma"], 0.85, delta=1e-6)
        self.assertAlmostEqual(sigma / math.sqrt(4 * noise.kt(27) * 0.85 / (125e-6 * window)), 1.0, delta=0.02)

    def test_silent_or_implausible_device_fails(self):
        times, density, gm_points = white_pair(27, 1.0, 125e-6, 0.28e-9)
        for scale in (0.1, 10.0):
            with self.assertRaises(blocks.BlockError, msg=scale):
                blocks.integration_figures(times, FREQUENCY, scale * density, gm_points, 27.0)


def integration_waves(edge=20e-9, high=1.2, rates=(2.0e9, 1.5e9), thresholds=(0.45, 0.30), inverted=False):
    """Clock and outputs of one decision. OUTN rises at rates[0] (V/s) and OUTP at rates[1]
    from the clock edge, and XMNP and XMNN turn on at thresholds[0] and thresholds[1]."""
    step = 5e-12
    time = np.arange(0.0, 40e-9, step)
    clock = np.interp(time, [0, edge - 25e-12, edge + 25e-12, 35e-9, 35.05e-9, 40e-9],
                      [0, 0, high, high, 0, 0])
    if inverted:
        clock = high - clock
    after = np.maximum(time - edge, 0.0)
    waves = {"v(clk)": clock,
             "v(vdda)": np.full_like(time, high),
             "v(xcmp.outn)": np.minimum(rates[0] * after, high),
             "v(xcmp.outp)": np.minimum(rates[1] * after, high),
             blocks.LATCH_THRESHOLDS[0]: np.full_like(time, thresholds[0]),
             blocks.LATCH_THRESHOLDS[1]: np.full_like(time, thresholds[1])}
    return time, waves


class Window(unittest.TestCase):
    def test_known_window_whichever_side_turns_on_first(self):
        # XMNN (gate OUTP) turns on after 0.30 / 1.5 = 0.200 ns, XMNP after 0.45 / 2.0 = 0.225 ns
        for rates, thresholds in (((2.0e9, 1.5e9), (0.45, 0.30)), ((1.5e9, 2.0e9), (0.30, 0.45))):
            time, waves = integration_waves(rates=rates, thresholds=thresholds)
            start, end = blocks.integration_window(time, waves, 1.2)
            self.assertAlmostEqual(start, 20e-9, delta=2e-12)
            self.assertAlmostEqual(end - start, 0.200e-9, delta=3e-12)

    def test_threshold_of_either_sign(self):
        time, waves = integration_waves(thresholds=(-0.45, -0.30))
        start, end = blocks.integration_window(time, waves, 1.2)
        self.assertAlmostEqual(end - start, 0.200e-9, delta=3e-12)

    def test_last_rising_edge_is_taken(self):
        time, waves = integration_waves()
        waves["v(clk)"] = np.where((time > 5e-9) & (time < 10e-9), 1.2, waves["v(clk)"])
        start, end = blocks.integration_window(time, waves, 1.2)
        self.assertAlmostEqual(start, 20e-9, delta=2e-12)
        self.assertAlmostEqual(end - start, 0.200e-9, delta=3e-12)

    def test_swapped_edge_fails(self):
        time, waves = integration_waves(inverted=True)
        with self.assertRaises(blocks.BlockError):
            blocks.integration_window(time, waves, 1.2)

    def test_no_edge_or_no_turn_on_fails(self):
        time, waves = integration_waves()
        cases = {"no clock": {"v(clk)": np.zeros_like(time)},
                 "outputs stay down": {"v(xcmp.outn)": np.zeros_like(time),
                                       "v(xcmp.outp)": np.zeros_like(time)},
                 "outputs up at the edge": {"v(xcmp.outn)": np.full_like(time, 1.0)}}
        for name, changes in cases.items():
            with self.assertRaises(blocks.BlockError, msg=name):
                blocks.integration_window(time, {**waves, **changes}, 1.2)


def write_spectrum(path, frequency, referred, output):
    rows = [" frequency inoise_spectrum onoise_spectrum"]
    rows += [f" {f:.10e} {i:.10e} {o:.10e}" for f, i, o in zip(frequency, referred, output)]
    path.write_text("\n".join(rows) + "\n")


class DrainNoise(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())
        self.gm = (50e-6, 140e-6, 120e-6)
        for index, gm in enumerate(self.gm):
            output = np.full(len(FREQUENCY), 1.3e-12)
            write_spectrum(self.folder / f"comparator_drain_noise{index}.txt", FREQUENCY, output / gm, output)

    def test_reads_density_and_gm(self):
        frequency, density, transconductance = blocks.read_drain_noise(self.folder, 3)
        np.testing.assert_allclose(frequency, FREQUENCY, rtol=1e-9)
        self.assertEqual(density.shape, (3, len(FREQUENCY)))
        np.testing.assert_allclose(transconductance, self.gm, rtol=1e-9)

    def test_missing_point_fails(self):
        with self.assertRaises(blocks.BlockError):
            blocks.read_drain_noise(self.folder, 4)

    def test_garbled_output_fails(self):
        path = self.folder / "comparator_drain_noise1.txt"
        text = path.read_text()
        lines = text.splitlines()
        rows = [line.split() for line in lines[1:]]

        def table(body):
            return "\n".join([lines[0]] + [" ".join(row) for row in body]) + "\n"

        cases = {"not a number": text.replace(rows[4][2], "nan(ind)", 1),
                 "short row": table(rows[:4] + [rows[4][:2]] + rows[5:]),
                 "empty": "",
                 "header only": lines[0] + "\n",
                 "no onoise column": "\n".join(" ".join(line.split()[:2]) for line in lines) + "\n",
                 "zero noise": table([row[:2] + ["0"] for row in rows]),
                 "other sweep": table([[f"{2 * float(row[0]):.6e}"] + row[1:] for row in rows])}
        for name, garbled in cases.items():
            path.write_text(garbled)
            with self.assertRaises(blocks.BlockError, msg=name):
                blocks.read_drain_noise(self.folder, 3)


class InputDevice(unittest.TestCase):
    def test_size_from_the_cell(self):
        cell, options = blocks.input_device()
        self.assertEqual(cell, "sg13_lv_pmos")
        self.assertEqual((options["w"], options["l"], options["ng"]), ("4u", "1u", "2"))

    def test_moved_or_missing_device_fails(self):
        text = (ROOT / "cells" / "comparator.spice").read_text()
        folder = pathlib.Path(tempfile.mkdtemp())
        for name, changed in (("missing", text.replace("XMIP XP INP TAIL", "XMIQ XP INP TAIL")),
                              ("swapped", text.replace("XMIP XP INP TAIL", "XMIP TAIL INP XP"))):
            (folder / "comparator.spice").write_text(changed)
            with self.assertRaises(blocks.BlockError, msg=name):
                blocks.input_device(folder / "comparator.spice")
        with self.assertRaises(blocks.BlockError):
            blocks.input_device(folder / "nothing.spice")


# an extraction's naming: devices renumbered, drain and source either way round, fingers apart
EXTRACTED = """.subckt comparator INP INN CLK DEC VDDA VSS
X4 tail INP xp VDDA sg13_lv_pmos w=2u l=0.5u
X17 outp outn VSS VSS sg13_lv_nmos w=2u l=0.8u
X25 VSS outp outn VSS sg13_lv_nmos w=2u l=0.8u
X19 outp clkb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends comparator
"""


class LatchDevices(unittest.TestCase):
    def vectors(self, text):
        folder = pathlib.Path(tempfile.mkdtemp())
        (folder / "netlist.spice").write_text(text)
        return blocks.latch_vectors({"SIGNOFF_NETLIST": str(folder / "netlist.spice")})

    def test_schematic_names(self):
        text = (ROOT / "cells" / "comparator.spice").read_text()
        self.assertEqual(self.vectors(text), ["@n.xcmp.xmnp.nsg13_lv_nmos[vth]", "@n.xcmp.xmnn.nsg13_lv_nmos[vth]"])

    def test_extracted_names_by_their_nets(self):
        self.assertEqual(self.vectors(EXTRACTED), ["@n.xcmp.x17.nsg13_lv_nmos[vth]", "@n.xcmp.x25.nsg13_lv_nmos[vth]"])

    def test_missing_device_or_netlist_fails(self):
        with self.assertRaises(blocks.BlockError):
            self.vectors(EXTRACTED.replace("X25 VSS outp outn", "X25 VSS outp clkb"))
        with self.assertRaises(blocks.BlockError):
            blocks.latch_vectors({"SIGNOFF_NETLIST": "/nonexistent/netlist.spice"})


if __name__ == "__main__":
    unittest.main()
