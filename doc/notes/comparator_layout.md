# Comparator layout

The comparator is drawn by layout/comparator.py, a klayout.db script that places the kit's SG13_dev PCells at fixed coordinates and wires them with straight Metal1 to Metal4. The drawing helpers (a PCell with string parameters, wires, via stacks, pins, taps) sit in layout/drawing.py, which the next blocks will share. The script writes build/gds/comparator.gds:

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/comparator.py

`make gds` runs it, and `make plots` draws doc/comparator_layout.png with layout/picture.py, the picture script that amp_core uses too. The device sizes sit in the table at the top of the script, equal to the schematic's w, l and ng. Unlike amp_core, the coordinates are written out by hand in a vertical and a horizontal plan. Assertions stop the script where a size change breaks the plan (the input rows' width and drain positions, the gate contacts on their tracks, the latch pairs' alignment, the row heights), and a new size may need its row's coordinates moved.

The drawing follows the final sizes of cells/comparator.spice: an input pair of 4 um by 1 um in two fingers, a cross-coupled PMOS pair of 1.5 um by 0.5 um and a cross-coupled NMOS pair of 3 um by 0.8 um.

## Floorplan

The comparator is 17.6 by 30.4 um inside its substrate ring. Every row is mirrored about the vertical centre line, with the XP and OUTP half on the left and the XN and OUTN half on the right. The PMOS rows share one n-well at the top, the output stage has its own small n-well at the bottom, and the NMOS rows sit in the substrate between them.

| Row, top to bottom | Devices | Arrangement |
|---|---|---|
| Input row 1 | XMIP, XMIN, two dummies | one finger each on one diffusion, XMIP left and XMIN right, TAIL in the middle, gates down into the gap between the rows |
| Input row 2 | XMIN, XMIP, two dummies | the first row turned over: XMIN left, XMIP right, gates up into the same gap |
| Tail | XMT | two fingers on the centre line, TAIL in the middle and VDDA outside, one gate strap below |
| PMOS latch | XMPP, XMPN | OUTP and OUTN on the inner stripes, XP and XN on the outer ones, gates down |
| NMOS latch and resets | XMNP, XMNN, XMRP, XMRN, XMRXP, XMRXN | the latch pair under its PMOS partners, gates up; the resets outside them, gates down to CLKB |
| Output NMOS | XMCN, XMLN1 to XMLN4, XMBN1, XMBN2 | clock inverter on the centre line, each NAND's series pair on one diffusion, then the inverters |
| Output PMOS | XMCP, XMLP1 to XMLP4, XMBP1, XMBP2 | under their NMOS partners, each NAND's parallel pair on one diffusion, each gate on one Metal1 column through the channel |

The input pair's drains sit on the outer stripes of both rows, right under the XP and XN risers, which run down on Metal4 to the PMOS latch's outer stripes. The first row's drains drop a via stack straight onto them, and the second row's come down below the row and cross over on two Metal2 tracks. TAIL crosses the gap between the rows on Metal4 and runs down the centre line to the tail. The two integration capacitors stand beside the tail, clear of the input wiring. Each top plate reaches its riser through a TopMetal1 tab, a TopVia1 and a Metal5 island beside the bottom plate, and the bottom plates go to the substrate ring on Metal4. The island is 0.62 um wide and runs 1.11 um beside the bottom plate's Metal5, so M5.e asks 0.24 um between them (a line wider than 0.39 um, a run of more than 1 um). The capacitors' MIM starts 2.62 um from the centre line, which leaves 0.26 um, and the script asserts that space from the PCell's own Metal5. The kit's KLayout deck does not report M5.e at this place at any space: it checks each Metal5 shape against the wide part of the same layer with shielding on, and the wide copies of the island and the plate lie on their own edges and shield the pair. Only the script's assertion guards this space.

The main n-well has an ntap strip down each side, and the ring sits right above the first input row, so that the INP and INN risers are short. The two side strips meet through the VDDA shields of the drain tracks (below), which join the dummies' straps and the tail's outer stripes across the centre line. The output n-well has an ntap strip along its bottom, fed with VDDA from the side strips on two Metal3 risers. A ptap ring (VSS) surrounds the whole block, and the VSS rail below the latch runs into it on both sides. All taps are 1 um wide.

