# amp_core layout

amp_core is drawn by layout/amp_core.py, a klayout.db script that places the kit's SG13_dev PCells and wires them with straight Metal1 to Metal4. It writes build/gds/amp_core.gds:

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/amp_core.py

KLAYOUT_PATH makes KLayout run the kit's autorun macro, which registers the SG13_dev library before the script starts. Every device size sits in the table at the top of the script, with the schematic's w, l and ng. Placement and wiring follow from that table and from the PCells' own shapes, so a new size is a one-line edit (XR's length, for example). The two-row groups below need an even number of fingers for XM1, XM2, XM3, XM4 and XMCS, and XM2 a multiple of four, and the script stops with an assertion otherwise.

doc/amp_core_layout.png is drawn from the GDS by layout/picture.py (`make plots`).

## Floorplan

The transistors sit in seven rows. The residue amplifier takes the top two, right under the top edge where its ports are, and the bias fills the rows below. The resistor and the two MIM capacitors stand to the right of the rows.

| Row, bottom to top | Devices | Arrangement |
|---|---|---|
| NMOS bias A | XM2, XM1, XM2, XMS4, XMS5 | a quarter of XM2 (four fingers) on each side of half of XM1 (two fingers), then half of XMS4 |
| NMOS bias B | XM2, XM1, XM2, XMS4 | the same group turned round, then the other half of XMS4 |
| PMOS start-up | XMS1, XMS2, XMS3 | in series |
| PMOS mirror A | XMCS, XM3, XM4 | one diffusion of eleven fingers with common gate VBP and source VDDA |
| PMOS mirror B | XMCS, XM3, XM4 | the same diffusion turned round |
| PMOS amplifier | XMAP, XMEP, XMP1, XMP2, XMSP, XMRP | input pair ABBA by finger between two dummies tied to VDDA |
| NMOS amplifier | XMAN, XMEN, XMTP, XMTN, XMN1, XMN2, XMSN, XMRN | split tail side by side between two dummies, input pair ABBA by finger between two dummies tied to VSS |

The two bias groups are common-centroid in two dimensions. In each NMOS bias row XM2 is split round XM1, and the second row is the first turned round, so XM1 and XM2 (1:4) share one centroid. In each mirror row the fingers pair up on a drain, the pairs of XM3 and XM4 sit between pairs of XMCS (XMCS, XM3, XMCS, XM4, XMCS, then a single XMCS finger), and the second row again is the first turned round.

### Amplifier rows

The PMOS amplifier row sits under the NMOS one, and the two rows face each other across one shared channel. Every PMOS input finger sits exactly under its NMOS partner (XMP1 under XMN1 and so on, and XMSP under XMSN). Both rows send their input gates and their drains into the shared channel, so one straight Metal1 link crosses the channel from each PMOS drain to the NMOS drain above it, and another joins the two gates. The channel holds four Metal2 tracks in the order OUTN, INP, INN, OUTP (from the NMOS side), and the two tracks of each pair are equally long. OUTP, OUTN, INP and INN rise on Metal3 from the channel straight to the top edge, in mirror image about the centre of the input pair and 2.4 um from any other riser. FBP and FBN rise straight from the two tail gates. The sources leave on the far sides, TOP into the channel below the PMOS row and BOT into the channel above the NMOS row.

The input fingers run dummy, A, B, B, A, dummy with the first two turned round. The outer drains of A (OUTN) then face the dummies and the inner drains of B (OUTP) face a source, so both outputs see one drain-to-neighbour stripe each per finger. In the first cut OUTN faced the dummies while OUTP faced its own drain, which put 1.6 fF more on OUTN.

The switching nets are kept off the pair tracks. The AMPEN inverter and XMEN sit at the left end and the RESRST inverter at the right end, each with its own riser. XMEP sits under the split tail, next to the input pair, so TOP and SRC stay short.

### Channels

Each row has a Metal2 channel below and above it, and the two amplifier rows share the one between them. A net gets one track in a channel. Nets from the row above sit above the nets that join both rows, and these above the nets from the row below, wherever their spans overlap, and nets whose wires are 0.4 um apart can share a track. Nets that reach more than one channel, a port, a capacitor plate or the resistor rise on vertical Metal3 trunks. VDDA and VSS keep to the left end of the rows and end on the two rings at the top.

XR is six straight rppd segments of 34.8 um in series, with a dummy segment at each end whose two heads are tied to VSS. LVS merges the series segments into the schematic's 209 um and drops the shorted dummies. Each segment has its own two contact heads, which the rppd model counts at 70 Ohm each at 0.5 um width, so the drawn resistor is about 0.7 kOhm (0.7%) above the single device of the schematic. The extracted netlist keeps the six segments, so the simulations include this. XCN and XCP stand beside the bias rows. Their bottom plates are reached through a Metal5 tab and Via4, and their top plates through a TopMetal1 tab, a TopVia1 and a Metal5 island outside the bottom plate.

A ring of ptap1 (VSS) surrounds the core, 1 um from the outline of the rows and capacitors, and outside it a ring of ntap1 in its own n-well (VDDA). An ntap1 strip runs between neighbouring PMOS rows and a ptap1 strip between the two NMOS bias rows. The NMOS amplifier row lies next to the ring, well within the 20 um of LU.b. Every tap is 1 um wide. Every port is labelled on Metal3 in the top cell (text on 30/25 over a pin shape on 30/2).

