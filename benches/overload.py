"""Whole converter through an overload: reset, an input beyond full scale, then the 8 LSB ramp."""

import argparse
import pathlib
import sys

import numpy as np

from benches import measure
from benches.adc import (CODE_BITS, CYCLES, LOOP_PROBES, PERIOD, RESET_END, ROOT, UNITS, clock,
                         compile_logic, environment, spiceinit, supplies, transient,
                         transient_beside_model)
from model import blocks, loop

OVERLOAD = 1.3
OVERLOAD_CONVERSIONS = 9
RETURNED_CONVERSIONS = 15
CONVERSIONS = OVERLOAD_CONVERSIONS + RETURNED_CONVERSIONS
FIRST_JUDGED = 5
RECOVERY_LIMIT = 4
RAMP_LSB = 8
RAMP_CONVERSIONS = 19
# cycle of the frame at which the input leaves the overload, in the SAR of the last overloaded
# conversion, so that the next track sees the ramp alone
STEP_CYCLE = 20
PROBES = {
    **LOOP_PROBES,
    "lfrst": "v(lfrst)",
    **{name: f"v({name})" for name in CODE_BITS},
}


class OverloadError(Exception):
    pass


# measurements

def full_scale_codes(vin, lsb):
    """Ideal codes of the inputs, unclipped, so that an overload reads below 0 or above 1055."""
    return UNITS / 2 - 0.5 + np.asarray(vin, dtype=float) / lsb


def returned(ideal):
    """Index of the first conversion after the overload, whose input lies within full scale.

    The record must open with at least one conversion beyond full scale and stay within it
    from that index on.
    """
    beyond = (np.asarray(ideal) < -0.5) | (np.asarray(ideal) > UNITS - 0.5)
    if len(beyond) == 0 or not beyond[0]:
        raise OverloadError("the record does not open with an input beyond full scale")
    first = int(np.argmin(beyond)) if not np.all(beyond) else len(beyond)
    if first == len(beyond):
        raise OverloadError("the input never returns within full scale")
    if np.any(beyond[first:]):
        raise OverloadError(f"the input leaves full scale again after conversion {first + 1}")
    return first


def recovery_error(codes, ideal, back, first=FIRST_JUDGED, minimum=10):
    """Largest |code - ideal| from the first-th conversion after the input returns (index back).

    At least minimum conversions must be judged.
    """
    start = back + first - 1
    if len(codes) != len(ideal):
        raise OverloadError(f"{len(codes)} codes against {len(ideal)} inputs")
    if len(codes) - start < minimum:
        raise OverloadError(f"{max(len(codes) - start, 0)} conversions after the return are judged, "
                            f"where {minimum} are needed")
    errors = np.abs(np.asarray(codes[start:], dtype=float) - np.asarray(ideal[start:], dtype=float))
    return float(np.max(errors))


def held_frames(time, lfrst, samples, high):
    """Whether each conversion ran with the loop filter shorted, from LFRST in cycle 18.

    Outside reset the logic raises LFRST only to hold the loop filter after an overload.
    """
    moments = np.asarray(samples) + 6 * PERIOD
    if len(moments) == 0 or moments[-1] > time[-1]:
        raise OverloadError("a conversion ends after the run")
    return [bool(np.interp(moment, time, lfrst) > high / 2) for moment in moments]


def rule_holds(codes):
    """Conversions that the overload rule converts with the loop filter shorted: those after a
    code of 0 or 1055."""
    return [False] + [code in (0, UNITS - 1) for code in codes[:-1]]


# deck

def first_sample():
    return RESET_END + 15 * PERIOD


def inputs(env, sign, level=None):
    """The differential input as a function of time: the overload, then the ramp from level (V),
    by default 4 LSB below zero."""
    lsb = 2 * float(env["SIGNOFF_VREF"]) / UNITS
    frame = CYCLES * PERIOD
    back = first_sample() + OVERLOAD_CONVERSIONS * frame
    slope = RAMP_LSB * lsb / (RAMP_CONVERSIONS * frame)
    step = first_sample() + (OVERLOAD_CONVERSIONS - 1) * frame + (STEP_CYCLE - 12) * PERIOD
    start = -RAMP_LSB / 2 * lsb if level is None else level

    def differential(time):
        return np.where(time < step, sign * OVERLOAD, start + slope * (time - back))

    return differential, step


def stop_time():
    return RESET_END + (CONVERSIONS + 1) * CYCLES * PERIOD + 4 * PERIOD


def deck(env, vvp, sign, level=None):
    vdd, vddd = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VDDD"])
    vref, vcm = float(env["SIGNOFF_VREF"]), float(env["SIGNOFF_VCM"])
    stop = stop_time()
    differential, step = inputs(env, sign, level)
    back_level = float(differential(np.array(first_sample() + OVERLOAD_CONVERSIONS * CYCLES * PERIOD)))
    edge = 1e-9
    times = [0.0, step, step + edge, stop]
    values = differential(np.array(times))
    values[1] = values[0]

    def source(side):
        return "PWL(" + " ".join(f"{time:.6e} {vcm + side * value / 2:.6f}" for time, value in zip(times, values)) + ")"

    logic = (ROOT / "benches" / "ctrl_io.inc").read_text().replace("@VVP@", str(vvp))
    ports = " ".join(["VINP VINN VREF VCM VDDA VDDD VSS TRACK TOPRST CMPCLK AMPEN RESRST INT1 INT2 LFRST"]
                     + [f"UP{bit}" for bit in range(10, -1, -1)]
                     + [f"DN{bit}" for bit in range(10, -1, -1)] + ["DEC"])
    saves = " ".join(PROBES.values())
    return f"""nilshape whole converter, overload then the 8 LSB ramp
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include {blocks.stdcells()}

* integration settings of the adc bench
.option reltol=1e-3 method=trap
.include {ROOT / 'cells' / 'nilshape.spice'}

* supplies behind their source impedances
{supplies(vdd, vddd, vref, vcm)}

* {sign * OVERLOAD:+.2f} V differential, then the ramp from {back_level:+.4f} V, 50 ohm a side
VINDP SRCP 0 {source(1)}
RINP SRCP VINP 50
VINDN SRCN 0 {source(-1)}
RINN SRCN VINN 50

* clock and reset
{clock(vddd)}
VRST RST_N 0 PWL(0 0 {RESET_END} 0 {RESET_END + 100e-12} {vddd})

{logic}
XDUT {ports} nilshape

{transient(saves, stop, "2n")}
"""


