import pathlib
import re
import tempfile
import unittest

import numpy as np

from benches import adc, measure


def pwl_times(text):
    body = re.search(r"PWL\((.*?)\)", text.replace("\n+", " "), re.S).group(1).split()
    return np.array([float(value) for value in body[0::2]]), np.array([float(value) for value in body[1::2]])


class ClockEvents(unittest.TestCase):
    def test_edges_every_half_period_from_the_first_rising_edge(self):
        stop = 3 * adc.PERIOD
        events = adc.clock_events(stop)
        self.assertAlmostEqual(events[0], adc.PERIOD / 2 + adc.CLOCK_DELAY)
        np.testing.assert_allclose(np.diff(events), adc.PERIOD / 2)
        self.assertEqual(len(events), 5)
        self.assertTrue(events[-1] <= stop < events[-1] + adc.PERIOD / 2)

    def test_nothing_before_the_first_edge(self):
        self.assertEqual(len(adc.clock_events(adc.PERIOD / 4)), 0)

    def test_states_alternate_from_high_and_each_breakpoint_leads_its_event(self):
        stop = 10 * adc.PERIOD
        with tempfile.TemporaryDirectory() as folder:
            text = adc.digital_clock(folder, stop)
            rows = [line.split() for line in (pathlib.Path(folder) / "clock.txt").read_text().splitlines()]
        self.assertEqual(rows[0], ["0", "0s"])
        times = np.array([float(time) for time, _ in rows[1:]])
        states = [state for _, state in rows[1:]]
        self.assertEqual(states[:4], ["1s", "0s", "1s", "0s"])
        np.testing.assert_allclose(times, adc.clock_events(stop), rtol=1e-6)
        points, _ = pwl_times(text)
        np.testing.assert_allclose(times - points[1:], adc.CLOCK_LEAD, atol=1e-15)
        self.assertIn("d_source", text)


class TimeReversal(unittest.TestCase):
    def test_reversal_is_found(self):
        log = "Note: ok\nError: time reversal (6.5644e-07->6.56277193e-07) in Icarus Shim VPI!\n"
        self.assertEqual(adc.time_reversal(log), "6.5644e-07->6.56277193e-07")

    def test_clean_log_passes(self):
        self.assertIsNone(adc.time_reversal("Note: Dynamic gmin stepping completed\nNo. of Data Rows : 616\n"))


RUSAGE = """Total iterations = 98410
Transient iterations = 97544
Circuit Equations = 1488
Transient timepoints = 30528
Accepted timepoints = 23736
Rejected timepoints = 6792
Transient iterations for the last time point = 0
"""


class Cost(unittest.TestCase):
    def test_counts_of_a_known_log(self):
        self.assertEqual(adc.transient_cost(RUSAGE),
                         {"time_points": 23736, "rejected_points": 6792, "iterations": 97544})

    def test_missing_twice_or_garbled_count_fails(self):
        for log in (RUSAGE.replace("Rejected timepoints = 6792\n", ""), RUSAGE + "Accepted timepoints = 1\n",
                    RUSAGE.replace("= 97544", "= lots")):
            with self.assertRaises(measure.MeasureError):
                adc.transient_cost(log)



class RampInput(unittest.TestCase):
    """The deck's differential ramp at the sampling edges, ideal codes from 527.5."""

    def inputs(self, offset, falling):
        env = {"SIGNOFF_VDD": "1.2", "SIGNOFF_VDDD": "1.2", "SIGNOFF_VREF": "1.0", "SIGNOFF_VCM": "0.5",
               "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
        stop = adc.RESET_END + (adc.CONVERSIONS + 1) * adc.CYCLES * adc.PERIOD + 4 * adc.PERIOD
        with tempfile.TemporaryDirectory() as folder:
            text = adc.deck(env, "logic.vvp", stop, pathlib.Path(folder), offset, falling=falling)
        sources = {}
        for side in ("VINDP", "VINDN"):
            line = next(line for line in text.splitlines() if line.startswith(side))
            sources[side] = pwl_times(line)
        edges = adc.RESET_END + 15 * adc.PERIOD + adc.CYCLES * adc.PERIOD * np.arange(adc.CONVERSIONS)
        differential = np.interp(edges, *sources["VINDP"]) - np.interp(edges, *sources["VINDN"])
        return 527.5 + differential / (2.0 / adc.UNITS)

    def test_rising_from_code_zero(self):
        np.testing.assert_allclose(self.inputs(-523.5, False), 8 * np.arange(20) / 19, atol=1e-6)

    def test_falling_from_code_1055(self):
        np.testing.assert_allclose(self.inputs(523.5, True), 1055 - 8 * np.arange(20) / 19, atol=1e-6)

    def test_mid_scale_ramp_rises_by_default(self):
        np.testing.assert_allclose(self.inputs(0.0, False), 523.5 + 8 * np.arange(20) / 19, atol=1e-6)

if __name__ == "__main__":
    unittest.main()
