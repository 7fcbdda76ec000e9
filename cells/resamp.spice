* resamp: duty-cycled inverter-based residue amplifier

.subckt resamp INP INN OUTP OUTN FBP FBN VBP AMPEN RESRST VDDA VSS

* local complements
* minimum inverters, each drives one switch gate
XMAN AMPENB AMPEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMAP AMPENB AMPEN VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMRN RESRSTB RESRST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMRP RESRSTB RESRST VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* current source and enable
* 3.5 times the bias mirror in the same fingers, about 2 uA at tt. With 2 um long fingers
* here and in the mirror the gain at ss_cold was 14.2 and at ff_hot 19.6, against 16.2 and
* 20.9 with 4 um and the same rppd (amp_gain, schematic), so the longer channel also
* narrows the corner spread.
XMCS SRC VBP VDDA VDDA sg13_lv_pmos w=28u l=4u ng=14 ad=5.32p as=5.92p pd=33.32u ps=37.92u
* minimum length for the lowest leakage while the amplifier is off
XMEP TOP AMPENB SRC VDDA sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* input inverters, INP drives OUTN
* Long channels, because the stack leaves about 0.4 V of gate drive at ss_cold. The wide PMOS
* works in weak inversion for the best gm per current. Its n-well sits at VDDA: the reverse
* body bias lowers the slope factor, which is worth about 5% of gain at the same current,
* and XMCS still keeps 0.15 V across it at ss_cold.
XMP1 OUTN INP TOP VDDA sg13_lv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
XMN1 OUTN INP BOT VSS sg13_lv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMP2 OUTP INN TOP VDDA sg13_lv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
XMN2 OUTP INN BOT VSS sg13_lv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* split tail and enable
* Narrow and 4 um long, so the tail works near its zero temperature coefficient point and
* the output common mode it sets stays at 0.47 to 0.50 V from ss_cold to ff_hot. A shorter
* tail put the outputs near 0.40 V at ff_hot, where the input NMOS left saturation.
XMTP BOT FBP TAIL VSS sg13_lv_nmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMTN BOT FBN TAIL VSS sg13_lv_nmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMEN TAIL AMPEN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* output short
* 0.3 um channels still conduct at mid-rail at ss_cold
XMSN OUTP RESRST OUTN VSS sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMSP OUTP RESRSTB OUTN VDDA sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends resamp