# run

def report(env, time, waves, cpu_seconds, params):
    vddd, vref = float(env["SIGNOFF_VDDD"]), float(env["SIGNOFF_VREF"])
    lsb = 2 * vref / UNITS
    codes = measure.read_codes(time, waves["valid"], [waves[name] for name in CODE_BITS], vddd)
    samples = measure.crossings(time, waves["toprst"], vddd / 2, rising=False)
    samples = samples[samples > RESET_END]
    if len(samples) < CONVERSIONS or len(codes) < CONVERSIONS:
        raise OverloadError(f"{len(samples)} sampling edges and {len(codes)} codes, "
                            f"where {CONVERSIONS} conversions are needed")
    samples, codes = samples[:CONVERSIONS], codes[:CONVERSIONS]
    vin = measure.sampled_inputs(time, waves["vinp"] - waves["vinn"], samples)
    ideal = full_scale_codes(vin, lsb)
    back = returned(ideal)
    held = held_frames(time, waves["lfrst"], samples, vddd)

    slope = measure.sampled_slopes(time, waves["vinp"] - waves["vinn"], samples)
    with_rule, _ = loop.convert(vin, params, slope=slope)
    without_rule, _ = loop.convert(vin, params, overload_rule=False, slope=slope)
    for number in range(CONVERSIONS):
        print(f"conversion {number + 1:2d}: input {ideal[number]:8.2f}, code {codes[number]:4d}, "
              f"model {with_rule[number]:4d}, model without rule {without_rule[number]:4d}, "
              f"held {int(held[number])}")

    # loop-filter states at the reading points of the adc bench, and the comparator-side extremes
    def at(label, cycles):
        return np.interp(samples + (cycles - 12) * PERIOD, time, waves[label])

    cres = at("rap", 26.5) - at("ran", 26.5)
    x1 = at("iap", 28.5) - at("ian", 28.5)
    x2 = (at("cmpp", 9.5 + CYCLES) - at("topp", 9.5 + CYCLES)) - (at("cmpn", 9.5 + CYCLES) - at("topn", 9.5 + CYCLES))
    after = time > RESET_END
    sides = np.concatenate((waves["cmpp"][after], waves["cmpn"][after]))

    print(f"returned_at = {back + 1}")
    print(f"recovery_error = {recovery_error(codes, ideal, back):.3f}")
    print(f"model_recovery_error = {recovery_error(with_rule, ideal, back):.3f}")
    print(f"model_without_rule_recovery_error = {recovery_error(without_rule, ideal, back):.3f}")
    print(f"model_rms_error = {measure.rms_difference(with_rule[back:], codes[back:]):.3f}")
    print(f"model_without_rule_rms_error = {measure.rms_difference(without_rule[back:], codes[back:]):.3f}")
    print(f"held_frames = {sum(held)}")
    print(f"rule_mismatches = {sum(flag != rule for flag, rule in zip(held, rule_holds(codes)))}")
    print(f"cres_peak_mv = {np.max(np.abs(cres)) * 1e3:.1f}")
    print(f"x1_peak_mv = {np.max(np.abs(x1)) * 1e3:.1f}")
    print(f"x2_peak_mv = {np.max(np.abs(x2[:-1])) * 1e3:.1f}")
    print(f"comparator_side_low = {np.min(sides):.3f}")
    print(f"comparator_side_high = {np.max(sides):.3f}")
    # how far and how long the comparator's input gates sit above the supply
    supply = float(env["SIGNOFF_VDD"])
    highest = np.maximum(waves["cmpp"], waves["cmpn"])
    print(f"comparator_above_supply_mv = {max(np.max(sides) - supply, 0.0) * 1e3:.1f}")
    print(f"comparator_above_supply_ns = {measure.longest_above(time, highest, supply) * 1e9:.1f}")
    print(f"cpu_seconds = {cpu_seconds:.1f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--negative", action="store_true", help=f"overload at -{OVERLOAD} V instead of +{OVERLOAD} V")
    parser.add_argument("--back", type=float, default=None,
                        help="differential input (V) at which the ramp starts after the overload "
                             "(default 4 LSB below zero)")
    args = parser.parse_args()
    sign = -1 if args.negative else 1

    env = environment()
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    vvp = compile_logic(folder)
    spiceinit(folder)
    stop = stop_time()
    time, waves, cpu, params = transient_beside_model(folder, "overload", deck(env, vvp, sign, args.back), PROBES, stop)
    try:
        report(env, time, waves, cpu, params)
    except (measure.MeasureError, OverloadError) as error:
        sys.exit(f"overload: {error}")


if __name__ == "__main__":
    main()
