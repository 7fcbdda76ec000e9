# Comparator ramp stopped at ff_hot

## Failing case

The model bench's comparator run (the fine ramp of 0.083 mV a decision around the threshold that
the coarse ramp found) stopped at ff_hot with "Timestep too small ... trouble with node vdda" at
2.297 us, in the 73rd of 96 decisions, so the model bench and every row it serves gave no value at
ff_hot in CI. It ran at tt and ss_cold, and it had run at ff_hot while the ramp was a single one of
0.25 mV a decision.

## Cause

The ramp deck took its largest time step as 200 ps, while the latch regenerates in 0.27 to 0.30 ns
at ff_hot, so each decision was crossed in one or two steps. The run stopped in a decision 0.2 mV
from the threshold, where the latch starts from a small difference. Copies of the failing deck ran to the end with a largest step of 100 ps or 50 ps, or with
trapezoidal integration, or with reltol at 1e-3:

| Deck (ff_hot, nominal comparator) | Offset (mV) | Hysteresis (mV) | Turn time (ns) | CPU (s) |
|---|---|---|---|---|
| 200 ps, gear (as it was) | stopped | stopped | stopped | 19 |
| 100 ps, gear | 0.019 | 0.127 | 0.296 | 41 |
| 50 ps, gear | 0.018 | -0.038 | 0.266 | 61 |
| 200 ps, trapezoidal | 0.063 | 0.540 | 0.291 | 25 |
| 200 ps, reltol 1e-3 | 0.202 | 3.59 | 0.402 | 23 |

The two finer steps agree on the offset within 1 uV and on the hysteresis within two ramp steps;
the coarser decks still finish but read up to 0.2 mV of offset and 3.6 mV of hysteresis that the
finer ones do not show.

## Fix

The fine ramp now takes 50 ps as its largest step and the coarse ramp, which only has to land
within the fine ramp's ±2 mV, 100 ps (model/blocks.py, SEARCH_STEP and OFFSET_STEP). The
comparator run costs about 100 CPU seconds a corner instead of 40.

The two ramps have since given way to two threshold searches in one run at the same 50 ps limit
(`model.md`, `ci_time.md`).
