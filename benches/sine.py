"""Whole converter on transistors converting a -1 dBFS 25 kHz sine after reset, and the model
on the same input with its track lag and without it."""

import argparse
import math
import pathlib
import sys

import numpy as np

from benches import measure
from benches.adc import (CODE_BITS, CYCLES, LOOP_PROBES, PERIOD, RESET_END, ROOT, UNITS, clock,
                         compile_logic, environment, spiceinit, supplies, transient,
                         transient_beside_model)
from model import blocks, loop, spectrum

FREQUENCY = 25e3
AMPLITUDE = spectrum.AMPLITUDE
CONVERSIONS = 40
FIRST_JUDGED = 5
PROBES = {**LOOP_PROBES, **{name: f"v({name})" for name in CODE_BITS}}


class SineError(Exception):
    pass


# input

def zero_crossing():
    """Where the sine rises through zero, within 4 ns of the first sampling edge at tt."""
    return RESET_END + 13 * PERIOD


def differential(time):
    """The source's differential voltage (V)."""
    return AMPLITUDE * np.sin(2 * math.pi * FREQUENCY * (np.asarray(time, dtype=float) - zero_crossing()))


def slope(time):
    """Its rate of change (V/s)."""
    phase = 2 * math.pi * FREQUENCY * (np.asarray(time, dtype=float) - zero_crossing())
    return 2 * math.pi * FREQUENCY * AMPLITUDE * np.cos(phase)


def stop_time(conversions):
    return RESET_END + (conversions + 1) * CYCLES * PERIOD + 4 * PERIOD


def deck(env, vvp, conversions):
    vdd, vddd = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VDDD"])
    vref, vcm = float(env["SIGNOFF_VREF"]), float(env["SIGNOFF_VCM"])
    stop = stop_time(conversions)
    phase = -360 * FREQUENCY * zero_crossing()

    def source(turn):
        return f"SIN({vcm} {AMPLITUDE / 2} {FREQUENCY} 0 0 {phase + turn:.6f})"

    logic = (ROOT / "benches" / "ctrl_io.inc").read_text().replace("@VVP@", str(vvp))
    ports = " ".join(["VINP VINN VREF VCM VDDA VDDD VSS TRACK TOPRST CMPCLK AMPEN RESRST INT1 INT2 LFRST"]
                     + [f"UP{bit}" for bit in range(10, -1, -1)]
                     + [f"DN{bit}" for bit in range(10, -1, -1)] + ["DEC"])
    saves = " ".join(PROBES.values())
    return f"""nilshape whole converter, -1 dBFS 25 kHz sine
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include {blocks.stdcells()}

* integration settings of the adc bench
.option reltol=1e-3 method=trap
.include {ROOT / 'cells' / 'nilshape.spice'}

* supplies behind their source impedances
{supplies(vdd, vddd, vref, vcm)}

* {AMPLITUDE} V differential at {FREQUENCY / 1e3:g} kHz, 50 ohm a side
VINDP SRCP 0 {source(0)}
RINP SRCP VINP 50
VINDN SRCN 0 {source(180)}
RINN SRCN VINN 50

* clock and reset
{clock(vddd)}
VRST RST_N 0 PWL(0 0 {RESET_END} 0 {RESET_END + 100e-12} {vddd})

{logic}
XDUT {ports} nilshape

{transient(saves, stop, "2n")}
"""


# figures

def misses(codes, model, first=FIRST_JUDGED):
    """Conversions (counted from 1) from first on where the model's code is not the transistors'."""
    codes, model = np.asarray(codes), np.asarray(model)
    if codes.shape != model.shape or codes.ndim != 1:
        raise SineError(f"{codes.size} codes against {model.size} model codes")
    return [number + 1 for number in range(first - 1, len(codes)) if codes[number] != model[number]]


def behind(codes, model, slopes, numbers):
    """How many of the missed conversions have the code behind the model, on the side the
    slope predicts for a lag the model lacks (below it on a rising input)."""
    return sum(1 for number in numbers
               if np.sign(model[number - 1] - codes[number - 1]) == np.sign(slopes[number - 1]))