| Port | Metal | Edge |
|---|---|---|
| INP, INN | Metal3 | top, 0.69 um either side of the centre line |
| VDDA | Metal3 | top, 6.5 um left, over the left ntap strip |
| VSS | Metal3 | top, 4.5 um right |
| CLK | Metal3 | bottom, 0.7 um right of the centre line |
| DEC | Metal3 | bottom, 1.56 um right of the centre line |

OUTP, OUTN, XP, XN and TAIL are labelled in the top cell as well (text without a pin), so that benches can probe them on the extraction, including under a layout fault.

## Matching

The offset without mismatch must stay within 0.5 mV, and the comparator is very sensitive to unequal wiring. On the earlier sizes we reran the fine ramp of `signoff sim signoff/nilshape.toml comparator_offset --corner tt --schematic` by hand with one capacitor added to the schematic. 20 aF from XP to ground moved the offset by 0.21 mV, 20 aF on OUTP by 0.16 mV, 20 aF from XP to CLKB or to OUTN by 0.45 and 0.49 mV, and 20 aF from OUTP to CLKB by 0.70 mV. 1 fF on INP moved it by only 0.08 mV. These runs were not repeated on the final sizes, but they still set the target: the wiring of XP, XN, OUTP and OUTN must match to a few aF.

The script therefore draws every half once and turns it over for the other. The only shapes that are not mirror images are where a net must cross the centre line:

- The gates of the input rows. INP (first row left, second row right) crosses on the upper of two Metal2 tracks in the gap and INN on the lower one. Both tracks span the same width, so each is as near XP's drains as XN's. Only the right half needs Metal1 stubs between the tracks (INN's first-row contact down, INP's second-row contact up), and both risers start at the lower track, so that each riser crosses the other net's track once. TAIL crosses the gap on Metal4, which keeps it as far from INP's contacts as from INN's.
- The drains of the second input row, below it. XP (right) goes left on the upper of two Metal2 tracks and XN (left) goes right on the lower one, and each drain stub reaches both tracks with a pad at each.
- The latch's cross-coupling. OUTP and each side's gate run on straight Metal1 columns from the PMOS row to the NMOS row, and the two crossing tracks (OUTP upper, OUTN lower) each pass over the other net's column once, with pads on all four columns at every track.
- The NAND latch's cross-coupling in the output stage, which the offset does not see.

A crossing on two stacked tracks has one trap in the extraction. Magic couples each Metal2 edge to the nearest Metal2 edge facing it, up to 8 um away, so the upper track sees whatever Metal2 lies above the pair and the lower track whatever lies below. With nothing in between, XN's track picked up 54 aF more from the CLKB track of the tail than XP's, and XP's 56 aF more from INN's gate track than XN's. Both drain tracks therefore run between two Metal2 VDDA shields at the same 0.5 um pitch, one above on the dummies' straps and one below on the tail's outer stripes, which costs each of XP and XN about 0.5 fF and leaves them within 6 aF of each other.

The input pair is a cross-quad, so each input and each drain has a finger in both rows and on both sides, and the dummies at both ends of both rows tie drain, gate and source to VDDA, with their gates and Metal1 strapped out to the side taps.

CLKB leaves the clock inverter on the centre line, runs across the full width on one track under the VSS rail to the four reset gates, and climbs two risers at the outer edges to a track above XP's landing, which meets the tail's gate strap on the centre line. A VDDA strap between that track and the landing keeps CLKB off XP and XN. CLKB is mirror-symmetric everywhere and crosses XP, XN, OUTP and OUTN only at mirrored points. The price is a long net (8.2 fF of wiring).

## INP and INN

INP and INN carry the comparator side of CINT2, which the loop filter allows 20 fF in all. The model bench at tt on the schematics (`signoff sim signoff/nilshape.toml model --corner tt --schematic`) gives cp_ff = 14.6 fF without any drawn wiring. The drawn wiring is kept short in five ways:

- The gates of both rows turn into the gap between the rows, so each riser starts between the rows instead of below the second one, and runs about 5 um to the port.
- The gate contacts have a narrow head, 0.3 um of poly round the contact reaching 0.45 um from the diffusion, instead of the gate's full 1 um length reaching 0.56 um (`narrow=True` in Mos.head).
- The ring sits right above the first row, with no ntap strip in between.
- XP and XN run on Metal4 and the integration capacitors sit beside the tail, so neither the risers nor the TopMetal1 tabs run beside the INP and INN risers.
- Only the stubs that a net needs are drawn in the gap, and TAIL crosses it on Metal4, which takes the Metal1 of TAIL and of two stubs away from the gate contacts.

