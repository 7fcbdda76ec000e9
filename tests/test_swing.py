import json
import unittest

import numpy as np

from model import blocks, dac, loop, spectrum
from tests.test_model import LSB, ideal

GAIN = 17.85
ATTENUATION = 0.98


def swing_text(high=0.3, low=-0.45, gain=GAIN, sign=1, frames=None):
    """Lines of a swing run whose amplifier is the line G r clipped at low and high."""
    steps = blocks.swing_frames() if frames is None else frames
    lines = ["Circuit: nilshape residue amplifier swing", "No. of Data Rows : 2710"]
    for number, step in enumerate(steps, start=1):
        residue = step * ATTENUATION + 1e-6
        lines.append(f"swing {number} {residue:.6e} {sign * np.clip(gain * residue, low, high):.6e}")
    return "\n".join(lines) + "\n"


def read(text):
    return blocks.swing_curve(text, len(blocks.swing_frames()))


class SwingRun(unittest.TestCase):
    def test_linear_range_of_a_known_clip(self):
        # steps of 16 and 24 mV are the last on the line below +0.3 and above -0.45 V
        low, high = blocks.linear_range(*read(swing_text()), GAIN)
        self.assertAlmostEqual(high, GAIN * 0.016 * ATTENUATION, delta=1e-4)
        self.assertAlmostEqual(low, -GAIN * 0.024 * ATTENUATION, delta=1e-4)

    def test_a_clip_twice_as_high_moves_its_edge(self):
        low, high = blocks.linear_range(*read(swing_text(high=0.6, low=-0.9)), GAIN)
        self.assertAlmostEqual(high, GAIN * 0.032 * ATTENUATION, delta=1e-4)
        self.assertAlmostEqual(low, -GAIN * 0.05 * ATTENUATION, delta=1e-4)

    def test_each_sign_keeps_its_own_edge(self):
        low, high = blocks.linear_range(*read(swing_text(high=0.45, low=-0.3)), GAIN)
        self.assertAlmostEqual(high, GAIN * 0.024 * ATTENUATION, delta=1e-4)
        self.assertAlmostEqual(low, -GAIN * 0.016 * ATTENUATION, delta=1e-4)

    def test_curve_keeps_residue_and_output_together(self):
        residue, output = read(swing_text())
        self.assertEqual(len(residue), len(blocks.swing_frames()))
        self.assertAlmostEqual(residue[2], -0.004 * ATTENUATION, delta=1e-5)
        self.assertAlmostEqual(output[-1], -0.45)
        self.assertAlmostEqual(output[-2], 0.3)

    def test_swapped_sign_or_wrong_gain_fails(self):
        for text, gain in ((swing_text(sign=-1), GAIN), (swing_text(), 2 * GAIN), (swing_text(), GAIN / 2)):
            with self.assertRaises(blocks.BlockError):
                blocks.linear_range(*read(text), gain)

    def test_run_that_never_saturates_fails(self):
        with self.assertRaises(blocks.BlockError):
            blocks.linear_range(*read(swing_text(high=100, low=-100)), GAIN)

    def test_missing_or_garbled_lines_fail(self):
        text = swing_text()
        lines = text.splitlines()
        broken = [
            "\n".join(lines[:-1]),
            text.replace("swing 5 ", "swing 6 "),
            text.replace(lines[4].split()[3], "nan"),
            text.replace(lines[4].split()[3], "0.1V"),
            text.replace(lines[6], lines[6] + " 0.2"),
            "",
        ]
        for case in broken:
            with self.assertRaises(blocks.BlockError):
                read(case)


class SideRun(unittest.TestCase):
    VALUES = {"pushed_low": -0.577, "pushed_high": 1.580, "side_low": -0.252, "side_high": 1.474,
              "top_low": -0.130, "top_high": 1.136}

    def test_levels_of_a_known_run(self):
        self.assertEqual(blocks.side_levels(self.VALUES, 1.2), (-0.252, 1.474))

    def test_levels_where_the_switches_hardly_pull_back(self):
        # ff, 1.32 V, -40 C: each node stays within 16 mV of its extreme for the period
        values = {"pushed_low": -0.572, "pushed_high": 1.581, "side_low": -0.241, "side_high": 1.565,
                  "top_low": -0.130, "top_high": 1.136}
        self.assertEqual(blocks.side_levels(values, 1.32), (-0.241, 1.565))

    def test_node_never_past_its_rail_fails(self):
        for name, value in (("pushed_low", 0.02), ("pushed_high", 1.19)):
            with self.assertRaises(blocks.BlockError, msg=name):
                blocks.side_levels(dict(self.VALUES, **{name: value}), 1.2)

    def test_level_beyond_its_extreme_fails(self):
        for name, value in (("side_low", -0.6), ("side_high", 1.6)):
            with self.assertRaises(blocks.BlockError, msg=name):
                blocks.side_levels(dict(self.VALUES, **{name: value}), 1.2)

    def test_node_beyond_its_top_plate_fails(self):
        with self.assertRaises(blocks.BlockError):
            blocks.side_levels(dict(self.VALUES, top_low=-0.3), 1.2)

    def test_missing_or_garbled_reading_fails(self):
        text = "\n".join(f"{name} = {value}" for name, value in self.VALUES.items() if name != "side_high")
        names = list(self.VALUES)
        with self.assertRaises(blocks.BlockError):
            blocks.printed(text, names)
        with self.assertRaises(blocks.BlockError):
            blocks.printed(text + "\nside_high = failed\n", names)


