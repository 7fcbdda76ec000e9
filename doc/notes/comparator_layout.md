# Comparator layout

The comparator is drawn by layout/comparator.py, a klayout.db script that places the kit's SG13_dev PCells at fixed coordinates and wires them with straight Metal1 to Metal4. The drawing helpers (a PCell with string parameters, wires, via stacks, pins, taps) sit in layout/drawing.py, which the next blocks will share. The script writes build/gds/comparator.gds:

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/comparator.py

`make gds` runs it, and `make plots` draws doc/comparator_layout.png with layout/picture.py, the picture script that amp_core uses too. The device sizes sit in the table at the top of the script, equal to the schematic's w, l and ng. Unlike amp_core, the coordinates are written out by hand. A few assertions stop the script where a size change breaks the plan (the input rows' width, the latch pairs' alignment), and a new size may need its row's coordinates moved.

## Floorplan

The comparator is 17.6 by 30.6 um inside its substrate ring. Every row is mirrored about the vertical centre line, with the XP and OUTP half on the left and the XN and OUTN half on the right. The PMOS rows share one n-well at the top, the output stage has its own small n-well at the bottom, and the NMOS rows sit in the substrate between them.

| Row, top to bottom | Devices | Arrangement |
|---|---|---|
| Input row 1 | XMIP, XMIN, two dummies | one finger each on one diffusion, XMIP left and XMIN right, TAIL in the middle, gates up |
| Input row 2 | XMIN, XMIP, two dummies | the first row turned over: XMIN left, XMIP right, gates down |
| Tail | XMT | two fingers on the centre line, TAIL in the middle and VDDA outside, one gate strap below |
| PMOS latch | XMPP, XMPN | OUTP and OUTN on the inner stripes, XP and XN on the outer ones, gates down |
| NMOS latch and resets | XMNP, XMNN, XMRP, XMRN, XMRXP, XMRXN | the latch pair under its PMOS partners, gates up; the resets outside them, gates down to CLKB |
| Output NMOS | XMCN, XMLN1 to XMLN4, XMBN1, XMBN2 | clock inverter on the centre line, each NAND's series pair on one diffusion, then the inverters |
| Output PMOS | XMCP, XMLP1 to XMLP4, XMBP1, XMBP2 | under their NMOS partners, each NAND's parallel pair on one diffusion, each gate on one Metal1 column through the channel |

The two integration capacitors stand beside the input rows. Each top plate reaches its XP or XN riser through a TopMetal1 tab, a TopVia1 and a Metal5 island beside the bottom plate, and the bottom plates go to the substrate ring on Metal4.

The main n-well has an ntap strip above the first input row and one down each side, joined on Metal1. The output n-well has an ntap strip along its bottom, fed with VDDA from the side strips on two Metal3 risers. A ptap ring (VSS) surrounds the whole block, and the VSS rail below the latch runs into it on both sides. All taps are 1 um wide.

| Port | Metal | Edge |
|---|---|---|
| INP, INN | Metal3 | top, 2.1 um either side of the centre line |
| VDDA, VSS | Metal3 | top, 4.5 um left and right |
| CLK | Metal3 | bottom, 0.7 um right of the centre line |
| DEC | Metal3 | bottom, 1.56 um right of the centre line |

OUTP, OUTN, XP, XN and TAIL are labelled in the top cell as well (text without a pin), so that benches can probe them on the extraction, including under a layout fault.

## Matching

The offset without mismatch must stay within 0.5 mV, and the comparator turns out to be very sensitive to unequal wiring. We reran the fine ramp of `signoff sim signoff/nilshape.toml comparator_offset --corner tt --schematic` by hand with one capacitor added to the schematic. 20 aF from XP to ground moved the offset by 0.21 mV, 20 aF on OUTP by 0.16 mV, 20 aF from XP to CLKB or to OUTN by 0.45 and 0.49 mV, and 20 aF from OUTP to CLKB by 0.70 mV. 1 fF on INP moved it by only 0.08 mV. So the wiring of XP, XN, OUTP and OUTN has to match to a few aF, against some 4 to 5 fF each.

The script therefore draws every half once and turns it over for the other. The only shapes that are not mirror images are where a net must cross the centre line:

- The drains of the second input row. XP (right) goes left on the upper of two Metal2 tracks and XN (left) goes right on the lower one. Each drain stub runs up to the upper track and has a pad at both tracks, so both stubs are equally long and each passes under the other net's track once.
- The gates of the second input row, drawn the same way below the row (INP upper, INN lower).
- The latch's cross-coupling. OUTP and each side's gate run on straight Metal1 columns from the PMOS row to the NMOS row, and the two crossing tracks (OUTP upper, OUTN lower) each pass over the other net's column once, with pads on all four columns at every track.
- The NAND latch's cross-coupling in the output stage, which the offset does not see.

The input pair is a cross-quad, so each input and each drain has a finger in both rows and on both sides, and the dummies at both ends of both rows tie drain, gate and source to VDDA, with their Metal1 on the side away from the drains.

CLKB leaves the clock inverter on the centre line, runs across the full width on one track under the VSS rail to the four reset gates, and climbs two risers at the outer edges to a track over the latch, which meets the tail's gate strap on the centre line. It is mirror-symmetric everywhere and crosses XP, XN, OUTP and OUTN only at mirrored points. The price is a long net (7.8 fF of wiring).

## Results

The figures below come from `signoff run signoff/comparator.toml -j 2`, which ran DRC, LVS, extraction, the offset row at every corner and the planted fault (SIGNOFF PASS), and from `signoff extract signoff/comparator.toml comparator` with `python3 -m tools.wiring build/extracted/comparator.spice NETS`. Wiring capacitance is the sum of the extracted capacitors on the net, to every other net, and includes the Metal1 stripes inside the PCells.

