* StrongARM comparator with PMOS input pair and SR latch

.subckt comparator INP INN CLK DEC VDDA VSS

* local clock inverter
* The PMOS tail and the NMOS reset switches both want the complement of CMPCLK.
XMCN CLKB CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMCP CLKB CLK VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* tail and input pair
* A PMOS pair meets the offset budget at a third of the gate area of an NMOS one, which
* keeps the comparator side of CINT2 light (doc/notes/comparator_offset_sizing.md).
XMT TAIL CLKB VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMIP XP INP TAIL VDDA sg13_lv_pmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ 4 um2 for offset; width sets Cp
XMIN XN INN TAIL VDDA sg13_lv_pmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u

* integration capacitance
* 10 fF on each drain of the pair lengthens the integration, which sets the noise (0.71 mV
* rms at ff_hot against 1.4 mV without) and refers less of the latch's offset to the input.
XCXP XP VSS cap_cmim w=2.55u l=2.55u
XCXN XN VSS cap_cmim w=2.55u l=2.55u

* cross-coupled pairs
XMPP OUTP OUTN XP VDDA sg13_lv_pmos w=1.5u l=0.5u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMPN OUTN OUTP XN VDDA sg13_lv_pmos w=1.5u l=0.5u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMNP OUTP OUTN VSS VSS sg13_lv_nmos w=3u l=0.8u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ latch offset: this pair set most of it at 1 x 0.3 um
XMNN OUTN OUTP VSS VSS sg13_lv_nmos w=3u l=0.8u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* reset to ground while the clock is low
XMRP OUTP CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMRN OUTN CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMRXP XP CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMRXN XN CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* output inverters
* The latch must not load OUTP and OUTN directly. Its input capacitance depends on the
* stored decision and would favour a repeat of the last one.
XMBP1 SETB OUTN VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMBN1 SETB OUTN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMBP2 RSTB OUTP VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMBN2 RSTB OUTP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* NAND latch
* The outputs rest low, so the inverters hold both set inputs high through reset.
XMLP1 DEC SETB VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMLP2 DEC DECB VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMLN1 DEC SETB LATP VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ series pair, drives one sg13g2_buf_2
XMLN2 LATP DECB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMLP3 DECB RSTB VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMLP4 DECB DEC VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMLN3 DECB RSTB LATN VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMLN4 LATN DEC VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

.ends comparator
