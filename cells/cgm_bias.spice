* cgm_bias: constant-gm bias with start-up

.subckt cgm_bias VBP VDDA VSS

* core
* M2 is four times M1 in the same 4 um fingers, and both sit near weak inversion, so the
* amplifier gm follows 1/R. The rppd (about 109 kOhm) gives about 0.5 uA a branch at tt. Its
* length centres the extracted gain between ss_cold and the fast, cold crossing.
* M1 to M4 are 2 to 4 um long because their mismatch sets most of the gain spread: at
* half these sizes it was 2.4% (one sigma) at ss_cold, now 1.4% (schematic, amp_gain).
XM1 VBN VBN VSS VSS sg13_lv_nmos w=16u l=2u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
XM2 VBP VBN RS VSS sg13_lv_nmos w=64u l=2u ng=16 ad=12.16p as=13.36p pd=70.08u ps=78.68u
* 2 um wide, 4 um long fingers, the unit of the amplifier current source
XM3 VBN VBP VDDA VDDA sg13_lv_pmos w=8u l=4u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
XM4 VBP VBP VDDA VDDA sg13_lv_pmos w=8u l=4u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
XR RS VSS VSS rppd w=0.5u l=209u

* start-up
* Static on purpose, so it works on any supply ramp. Three long PMOS in series make a weak
* pull-up (about 0.2 uA) that lifts SU while the core is off, and XMS5 then pulls VBP down.
* Once the core runs, XMS4 (1.5 times M1) sinks 1.5 times its current and holds SU near ground.
XMS1 SU1 VSS VDDA VDDA sg13_lv_pmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMS2 SU2 VSS SU1 VDDA sg13_lv_pmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMS3 SU VSS SU2 VDDA sg13_lv_pmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMS4 SU VBN VSS VSS sg13_lv_nmos w=24u l=2u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u
XMS5 VBP SU VBN VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* decoupling
* 1 pF holds VBP against the kick from the amplifier current source at each enable edge
XCP VDDA VBP cap_cmim w=25.8u l=25.8u
XCN VBN VSS cap_cmim w=18.2u l=18.2u
.ends cgm_bias
