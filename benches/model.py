"""Model bench: block runs at the corner, then 50 mismatch draws of a -1 dBFS tone near 1 kHz."""

import argparse
import math
import pathlib
import resource
import sys
import time

import numpy as np

from model import blocks, dac, loop, noise, recovery, spectrum, static

DRAWS = 50
BASE_SEED = 20261219
# The row comparator_offset_spread holds the comparator's offset to a sigma of 3 mV, so the
# ramp from rest and after an overload is judged with the offset at 3.5 times that.
OFFSET_BOUND = 3.5 * 3.0e-3


def seeds(env):
    """Fixed seeds for the DAC draws and the noise, moved by a signoff sample's seed."""
    sample = int(env["SIGNOFF_SEED"]) if env["SIGNOFF_SEED"] else 0
    return np.random.default_rng([BASE_SEED, sample, 1]), np.random.default_rng([BASE_SEED, sample, 2])


def records(params, env):
    """Codes of every draw: all errors, all but mismatch, and mismatch alone."""
    dac_rng, noise_rng = seeds(env)
    length = spectrum.SETTLE + spectrum.POINTS
    vin = spectrum.tone(length)
    mismatched = dac.drawn(params.unit_capacitance, params.unit_area, params.top_parasitic, dac_rng, DRAWS,
                           params.fall_units, params.rise_units, params.dummy_units)
    matched = dac.nominal(params.unit_capacitance, params.top_parasitic, params.fall_units,
                          params.rise_units, params.dummy_units, draws=DRAWS)

    # with and without mismatch share each draw's noise, so their difference is the mismatch
    errors = loop.thermal(params, noise_rng, DRAWS, length)
    doubled = loop.Errors(*(np.concatenate([value, value]) for value in vars(errors).values()))
    beyond = np.zeros(2 * DRAWS, dtype=int)
    noisy, _ = loop.run(vin, params, dac.stack([mismatched, matched]), doubled, beyond_linear=beyond)
    alone, _ = loop.run(vin, params, mismatched, loop.quiet(DRAWS, length), offsets=False, static_error=False)
    window = slice(spectrum.SETTLE, length)
    return noisy[:DRAWS, window], noisy[DRAWS:, window], alone[:, window], 100 * float(np.max(beyond)) / length


def measured(codes, params):
    return spectrum.figures((codes - dac.MID_CODE) * params.lsb)


