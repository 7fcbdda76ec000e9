import json
import math
import pathlib
import tempfile
import unittest

import numpy as np

from model import blocks, dac, loop, noise, spectrum, static

CASES = pathlib.Path(__file__).resolve().parent / "cases"
VREF = 1.0
LSB = 2 * VREF / 1056
# amplifier swing near the tt curve, on the line G = 17 up to 0.34 V, and the comparator-side limits
SWING_LIMITS = dict(amp_swing_residue=(-1.0, -0.1, -0.05, -0.02, 0.02, 0.05, 0.1, 1.0),
                    amp_swing_output=(-0.9, -0.5, -0.45, -0.34, 0.34, 0.45, 0.5, 0.9),
                    amp_linear_low=-0.3, amp_linear_high=0.3, side_low=-0.17, side_high=1.4)


def ideal(**changes):
    """Noiseless parameters near the tt figures, with an ideal DAC and no offsets."""
    values = dict(
        corner="tt", temperature=27.0, vref=VREF, vcm=0.5, unit_capacitance=8.95e-15, unit_area=5.7121,
        fall_units=dac.FALL_UNITS, rise_units=dac.RISE_UNITS, dummy_units=1, top_parasitic=116e-15,
        gain=17.0, amp_offset=0.0, amp_window=62.5e-9, amp_noise_frequency=(10.0, 1e9),
        amp_noise_density=(25e-9, 25e-9), a1=0.25, a2=0.15, k=0.96, cres=25e-15, cint1=75e-15,
        cint2=150e-15, comparator_offset=0.0, comparator_noise=0.0, static_input=(-1.0, 1.0),
        static_error=(0.0, 0.0), track_input=(-1.0, 0.0, 1.0), track_lag_p=(0.0, 0.0, 0.0),
        track_lag_n=(0.0, 0.0, 0.0))
    values.update(changes)
    values = {**SWING_LIMITS, **values}
    values["sources"] = {name: "tests/test_model.py" for name in values}
    return loop.Parameters(**values)


def inband_share(gain, a1, a2, k, osr=16, points=20000):
    """In-band share of the power of a white error after the closed-form NTF."""
    def mean_power(high):
        frequency = (np.arange(points) + 0.5) / points * high
        return float(np.mean(np.abs(loop.ntf(np.exp(2j * np.pi * frequency), gain, a1, a2, k)) ** 2))
    return 10 * math.log10(mean_power(0.5 / osr) / osr / mean_power(0.5))


class NoiseTransfer(unittest.TestCase):
    def test_inband_share_of_the_shaped_error_follows_the_closed_form(self):
        # The output error (code less input) is the quantization error through the NTF,
        # so its in-band share of power is independent of the quantizer's own variance.
        length = spectrum.SETTLE + spectrum.POINTS
        vin = 0.5 * np.sin(2 * np.pi * 1e3 * np.arange(length) / 1e6)
        shares = []
        for gain in (12, 17, 24):
            params = ideal(gain=gain)
            codes, _ = loop.convert(vin, params)
            error = ((codes - dac.MID_CODE) * LSB - vin)[spectrum.SETTLE:]
            power = spectrum.power_spectrum(error)
            measured = 10 * math.log10(power[1:513].sum() / power[1:].sum())
            expected = inband_share(gain, params.a1, params.a2, params.k)
            self.assertAlmostEqual(measured, expected, delta=1.5, msg=f"G = {gain}")
            shares.append(measured)
        # a factor of 2 in the loop gain moves the share by about 10 dB
        self.assertGreater(shares[0] - shares[2], 6)

    def test_closed_form_at_the_planned_points(self):
        # the plan's range of 25 to 32 dB in-band attenuation over G = 12 to 24
        for gain in (12, 17, 24):
            attenuation = loop.inband_attenuation(gain, 0.25, 0.13, 1.0)
            self.assertTrue(-34 < attenuation < -23, f"G = {gain}: {attenuation:.1f} dB")
        self.assertLess(loop.inband_attenuation(24, 0.25, 0.13, 1.0), loop.inband_attenuation(12, 0.25, 0.13, 1.0))