class Amplifier(unittest.TestCase):
    def test_line_inside_the_linear_range(self):
        params = ideal()
        residue = np.linspace(-0.3, 0.3, 61) / params.gain
        np.testing.assert_allclose(loop.amplifier(params, residue, 0.0), params.gain * residue, rtol=1e-12)

    def test_curve_outside_meets_the_line_at_each_edge(self):
        params = ideal()
        for edge in (0.3, -0.3):
            inside = loop.amplifier(params, (edge - np.sign(edge) * 1e-9) / params.gain, 0.0)
            outside = loop.amplifier(params, (edge + np.sign(edge) * 1e-9) / params.gain, 0.0)
            self.assertAlmostEqual(float(inside), float(outside), places=6)
        # At G = 15 the edge of 0.3 V falls at 20 mV, where the test curve reads 0.34 V, so the
        # curve is moved down by 0.04 V and 0.9 V at 1 V of residue reads 0.86 V.
        params = ideal(gain=15.0)
        far = loop.amplifier(params, np.array([1.0, -1.0, 0.02, 0.05]), 0.0)
        np.testing.assert_allclose(far, [0.86, -0.86, 0.3, 0.41], atol=1e-9)

    def test_offset_moves_the_line_only(self):
        params = ideal()
        self.assertAlmostEqual(float(loop.amplifier(params, 0.001, 0.002)), params.gain * 0.001 + 0.002)


class Parameters(unittest.TestCase):
    def test_garbled_swing_parameters_fail(self):
        cases = (("amp_linear_low", float("nan")), ("amp_linear_high", "0.3"), ("side_low", True),
                 ("amp_linear_low", 0.1), ("amp_swing_residue", (-1.0, -0.1, -0.05, -0.02, 0.05, 0.02, 0.1, 1.0)),
                 ("amp_swing_output", (0.9, 0.34, -0.34, -0.9)), ("amp_swing_residue", (-1.0, 1.0)))
        for name, value in cases:
            with self.assertRaises(loop.ParameterError, msg=name):
                ideal(**{name: value})

    def test_missing_swing_parameter_fails(self):
        values = json.loads(ideal().to_json())
        del values["amp_swing_output"]
        with self.assertRaises(loop.ParameterError):
            loop.from_mapping(values)


class Sides(unittest.TestCase):
    def test_no_loss_within_the_limits(self):
        params = ideal(side_low=-0.25, side_high=1.47)
        self.assertEqual(float(loop.side_loss(params, np.array(1.49))), 0.0)
        self.assertEqual(float(loop.side_loss(params, np.array(-1.49))), 0.0)

    def test_known_loss_of_either_sign(self):
        # CMPP at -0.5 V is lifted by 0.25 V, CMPN at 1.5 V pulled down by 0.03 V
        params = ideal(side_low=-0.25, side_high=1.47)
        self.assertAlmostEqual(float(loop.side_loss(params, np.array(-2.0))), 0.28)
        self.assertAlmostEqual(float(loop.side_loss(params, np.array(2.0))), -0.28)

    def test_limits_must_straddle_vcm(self):
        with self.assertRaises(loop.ParameterError):
            ideal(side_low=0.6, side_high=1.47)


def overload_record(sign, overloaded=9, back=15):
    """Inputs of the overload bench: sign times 1.3 V, then the 8 LSB ramp from 4 LSB below zero."""
    return np.array([sign * 1.3] * overloaded + [(-4 + 8 * number / 19) * LSB for number in range(back)])


