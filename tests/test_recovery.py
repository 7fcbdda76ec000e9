import math
import unittest

import numpy as np

from model import loop, recovery
from tests.test_model import LSB, ideal


class Ramp(unittest.TestCase):
    def test_ramp_spans_eight_lsb(self):
        vin = recovery.ramp(LSB)
        self.assertEqual(len(vin), 20)
        self.assertAlmostEqual(vin[0] / LSB, -4.0)
        self.assertAlmostEqual(vin[-1] / LSB, 4.0)
        self.assertAlmostEqual((vin[1] - vin[0]) / LSB, 8 / 19)
        self.assertAlmostEqual(recovery.ramp(LSB, shift=0.5)[0] / LSB, -3.5)

    def test_largest_error_in_either_order(self):
        # ideal codes 527.5 and 529.5
        vin = np.array([0.0, 2 * LSB])
        self.assertAlmostEqual(recovery.largest_error([527, 535], vin, LSB, 1), 5.5)
        self.assertAlmostEqual(recovery.largest_error([535, 527], vin, LSB, 1), 7.5)
        self.assertAlmostEqual(recovery.largest_error([535, 529], vin, LSB, 2), 0.5)


class Offset(unittest.TestCase):
    def test_offset_rings_out_of_an_ideal_loop(self):
        params = ideal()
        quiet = recovery.start_error(params, 0.0)
        small = recovery.start_error(params, 5e-3)
        large = recovery.start_error(params, -30e-3)
        self.assertLess(quiet, 2.0)
        self.assertLess(small, 4.0)
        self.assertGreater(large, 4.0)
        # the first conversion alone carries the whole offset, 30 mV / (k LSB) = 16.5 LSB
        codes, _ = loop.convert(recovery.ramp(LSB), recovery.moved(params, -30e-3))
        self.assertAlmostEqual(codes[0] - (527.5 - 4), 30e-3 / (0.96 * LSB), delta=1.0)

    def test_overload_recovers_from_rest(self):
        params = ideal()
        for sign in (1, -1):
            self.assertLess(recovery.overload_error(params, 0.0, sign), 2.0)
        self.assertGreater(recovery.overload_error(params, 30e-3, 1), 4.0)

    def test_worst_in_either_order(self):
        params = ideal()
        first = recovery.worst(recovery.start_error, params, (30e-3, 2e-3))
        second = recovery.worst(recovery.start_error, params, (2e-3, 30e-3))
        self.assertEqual(first, second)
        self.assertEqual(first[1], 30e-3)

    def test_garbled_offset_fails(self):
        params = ideal()
        for offset in (math.nan, "0.01", True, None):
            with self.assertRaises(loop.ParameterError, msg=repr(offset)):
                recovery.start_error(params, offset)
        with self.assertRaises(loop.ParameterError):
            recovery.worst(recovery.start_error, params, ())


if __name__ == "__main__":
    unittest.main()
