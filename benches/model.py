"""Model bench: block runs at the corner, then 50 mismatch draws of a -1 dBFS tone near 1 kHz,
and the worst draw's DAC converting the tone at frequencies across the band."""

import argparse
import csv
import math
import pathlib
import resource
import sys
import time

import numpy as np

from model import blocks, dac, loop, noise, recovery, spectrum, static

DRAWS = 50
BASE_SEED = 20261219
# The row comparator_offset_spread holds the comparator's offset to a sigma of 2.7 mV, so the
# ramp from rest and after an overload is judged with the offset at 3.5 times that.
OFFSET_BOUND = 3.5 * 2.7e-3
# prime counts of cycles in the record, from 1 kHz to the band edge; 167 (10.19 kHz) puts
# the third harmonic at 30.6 kHz, the highest tone whose third harmonic stays in band
SWEEP_CYCLES = (17, 59, 113, 167, 251, 337, 409, 509)
SWEEP_FILE = "frequency_sweep.csv"
SWEEP_HEADER = ["frequency_hz", "sndr_db", "sfdr_db", "sndr_without_lag_db", "sfdr_without_lag_db"]


class SweepError(Exception):
    pass


def seeds(env):
    """Fixed seeds for the DAC draws and the noise, moved by a signoff sample's seed."""
    sample = int(env["SIGNOFF_SEED"]) if env["SIGNOFF_SEED"] else 0
    return np.random.default_rng([BASE_SEED, sample, 1]), np.random.default_rng([BASE_SEED, sample, 2])


def sweep_seed(env):
    sample = int(env["SIGNOFF_SEED"]) if env["SIGNOFF_SEED"] else 0
    return np.random.default_rng([BASE_SEED, sample, 3])


def records(params, env):
    """Codes of every draw: all errors, all but mismatch, and mismatch alone; and the drawn DACs."""
    dac_rng, noise_rng = seeds(env)
    length = spectrum.SETTLE + spectrum.POINTS
    vin = spectrum.tone(length)
    slope = spectrum.tone_slope(length)
    mismatched = dac.drawn(params.unit_capacitance, params.unit_area, params.top_parasitic, dac_rng, DRAWS,
                           params.fall_units, params.rise_units, params.dummy_units)
    matched = dac.nominal(params.unit_capacitance, params.top_parasitic, params.fall_units,
                          params.rise_units, params.dummy_units, draws=DRAWS)

    # with and without mismatch share each draw's noise, so their difference is the mismatch
    errors = loop.thermal(params, noise_rng, DRAWS, length)
    doubled = loop.Errors(*(np.concatenate([value, value]) for value in vars(errors).values()))
    beyond = np.zeros(2 * DRAWS, dtype=int)
    noisy, _ = loop.run(vin, params, dac.stack([mismatched, matched]), doubled, beyond_linear=beyond,
                        slope=slope)
    # mismatch as the only error, so without the track lag too
    alone, _ = loop.run(vin, params, mismatched, loop.quiet(DRAWS, length), offsets=False, static_error=False)
    window = slice(spectrum.SETTLE, length)
    return (noisy[:DRAWS, window], noisy[DRAWS:, window], alone[:, window], 100 * float(np.max(beyond)) / length,
            mismatched)


def sweep(params, array, rng, cycles=SWEEP_CYCLES):
    """Rows of SWEEP_HEADER for the -1 dBFS tone at each count of cycles, converted by the
    DAC of array (one draw) with every error, and the same without the track lag.

    Every row goes through one run, whose cost is in its conversions and hardly in its rows.
    """
    length = spectrum.SETTLE + spectrum.POINTS
    frequencies = np.asarray(cycles, dtype=float) * spectrum.RATE / spectrum.POINTS
    count = len(frequencies)
    vin = np.array([spectrum.tone(length, frequency=frequency) for frequency in frequencies])
    slope = np.array([spectrum.tone_slope(length, frequency=frequency) for frequency in frequencies])

    # with and without the lag share the draw's noise, so their difference is the lag
    errors = loop.thermal(params, rng, count, length)
    doubled = loop.Errors(*(np.concatenate([value, value]) for value in vars(errors).values()))
    noisy, _ = loop.run(np.concatenate([vin, vin]), params, dac.take(array, [0] * (2 * count)), doubled,
                        slope=np.concatenate([slope, np.zeros_like(slope)]))
    rows = []
    for index, frequency in enumerate(frequencies):
        (sndr, sfdr), (sndr_without, sfdr_without) = (
            spectrum.figures((codes[spectrum.SETTLE:] - dac.MID_CODE) * params.lsb, frequency=frequency)
            for codes in (noisy[index], noisy[count + index]))
        rows.append([float(frequency), float(sndr), float(sfdr), float(sndr_without), float(sfdr_without)])
    return rows