class Conversion(unittest.TestCase):
    def test_dc_input_gives_its_ideal_code(self):
        params = ideal()
        for vin in (0.0101, -0.0101, 0.5003, -0.8904, 0.9991):
            ideal_code = vin / LSB + dac.MID_CODE
            code, _ = loop.step(vin, params, (0.0, 0.0))
            self.assertEqual(code, round(ideal_code), f"vin = {vin}")
            codes, _ = loop.convert(np.full(300, vin), params)
            self.assertAlmostEqual(float(np.mean(codes[44:])), ideal_code, delta=0.05, msg=f"vin = {vin}")

    def test_weights_and_mid_code(self):
        self.assertEqual(sum(dac.WEIGHTS), 1055)
        self.assertEqual(dac.MID_CODE, 527.5)
        self.assertEqual(sum(dac.FALL_UNITS) + sum(dac.RISE_UNITS) + dac.DUMMY_UNITS, dac.UNITS)

    def test_state_is_taken_before_each_conversion(self):
        params = ideal()
        codes, states = loop.convert([0.1, 0.1, 0.1], params, state=(0.01, -0.02))
        self.assertEqual(tuple(states[0]), (0.01, -0.02))
        code, following = loop.step(0.1, params, (0.01, -0.02))
        self.assertEqual(code, codes[0])
        self.assertAlmostEqual(following[0], states[1][0], places=15)
        self.assertAlmostEqual(following[1], states[1][1], places=15)

    def test_positive_x2_lowers_the_code(self):
        params = ideal()
        low, _ = loop.step(0.0, params, (0.0, 20 * LSB))
        high, _ = loop.step(0.0, params, (0.0, -20 * LSB))
        self.assertLess(low, 527)
        self.assertGreater(high, 528)

    def test_static_error_shifts_the_code(self):
        params = ideal(static_input=(-1.0, 1.0), static_error=(3.0, 3.0))
        codes, _ = loop.convert(np.full(300, 0.0101), params)
        self.assertAlmostEqual(float(np.mean(codes[44:])), 0.0101 / LSB + dac.MID_CODE + 3, delta=0.05)


class Mismatch(unittest.TestCase):
    def test_each_unit_is_drawn_on_its_own(self):
        rng = np.random.default_rng(5)
        array = dac.drawn(1.0, 4.0, 0.0, rng, 4000)
        sigma = dac.unit_sigma(4.0)
        self.assertAlmostEqual(sigma, 0.005)
        for step, units in ((0, 256), (4, 16), (10, 1)):
            spread = float(np.std(array.rise_p[:, step]))
            self.assertAlmostEqual(spread / (sigma * math.sqrt(units)), 1.0, delta=0.06)
        self.assertAlmostEqual(float(np.mean(array.rise_p[:, 0])), 256.0, delta=0.01)

    def test_nominal_moves_are_half_the_weight(self):
        array = dac.nominal(9e-15, 0.0)
        up, down = array.moves(VREF)
        np.testing.assert_allclose(up[0] / (LSB / 2), dac.WEIGHTS, rtol=1e-12)
        np.testing.assert_allclose(down[0] / (LSB / 2), dac.WEIGHTS, rtol=1e-12)


class Worst(unittest.TestCase):
    def test_lowest_in_either_order(self):
        self.assertEqual(spectrum.worst([74.0, 68.5, 80.2]), (1, 68.5))
        self.assertEqual(spectrum.worst([80.2, 74.0, 68.5]), (2, 68.5))
        self.assertEqual(spectrum.worst([68.5, 80.2, 74.0]), (0, 68.5))

    def test_no_draws_or_nan_fails(self):
        for values in ([], [70.0, float("nan")]):
            with self.assertRaises(spectrum.SpectrumError):
                spectrum.worst(values)


