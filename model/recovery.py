"""The 8 LSB ramp from rest and after an overload, with the comparator's offset moved."""

import dataclasses
import math

import numpy as np

from model import dac, loop

RAMP_LSB = 8
RAMP_CONVERSIONS = 20
FIRST_JUDGED = 5
# ramp positions across one LSB, because where the ramp sits in its code moves the worst error
POSITIONS = 5
OVERLOAD = 1.3
OVERLOAD_CONVERSIONS = 9
RETURNED_CONVERSIONS = 15


def ramp(lsb, shift=0.0, conversions=RAMP_CONVERSIONS):
    """The adc bench's ramp at each sampling edge (V), moved by shift LSB."""
    steps = np.arange(conversions) * RAMP_LSB / (RAMP_CONVERSIONS - 1)
    return (steps - RAMP_LSB / 2 + shift) * lsb


def largest_error(codes, vin, lsb, first):
    """Largest |code - ideal code| from the first-th conversion on."""
    ideal = dac.MID_CODE + np.asarray(vin, dtype=float) / lsb
    return float(np.max(np.abs(np.asarray(codes[first - 1:], dtype=float) - ideal[first - 1:])))


def moved(params, offset):
    if isinstance(offset, bool) or not isinstance(offset, (int, float)) or not math.isfinite(offset):
        raise loop.ParameterError(f"the comparator offset must be a finite number, not {offset!r}")
    return dataclasses.replace(params, comparator_offset=float(offset))


def start_error(params, offset):
    """Largest code error from conversion 5 of the ramp converted from rest, over the ramp's
    positions across one LSB, with the comparator offset set to offset (V)."""
    changed = moved(params, offset)
    errors = []
    for shift in np.linspace(-0.5, 0.5, POSITIONS):
        vin = ramp(params.lsb, shift)
        codes, _ = loop.convert(vin, changed)
        errors.append(largest_error(codes, vin, params.lsb, FIRST_JUDGED))
    return max(errors)


def overload_error(params, offset, sign):
    """Largest code error from the fifth conversion after sign * 1.3 V for nine conversions,
    on the ramp that follows, with the comparator offset set to offset (V)."""
    vin = np.concatenate((np.full(OVERLOAD_CONVERSIONS, sign * OVERLOAD),
                          ramp(params.lsb, conversions=RETURNED_CONVERSIONS)))
    codes, _ = loop.convert(vin, moved(params, offset))
    return largest_error(codes[OVERLOAD_CONVERSIONS:], vin[OVERLOAD_CONVERSIONS:], params.lsb, FIRST_JUDGED)


def worst(function, params, offsets, *args):
    """The largest error of function over the offsets given, and the offset that gave it."""
    errors = [(function(params, offset, *args), offset) for offset in offsets]
    if not errors:
        raise loop.ParameterError("no comparator offset to judge")
    return max(errors, key=lambda item: item[0])