def write_sweep(path, rows, corner):
    lines = [f"# -1 dBFS tone against frequency, worst draw's DAC, written by benches/model.py at {corner} "
             "(model)", ",".join(SWEEP_HEADER)]
    lines += [f"{row[0]:.3f}," + ",".join(f"{value:.3f}" for value in row[1:]) for row in rows]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_sweep(path):
    """Rows of a sweep file as a dict of arrays by column, rising in frequency."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise SweepError(f"cannot read {path}: {error.strerror}") from error
    body = [line for line in lines if not line.startswith("#")]
    rows = list(csv.reader(body))
    if not rows or rows[0] != SWEEP_HEADER:
        raise SweepError(f"{path} lacks the header {','.join(SWEEP_HEADER)}")
    if len(rows) < 3:
        raise SweepError(f"{path} holds fewer than two frequencies")
    try:
        values = np.array([[float(cell) for cell in row] for row in rows[1:]])
    except ValueError as error:
        raise SweepError(f"{path}: {error}") from error
    if values.shape[1:] != (len(SWEEP_HEADER),) or not np.all(np.isfinite(values)) \
            or np.any(np.diff(values[:, 0]) <= 0):
        raise SweepError(f"{path} holds a row that is short, not finite or out of order")
    return {name: values[:, index] for index, name in enumerate(SWEEP_HEADER)}


def report_sweep(rows):
    """The sweep's lines, and its worst figures with the lag in."""
    for row in rows:
        print("sweep " + " ".join(f"{name} {value:.2f}" for name, value in zip(SWEEP_HEADER, row)))
    table = np.array(rows)
    worst = int(np.argmin(table[:, 2]))
    print(f"sweep_sndr_min = {np.min(table[:, 1]):.2f}")
    print(f"sweep_sfdr_min = {table[worst, 2]:.2f}")
    print(f"sweep_sfdr_min_hz = {table[worst, 0]:.0f}")
    # the SFDR that the lag takes off at the worst frequency for it
    print(f"sweep_lag_sfdr_cost = {np.max(table[:, 4] - table[:, 2]):.2f}")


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
        ("track_lag_ns", float(loop.track_lag(params, 0.0)) * 1e9, "track_lag_p"),
        ("track_lag_max_ns", float(np.max(loop.track_lag(params, np.asarray(params.track_input)))) * 1e9,
         "track_lag_p"),
        ("track_lag_min_ns", float(np.min(loop.track_lag(params, np.asarray(params.track_input)))) * 1e9,
         "track_lag_p"),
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
    with_all, without_mismatch, mismatch_alone, beyond_linear, arrays = records(params, env)
    sndr_all, sfdr_all = measured(with_all, params)
    sndr_matched, _ = measured(without_mismatch, params)
    sndr_alone, _ = measured(mismatch_alone, params)
    draws_cpu = time.process_time() - start
    # codes of the worst draw, for the datasheet's spectrum
    worst = spectrum.worst(sndr_all)[0]
    np.save(folder / "worst_draw.npy", with_all[worst])

    start = time.process_time()
    rows = sweep(params, dac.take(arrays, [worst]), sweep_seed(env))
    write_sweep(folder / SWEEP_FILE, rows, env["SIGNOFF_CORNER"])
    sweep_cpu = time.process_time() - start
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"draws_cpu_seconds = {draws_cpu:.1f}")
    print(f"sweep_cpu_seconds = {sweep_cpu:.1f}")
    report_sweep(rows)
    report(params, extras, (sndr_all, sfdr_all, sndr_matched, sndr_alone), beyond_linear,
           time.process_time() + children.ru_utime + children.ru_stime)


if __name__ == "__main__":
    main()