INP and INN still couple to each other by 0.68 fF, mostly in the gap (the facing gate heads, the stubs and the tracks) and along the two risers 1.38 um apart. For the differential signal this mutual capacitance counts twice. Three other arrangements were extracted and dropped:

| Arrangement | INP, INN | INP to INN | Why dropped |
|---|---|---|---|
| every contact with a stub over both tracks, TAIL on Metal1 through the gap | 2.46 fF, 2.46 fF | 0.81 fF | 0.26 fF more on each |
| risers 1.9 um from the centre line, gate tracks as wide | 2.79 fF, 2.67 fF | 0.82 fF | INP 63 aF more than INN on each of XP and XN |
| a Metal3 jog midway between the gate tracks | 3.03 fF, 3.03 fF | 1.13 fF | its Metal2 landings sat 0.1 um from the other net's track |

## Results

The figures below come from `signoff run signoff/comparator.toml -j 2` in the CI run of commit dbb24e0 on a clean clone, which ran DRC, LVS, extraction, the offset row at every corner and the planted fault (SIGNOFF PASS), and from `signoff extract signoff/comparator.toml comparator` with `python3 -m tools.wiring build/extracted/comparator.spice NETS` on the same tree. The full KLayout deck of the kit (`run_drc.py --no_density`) also reads no error on that drawing, and a separation check of Metal2 to Metal5 at 0.24 um beside lines wider than 0.39 um over runs of more than 1 um, as the deck's but without shielding, reads none either. That check is a scratch script outside the project; on the drawing with 0.21 um it found both places, where the deck with shielding found none. Wiring capacitance is the sum of the extracted capacitors on the net, to every other net, and includes the Metal1 stripes inside the PCells. The drawing for the earlier sizes (commit b3276fb, same commands) is given beside it.

| Figure | Final sizes | Earlier sizes |
|---|---|---|
| DRC (KLayout deck), LVS (Magic and netgen), extraction | pass | pass |
| Area, comparator.area_um2 | 538 um² (17.7 by 30.5 um with the implant frame) | 541 um² |
| Wiring capacitance, all nets, comparator.wiring_fF | 40.7 fF | 39.2 fF |
| INP, INN | 2.20 fF, 2.18 fF | 2.80 fF, 2.88 fF |
| of which INP to INN | 0.68 fF | 0.38 fF |
| XP, XN | 5.65 fF, 5.65 fF | 5.00 fF, 5.03 fF |
| OUTP, OUTN | 5.11 fF, 5.10 fF | 4.44 fF, 4.43 fF |
| RSTB, SETB | 2.08 fF, 2.07 fF | 2.08 fF, 2.07 fF |
| CLKB, DEC | 8.17 fF, 3.29 fF | 7.81 fF, 3.29 fF |

XP and XN differ by 6 aF, and no net is coupled to XP and XN by more than 5 aF apart. OUTP carries 26 aF more than OUTN to VDDA and 16 aF less to VSS, about as in the earlier drawing, from the crossing tracks of the latch and the output stage.

