"""Split binary DAC of one conversion: weights, unit draws and top-plate moves."""

import numpy as np

WEIGHTS = (512, 256, 128, 64, 32, 32, 16, 8, 4, 2, 1)
UNITS = 1056
MID_CODE = sum(WEIGHTS) / 2

# Units of each half, MSB first. Half A starts at VREF and falls, half B starts at
# ground and rises, and the LSB is a single rising unit.
FALL_UNITS = tuple(weight // 2 for weight in WEIGHTS[:-1]) + (0,)
RISE_UNITS = tuple(weight // 2 for weight in WEIGHTS[:-1]) + (1,)
DUMMY_UNITS = 1

# kit figure for cap_cmim matching, relative sigma times sqrt(area in um2)
CMIM_MATCHING = 0.01


def lsb(vref):
    return 2 * vref / UNITS


def unit_sigma(unit_area):
    """Relative sigma of one unit capacitor of unit_area um2."""
    return CMIM_MATCHING / np.sqrt(unit_area)


class Array:
    """Per-step capacitances of both sides, one row per draw.

    fall and rise hold the capacitance of half A and half B of each step (F), with
    shape (draws, steps); dummy holds the dummy's, and parasitic is the rest of the
    top-plate capacitance, which does not mismatch.
    """

    def __init__(self, fall_p, rise_p, dummy_p, fall_n, rise_n, dummy_n, parasitic):
        self.fall_p, self.rise_p, self.fall_n, self.rise_n = (
            np.atleast_2d(np.asarray(values, dtype=float)) for values in (fall_p, rise_p, fall_n, rise_n))
        self.dummy_p = np.atleast_1d(np.asarray(dummy_p, dtype=float))
        self.dummy_n = np.atleast_1d(np.asarray(dummy_n, dtype=float))
        self.parasitic = float(parasitic)

    @property
    def draws(self):
        return self.fall_p.shape[0]

    def array_p(self):
        return self.fall_p.sum(axis=1) + self.rise_p.sum(axis=1) + self.dummy_p

    def array_n(self):
        return self.fall_n.sum(axis=1) + self.rise_n.sum(axis=1) + self.dummy_n

    def top_p(self):
        return self.array_p() + self.parasitic

    def top_n(self):
        return self.array_n() + self.parasitic

    def moves(self, vref):
        """Differential top-plate moves (V) of each step for a decision of 1 and of 0.

        A 1 raises half B on the P side and drops half A on the N side, a 0 the
        reverse, so both moves are positive and a 0 subtracts its move.
        """
        top_p, top_n = self.top_p()[:, None], self.top_n()[:, None]
        up = vref * (self.rise_p / top_p + self.fall_n / top_n)
        down = vref * (self.fall_p / top_p + self.rise_n / top_n)
        return up, down

    def start(self, vin, vref, vcm):
        """Differential top-plate voltage after the start move, for inputs vin (V).

        vin may be a scalar or an array with one column per conversion.
        """
        top_p, top_n = self.top_p(), self.top_n()
        attenuation_p, attenuation_n = self.array_p() / top_p, self.array_n() / top_n
        offset = vref * (self.fall_p.sum(axis=1) / top_p - self.fall_n.sum(axis=1) / top_n) \
            - vcm * (attenuation_p - attenuation_n)
        average = (attenuation_p + attenuation_n) / 2
        vin = np.asarray(vin, dtype=float)
        if vin.ndim == 0:
            return offset - average * vin
        return offset[:, None] - average[:, None] * vin

    def attenuation(self):
        return (self.array_p() + self.array_n()) / (self.top_p() + self.top_n())


def nominal(unit_capacitance, parasitic, fall_units=FALL_UNITS, rise_units=RISE_UNITS,
            dummy_units=DUMMY_UNITS, draws=1):
    fall = np.tile(np.asarray(fall_units, dtype=float) * unit_capacitance, (draws, 1))
    rise = np.tile(np.asarray(rise_units, dtype=float) * unit_capacitance, (draws, 1))
    dummy = np.full(draws, dummy_units * unit_capacitance)
    return Array(fall, rise, dummy, fall.copy(), rise.copy(), dummy.copy(), parasitic)


def drawn(unit_capacitance, unit_area, parasitic, rng, draws, fall_units=FALL_UNITS,
          rise_units=RISE_UNITS, dummy_units=DUMMY_UNITS):
    """Arrays with every unit drawn on its own, as the kit's mismatch model does for a
    capacitor of one unit's area."""
    sigma = unit_sigma(unit_area)
    groups = list(fall_units) + list(rise_units) + [dummy_units]
    owners = np.repeat(np.arange(len(groups)), groups)

    def side():
        units = unit_capacitance * (1 + sigma * rng.standard_normal((draws, len(owners))))
        totals = np.zeros((draws, len(groups)))
        np.add.at(totals, (slice(None), owners), units)
        steps = len(fall_units)
        return totals[:, :steps], totals[:, steps:2 * steps], totals[:, -1]

    fall_p, rise_p, dummy_p = side()
    fall_n, rise_n, dummy_n = side()
    return Array(fall_p, rise_p, dummy_p, fall_n, rise_n, dummy_n, parasitic)


def take(array, indices):
    """One Array holding the draws of array at indices, in that order."""
    fields = ("fall_p", "rise_p", "dummy_p", "fall_n", "rise_n", "dummy_n")
    return Array(*(getattr(array, name)[list(indices)] for name in fields), array.parasitic)


def stack(arrays):
    """One Array holding the draws of several, in order."""
    parasitic = {array.parasitic for array in arrays}
    if len(parasitic) != 1:
        raise ValueError("stacked arrays must share their top-plate parasitic")
    fields = ("fall_p", "rise_p", "dummy_p", "fall_n", "rise_n", "dummy_n")
    joined = [np.concatenate([getattr(array, name) for array in arrays]) for name in fields]
    return Array(*joined, parasitic.pop())
