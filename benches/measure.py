"""Measurements on the whole-converter transient: codes, ramp error, power, loop filter."""

import math

import numpy as np


class MeasureError(Exception):
    pass


# waveform file

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header or not rows:
        raise MeasureError(f"{path} holds no data")
    if any(len(row) != len(header) for row in rows):
        raise MeasureError(f"{path} has rows of unequal length")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path} holds a value that is not a number") from error
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"time runs backwards in {path}")
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    return time, {name: columns[name.lower()] for name in names}


# edges and codes

def crossings(time, value, level, rising=True):
    """Times at which value passes level in one direction, linearly interpolated."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def longest_above(time, value, level):
    """Longest stretch (s) in which value stays above level, with its edges interpolated.

    A stretch still above level at either end of the run counts from or to that end.
    """
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if len(time) < 2 or time.shape != value.shape or not np.all(np.isfinite(value)):
        raise MeasureError("longest_above needs a waveform of two or more finite points")
    starts = crossings(time, value, level, rising=True)
    ends = crossings(time, value, level, rising=False)
    if value[0] > level:
        starts = np.concatenate(([time[0]], starts))
    if value[-1] > level:
        ends = np.concatenate((ends, [time[-1]]))
    if len(starts) != len(ends):
        raise MeasureError("unpaired crossings in longest_above")
    return float(np.max(ends - starts)) if len(starts) else 0.0


def read_codes(time, valid, bits, high):
    """Output codes, one for each pulse of valid; bits are listed MSB first.

    A pulse still high at the end of the run is left out.
    """
    level = high / 2
    starts = crossings(time, valid, level, rising=True)
    if len(starts) == 0:
        raise MeasureError("valid never rises, so no code was read")
    # edges alternate, so each start pairs with the next falling edge
    ends = crossings(time, valid, level, rising=False)
    ends = ends[ends > starts[0]]
    codes = []
    for start, end in zip(starts, ends):
        middle = (start + end) / 2
        code = 0
        for bit in bits:
            code = 2 * code + int(np.interp(middle, time, bit) > level)
        codes.append(code)
    return codes


# figures

# The top-plate switches kick the input pins through the DAC as they open, for about a
# nanosecond and by up to 0.7 LSB at 450 LSB from zero, so the input is read just before.
INPUT_LEAD = 1e-9


def sampled_inputs(time, difference, samples, lead=INPUT_LEAD):
    """The differential input at each sampling edge, read lead seconds before it."""
    time, samples = np.asarray(time, dtype=float), np.asarray(samples, dtype=float)
    if len(samples) and (samples.min() - lead < time[0] or samples.max() > time[-1]):
        raise MeasureError("a sampling edge lies outside the waveform")
    return np.interp(samples - lead, time, np.asarray(difference, dtype=float))


# The slope is read over the last 1.5 cycles of track, after INT2 and the first kick of RESRST.
SLOPE_SPAN = 46.875e-9


def sampled_slopes(time, difference, samples, span=SLOPE_SPAN, lead=INPUT_LEAD):
    """The differential input's rate of change (V/s) before each sampling edge, over span
    seconds that end lead seconds before it."""
    samples = np.asarray(samples, dtype=float)
    if span <= 0:
        raise MeasureError("the slope needs a span")
    before = sampled_inputs(time, difference, samples - span, lead)
    return (sampled_inputs(time, difference, samples, lead) - before) / span


def ramp_error(codes, expected, first, last):
    """Largest |code - expected| over conversions first to last, counted from 1."""
    if len(codes) < last or len(expected) < last:
        raise MeasureError(f"{len(codes)} codes and {len(expected)} ramp values, "
                           f"but conversion {last} is needed")
    errors = [abs(codes[n] - expected[n]) for n in range(first - 1, last)]
    return max(errors)


def mean_error(codes, expected, first, last):
    """Mean of code - expected over conversions first to last, counted from 1 (signed)."""
    if len(codes) < last or len(expected) < last:
        raise MeasureError(f"{len(codes)} codes and {len(expected)} ramp values, "
                           f"but conversion {last} is needed")
    return float(np.mean([codes[n] - expected[n] for n in range(first - 1, last)]))


def rms_difference(codes, reference):
    """RMS of codes - reference over two sequences of equal length (model against transistors)."""
    codes = np.asarray(codes, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if codes.ndim != 1 or codes.shape != reference.shape or len(codes) == 0:
        raise MeasureError(f"{codes.size} codes against {reference.size} reference codes")
    if not np.all(np.isfinite(codes)) or not np.all(np.isfinite(reference)):
        raise MeasureError("a code is not a finite number")
    return float(np.sqrt(np.mean((codes - reference) ** 2)))


def average_power(time, voltage, current, start, stop):
    """Mean of voltage times current delivered from start to stop (trapezoidal rule)."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    power = np.interp(grid, time, voltage) * np.interp(grid, time, current)
    return float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(grid)) / (stop - start))


def filter_error(residue, cres, x1, x2, a1, a2):
    """Relative rms error of the predicted conversion-to-conversion change of x2, in percent.

    Lists hold one value a conversion: residue r at the start of the amplifier window,
    cres the CRES difference at its end, x1 after INT1 and x2 after INT2. The gain G and
    the output offset c are fitted from cres = G r + c, and each step is predicted from
    the states measured one conversion before:
        x1[n] = (1 - a1) x1[n-1] + a1 (G r[n] + c)
        x2[n+1] - x2[n] = a2 (2 x1[n] - x2[n])
    Returns the error and G.
    """
    residue, cres, x1, x2 = (np.asarray(values, dtype=float) for values in (residue, cres, x1, x2))
    if not len(residue) == len(cres) == len(x1) == len(x2) or len(residue) < 3:
        raise MeasureError("filter check needs three or more conversions of every state")
    if not np.all(np.isfinite(np.concatenate((residue, cres, x1, x2)))):
        raise MeasureError("a filter state is not finite")
    if np.ptp(residue) == 0:
        raise MeasureError("the residue never changes, so no gain can be fitted")
    # The amplifier's offset is comparable to the residues the loop leaves, so the fit
    # needs its own offset term.
    (gain, offset), *_ = np.linalg.lstsq(np.column_stack((residue, np.ones_like(residue))), cres, rcond=None)
    gain, offset = float(gain), float(offset)
    predicted_x1 = (1 - a1) * x1[:-2] + a1 * (gain * residue[1:-1] + offset)
    predicted_step = a2 * (2 * predicted_x1 - x2[1:-1])
    measured_step = x2[2:] - x2[1:-1]
    scale = math.sqrt(float(np.mean(predicted_step ** 2)))
    if scale == 0:
        raise MeasureError("the predicted filter steps are all zero")
    error = math.sqrt(float(np.mean((predicted_step - measured_step) ** 2))) / scale
    return 100 * error, gain
