# Noise-shaping check failed under mismatch

The noise_shaping row compares each conversion's change of the CINT2 difference with the change
predicted from the residue, the in-circuit gain, a1 and a2. Its gain was fitted from CRES against
the residue through zero.

## Failing case

The first `make adc_offset` run (three mismatch samples at tt, schematic, rppd at 204 um) read
loop gains of 7.1, 10.1 and 17.0 and filter errors of 140, 83 and 43%, where the nominal run read
18.8 and 1.8%. Every ramp error stayed within 4 LSB, so the converter itself was working.

## Cause

The loop leaves residues within about one LSB on the top plates, while the amplifier's
input-referred offset under mismatch is about 1.5 mV (one sigma 0.85 mV, `amp_gain` samples at
tt). CRES is then G (r + offset), and a fit through zero takes most of the offset for gain.

## Fix

`measure.filter_error` fits CRES = G r + c and predicts the first integrator from G r + c.
`tests/test_measure.py` checks an offset of either sign, larger than every residue, and that an
unreversed CRES B slice is still caught under that offset. On the landed design the three samples
read loop gains of 17.6 to 18.0 and filter errors of 6.9 to 13.8% (`make adc_offset`, extracted
amp_core, `doc/adc_offset.md`). The row itself runs at the nominal corners only, where it
reads 1.8, 1.6 and 2.6% at tt, ss_cold and ff_hot in the CI run.