class Overload(unittest.TestCase):
    def params(self):
        return ideal(side_low=-0.25, side_high=1.47)

    def test_recovers_from_either_sign_with_the_rule(self):
        for sign, end in ((1, 1055), (-1, 0)):
            vin = overload_record(sign)
            codes, _ = loop.convert(vin, self.params())
            self.assertTrue(np.all(codes[:9] == end), msg=f"sign {sign}")
            errors = np.abs(codes - (dac.MID_CODE + vin / LSB))[9 + 4:]
            self.assertLessEqual(float(np.max(errors)), 4, msg=f"sign {sign}")

    def test_rings_without_the_rule(self):
        # the loop filter comes back charged to its limits, and the codes swing far past 4 LSB
        for sign in (1, -1):
            vin = overload_record(sign)
            codes, _ = loop.convert(vin, self.params(), overload_rule=False)
            errors = np.abs(codes - (dac.MID_CODE + vin / LSB))[9 + 4:]
            self.assertGreater(float(np.max(errors)), 40, msg=f"sign {sign}")

    def test_states_after_an_overload(self):
        # Each overloaded conversion leaves the loop filter at rest. The first one back in
        # range is searched on the top plates and leaves the state of a conversion from rest,
        # with (1 - k) of its residue r kept on the comparator side through INT2.
        params = self.params()
        vin = overload_record(1, overloaded=2, back=3)
        codes, states = loop.convert(vin, params, state=(0.02, -0.03))
        self.assertEqual(tuple(states[0]), (0.02, -0.03))
        np.testing.assert_array_equal(states[1:3], np.zeros((2, 2)))
        code, rest = loop.step(vin[2], params, (0.0, 0.0))
        self.assertEqual(codes[2], code)
        residue = rest[0] / (params.a1 * params.gain)
        self.assertGreater(abs(residue), 0.1 * LSB)
        self.assertAlmostEqual(states[3][0], rest[0], delta=1e-9)
        self.assertAlmostEqual(states[3][1], rest[1] + (1 - params.a2) * (1 - params.k) * residue, delta=1e-9)

    def test_ramps_from_either_end_code(self):
        # codes 0 and 1055 hold the loop filter from inside full scale as well
        params = self.params()
        steps = 8 * np.arange(20) / 19
        for start, direction in ((0.0, 1), (1055.0, -1)):
            vin = (start + direction * steps - dac.MID_CODE) * LSB
            codes, _ = loop.convert(vin, params)
            self.assertIn(int(codes[0]), (0, 1055))
            errors = np.abs(codes - (dac.MID_CODE + vin / LSB))[4:]
            self.assertLessEqual(float(np.max(errors)), 4, msg=f"from {start}")

    def test_rule_is_inert_without_an_end_code(self):
        vin = np.full(40, 0.98)
        with_rule = loop.convert(vin, self.params())
        without_rule = loop.convert(vin, self.params(), overload_rule=False)
        self.assertTrue(np.all((with_rule[0] > 0) & (with_rule[0] < 1055)))
        np.testing.assert_array_equal(with_rule[0], without_rule[0])
        np.testing.assert_array_equal(with_rule[1], without_rule[1])


class LinearRange(unittest.TestCase):
    def test_codes_unchanged_inside_the_linear_range(self):
        # limits far outside every swing of the tone and the ramp must give the same codes
        params = ideal(side_low=-0.25, side_high=1.47)
        wide = ideal(amp_swing_residue=(-20.0, -10.0, 10.0, 20.0), amp_swing_output=(-400.0, -200.0, 200.0, 400.0),
                     amp_linear_low=-100.0, amp_linear_high=100.0, side_low=-100.0, side_high=100.0)
        tone = spectrum.tone(4096)
        ramp = np.array([(-4 + 8 * number / 19) * LSB for number in range(20)])
        for vin in (tone, ramp):
            np.testing.assert_array_equal(loop.convert(vin, params)[0], loop.convert(vin, wide)[0])


class BeyondLinear(unittest.TestCase):
    """Windows in which the amplifier leaves its linear range."""

    def count(self, params, vin):
        beyond = np.zeros(1, dtype=int)
        loop.run(np.asarray(vin)[None, :], params, params.array(), loop.quiet(1, len(vin)), beyond_linear=beyond)
        return int(beyond[0])

    def test_ramp_stays_linear(self):
        ramp = [(-4 + 8 * number / 19) * LSB for number in range(20)]
        self.assertEqual(self.count(ideal(), ramp), 0)

    def test_narrow_range_counts_each_window(self):
        # a range narrower than any residue but zero counts every window of a ramp that never
        # lands exactly on its code
        ramp = [(-4 + 8 * number / 19 + 0.25) * LSB for number in range(20)]
        narrow = ideal(amp_linear_low=-1e-9, amp_linear_high=1e-9)
        self.assertEqual(self.count(narrow, ramp), 20)

    def test_each_side_counts(self):
        # the overload's search ends at 1055 with the residue far below zero, the low side
        params = ideal()
        wide = dict(amp_swing_residue=(-20.0, -10.0, 10.0, 20.0), amp_swing_output=(-400.0, -200.0, 200.0, 400.0))
        low_only = ideal(**wide, amp_linear_low=-0.3, amp_linear_high=100.0)
        high_only = ideal(**wide, amp_linear_low=-100.0, amp_linear_high=0.3)
        vin = [1.3] * 3 + [0.0] * 5
        self.assertGreater(self.count(low_only, vin), 0)
        self.assertEqual(self.count(high_only, vin), 0)
        self.assertEqual(self.count(params, vin), self.count(low_only, vin))


if __name__ == "__main__":
    unittest.main()