## Results

The figures below come from `signoff run signoff/amp_core.toml --only drc,lvs,pex --out build/layout2/run` and `signoff extract signoff/amp_core.toml amp_core`, which read the extracted layout. Wiring capacitance is the sum of the extracted capacitors on the net, to every other net. It includes the Metal1 stripes inside the PCells, which no routing removes. The first cut had the smaller devices of its time.

| Figure | This layout | First cut |
|---|---|---|
| DRC (KLayout deck), LVS (Magic and netgen), PEX | pass | pass |
| Area, amp_core.area_um2 | 8406 um² (105.4 by 79.8 um) | 8063 um² |
| Wiring capacitance, all nets | 286 fF | 242 fF |
| OUTP, OUTN | 7.77 fF, 7.51 fF | 9.94 fF, 11.54 fF |
| INP, INN | 9.01 fF, 8.89 fF | 9.86 fF, 9.87 fF |
| FBP, FBN | 1.83 fF, 1.80 fF | 5.49 fF, 5.85 fF |
| TOP, BOT (xamp_top, xamp_bot) | 6.62 fF, 6.19 fF | 6.28 fF, 5.67 fF |
| SRC, TAIL (xamp_src, xamp_tail) | 21.5 fF, 3.07 fF | 13.6 fF, 3.19 fF |
| VBP | 76.6 fF | 39.3 fF |

The planted slip tests/faults/layout_slip.patch draws XMTN's gate on FBP, and LVS catches it (`signoff run signoff/amp_core.toml --only drc,lvs,pex,faults --out build/layout2/faults`).

The outputs carry 2.2 and 4.0 fF less than in the first cut and the feedback inputs 3.7 and 4.0 fF less. In the amp_gain bench FBP and FBN are tied to the outputs, so each output node carries 9.3 to 9.6 fF of wiring against 15.4 to 17.4 fF before. The targets of 4 fF on each output and 5 fF on each input are not met. The largest part on each output is 2.5 fF to its own input (OUTP to INN), from the drain stripes that run beside the gate in every finger and from the gate and drain links and tracks in the shared channel. About 3.8 fF more go to VDDA, VSS, TOP and BOT, mostly from the stripes of the neighbouring fingers, the 12 um tracks and the riser to the top edge.

SRC and VBP grew with the mirror. XMCS now has fourteen 4 um fingers spread over two rows, so its drain track runs the width of both rows, and VBP gates 22 fingers there. The gate area of the bias devices is about four times that of the first cut, which is why the block did not shrink.

The gain below comes from the amp_gain bench on the landed design (rppd 209 um), extracted in the `signoff run` of `.ci/run` at tt and in `signoff sim signoff/nilshape.toml amp_gain` at ss_cold and ff_hot, and on the schematic with `--schematic`. The samples are 20 fixed-seed mismatch draws, and each range covers the gain of both input signs.

| Corner | Gain, extracted | Gain, schematic |
|---|---|---|
| tt | 17.84 | 18.60 |
| ss_cold | 14.89 | 15.70 |
| ff_hot | 19.22 | 20.16 |
| tt, 20 samples | 17.30 to 18.27 | 18.32 to 18.80 |

The extracted gain is 4 to 5% below the schematic at every corner, against 9% in the first cut.

## DRC failure: Metal2 area of a lone track

A channel track whose only via sat exactly where its trunk landed was drawn as a 0.4 um stub, with 0.12 um² of Metal2 against the 0.144 um² of M2.d. The same happened again at 0.5 um once the wires were narrowed to 0.2 um. Every track is now drawn at least 1 um long.

## DRC failure: gate strap beside the stripe ends

Once a gate strap could be drawn on either side of a row, its Metal1 started 0.14 um beyond the device edge, where the source and drain stripes of the fingers end, and M1.b (0.18 um) failed 70 times along the bias rows. The strap's Metal1 now starts 0.24 um beyond the edge again, with the contact 0.29 um out.

## LVS failure: n-well without a tap

The first build of this floorplan failed LVS with twelve PMOS bodies on a well net of their own. The tap strips between PMOS rows took their Via2 to the VDDA trunk from a list that was filled before the strips had their pins, so no strip was joined to the trunk. The strip pins are now added first.

## Output offset from the enable edge

The first extracted runs of the first cut showed -4.3 to -5.0 mV of output offset at tt, where the schematic gives none. The FBN gate track ran 1 um beside the AMPEN track over about 15 um, which coupled 1.06 fF from AMPEN into FBN (OUTN in the converter) against 0.03 fF into FBP, so the rising AMPEN edge at the start of the window pushed OUTN up. In this layout FBP and FBN have no track at all and rise straight from their gates, AMPEN stays at the left end, and AMPEN and AMPENB couple less than 0.01 fF into either. RESRST first ran beside the FBP track in the first version of this floorplan (0.67 fF against 0.04 fF into FBN). The RESRST inverter therefore moved to the right end, next to the output short it drives.
