# Charge lost on the comparator side in the whole-converter deck

## Failing case

The first CI run with the PMOS comparator drawn (commit a103507) failed two rows that had been
met: model_agreement read 1.118 LSB at ss_cold (at most 1) and noise_shaping 21.4% at ff_hot (at
most 20). `signoff sim signoff/nilshape.toml adc --corner ss_cold,ff_hot` gave the same figures
again, so nothing random was involved.

Between the end of INT2 (cycle 9.5) and the next INT2 (cycle 5.5 of the next frame) the
comparator-side CINT2 nodes float, and only the comparator and the open loop-filter switches touch
them, so x2 should hold. In those runs it moved by 89 uV rms a conversion at ss_cold and 358 uV rms
at ff_hot, against conversion-to-conversion steps of 705 and 1,472 uV rms. The sign followed the
first comparisons of the SAR, which approach zero from about 0.42 V: a linear fit gave 124 uV at
ss_cold and 544 uV at ff_hot for each volt of comparator input summed over the eleven decisions.
The model has no such term, so the filter check and the free-running model both drifted off the
transistors.

## Cause

We reran the first six conversions at ff_hot in scratch decks, from the same header and netlist
(comparator extracted), and read the same drift (mean of conversions 2 to 6):

| Deck | Drift (uV) | Time points | Iterations |
|---|---|---|---|
| adc tolerances: trap, reltol 1e-3, vntol 10 uV, abstol 10 pA | -338 | 27,776 | 84,120 |
| the same, gate current switched off in the kit's models (swigate = 0) | -432 | | |
| the same, the first release's NMOS comparator (schematic) | +22 | | |
| gear, same tolerances | -336 | 34,551 | 100,815 |
| trap, chgtol 1e-16 | -274 | 54,574 | 150,082 |
| gear, reltol 1e-4, vntol 1 uV, abstol 1 pA | +50 | 66,916 | 199,873 |
| trap, reltol 1e-3, vntol and abstol at their defaults (1 uV, 1 pA) | -8 | 27,649 | 84,801 |

The drift is an error of the simulation. The Newton iteration stops when successive iterates
agree within vntol and abstol, so each time point may leave up to abstol of current unbalanced at a
node, and a floating node integrates it. The PMOS comparator's 4 um2 input devices swing their gate
charge by some 25 fF times the supply at every decision, where the first release's 0.6 um2 NMOS
pair swung a sixth of that, so the same tolerances that had cost nothing now lost a few femtocoulomb
a conversion. The defaults keep the charge for the same time points.

## Fix

The adc, overload and sine decks take reltol 1e-3 with trapezoidal integration and leave vntol and
abstol at their defaults.

That is not the whole fix at ss_cold. The full runs of commit dbf3677 read a filter error of 8.6,
8.9 and 3.1% and a free-running model agreement of 0.95, 1.16 and 0.00 LSB at tt, ss_cold and
ff_hot, and x2 still drifts by 65 uV rms a conversion at ss_cold. The first six conversions at
ss_cold in scratch decks gave:

| Deck, trap | Drift (uV) | Time points | Iterations |
|---|---|---|---|
| reltol 1e-3, vntol and abstol at their defaults (the adc bench) | -75 | 23,618 | 75,709 |
| the same, vntol 1e-7 | -56 | 23,491 | 76,232 |
| the same, abstol 2e-13 | -56 | 23,564 | 76,157 |
| reltol 5e-4 | -20 | 28,747 | 92,606 |
| reltol 3e-4 | -16 | 33,385 | 105,887 |
| reltol 1e-4 | -13 | 45,576 | 143,108 |

At ss_cold the Newton tolerance is set by reltol, 0.5 mV on a 0.5 V node. A reltol of 5e-4 takes
most of the drift off for 22% more time points. A scratch copy of the adc deck at ss_cold with a
reltol of 5e-4 converted the whole ramp with 63,124 accepted time points against 52,155 and read a
filter error of 2.93%, a free-running model agreement of 0.671 LSB and one step 0.000, with the
model parameters of the run of commit dbf3677. The adc bench does not take that reltol yet. On the
present drawing of the comparator, whose integration capacitors stand 0.05 um further out than in
commit dbf3677, the CI run of commit dbb24e0 reads the row model_agreement at 0.95, 0.81 and 0.00
LSB, so it is met at ss_cold. That figure rests on how a few codes of one ramp dither and carries
no margin against the drift, which was not measured again on that drawing. The swing and
comparator-side block runs of the model keep the looser tolerances, because their comparator is
not clocked.

## Gate current of the input pair

The pair's gate current is real and is still in every run. With its channel at the supply after a
decision and its gate at 0.5 V, one input device draws 309 pA at ff_hot (0.82 V across the oxide),
and the current falls by about a factor of two for every 0.15 V less. In a block deck of the loop
filter with the comparator clocked eleven times at ff_hot, it moved x2 by -48 and +32 uV at +18 and
-18 mV of input, and by 340 uV either way at 0.42 V held for all eleven decisions. In the whole
converter the drift left with tighter tolerances is -8 uV a conversion at ff_hot (trap) or +50 uV
(gear and reltol 1e-4), a thirtieth of the x2 steps.

A self-timed reset (the comparator resetting itself once either output inverter switches, through
a NAND, an SR latch cleared by the clock, and a NAND on the clock, 16 more devices) cut the
evaluation at ff_hot from 15.6 ns to 1.4 to 4 ns and the charge at 0.42 V from 340 to 10 uV. It was
not kept: under the adc deck's tolerances it decided inputs of 2 mV and 0.1 mV the wrong way in a
block deck that a tight deck decided correctly, and the whole converter stopped on a time step too
small at 7.96 us at ff_hot. Resolving its reset race would have needed about 2.4 times the time
points.
