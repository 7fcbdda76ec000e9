"""The noise-shaping SAR loop: parameters, one conversion, a free-running record."""

import dataclasses
import json
import math

import numpy as np

from model import dac, noise, spectrum, static

STEPS = len(dac.WEIGHTS)
# the plan's 12 time constants in the 375 ns of track
TRACK_LAG_LIMIT = 31.25e-9


class ParameterError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Parameters:
    corner: str
    temperature: float              # C
    vref: float                     # V
    vcm: float                      # V
    unit_capacitance: float         # F, one DAC unit
    unit_area: float                # um2, one DAC unit
    fall_units: tuple               # units of half A of each step, MSB first
    rise_units: tuple               # units of half B of each step, MSB first
    dummy_units: int
    top_parasitic: float            # F, other capacitors on each top plate
    gain: float                     # CRES difference against top-plate residue
    amp_offset: float               # V, CRES difference at zero residue
    amp_window: float               # s, amplifier enable window
    amp_noise_frequency: tuple      # Hz, .noise sweep
    amp_noise_density: tuple        # V/sqrt(Hz), input-referred
    amp_swing_residue: tuple        # V, top-plate residues of the swing run, rising
    amp_swing_output: tuple         # V, CRES difference at the end of the window for each
    amp_linear_low: float           # V, CRES range in which G r + c holds
    amp_linear_high: float          # V
    side_low: float                 # V, lowest level a comparator-side node holds through a search
    side_high: float                # V, highest level
    a1: float
    a2: float
    k: float
    cres: float                     # F
    cint1: float                    # F
    cint2: float                    # F
    comparator_offset: float        # V, of cmpp - cmpn at the decision point
    comparator_noise: float         # V rms, one decision
    static_input: tuple             # V
    static_error: tuple             # LSB
    track_input: tuple              # V, differential levels of the track run, rising
    track_lag_p: tuple              # s, lag of the P side's sampled charge at each level
    track_lag_n: tuple              # s, of the N side's
    sources: dict

    def __post_init__(self):
        check(self)

    @property
    def lsb(self):
        return dac.lsb(self.vref)

    @property
    def cp(self):
        """Comparator-side parasitic of each CINT2, implied by k."""
        return self.cint2 * (1 / self.k - 1)

    def array(self):
        return dac.nominal(self.unit_capacitance, self.top_parasitic, self.fall_units,
                           self.rise_units, self.dummy_units)

    def to_json(self):
        return json.dumps(dataclasses.asdict(self), indent=1)


SCALARS = ["temperature", "vref", "vcm", "unit_capacitance", "unit_area", "top_parasitic", "gain",
           "amp_offset", "amp_window", "a1", "a2", "k", "cres", "cint1", "cint2",
           "comparator_offset", "comparator_noise"]
POSITIVE = ["vref", "vcm", "unit_capacitance", "unit_area", "gain", "amp_window", "cres", "cint1",
            "cint2"]
FRACTIONS = ["a1", "a2"]


def check(parameters):
    """Fails on a parameter that is missing, not a finite number or out of its range."""
    fields = [field.name for field in dataclasses.fields(Parameters)]
    sources = parameters.sources
    if not isinstance(sources, dict):
        raise ParameterError("sources is not a mapping")
    unsourced = [name for name in fields if name not in ("sources", "corner") and not sources.get(name)]
    if unsourced:
        raise ParameterError(f"no run is named for {', '.join(unsourced)}")
    for name in SCALARS:
        value = getattr(parameters, name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"{name} is not a finite number: {value!r}")
    for name in POSITIVE:
        if getattr(parameters, name) <= 0:
            raise ParameterError(f"{name} must be positive, not {getattr(parameters, name)!r}")
    for name in FRACTIONS:
        if not 0 < getattr(parameters, name) < 1:
            raise ParameterError(f"{name} must lie between 0 and 1, not {getattr(parameters, name)!r}")
    if not 0 < parameters.k <= 1:
        raise ParameterError(f"k must lie in (0, 1], not {parameters.k!r}")
    if parameters.top_parasitic < 0 or parameters.comparator_noise < 0:
        raise ParameterError("top_parasitic and comparator_noise cannot be negative")
    units = (parameters.fall_units, parameters.rise_units)
    if any(len(column) != STEPS for column in units) or \
            any(not isinstance(count, int) or count < 0 for column in units for count in column):
        raise ParameterError(f"fall_units and rise_units need {STEPS} unit counts each")
    weights = tuple(fall + rise for fall, rise in zip(*units))
    if weights != dac.WEIGHTS:
        raise ParameterError(f"the DAC halves add up to {weights}, not the weights {dac.WEIGHTS}")
    if not isinstance(parameters.dummy_units, int) or parameters.dummy_units < 0:
        raise ParameterError("dummy_units must be a unit count")
    spectrum = (np.asarray(parameters.amp_noise_frequency, dtype=float),
                np.asarray(parameters.amp_noise_density, dtype=float))
    if spectrum[0].ndim != 1 or spectrum[0].shape != spectrum[1].shape or len(spectrum[0]) < 2 \
            or not np.all(np.isfinite(spectrum)) or np.any(np.diff(spectrum[0]) <= 0) \
            or spectrum[0][0] <= 0 or np.any(spectrum[1] <= 0):
        raise ParameterError("the amplifier noise spectrum is not a rising frequency sweep of positive densities")
    static.check_curve(parameters.static_input, parameters.static_error)
    check_swing(parameters)
    check_track(parameters)


