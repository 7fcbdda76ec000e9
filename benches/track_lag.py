"""Track phase: the model's lag table from its .ac block run against a transient of the same
circuit tracking a -1 dBFS sine."""

import argparse
import math
import pathlib
import resource
import sys
import types

import numpy as np

from benches import measure
from model import blocks, loop, spectrum

FREQUENCY = 25e3
AMPLITUDE = spectrum.AMPLITUDE
# The start-up transient of the plates dies within a microsecond, and the window is one period.
START = 2e-6
STEP = 2e-9
ORDERS = (1, 3, 5)


class TrackError(Exception):
    pass


def transient_deck(env, frequency=FREQUENCY, amplitude=AMPLITUDE, start=START, step=STEP):
    """The track circuit of the block run, tracking vin = amplitude sin(w (t - start))."""
    vcm = float(env["SIGNOFF_VCM"])
    phase = -360 * frequency * start

    def source(sign):
        return f"SIN({vcm} {sign * amplitude / 2} {frequency} 0 0 {phase:.6f})"

    stop = start + 1 / frequency
    return f"""nilshape track phase, charge into the top plates while tracking a sine
{blocks.track_circuit(env, source(1), source(-1))}

* The lag is a few parts in a thousand of the current, so the tolerances are tight.
.option reltol=1e-6 abstol=1e-15 method=gear
.save i(vtopp) i(vtopn)
.tran {step} {stop:.6e} 0 {step}
.control
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata track_sine.txt i(vtopp) i(vtopn)
.endc
.end
"""


def harmonics(time, signal, frequency, start, orders=ORDERS):
    """Complex amplitudes c_k, signal = sum of Re(c_k exp(j k w (t - start))), over the one
    period from start, by the trapezoidal rule on the run's own time points."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    period = 1 / frequency
    if time.ndim != 1 or time.shape != signal.shape or not np.all(np.isfinite(signal)):
        raise TrackError("the waveform is not one finite value a time point")
    if time[0] > start or time[-1] < start + period * (1 - 1e-9):
        raise TrackError(f"the waveform spans {time[0]:g} to {time[-1]:g} s, not one period from {start:g} s")
    inside = (time > start) & (time < start + period)
    if np.count_nonzero(inside) < 64 * max(orders):
        raise TrackError("the period holds too few time points for its harmonics")
    grid = np.concatenate(([start], time[inside], [start + period]))
    values = np.interp(grid, time, signal)
    phase = 2 * math.pi * frequency * (grid - start)
    return {order: 2 / period * np.trapezoid(values * np.exp(-1j * order * phase), grid) for order in orders}


def charge_figures(current, frequency):
    """Lag (s) of the sampled charge behind vin = A sin(w t) and its harmonics against the
    fundamental, from the harmonics of the current into the plate.

    The charge of harmonic k is the current's over j k w. A lag turns the fundamental by
    -w tau against the input's phasor -j A, whatever the sign of the plate's charge. A lag
    that changes with the level gives odd harmonics in quadrature (imaginary against the
    fundamental), and a static curve gives them in phase (real).
    """
    omega = 2 * math.pi * frequency
    charge = {order: value / (1j * order * omega) for order, value in current.items()}
    if abs(charge[1]) == 0:
        raise TrackError("the plates carry no charge at the fundamental")
    ratio = charge[1] / -1j
    lag = -ratio.imag / (omega * ratio.real)
    relative = {order: charge[order] / charge[1] for order in charge if order != 1}
    return lag, relative


def decibels(value):
    return 20 * math.log10(max(abs(value), 1e-30))


def predicted(params, frequency=FREQUENCY, amplitude=AMPLITUDE, points=4096):
    """The same figures for the model's sampled input, vin less its lag times its slope."""
    time = np.arange(points) / (points * frequency)
    vin = amplitude * np.sin(2 * math.pi * frequency * time)
    slope = 2 * math.pi * frequency * amplitude * np.cos(2 * math.pi * frequency * time)
    kept = loop.sampled(params, vin, slope)
    components = np.fft.rfft(kept) * 2 / points
    omega = 2 * math.pi * frequency
    ratio = components[1] / (-1j * amplitude)
    lag = -ratio.imag / (omega * ratio.real)
    return lag, {order: components[order] / components[1] for order in ORDERS if order != 1}


def array_capacitance(env, folder):
    """Capacitance (F) of one side's DAC array at the corner, from the netlist's units."""
    try:
        text = pathlib.Path(env["SIGNOFF_NETLIST"]).read_text()
    except OSError as error:
        raise blocks.BlockError(f"cannot read the netlist: {error}") from error
    fall, rise, dummy, shape, _ = blocks.dac_units(blocks.subcircuit(text, "cdac"))
    unit = blocks.printed(blocks.simulate(folder, "capacitance", blocks.capacitance_deck(env, [shape])),
                          ["capacitance0"])["capacitance0"]
    return unit * (sum(fall) + sum(rise) + dummy)


def report(params, time, waves, cpu):
    current = waves["i(vtopp)"] - waves["i(vtopn)"]
    lag, relative = charge_figures(harmonics(time, current, FREQUENCY, START), FREQUENCY)
    model_lag, model_relative = predicted(params)
    levels = np.asarray(params.track_input)
    for level, lag_p, lag_n, mean in zip(levels, params.track_lag_p, params.track_lag_n,
                                         loop.track_lag(params, levels)):
        print(f"level {level:+.4f}: lag P {lag_p * 1e9:.3f} ns, N {lag_n * 1e9:.3f} ns, "
              f"differential {mean * 1e9:.3f} ns")
    print(f"lag_ac = {model_lag * 1e9:.3f}")
    print(f"lag_transient = {lag * 1e9:.3f}")
    for order in ORDERS[1:]:
        print(f"hd{order}_lag_ac = {decibels(model_relative[order].imag):.1f}")
        print(f"hd{order}_lag_transient = {decibels(relative[order].imag):.1f}")
        print(f"hd{order}_static_transient = {decibels(relative[order].real):.1f}")
    print(f"cpu_seconds = {cpu:.1f}")


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    try:
        env = blocks.environment()
        folder = pathlib.Path(env["SIGNOFF_DIR"])
        levels, lag_p, lag_n = blocks.track_lags(env, folder, array_capacitance(env, folder))
        blocks.simulate(folder, "track_sine", transient_deck(env))
        time, waves = measure.read_wrdata(folder / "track_sine.txt", ["i(vtopp)", "i(vtopn)"])
    except (blocks.BlockError, measure.MeasureError) as error:
        sys.exit(f"track_lag: {error}")
    # the track fields of the model's parameters are all that loop.sampled reads
    params = types.SimpleNamespace(track_input=levels, track_lag_p=lag_p, track_lag_n=lag_n)
    try:
        loop.check_track(params)
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        report(params, time, waves, children.ru_utime + children.ru_stime)
    except (loop.ParameterError, TrackError) as error:
        sys.exit(f"track_lag: {error}")


if __name__ == "__main__":
    main()