| Figure | Value |
|---|---|
| DRC (KLayout deck), LVS (Magic and netgen), extraction | pass |
| Area, comparator.area_um2 | 541 um² (17.7 by 30.7 um with the implant frame) |
| Wiring capacitance, all nets, comparator.wiring_fF | 39.2 fF |
| INP, INN | 2.80 fF, 2.88 fF |
| XP, XN | 5.00 fF, 5.03 fF |
| OUTP, OUTN | 4.44 fF, 4.43 fF |
| RSTB, SETB | 2.08 fF, 2.07 fF |
| CLKB, DEC | 7.81 fF, 3.29 fF |

The offset without mismatch, from the comparator_offset bench (the model's ramps) on the extracted layout and on the schematic (`signoff sim signoff/comparator.toml comparator_offset --corner ss_cold,ff_hot --schematic`, and tt likewise):

| Corner | Offset, extracted | Offset, schematic | Hysteresis, extracted |
|---|---|---|---|
| tt | -0.030 mV | +0.018 mV | +0.054 mV |
| ss_cold | +0.005 mV | +0.018 mV | -0.038 mV |
| ff_hot | -0.070 mV | +0.018 mV | -0.030 mV |

The fine ramp moves 0.083 mV a decision, so these offsets are at the resolution of the bench. The 2.8 to 2.9 fF on INP and INN add to the comparator-side Cp of the loop filter's CINT2. With the 9.5 fF of the schematic that makes about 12.4 fF, within the 20 fF that the plan allows before the loop filter's own wiring is drawn.

The design bench on the extraction (`signoff sim signoff/nilshape.toml comparator --corner X`) against the schematic with its former estimated wire loads (1 fF on OUTP and OUTN, 2 fF on DEC; the same command with `--schematic` before the loads were removed):

| Corner | Delay, extracted | Delay, schematic | Energy, extracted | Energy, schematic | Kickback | Differential kickback | Wrong decisions |
|---|---|---|---|---|---|---|---|
| tt | 2.85 to 2.94 ns | 2.57 to 2.59 ns | 179 fJ | 156 fJ | 50.5 mV (50.1) | 6.4 mV (7.0) | 0 |
| ss_cold | 5.95 to 6.00 ns | 5.14 to 5.17 ns | 122 fJ | 102 fJ | 30.6 mV (30.1) | 4.7 mV (5.2) | 0 |
| ff_hot | 2.24 to 2.43 ns | 2.12 to 2.14 ns | 279 fJ | 250 fJ | 70.6 mV (71.5) | 5.9 mV (6.4) | 0 |

The kickback figures in brackets are the schematic's. The extraction puts 7.8 fF on CLKB and 4.4 fF on each output, where 1 fF was estimated, and the decision takes 14 to 16% longer and 12 to 20% more energy than on the schematic. 6.0 ns at ss_cold still leaves half of the 12 ns that the SAR cycle allows a decision.

## Planted fault

tests/faults/comparator_detour.patch draws the riser that takes OUTP down to its inverter 0.7 um further out than OUTN's, past the drain riser of XMRXP and beside the CLKB riser. On the extraction of a patched copy OUTP carries 4.476 fF of wiring against 4.425 fF on OUTN (`python3 -m tools.wiring`), and the capacitor between OUTP and CLKB grows from 0.27 to 0.47 fF. `signoff run signoff/comparator.toml` builds it with `make gds` and catches it on the offset row: -7.66 mV at tt, -2.46 mV at ss_cold and -16.94 mV at ff_hot on the extraction.

A riser placed outside the CLKB riser instead, 1.85 um further out, was tried first. It put the offset beyond the 24 mV that the bench's coarse ramp searches, so the bench stopped with "the comparator never changed its decision on a ramp" and the row gave no value, which does not count as a catch.

## DRC failures on the way

The first build failed five rules, all fixed in the script.

- M1.b: the gate columns of the output stage were 0.2 um wide with 0.29 um via pads and 0.3 um head pads 0.45 um apart, which left notches of 0.145 um. The columns are now 0.3 um wide.
- M1.d: the helper that lists a device's stripes from the centre line outward sorted the stripes of a centred device across both sides. It returned the TAIL stripe of the input rows where the drain stripe was meant, so the drain stubs of the second row were missing and their pads stood alone, and TAIL was drawn onto the drain tracks (a short that LVS would have caught too). The helper now keeps the stripes and gates of one side only.
- M3.c1, M3.d, M4.d: risers that end on a port or a via lacked the 0.05 um end cap, the VSS port stub was under 0.144 um², and the Metal4 jog from the capacitor tab to the XP riser was too short. Wire ends now take their own reach, and the jog is a 0.62 by 0.4 um pad.

## LVS failure: side taps joined through the well

The first LVS reported a PMOS source that reached VDDA only through the well. The n-well's side ntap strips were drawn 0.3 um apart from the top strip, as ring pieces are, but without the Metal1 frame of a ring, so the dummies of the second input row, the tail's VDDA and the output n-well reached the VDDA port only through the n-well. Metal1 now joins each side strip to the top strip.

## Model block runs on the extraction

With the comparator's layout key in signoff/nilshape.toml, the model bench's comparator noise run fails on the extraction: `Error: no such vector @n.xcmp.xmnp.nsg13_lv_nmos[vth]` (model.blocks.comparator_noise called by hand on the extracted netlist of the comparator_offset run at tt). The integration run saves the threshold of XMNP by instance name, and the drain noise run looks up XMIP by name in the netlist, while Magic renumbers the devices (X0, X1, ...). The model bench, and every row that reads it, will fail until those two look-ups find the devices by their nets (or take them from cells/comparator.spice). The comparator_offset bench and the design bench probe only labelled nets and run on the extraction as they are.