def check_swing(parameters):
    for name in ("amp_linear_low", "amp_linear_high", "side_low", "side_high"):
        value = getattr(parameters, name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"{name} is not a finite number: {value!r}")
    residue = np.asarray(parameters.amp_swing_residue, dtype=float)
    output = np.asarray(parameters.amp_swing_output, dtype=float)
    if residue.ndim != 1 or residue.shape != output.shape or len(residue) < 4 \
            or not np.all(np.isfinite(residue)) or not np.all(np.isfinite(output)) \
            or np.any(np.diff(residue) <= 0):
        raise ParameterError("the amplifier swing curve is not a rising sweep of finite residues and outputs")
    if not parameters.amp_linear_low < 0 < parameters.amp_linear_high:
        raise ParameterError("the amplifier's linear range must hold zero")
    if not (output[0] < parameters.amp_linear_low and output[-1] > parameters.amp_linear_high):
        raise ParameterError("the amplifier swing curve does not reach past its linear range at both ends")
    if not parameters.side_low < parameters.vcm < parameters.side_high:
        raise ParameterError("the comparator-side limits must lie either side of VCM")


def check_track(parameters):
    levels = np.asarray(parameters.track_input, dtype=float)
    lags = [np.asarray(getattr(parameters, name), dtype=float) for name in ("track_lag_p", "track_lag_n")]
    if levels.ndim != 1 or len(levels) < 3 or any(lag.shape != levels.shape for lag in lags) \
            or not np.all(np.isfinite(levels)) or np.any(np.diff(levels) <= 0):
        raise ParameterError("the track lags need three or more rising levels with a lag of each side at each")
    if any(not np.all(np.isfinite(lag)) or np.any(lag < 0) or np.any(lag > TRACK_LAG_LIMIT) for lag in lags):
        raise ParameterError(f"a track lag is not a time between 0 and {TRACK_LAG_LIMIT:g} s")


def from_mapping(values):
    """Parameters from a mapping such as a parsed parameters.json."""
    names = [field.name for field in dataclasses.fields(Parameters)]
    missing = [name for name in names if name not in values]
    unknown = [name for name in values if name not in names]
    if missing or unknown:
        raise ParameterError(f"missing {missing}, unknown {unknown}")
    converted = dict(values)
    try:
        for name in ("fall_units", "rise_units", "amp_noise_frequency", "amp_noise_density",
                     "amp_swing_residue", "amp_swing_output", "static_input", "static_error",
                     "track_input", "track_lag_p", "track_lag_n"):
            converted[name] = tuple(values[name])
    except TypeError as error:
        raise ParameterError(f"{name} is not a list") from error
    return Parameters(**converted)


def load(path):
    try:
        with open(path) as handle:
            values = json.load(handle)
    except (OSError, ValueError) as error:
        raise ParameterError(f"cannot read parameters from {path}: {error}") from error
    if not isinstance(values, dict):
        raise ParameterError(f"{path} does not hold a mapping")
    return from_mapping(values)


# closed-form loop

def loop_filter(z, gain, a1, a2, k):
    """LF(z) of the cascaded integrators with the comparator-side attenuation k."""
    inverse = 1 / z
    return (2 * gain * a1 * a2 / k) * inverse / ((1 - (1 - a1) * inverse) * (1 - (1 - a2) * inverse))


def ntf(z, gain, a1, a2, k):
    return 1 / (1 + loop_filter(z, gain, a1, a2, k))