def report(env, time, waves, cpu_seconds, params, conversions):
    vddd, vref = float(env["SIGNOFF_VDDD"]), float(env["SIGNOFF_VREF"])
    lsb = 2 * vref / UNITS
    codes = measure.read_codes(time, waves["valid"], [waves[name] for name in CODE_BITS], vddd)
    starts = measure.crossings(time, waves["toprst"], vddd / 2, rising=True)
    starts = starts[starts > RESET_END]
    samples = measure.crossings(time, waves["toprst"], vddd / 2, rising=False)
    samples = samples[samples > RESET_END]
    if len(starts) < conversions or len(samples) < conversions or len(codes) < conversions:
        raise SineError(f"{len(starts)} frame starts, {len(samples)} sampling edges and {len(codes)} codes, "
                        f"where {conversions} conversions are needed")
    samples, codes = samples[:conversions], np.array(codes[:conversions])
    if starts[conversions - 1] + 28.5 * PERIOD > time[-1]:
        raise SineError("the last conversion's INT1 lies after the run")

    # the source at each sampling edge, and its slope, which the model's lag acts on
    vin, rate = differential(samples), slope(samples)
    expected = UNITS / 2 - 0.5 + vin / lsb
    lag = (vin - loop.sampled(params, vin, rate)) / lsb

    first = np.interp(samples - 0.5 * PERIOD, time, waves["iap"] - waves["ian"])
    second = np.interp(samples - 2.5 * PERIOD, time,
                       (waves["cmpp"] - waves["topp"]) - (waves["cmpn"] - waves["topn"]))
    states = list(zip(first, second))
    free, _ = loop.convert(vin, params, slope=rate)
    free_held, _ = loop.convert(vin, params)
    one_step = np.array([loop.step(value, params, state, speed)[0]
                         for value, state, speed in zip(vin, states, rate)])
    one_step_held = np.array([loop.step(value, params, state)[0] for value, state in zip(vin, states)])
    for number in range(conversions):
        print(f"conversion {number + 1:2d}: code {codes[number]:4d}, model {free[number]:4d}, "
              f"model one step {one_step[number]:4d}, without lag {one_step_held[number]:4d}, "
              f"input {expected[number]:8.2f}, lag {lag[number]:+.3f}")

    def at(cycles):
        return np.interp(starts[:conversions] + cycles * PERIOD, time, waves["topp"] - waves["topn"])

    residue = at(23.9)
    cres = np.interp(starts[:conversions] + 26.5 * PERIOD, time, waves["rap"] - waves["ran"])
    x1 = np.interp(starts[:conversions] + 28.5 * PERIOD, time, waves["iap"] - waves["ian"])
    x2 = np.interp(starts[:conversions] + 9.5 * PERIOD, time,
                   (waves["cmpp"] - waves["topp"]) - (waves["cmpn"] - waves["topn"]))
    shaping, gain = measure.filter_error(residue[FIRST_JUDGED - 2:], cres[FIRST_JUDGED - 2:],
                                         x1[FIRST_JUDGED - 2:], x2[FIRST_JUDGED - 2:], params.a1, params.a2)

    judged = slice(FIRST_JUDGED - 1, conversions)
    missed, missed_held = misses(codes, one_step), misses(codes, one_step_held)
    print(f"sine_error = {measure.ramp_error(codes, expected, FIRST_JUDGED, conversions):.3f}")
    print(f"model_rms_error = {measure.rms_difference(free[judged], codes[judged]):.3f}")
    print(f"model_one_step_error = {measure.rms_difference(one_step[judged], codes[judged]):.3f}")
    print(f"model_rms_error_without_lag = {measure.rms_difference(free_held[judged], codes[judged]):.3f}")
    print(f"model_one_step_error_without_lag = "
          f"{measure.rms_difference(one_step_held[judged], codes[judged]):.3f}")
    print(f"one_step_misses = {len(missed)}")
    print(f"one_step_misses_behind = {behind(codes, one_step, rate, missed)}")
    print(f"one_step_misses_without_lag = {len(missed_held)}")
    print(f"one_step_misses_without_lag_behind = {behind(codes, one_step_held, rate, missed_held)}")
    print(f"missed conversions: {' '.join(map(str, missed)) or 'none'}")
    print(f"lag_largest_lsb = {np.max(np.abs(lag)):.3f}")
    print(f"filter_error = {shaping:.2f}")
    print(f"loop_gain = {gain:.3f}")
    print(f"cpu_seconds = {cpu_seconds:.1f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--conversions", type=int, default=CONVERSIONS,
                        help=f"conversions after reset (default {CONVERSIONS}); a trial may run fewer")
    args = parser.parse_args()
    if args.conversions < FIRST_JUDGED + 1:
        sys.exit(f"sine: at least {FIRST_JUDGED + 1} conversions are needed")

    env = environment()
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    vvp = compile_logic(folder)
    spiceinit(folder)
    stop = stop_time(args.conversions)
    time, waves, cpu, params = transient_beside_model(folder, "sine", deck(env, vvp, args.conversions), PROBES,
                                                      stop)
    try:
        report(env, time, waves, cpu, params, args.conversions)
    except (measure.MeasureError, SineError) as error:
        sys.exit(f"sine: {error}")


if __name__ == "__main__":
    main()