The offset without mismatch, from the comparator_offset bench (the model's threshold searches) on the extracted layout in the same run:

| Corner | Offset | Hysteresis |
|---|---|---|
| tt | -0.033 mV | +0.005 mV |
| ss_cold | -0.012 mV | +0.008 mV |
| ff_hot | -0.067 mV | +0.001 mV |

The bench's threshold searches end with their closest tests of opposite decision at most 10 uV apart.

The design bench on the extraction (`signoff sim signoff/nilshape.toml comparator --corner X` on commit ebe4b54, whose integration capacitors stood 0.05 um nearer the centre line, with about 0.05 fF more on each of XP and XN; not rerun on the present drawing) against the schematic (the same command with `--schematic`), at 0.2 mV:

| Corner | Delay, extracted | Delay, schematic | Energy, extracted | Energy, schematic | Kickback | Differential kickback | Wrong decisions |
|---|---|---|---|---|---|---|---|
| tt | 4.04 to 4.14 ns | 3.62 to 3.63 ns | 223 fJ | 196 fJ | 65.3 mV (66.7) | 13.8 mV (14.7) | 0 |
| ss_cold | 9.11 to 9.18 ns | 7.85 ns | 144 fJ | 121 fJ | 33.4 mV (34.5) | 6.5 mV (7.2) | 0 |
| ff_hot | 3.06 to 3.22 ns | 2.86 to 2.87 ns | 352 fJ | 321 fJ | 100.5 mV (103.3) | 16.5 mV (17.9) | 0 |

The kickback figures in brackets are the schematic's. The extraction adds 12 to 17% to the delay and 10 to 18% to the energy, with 5 to 8 fF of wiring on each of XP, XN, OUTP, OUTN and CLKB. 9.2 ns at ss_cold leaves 2.8 ns of the 12 ns that the SAR cycle allows a decision.

The model bench at tt with the comparator and amp_core extracted (`signoff sim signoff/nilshape.toml model --corner tt` on commit ebe4b54) gives k = 0.900 and cp_ff = 16.6 fF, 2.0 fF above the schematics' 14.6 fF; the CI run of dbb24e0 reads the same k, cp_ff, noise, window and SNDR at tt. Its comparator noise run found the latch pair by its nets on the extraction and gave comparator_noise_uv = 431 uV over comparator_window_ns = 1.55 ns, and the model's SNDR was 75.7 dB. Its offset_start row reads 3.68 LSB against 4, but that row turns to 4.32 LSB once cp_ff passes about 16.9 fF at tt, well short of the 20 fF that the plan allows (`doc/notes/comparator_cp_offset_start.md`).

## Planted fault

tests/faults/comparator_detour.patch draws the riser that takes OUTP down to its inverter 0.7 um further out than OUTN's, 0.7 um from the CLKB riser. On the extraction of a patched copy the capacitor between OUTP and CLKB grows from 0.29 to 0.54 fF, and the one between OUTP and XP shrinks from 0.65 to 0.30 fF, because the riser no longer runs beside the XMRXP drain riser. `signoff run signoff/comparator.toml` on commit ebe4b54 builds it with `make gds` and catches it on the offset row: -6.79 mV at tt, -2.41 mV at ss_cold and -13.35 mV at ff_hot on the extraction.

A riser placed outside the CLKB riser instead was tried on the earlier sizes. It put the offset beyond the 24 mV that the bench's coarse ramp searches, so the bench stopped with "the comparator never changed its decision on a ramp" and the row gave no value, which does not count as a catch.

## Failures on the way

Drawing for the final sizes:

- The script stopped on its first assertion (the input rows' width), as it should for a longer input pair.
- DRC TV1.c, TV1.d and TM1.b at the capacitor tabs once they moved beside the tail: the Metal5 island enclosed the TopVia1 by 0.09 um, the TopMetal1 tab by 0.41 um, and the two tabs were 1.5 um apart across the centre line. The TopVia1 is now centred in its tab, the island is longer, and the tabs start 0.82 um from the centre line, with the TopVia1 0.07 um outside the XP riser.
- DRC M5.e, found outside `signoff run`: the Metal5 island stood 0.21 um from the bottom plate over its 1.11 um run. The capacitors stand 0.05 um further out.
- The extraction of the first clean drawing showed the asymmetries of the stacked drain tracks described under Matching (54 aF on CLKB, 56 aF on INN). The VDDA shields fixed them.
- With the first complete drawing (2.46 fF on INP) the model bench at tt missed its offset_start row, 4.32 LSB against 4 (`doc/notes/comparator_cp_offset_start.md`). Taking TAIL and two stubs out of the gap brought INP to 2.20 fF and the row to 3.68 LSB.

Drawing for the earlier sizes:

- DRC M1.b (0.145 um notches between the output stage's gate columns and their pads), M1.d (the stripe helper sorted the stripes of a centred device across both sides, which left drain stubs missing and TAIL on the drain tracks), and M3.c1, M3.d and M4.d (missing end caps, a small VSS port stub and a short Metal4 jog). The columns became 0.3 um wide, the helper keeps the stripes of one side only, and wire ends take their own reach.
- LVS: the n-well's side ntap strips reached the top strip only through the well, which left PMOS sources on VDDA through the well alone. Metal1 joined them then. The final drawing has no top strip, and the side strips meet through the VDDA shields.
