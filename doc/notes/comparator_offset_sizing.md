# Comparator sized for its offset

## Failing case

After reset, and after every overload hold, the loop starts from rest, so the comparator's
offset sets the first codes and rings out of the loop over about ten conversions
(`comparator_offset_start.md`). With the first release's comparator, an NMOS StrongARM with a
1.2 um / 0.5 um input pair, 30 fixed-seed samples of the comparator alone at tt gave an offset
spread of 8.96 mV rms (`signoff sim signoff/nilshape.toml comparator_offset --corner tt
--samples 30`, schematic). 3.5 sigma of that is 31 mV, more than twice what the loop tolerates.

## The range the loop tolerates

The model converts the adc bench's 8 LSB ramp from rest with the comparator offset swept, at
five positions of the ramp across one LSB, because where the ramp sits in its code moves the
worst error by about one LSB. With the block runs of each corner (the comparator below,
schematic) every code from conversion 5 stays within 4 LSB of the ramp for offsets from -12.5 to
+13.5 mV at tt, -11.5 to +13.0 mV at ss_cold and -14.5 to +15.5 mV at ff_hot. With the comparator
extracted the range at tt is -11.0 to +13.0 mV. The error grows by about 0.25 LSB per mV of offset,
and it jumps by whole codes, so each edge is only known to about a millivolt. Cp will grow further
with the loop filter's wiring, and with it the error from rest (`comparator_cp_offset_start.md`),
so we hold 3.5 sigma within 9.45 mV, a sigma of 2.7 mV. That is the row comparator_offset_spread,
and the rows offset_start and offset_overload run the model's ramp from rest and its overload
recovery with the offset at plus and minus 9.45 mV at every corner.

## What sets the spread

We split the spread by switching the kit's mismatch off (mm_ok=0) on every device but one group,
each time with 20 or 30 samples of the comparator's coarse ramp at tt (scratch runs, schematic,
1 mV steps, so each sample reads within 0.5 mV):

| Comparator | Group with mismatch | Sigma (mV) |
|---|---|---|
| NMOS pair 1.2 / 0.5 um | input pair | 8.24 |
| | cross-coupled pairs | 3.53 |
| PMOS pair 2 / 0.7 um, two fingers | input pair | 2.48 |
| | cross-coupled pairs | 4.43 |
| | cross-coupled NMOS alone (1 / 0.3 um) | 4.12 |
| | everything else | 1.58 |
| PMOS pair 6 / 0.5 um, NMOS latch 3 / 0.8 um | cross-coupled NMOS alone | 0.93 |

The NMOS pair needs about 4.5 um2 a device for a sigma near 3 mV, and the gate capacitance that
it shows the comparator side of CINT2 in reset grows with it, to about 15 fF against the 20 fF
that the loop's pole budget allows for all of Cp. The kit's PMOS matches 1.8 times better
(sg13g2_lv_pmos delvto 2.2 mV um against 3.9 mV um), so the same spread costs a third of the area.
The input common mode of 0.5 V leaves a PMOS pair enough gate drive at 1.08 V and -40 C, and the
comparator now resolves 0.2 mV well within its 12 ns there. With the PMOS pair, the
cross-coupled NMOS at ground set most of the rest until they grew to 3 / 0.8 um.

## Noise

The first PMOS comparator (2 / 1 um pair, no added capacitance) integrated for longer at lower
gm, and its noise estimate rose from 0.94 to 1.40 mV rms at ff_hot. The model then put 2.3% of
the amplifier's windows beyond its linear range at ff_hot (row amp_headroom, at most 1%), against
0.30% before. A scratch run of the model's draws with only the comparator noise changed gave
0.30% at 0.94 mV and 1.25% at 1.2 mV, so the noise alone did it. A 10 fF cap_cmim on each of XP
and XN lengthens the integration for the same input-pair current, which lowers the noise and
refers less of the latch's offset to the input.

## Candidates

Each line is a scratch run at tt on the schematic: the spread from 30 samples of the coarse ramp
(20 where marked), Cp from the model's divider run, and the decision delay at 0.2 mV at ss_cold
and the noise estimate at ff_hot from the comparator bench and the model's integration run.

| Input pair (PMOS, two fingers) | Cross-coupled PMOS, NMOS | XP, XN capacitors | Sigma (mV) | Cp (fF) | Delay ss_cold (ns) | Noise ff_hot (mV rms) |
|---|---|---|---|---|---|---|
| 2 / 1 um | 1 / 0.5, 2 / 0.8 um | none | 3.21 (20) | 9.5 | 7.8 | 1.40 |
| 4 / 0.5 um | 1 / 0.5, 2 / 0.8 um | 10 fF | 3.21 (30, fine ramp) | 11.0 | 5.1 | 0.74 |
| 6 / 0.5 um | 1.5 / 0.5, 3 / 0.8 um | 10 fF | 2.83 | 14.3 | 5.0 | 0.66 |
| 8 / 0.5 um | 1.5 / 0.5, 3 / 0.8 um | 10 fF | 2.57 | 17.6 | | |
| 3 / 1 um | 1.5 / 0.5, 3 / 0.8 um | 10 fF | 2.70 | 12.0 | 9.3 | 0.76 |
| 4 / 1 um (chosen) | 1.5 / 0.5, 3 / 0.8 um | 10 fF | 2.46 | 14.6 | 8.1 | 0.71 |

Cp follows the pair's width more than its area, because in reset the pair sits at the edge of
conduction and its overlap and fringe capacitance scale with the width. Switching off the output
inverters' mismatch, doubling the reset switches, a cross-coupled PMOS of 3 / 0.5 um or 15 fF
integration capacitors did not move the spread beyond the coarse ramp's resolution. We took the 4 / 1 um pair as the
one that holds 3.5 sigma well inside the range while keeping Cp below 15 fF on the schematic.

## Result

With the 4 / 1 um pair, 30 samples of the fine ramp at tt gave 2.47 mV on the schematic. On the
extraction the threshold searches gave 1.87 mV at tt, 1.56 mV at ss_cold and 3.06 mV at ff_hot, each
from its own 30 samples (`signoff sim signoff/nilshape.toml comparator_offset --corner
tt,ss_cold,ff_hot`); only tt is a row. The first release's comparator had 8.96 mV at tt. On
transistors, `make adc_offset` converts the ramp from rest under mismatch of every device, and its
three samples are listed in `doc/adc_offset.md`.

