# Offset after reset against the comparator-side Cp

## Failing case

The model bench at tt with the comparator and amp_core extracted (`signoff sim
signoff/nilshape.toml model --corner tt`, commit 8139676, the first complete drawing of the
comparator at its final sizes) missed the offset_start row: 4.316 LSB against 4, at -10.5 mV of
comparator offset. The same bench on the schematics (`--schematic`) read 3.934 LSB, and with
amp_core extracted and the comparator on its schematic (a scratch copy of signoff/nilshape.toml
without the comparator's layout key) 3.684 LSB.

| Run at tt | cp_ff | k | offset_start |
|---|---|---|---|
| schematics | 14.61 fF | 0.911 | 3.934 LSB |
| amp_core extracted | 14.61 fF | 0.911 | 3.684 LSB |
| amp_core and comparator extracted, commit 8139676 | 17.04 fF | 0.898 | 4.316 LSB |
| amp_core and comparator extracted, commit ebe4b54 | 16.64 fF | 0.900 | 3.684 LSB |

## Cause

The drawn comparator's input wiring. The row converts the ramp from rest with the comparator
offset at ±10.5 mV and keeps the largest code error from conversion 5, so it moves in steps of
one code, not smoothly. We took the parameters.json of the two runs with amp_core extracted and
moved k, a1, a2 and the top-plate parasitic from the one without the comparator's wiring to the
one with it (a scratch run of `model.recovery.start_error`, everything else as in the extracted
run). The row stays at 3.684 LSB up to a cp_ff of 16.89 fF and reads 4.316 LSB from 16.94 fF to at
least 17.8 fF.

## Fix

The comparator's INP and INN wiring went from 2.46 to 2.20 fF (TAIL across the gap on Metal4,
and only the gate stubs that a net needs), which brought cp_ff to 16.64 fF and the row back to
3.684 LSB at tt (`doc/notes/comparator_layout.md`).

That left about 0.25 fF of Cp at tt for the loop filter's own wiring, against the 20 fF that the
plan allows, so the row would have failed again once the loop filter is drawn. The comparator's
offset spread is 2.47 mV over the row's 30 samples, against the 3.0 mV bound that gave 10.5 mV,
so the bound of comparator_offset_spread is now 2.7 mV and the rows take the offset at 9.45 mV.
With the tt parameters of the ebe4b54 run and Cp moved as above, offset_start then reads 3.07 to
3.43 LSB for any cp_ff from 16.6 to 24 fF, and offset_overload 2.6 to 3.4 LSB.