def report(params, extras, figures, beyond_linear, cpu):
    sndr_all, sfdr_all, sndr_matched, sndr_alone = figures
    worst, sndr = spectrum.worst(sndr_all)
    _, mismatch_sndr = spectrum.worst(sndr_alone)
    _, sfdr = spectrum.worst(sfdr_all)
    print(f"sndr = {sndr:.2f}")
    print(f"mismatch_sndr = {mismatch_sndr:.2f}")
    print(f"sfdr = {sfdr:.2f}")
    print(f"mismatch_cost = {sndr_matched[worst] - sndr:.2f}")
    print(f"sndr_median = {np.median(sndr_all):.2f}")
    print(f"sndr_without_mismatch = {np.min(sndr_matched):.2f}")
    print(f"worst_draw = {worst}")
    # windows in which the amplifier left its linear range, worst draw, settling included
    print(f"amp_beyond_linear = {beyond_linear:.3f}")
    # front-end static error left after a best-fit line, from the table the model reads
    print(f"static_residual = {static.line_residual(params.static_input, params.static_error):.4f}")
    # the ramp from rest and after an overload with the comparator offset at either bound
    offsets = (OFFSET_BOUND, -OFFSET_BOUND)
    start, start_offset = recovery.worst(recovery.start_error, params, offsets)
    overload, overload_offset = max(recovery.worst(recovery.overload_error, params, offsets, sign) for sign in (1, -1))
    print(f"offset_start_error = {start:.3f}")
    print(f"offset_start_at_mv = {start_offset * 1e3:.2f}")
    print(f"offset_overload_error = {overload:.3f}")
    print(f"offset_overload_at_mv = {overload_offset * 1e3:.2f}")

    # parameters and the runs that gave them
    source = {**params.sources, **extras["sources"]}
    array = params.array()
    amp_rms = math.sqrt(noise.window_variance(params.amp_noise_frequency, params.amp_noise_density,
                                              params.amp_window))
    rows = [
        ("unit_capacitance_ff", params.unit_capacitance * 1e15, "unit_capacitance"),
        ("unit_area_um2", params.unit_area, "unit_area"),
        ("unit_sigma_pct", 100 * dac.unit_sigma(params.unit_area), "unit_area"),
        ("dac_units", sum(params.fall_units) + sum(params.rise_units) + params.dummy_units, "fall_units"),
        ("top_parasitic_ff", params.top_parasitic * 1e15, "top_parasitic"),
        ("top_attenuation", float(array.attenuation()[0]), "top_parasitic"),
        ("gain", params.gain, "gain"),
        ("amp_offset_mv", params.amp_offset * 1e3, "amp_offset"),
        ("amp_window_ns", params.amp_window * 1e9, "amp_window"),
        ("amp_noise_uv", amp_rms * 1e6, "amp_noise_density"),
        ("amp_linear_low_mv", params.amp_linear_low * 1e3, "amp_linear_low"),
        ("amp_linear_high_mv", params.amp_linear_high * 1e3, "amp_linear_high"),
        ("amp_swing_low_mv", min(params.amp_swing_output) * 1e3, "amp_swing_output"),
        ("amp_swing_high_mv", max(params.amp_swing_output) * 1e3, "amp_swing_output"),
        ("side_low_v", params.side_low, "side_low"),
        ("side_high_v", params.side_high, "side_high"),
        ("side_above_supply_mv", extras["side_above_supply"] * 1e3, "side_high"),
        ("a1", params.a1, "a1"),
        ("a2", params.a2, "a2"),
        ("k", params.k, "k"),
        ("cp_ff", params.cp * 1e15, "k"),
        ("cres_ff", params.cres * 1e15, "cres"),
        ("cint1_ff", params.cint1 * 1e15, "cint1"),
        ("cint2_ff", params.cint2 * 1e15, "cint2"),
        ("comparator_offset_mv", params.comparator_offset * 1e3, "comparator_offset"),
        ("comparator_hysteresis_mv", extras["comparator_hysteresis"] * 1e3, "comparator_offset"),
        ("comparator_turn_ns", extras["comparator_turn"] * 1e9, "comparator_offset"),
        ("comparator_window_ns", extras["comparator_window"] * 1e9, "comparator_window"),
        ("comparator_gm_integral_ff", extras["comparator_gm_integral"] * 1e15, "comparator_gm_integral"),
        ("comparator_drain_noise_pa", extras["comparator_drain_noise"] * 1e12, "comparator_drain_noise"),
        ("comparator_gamma", extras["comparator_gamma"], "comparator_drain_noise"),
        ("comparator_noise_uv", params.comparator_noise * 1e6, "comparator_noise"),
        ("sampling_noise_uv", math.sqrt(2 * noise.kt(params.temperature) / float(array.top_p()[0])) * 1e6,
         "unit_capacitance"),
        ("static_error_max_lsb", max(abs(value) for value in params.static_error), "static_error"),
        ("ntf_inband_db", loop.inband_attenuation(params.gain, params.a1, params.a2, params.k), "gain"),
    ]
    for name, value, key in rows:
        print(f"{name} = {value:.6g}  ({source[key]})")
    print(f"cpu_seconds = {cpu:.1f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--static-table", type=pathlib.Path, default=static.TABLE,
                        help="static error table (default: the committed model/static_error.csv)")
    args = parser.parse_args()
    try:
        env = blocks.environment()
        folder = pathlib.Path(env["SIGNOFF_DIR"])
        params, extras = blocks.parameters(env, folder, args.static_table)
        static.check_span(params.static_input, -spectrum.AMPLITUDE, spectrum.AMPLITUDE)
    except (blocks.BlockError, loop.ParameterError, static.StaticError) as error:
        sys.exit(f"model: {error}")
    (folder / "parameters.json").write_text(params.to_json())

    start = time.process_time()
    with_all, without_mismatch, mismatch_alone, beyond_linear = records(params, env)
    sndr_all, sfdr_all = measured(with_all, params)
    sndr_matched, _ = measured(without_mismatch, params)
    sndr_alone, _ = measured(mismatch_alone, params)
    draws_cpu = time.process_time() - start
    # codes of the worst draw, for the datasheet's spectrum
    np.save(folder / "worst_draw.npy", with_all[spectrum.worst(sndr_all)[0]])
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"draws_cpu_seconds = {draws_cpu:.1f}")
    report(params, extras, (sndr_all, sfdr_all, sndr_matched, sndr_alone), beyond_linear,
           time.process_time() + children.ru_utime + children.ru_stime)


if __name__ == "__main__":
    main()