class Spectrum(unittest.TestCase):
    def test_known_tone_over_known_spurs(self):
        # 60 small tones on in-band bins are noise of exactly known power, and strong tones
        # off their bins above the band must leak nothing into it
        rng = np.random.default_rng(11)
        time = np.arange(spectrum.POINTS)
        harmonics = {spectrum.CYCLES * order + shift for order in range(1, 31) for shift in (-1, 0, 1)}
        free = [bin for bin in range(3, 512) if bin not in harmonics]
        for level in (-70.0, -85.0):
            amplitude = spectrum.AMPLITUDE * 10 ** (level / 20) / math.sqrt(60)
            record = spectrum.tone(spectrum.POINTS)
            for bin in rng.choice(free, 60, replace=False):
                record += amplitude * np.sin(2 * np.pi * bin * time / spectrum.POINTS + rng.uniform(0, 6))
            for frequency in (97.3e3, 211.7e3, 404.9e3):
                record += 0.01 * np.sin(2 * np.pi * frequency * time / spectrum.RATE)
            sndr, _ = spectrum.figures(record)
            self.assertAlmostEqual(sndr, -level, delta=0.5)

    def test_white_noise_reads_without_bias(self):
        # one record scatters by about 0.27 dB, so the mean of 16 is held tighter
        rng = np.random.default_rng(13)
        errors = []
        for _ in range(16):
            record = spectrum.tone(spectrum.POINTS) + 2e-4 * rng.standard_normal(spectrum.POINTS)
            sndr, _ = spectrum.figures(record)
            errors.append(sndr - spectrum.expected_sndr(spectrum.AMPLITUDE, 2e-4))
        self.assertLess(abs(float(np.mean(errors))), 0.2)
        self.assertLess(max(abs(value) for value in errors), 1.0)

    def test_known_harmonic(self):
        time = np.arange(spectrum.POINTS)
        record = spectrum.tone(spectrum.POINTS) + spectrum.AMPLITUDE * 10 ** (-80 / 20) * \
            np.sin(2 * np.pi * 3 * spectrum.TONE * time / spectrum.RATE + 0.3)
        sndr, sfdr = spectrum.figures(record)
        self.assertAlmostEqual(sfdr, 80.0, delta=0.5)
        self.assertAlmostEqual(sndr, 80.0, delta=0.5)

    def test_shaped_noise_above_the_band_stays_out(self):
        # second-order shaped noise 30 dB above the white floor in total, a tenth of it in
        # the band; the mean of 8 records is held to the expected figure
        rng = np.random.default_rng(12)
        inband = (3e-5 ** 2 + (5e-4) ** 2 * 6 * inband_fraction_second_order()) / 16
        expected = 10 * math.log10(spectrum.AMPLITUDE ** 2 / 2 / inband)
        readings = []
        for _ in range(8):
            shaped = np.diff(5e-4 * rng.standard_normal(spectrum.POINTS + 2), 2)
            white = 3e-5 * rng.standard_normal(spectrum.POINTS)
            readings.append(spectrum.figures(spectrum.tone(spectrum.POINTS) + shaped + white)[0])
        self.assertAlmostEqual(float(np.mean(readings)), expected, delta=0.3)

    def test_wrong_length_or_nan_fails(self):
        with self.assertRaises(spectrum.SpectrumError):
            spectrum.figures(np.zeros(1000))
        record = spectrum.tone(spectrum.POINTS)
        record[5] = np.nan
        with self.assertRaises(spectrum.SpectrumError):
            spectrum.figures(record)


def inband_fraction_second_order(osr=16, points=20000):
    """Mean of |1 - z^-1|^4 over the band, against its mean of 6 over the whole spectrum."""
    frequency = (np.arange(points) + 0.5) / points * 0.5 / osr
    return float(np.mean(np.abs(1 - np.exp(-2j * np.pi * frequency)) ** 4)) / 6


class Noise(unittest.TestCase):
    def test_white_density_over_a_window(self):
        density, window = 25e-9, 62.5e-9
        variance = noise.window_variance([1.0, 1e11], [density, density], window)
        self.assertAlmostEqual(variance / (density ** 2 / (2 * window)), 1.0, delta=0.02)

    def test_sampled_white_noise_keeps_its_variance(self):
        density, window, rate = 25e-9, 62.5e-9, 1e6
        frequency = np.fft.rfftfreq(4096, 1 / rate)
        psd = noise.sampled_psd([1.0, 1e10], [density, density], window, rate, frequency)
        sequence = noise.coloured(psd, rate, np.random.default_rng(3), (8, 4096))
        self.assertAlmostEqual(float(np.var(sequence)) / (density ** 2 / (2 * window)), 1.0, delta=0.06)


