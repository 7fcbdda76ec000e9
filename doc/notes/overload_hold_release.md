# An end code locked the converter at either end of full scale

## What was seen

Code 0 and code 1055 each cover the last LSB inside full scale, and either one starts the overload
hold. The 8 LSB ramp of the adc bench, moved to rise from code 0 (-0.99905 V differential), read
0, 1, 0, 1, 0, 2, 0, 3, 0, 4, 0, 5, 0, 6, 0, 6, 0, 7, 0, 8 on transistors at tt: every second code was
0, and the largest error from the fifth conversion was 7.554 LSB against the 4 LSB of the ramp rows.
Falling from code 1055 at ss_cold it read 1055, 1054, 1055, 1054, 1055, 1053, ... with the same
7.554 LSB. After +1.3 V for nine conversions and a return to a ramp from +0.9 V at tt, the codes
were up to 22.4 LSB off from the fifth conversion after the return (`signoff sim` of adc_low_end,
adc_high_end and overload_full_scale on the tree committed as c1b8a88, amp_core and the comparator
extracted).

No transistor bench had an input near an end code except during an overload, and the overload
runs returned near zero, where the held frame leaves almost nothing on the top plates. The logic
bench's converter and the model set the loop filter to zero when the hold ended and had no term
for the charge left on the comparator side, so they could not show it.

## Cause

The hold ended at the start of cycle 0, on the edge where TOPRST rises. At that moment the DAC had
already gone back to its start state in cycle 31, so the top plates carried about -0.988 times the
held frame's input. LFRST, which joins each comparator-side node to its top plate, opened with
the comparator side at that difference. TOPRST then pulled the top plates to VCM, and the
comparator side followed through CINT2 against its Cp by k = 0.90 only. The remaining (1 - k)
of the difference, about 99 mV near full scale or some 58 LSB at the comparator, stayed as a
loop-filter state and pushed the next search to the same end code, which started the hold again.

## Fix

The hold is now decided at the start of every amplifier window and ends there. At that edge the
top plates carry the held search's residue, an LSB or less, so the comparator side keeps at most a
tenth of an LSB. The held conversion is found as by a plain SAR, with the comparator on the top
plates, and the loop runs on from its residue instead of discarding it. AMPEN carries the hold in
its phase register, so that it stays high without a glitch when a hold ends on the edge where the
window starts, and one flip-flop of the first rule is gone.

The logic bench's converter now keeps (1 - k) of the top-plate difference on the comparator side
when LFRST opens, and converts the ramp from both end codes. With the release at cycle 0 it fails
them from the twelfth conversion on, as the transistors did. The model keeps x2 = (1 - k) t of the
held search's residue when a hold ends.

A release later in the track phase was not chosen, and not run. It would leave (1 - k) of
whatever the top plates had not yet settled, and they settle slowest at ss_cold.

## After the fix

With the same benches on the tree committed as e0ff757, 1.449 LSB rising from code 0 at tt.
`make end_codes` and `make overload` on that commit give the rest, every one against 4 LSB:

| Case | tt | ss_cold | ff_hot |
|---|---|---|---|
| Ramp rising from code 0 | 1.45 | 0.76 | 0.87 |
| Ramp falling from code 1055 | 1.19 | 1.13 | 1.13 |
| +1.3 V, then the ramp from 4 LSB below zero | 1.53 | 1.16 | 0.89 |
| +1.3 V, then the ramp from +0.9 V | 1.20 | 1.80 | 0.88 |

The overload run at ss_cold, which had stopped on a time step too small at 24.84 us with the
first release of the hold, now runs to its end.