def inband_attenuation(gain, a1, a2, k, osr=16, points=4096):
    """In-band power of the NTF relative to an unshaped white error, in dB (negative)."""
    frequency = (np.arange(points) + 0.5) / points * 0.5 / osr
    response = ntf(np.exp(2j * np.pi * frequency), gain, a1, a2, k)
    return 10 * math.log10(float(np.mean(np.abs(response) ** 2)))


# track phase

def track_lag(parameters, vin):
    """Lag (s) of the sampled differential input behind vin, the mean of the two sides'."""
    levels = np.asarray(parameters.track_input)
    return (np.interp(vin, levels, parameters.track_lag_p) + np.interp(vin, levels, parameters.track_lag_n)) / 2


def sampled(parameters, vin, slope):
    """The input that the top plates keep at the sampling edge, for vin rising at slope (V/s).

    The track phase settles to many time constants, so it keeps the input of one lag before.
    """
    return vin - track_lag(parameters, vin) * slope


# time-domain loop

@dataclasses.dataclass
class Errors:
    """Per-conversion error sequences, one row per draw. Zeros where a source is off."""
    sampling: np.ndarray            # V, referred to the input
    amplifier: np.ndarray           # V, input-referred
    cres: np.ndarray                # V, CRES difference before the amplifier window
    cint1: np.ndarray               # V, x1 after INT1
    cint2: np.ndarray               # V, x2 after INT2
    comparator: np.ndarray          # V, one per decision, shape (draws, conversions, steps)


def quiet(draws, length):
    zeros = np.zeros((draws, length))
    return Errors(zeros, zeros, zeros, zeros, zeros, np.zeros((draws, length, STEPS)))


def thermal(parameters, rng, draws, length):
    """Every noise source of the model for draws records of length conversions."""
    energy = noise.kt(parameters.temperature)
    array = parameters.array()
    attenuation = float(array.attenuation()[0])
    top = float(array.top_p()[0])
    rate = spectrum.RATE
    psd = noise.sampled_psd(parameters.amp_noise_frequency, parameters.amp_noise_density,
                            parameters.amp_window, rate, np.fft.rfftfreq(length, 1 / rate))
    # kT/C of each charge sharing is drawn per slice. Both slices add in x2, while x1 and
    # CRES stand for the mean of their two slices.
    return Errors(
        sampling=math.sqrt(2 * energy / top) / attenuation * rng.standard_normal((draws, length)),
        amplifier=noise.coloured(psd, rate, rng, (draws, length)),
        cres=math.sqrt(energy / parameters.cres / 2) * rng.standard_normal((draws, length)),
        cint1=math.sqrt(energy / (parameters.cres + parameters.cint1) / 2) * rng.standard_normal((draws, length)),
        cint2=math.sqrt(2 * energy / (parameters.cres + parameters.cint2 + parameters.cp))
        * rng.standard_normal((draws, length)),
        comparator=parameters.comparator_noise * rng.standard_normal((draws, length, STEPS)))


def amplifier(parameters, residue, offset):
    """CRES difference at the end of the window for the top-plate residue (V).

    Inside the linear range it is G r + c. Outside, the swing run's curve takes over, moved
    to meet the line at the edge of the range.
    """
    line = parameters.gain * residue + offset
    curve = (np.asarray(parameters.amp_swing_residue), np.asarray(parameters.amp_swing_output))
    high, low = parameters.amp_linear_high, parameters.amp_linear_low
    edge_high = np.interp((high - offset) / parameters.gain, *curve)
    edge_low = np.interp((low - offset) / parameters.gain, *curve)
    beyond = np.interp(residue, *curve)
    return np.where(line > high, beyond + high - edge_high, np.where(line < low, beyond + low - edge_low, line))


def side_loss(parameters, difference):
    """Change of x2 from the comparator-side nodes held at their limits (V).

    difference is CMPP - CMPN, and the nodes sit either side of VCM. A node pushed past a
    limit is held there, so the excess leaves its CINT2 and x2 moves back by it.
    """
    def excess(node):
        return np.maximum(parameters.side_low - node, 0.0) - np.maximum(node - parameters.side_high, 0.0)

    return excess(parameters.vcm + difference / 2) - excess(parameters.vcm - difference / 2)