class Parameters(unittest.TestCase):
    def test_round_trip_through_json(self):
        params = ideal(gain=18.5)
        folder = pathlib.Path(tempfile.mkdtemp())
        (folder / "parameters.json").write_text(params.to_json())
        self.assertEqual(loop.load(folder / "parameters.json"), params)

    def test_garbled_values_fail(self):
        for name, value in (("gain", float("nan")), ("gain", "17"), ("a1", 1.5), ("a2", 0.0), ("k", 1.2),
                            ("unit_capacitance", -1e-15), ("fall_units", (256,) * 11),
                            ("amp_noise_density", (1e-8,)), ("static_error", (0.0, 0.0, 1.0))):
            with self.assertRaises((loop.ParameterError, static.StaticError), msg=name):
                ideal(**{name: value})

    def test_missing_value_or_source_fails(self):
        values = json.loads(ideal().to_json())
        for name in ("gain", "sources"):
            partial = dict(values)
            del partial[name]
            with self.assertRaises(loop.ParameterError, msg=name):
                loop.from_mapping(partial)
        values["sources"] = dict(values["sources"])
        del values["sources"]["a2"]
        with self.assertRaises(loop.ParameterError):
            loop.from_mapping(values)

    def test_missing_or_garbled_file_fails(self):
        folder = pathlib.Path(tempfile.mkdtemp())
        with self.assertRaises(loop.ParameterError):
            loop.load(folder / "parameters.json")
        (folder / "parameters.json").write_text(ideal().to_json()[:-40])
        with self.assertRaises(loop.ParameterError):
            loop.load(folder / "parameters.json")


class StaticTable(unittest.TestCase):
    def test_reads_each_corner_sorted(self):
        inputs, errors = static.read(CASES / "model_static_error.csv", "tt")
        self.assertEqual(inputs, (-0.9, 0.0, 0.9))
        self.assertEqual(errors, (0.4, 0.0, -0.4))
        inputs, errors = static.read(CASES / "model_static_error.csv", "ss_cold")
        self.assertEqual(errors, (-0.6, 0.0, 0.6))

    def test_interpolates_between_rows(self):
        inputs, errors = static.read(CASES / "model_static_error.csv", "tt")
        self.assertAlmostEqual(float(static.error_at(inputs, errors, 0.45)), -0.2)
        self.assertAlmostEqual(float(static.error_at(inputs, errors, -0.45)), 0.2)

    def test_missing_corner_or_file_fails(self):
        with self.assertRaises(static.StaticError):
            static.read(CASES / "model_static_error.csv", "ff_hot")
        with self.assertRaises(static.StaticError):
            static.read(CASES / "model_static_missing.csv", "tt")

    def test_garbled_table_fails(self):
        for name in ("model_static_garbled.csv", "model_static_no_header.csv"):
            with self.assertRaises(static.StaticError, msg=name):
                static.read(CASES / name, "tt")
        folder = pathlib.Path(tempfile.mkdtemp())
        cases = {
            "no_comment.csv": "corner,input_v,error_lsb\ntt,-1,0\ntt,1,0\n",
            "unknown_corner.csv": "# run\ncorner,input_v,error_lsb\nnokit,-1,0\ntt,-1,0\ntt,1,0\n",
            "repeated.csv": "# run\ncorner,input_v,error_lsb\ntt,-1,0\ntt,-1,0.5\ntt,1,0\n",
            "short_row.csv": "# run\ncorner,input_v,error_lsb\ntt,-1\ntt,1,0\n",
            "infinite.csv": "# run\ncorner,input_v,error_lsb\ntt,-1,inf\ntt,1,0\n",
        }
        for name, text in cases.items():
            (folder / name).write_text(text)
            with self.assertRaises(static.StaticError, msg=name):
                static.read(folder / name, "tt")

    def test_span_short_of_the_tone_fails(self):
        inputs, _ = static.read(CASES / "model_static_error.csv", "tt")
        static.check_span(inputs, -0.891, 0.891)
        with self.assertRaises(static.StaticError):
            static.check_span(inputs, -0.95, 0.95)


