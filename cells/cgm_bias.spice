* cgm_bias: constant-gm bias with start-up

.subckt cgm_bias VBP VDDA VSS

* core
* M2 is four times M1 in the same 4 um fingers, and both sit near weak inversion, so the
* amplifier gm follows 1/R. The rppd (about 104 kOhm) gives about 0.55 uA a branch at tt.
XM1 VBN VBN VSS VSS sg13_lv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XM2 VBP VBN RS VSS sg13_lv_nmos w=32u l=1u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
* 2 um fingers, the unit of the amplifier current source
XM3 VBN VBP VDDA VDDA sg13_lv_pmos w=4u l=2u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XM4 VBP VBP VDDA VDDA sg13_lv_pmos w=4u l=2u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XR RS VSS VSS rppd w=0.5u l=204u

* start-up
* Static on purpose, so it works on any supply ramp. Three long PMOS in series make a weak
* pull-up (about 0.2 uA) that lifts SU while the core is off, and XMS5 then pulls VBP down.
* Once the core runs, XMS4 sinks 1.5 times the M1 current and holds SU near ground.
XMS1 SU1 VSS VDDA VDDA sg13_lv_pmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMS2 SU2 VSS SU1 VDDA sg13_lv_pmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMS3 SU VSS SU2 VDDA sg13_lv_pmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMS4 SU VBN VSS VSS sg13_lv_nmos w=12u l=1u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
XMS5 VBP SU VBN VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* decoupling
* 1 pF holds VBP against the kick from the amplifier current source at each enable edge
XCP VDDA VBP cap_cmim w=25.8u l=25.8u
XCN VBN VSS cap_cmim w=18.2u l=18.2u
.ends cgm_bias