def run(vin, parameters, array, errors, state=(0.0, 0.0), offsets=True, static_error=True,
        overload_rule=True, beyond_linear=None, slope=0.0):
    """Converts vin (one row per draw, or one row for all) with each draw's DAC array.

    slope is the input's rate of change (V/s) at each sampling edge, shaped as vin or a
    single value, and 0 for an input held through the track phase. Returns codes (draws,
    conversions) and the states (x1, x2) at each sampling edge, shape (draws, conversions, 2).
    beyond_linear, an array of one count a draw, is raised in place by every amplifier
    window whose G r + c leaves the amplifier's linear range.
    """
    draws = array.draws
    vin = np.broadcast_to(np.atleast_2d(np.asarray(vin, dtype=float)), (draws, np.shape(vin)[-1]))
    length = vin.shape[1]
    vin = sampled(parameters, vin, np.broadcast_to(np.asarray(slope, dtype=float), vin.shape))
    if static_error:
        vin = vin + parameters.lsb * static.error_at(parameters.static_input, parameters.static_error, vin)
    vin = vin + errors.sampling
    start = array.start(vin, parameters.vref, parameters.vcm)
    up, down = array.moves(parameters.vref)
    weights = np.asarray(dac.WEIGHTS)
    a1, a2, k = parameters.a1, parameters.a2, parameters.k
    amp_offset = parameters.amp_offset if offsets else 0.0
    comparator_offset = parameters.comparator_offset if offsets else 0.0

    x1 = np.full(draws, float(state[0]))
    x2 = np.full(draws, float(state[1]))
    held = np.zeros(draws, dtype=bool)
    codes = np.zeros((draws, length), dtype=int)
    states = np.zeros((draws, length, 2))
    for n in range(length):
        states[:, n, 0], states[:, n, 1] = x1, x2

        # SAR search: the comparator sees k t + x2 and decides 1 below zero. A held frame
        # joins the comparator side to the top plates, so the comparator sees t itself.
        # The search only draws k t + x2 towards zero, so the comparator-side nodes reach
        # furthest at the start move and are limited there and under the residue.
        top = start[:, n].copy()
        code = np.zeros(draws, dtype=int)
        divider = np.where(held, 1.0, k)
        x2 = x2 + np.where(held, 0.0, side_loss(parameters, divider * top + x2))
        for step in range(STEPS):
            decision = divider * top + x2 + comparator_offset + errors.comparator[:, n, step] < 0
            top += np.where(decision, up[:, step], -down[:, step])
            code += decision * weights[step]
        x2 = x2 + np.where(held, 0.0, side_loss(parameters, divider * top + x2))
        codes[:, n] = code

        # A hold ends at this window with the comparator side on the top plates. Once they
        # are back at VCM it keeps (1 - k) of the residue, and the loop runs on from there.
        x1 = np.where(held, 0.0, x1)
        x2 = np.where(held, (1 - k) * top, x2)

        # amplifier window, INT1, then INT2 of the next frame
        if beyond_linear is not None:
            line = parameters.gain * (top + errors.amplifier[:, n]) + amp_offset
            beyond_linear += (line > parameters.amp_linear_high) | (line < parameters.amp_linear_low)
        cres = amplifier(parameters, top + errors.amplifier[:, n], amp_offset) + errors.cres[:, n]
        x1 = (1 - a1) * x1 + a1 * cres + errors.cint1[:, n]
        x2 = x2 + a2 * (2 * x1 - x2) + errors.cint2[:, n]
        x2 = x2 + side_loss(parameters, x2)

        # overload rule: a code of 0 or 1055 shorts the loop filter from this amplifier
        # window to that of the next conversion whose code lies inside
        if overload_rule:
            held = (code == 0) | (code == dac.UNITS - 1)
            x1 = np.where(held, 0.0, x1)
            x2 = np.where(held, 0.0, x2)
    return codes, states


def convert(vin, params, state=(0.0, 0.0), rng=None, noise=False, overload_rule=True, slope=0.0):
    """Converts the differential inputs vin (V, one per sampling edge), rising at slope (V/s),
    from state (x1, x2).

    Returns codes and states, where states[i] is (x1, x2) at the i-th sampling edge,
    before that conversion. The DAC is the netlist's, without mismatch.
    """
    vin = np.atleast_1d(np.asarray(vin, dtype=float))
    if vin.ndim != 1:
        raise ValueError("vin must be one input a conversion")
    if noise:
        errors = thermal(params, rng if rng is not None else np.random.default_rng(1), 1, len(vin))
    else:
        errors = quiet(1, len(vin))
    codes, states = run(vin[None, :], params, params.array(), errors, state, overload_rule=overload_rule,
                        slope=slope)
    return codes[0], states[0]


def step(vin, params, state, slope=0.0):
    """One noiseless conversion from state (x1, x2); returns the code and the next state."""
    codes, states = convert([vin, 0.0], params, state, slope=[slope, 0.0])
    return int(codes[0]), (float(states[1, 0]), float(states[1, 1]))