def search_waves(after_one, after_zero=None, turn_time=0.4e-9, high=1.2, plan=None):
    """Clock, decision, input and outputs of the search run for a comparator of known thresholds.

    The comparator decides 1 when cmpp - cmpn lies below after_one if its last decision was
    a 1, or below after_zero if it was a 0, and the bench moves the search value after each
    test as the deck does. The losing output turns back down turn_time after each clock edge.
    """
    plan = blocks.search_plan() if plan is None else plan
    after_zero = after_one if after_zero is None else after_zero
    period, step = blocks.PERIOD, 0.05e-9
    time = np.arange(0, (len(plan) + 0.25) * period, step)
    phase = np.mod(time, period)
    clock = np.where((phase > period / 2) & (phase < period), high, 0.0)
    difference = np.zeros_like(time)
    decision = np.zeros_like(time)
    lower = np.zeros_like(time)
    value, last = 0.0, True
    for cycle, (role, *values) in enumerate(plan):
        level = {"preset": values[0], "test": value, "turn": value + values[0]}[role]
        edge = (cycle + 0.5) * period
        change = (cycle - 0.5) * period + blocks.INPUT_CHANGE
        difference[time >= change] = level
        last = level < (after_one if last else after_zero)
        decision[time >= edge + 1e-9] = high if last else 0.0
        rising = (time >= edge) & (time < edge + turn_time)
        lower[rising] = (time[rising] - edge) / turn_time * 0.4 * high
        falling = (time >= edge + turn_time) & (time < edge + period / 2)
        lower[falling] = np.maximum(0.0, 0.4 * high - (time[falling] - edge - turn_time) / 1e-9 * high)
        if role == "test":
            value += values[1] if last else -values[1]
    waves = {"v(clk)": clock, "v(deca)": decision, "v(cmpp)": difference / 2, "v(cmpn)": -difference / 2,
             "v(xcmp.outp)": lower, "v(xcmp.outn)": np.full_like(time, high)}
    return time, waves


def pwl_points(text):
    numbers = [float(value) for value in text[text.index("(") + 1:text.rindex(")")].split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


class Comparator(unittest.TestCase):
    def test_known_threshold_of_either_sign(self):
        for threshold in (7.3e-3, -15.1e-3, 0.0):
            offset, hysteresis, turn = blocks.search_point(*search_waves(threshold), 1.2)
            self.assertAlmostEqual(offset, -threshold, delta=5e-6)
            self.assertAlmostEqual(hysteresis, 0.0, delta=10e-6)
            self.assertAlmostEqual(turn, 0.4e-9, delta=0.1e-9)

    def test_hysteresis_of_either_sign(self):
        for after_zero, expected in ((1.5e-3, 0.5e-3), (0.7e-3, -0.3e-3)):
            offset, hysteresis, _ = blocks.search_point(*search_waves(1e-3, after_zero), 1.2)
            self.assertAlmostEqual(hysteresis, expected, delta=10e-6)
            self.assertAlmostEqual(offset, -(1e-3 + after_zero) / 2, delta=5e-6)

    def test_turn_time_is_read_at_the_turn_cycles(self):
        _, _, turn = blocks.search_point(*search_waves(2e-3, turn_time=0.9e-9), 1.2)
        self.assertAlmostEqual(turn, 0.9e-9, delta=0.1e-9)

    def test_threshold_outside_the_span_fails(self):
        for threshold in (30e-3, -30e-3):
            with self.assertRaises(blocks.BlockError):
                blocks.search_point(*search_waves(threshold), 1.2)

    def test_hysteresis_beyond_the_second_search_fails(self):
        with self.assertRaises(blocks.BlockError):
            blocks.search_point(*search_waves(1e-3, 4e-3), 1.2)

    def test_stuck_decision_fails(self):
        time, waves = search_waves(0.0)
        waves["v(deca)"] = np.full_like(time, 1.2)
        with self.assertRaises(blocks.BlockError):
            blocks.search_point(time, waves, 1.2)

    def test_outputs_that_never_rise_fail(self):
        time, waves = search_waves(0.0)
        waves["v(xcmp.outp)"] = np.zeros_like(time)
        waves["v(xcmp.outn)"] = np.zeros_like(time)
        with self.assertRaises(blocks.BlockError):
            blocks.search_point(time, waves, 1.2)

    def test_preset_that_came_out_wrong_fails(self):
        plan = blocks.search_plan()
        time, waves = search_waves(0.0)
        first = next(cycle for cycle, (role, *_) in enumerate(plan) if role == "preset")
        edge = (first + 0.5) * blocks.PERIOD
        waves["v(deca)"][(time > edge + 1e-9) & (time < edge + blocks.PERIOD)] = 0.0
        with self.assertRaises(blocks.BlockError):
            blocks.search_point(time, waves, 1.2)

    def test_search_that_does_not_close_fails(self):
        plan = [(role, values[0], 1e-3) if role == "test" else (role, *values)
                for role, *values in blocks.search_plan()]
        with self.assertRaises(blocks.BlockError):
            blocks.search_point(*search_waves(0.3e-3, plan=plan), 1.2, plan=plan)

    def test_short_run_fails(self):
        time, waves = search_waves(0.0)
        short = time < 20 * blocks.PERIOD
        with self.assertRaises(blocks.BlockError):
            blocks.search_point(time[short], {name: wave[short] for name, wave in waves.items()}, 1.2)

    def test_each_window_moves_the_search_value_by_its_step(self):
        plan = blocks.search_plan()
        force, mask, window = blocks.search_sources(plan)
        time, height = pwl_points(window)
        width = blocks.STEP_WINDOW[1] - blocks.STEP_WINDOW[0]
        scale = blocks.SEARCH_CAPACITANCE / width
        steps = [values[1] for role, *values in plan if role == "test"]
        moves = []
        for cycle, (role, *values) in enumerate(plan):
            if role != "test":
                continue
            edge = (cycle + 0.5) * blocks.PERIOD
            inside = (time >= edge) & (time <= edge + blocks.PERIOD)
            moves.append(scale * np.trapezoid(height[inside], time[inside]) / blocks.SEARCH_CAPACITANCE)
        np.testing.assert_allclose(moves, steps, rtol=1e-6)
        self.assertAlmostEqual(steps[0], blocks.SEARCH_SPAN / 2)

    def test_input_and_search_value_move_while_the_latch_holds(self):
        # after the clock falls, where the decision is read, and 15 ns (ten time constants
        # of 10 kohm and 150 fF) before the next decision
        force, mask, window = blocks.search_sources(blocks.search_plan())
        for text in (force, mask, window):
            time, _ = pwl_points(text)
            phase = np.mod(time[1:] - blocks.PERIOD / 2, blocks.PERIOD)
            self.assertTrue(np.all(phase > blocks.PERIOD / 2))
            self.assertTrue(np.all(phase < blocks.PERIOD - 13e-9))
        self.assertLessEqual(blocks.INPUT_CHANGE, blocks.PERIOD - 15e-9)


class Netlist(unittest.TestCase):
    def test_cdac_halves_from_the_cell(self):
        text = (CASES.parent.parent / "cells" / "cdac.spice").read_text()
        fall, rise, dummy, shape, wire = blocks.dac_units(blocks.subcircuit(text, "cdac"))
        self.assertEqual(fall, dac.FALL_UNITS)
        self.assertEqual(rise, dac.RISE_UNITS)
        self.assertEqual(dummy, 1)
        self.assertAlmostEqual(shape[0] * shape[1] * 1e12, 5.7121)
        self.assertAlmostEqual(wire, 100e-15)

    def test_missing_or_unknown_capacitor_fails(self):
        text = (CASES.parent.parent / "cells" / "cdac.spice").read_text()
        for changed in (text.replace("XC0 TOP B0", "* XC0 TOP B0"),
                        text.replace("XCDUMMY TOP BDUMMY", "XCDUMMY TOP BDUMMY cap_cmim w=2.39u l=2.39u m=1\nXCX TOP BDUMMY"),
                        text.replace("XC9B TOP B9B cap_cmim w=2.39u", "XC9B TOP B9B cap_cmim w=2.5u")):
            with self.assertRaises(blocks.BlockError):
                blocks.dac_units(blocks.subcircuit(changed, "cdac"))

    def test_printed_figures(self):
        text = "gain_pos            =  1.78528e+01\nres_zero = -2.1e-05\ngain = 17.85\ngain = 17.84\nbad = nan\n"
        self.assertEqual(blocks.printed(text, ["gain_pos", "res_zero"]), {"gain_pos": 17.8528, "res_zero": -2.1e-05})
        for names in (["gain"], ["missing"], ["bad"]):
            with self.assertRaises(blocks.BlockError, msg=names):
                blocks.printed(text, names)


if __name__ == "__main__":
    unittest.main()
