* One side of the split binary DAC with bottom-plate switches

.subckt cdac TOP VIN VREF TRACK RISE10 RISE9 RISE8 RISE7 RISE6 RISE5 RISE4 RISE3 RISE2 RISE1 RISE0
+ FALL10 FALL9 FALL8 FALL7 FALL6 FALL5 FALL4 FALL3 FALL2 FALL1 VDDA VSS

* capacitor array
* Names carry the weight index and the half (XC10A is half A of weight 10), XC0 is the LSB
* and XCDUMMY the dummy. Every instance is the same 2.39 um square unit with m set to its
* unit count, so the perimeter term scales with the area and the weights stay binary.
XC10A TOP B10A cap_cmim w=2.39u l=2.39u m=256
XC10B TOP B10B cap_cmim w=2.39u l=2.39u m=256
XC9A TOP B9A cap_cmim w=2.39u l=2.39u m=128
XC9B TOP B9B cap_cmim w=2.39u l=2.39u m=128
XC8A TOP B8A cap_cmim w=2.39u l=2.39u m=64
XC8B TOP B8B cap_cmim w=2.39u l=2.39u m=64
XC7A TOP B7A cap_cmim w=2.39u l=2.39u m=32
XC7B TOP B7B cap_cmim w=2.39u l=2.39u m=32
XC6A TOP B6A cap_cmim w=2.39u l=2.39u m=16
XC6B TOP B6B cap_cmim w=2.39u l=2.39u m=16
XC5A TOP B5A cap_cmim w=2.39u l=2.39u m=16
XC5B TOP B5B cap_cmim w=2.39u l=2.39u m=16
XC4A TOP B4A cap_cmim w=2.39u l=2.39u m=8
XC4B TOP B4B cap_cmim w=2.39u l=2.39u m=8
XC3A TOP B3A cap_cmim w=2.39u l=2.39u m=4
XC3B TOP B3B cap_cmim w=2.39u l=2.39u m=4
XC2A TOP B2A cap_cmim w=2.39u l=2.39u m=2
XC2B TOP B2B cap_cmim w=2.39u l=2.39u m=2
XC1A TOP B1A cap_cmim w=2.39u l=2.39u m=1
XC1B TOP B1B cap_cmim w=2.39u l=2.39u m=1
XC0 TOP B0 cap_cmim w=2.39u l=2.39u m=1
XCDUMMY TOP BDUMMY cap_cmim w=2.39u l=2.39u m=1

* track and drive sequencing
* The NAND and NOR wait for each other, so the input gates are fully off before the
* rail switches close and the rail switches are open before the input gates close.
XMSEQ1 TGP TRACK VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives 33 um of pass PMOS gates
XMSEQ2 TGP DRIVEB VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMSEQ3 TGP TRACK SEQ1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMSEQ4 SEQ1 DRIVEB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMSEQ5 TGN TGP VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMSEQ6 TGN TGP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMSEQ7 CLOSE TRACK SEQ2 VDDA sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ series pair, drives both rail switch paths
XMSEQ8 SEQ2 TGN VDDA VDDA sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMSEQ9 CLOSE TRACK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMSEQ10 CLOSE TGN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* matched drive of the rail switches
* DRIVE and DRIVEB both come from CLOSE, one through the inverter and one through an
* always-on pass gate of the same delay. The shared switches must close together, because
* while only one of them is closed the A halves float and follow the top plate.
XMSEQ11 DRIVEB CLOSE VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ drives the shared PMOS
XMSEQ12 DRIVEB CLOSE VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMSEQ13 DRIVE VDDA CLOSE VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ sized to the delay of the inverter into XMREF
XMSEQ14 DRIVE VSS CLOSE VDDA sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u

* shared rail switches
* The rail switches of every half meet at REFSW and GNDSW behind these two, which are open
* during TRACK. RISE and FALL can then drive the local switches alone. The halves that the
* local switches join during TRACK all sit at VIN anyway.
XMREF REFSW DRIVEB VREF VDDA sg13_lv_pmos w=100u l=0.13u ng=20 ad=19p as=20.5p pd=107.6u ps=118.2u $ about 30 ohm at ss_cold
XMGND GNDSW DRIVE VSS VSS sg13_lv_nmos w=30u l=0.13u ng=6 ad=5.7p as=7.2p pd=32.28u ps=42.88u $ about 30 ohm at ss_cold

* weight 10
XMTN10A B10A TGN VIN VSS sg13_lv_nmos w=4u l=0.3u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ L = 0.3 um for a lower threshold at mid-rail, smaller halves scale down
XMTP10A B10A TGP VIN VDDA sg13_lv_pmos w=8u l=0.3u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMR10A B10A FALL10 REFSW VDDA sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ 0.36 kohm at ss_cold, smaller halves scale down to 0.3 um
XMG10A B10A FALL10 GNDSW VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u $ 0.34 kohm at ss_cold, as the PMOS
XMTN10B B10B TGN VIN VSS sg13_lv_nmos w=4u l=0.3u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMTP10B B10B TGP VIN VDDA sg13_lv_pmos w=8u l=0.3u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMIP10 RISEB10 RISE10 VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives 10.5 um of switch gates
XMIN10 RISEB10 RISE10 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMR10B B10B RISEB10 REFSW VDDA sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMG10B B10B RISEB10 GNDSW VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u

* weight 9
XMTN9A B9A TGN VIN VSS sg13_lv_nmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMTP9A B9A TGP VIN VDDA sg13_lv_pmos w=4u l=0.3u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMR9A B9A FALL9 REFSW VDDA sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMG9A B9A FALL9 GNDSW VSS sg13_lv_nmos w=1.25u l=0.13u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u
XMTN9B B9B TGN VIN VSS sg13_lv_nmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMTP9B B9B TGP VIN VDDA sg13_lv_pmos w=4u l=0.3u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMIP9 RISEB9 RISE9 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMIN9 RISEB9 RISE9 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMR9B B9B RISEB9 REFSW VDDA sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMG9B B9B RISEB9 GNDSW VSS sg13_lv_nmos w=1.25u l=0.13u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u

* weight 8
XMTN8A B8A TGN VIN VSS sg13_lv_nmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMTP8A B8A TGP VIN VDDA sg13_lv_pmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMR8A B8A FALL8 REFSW VDDA sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMG8A B8A FALL8 GNDSW VSS sg13_lv_nmos w=0.62u l=0.13u ng=1 ad=0.2108p as=0.2108p pd=1.92u ps=1.92u
XMTN8B B8B TGN VIN VSS sg13_lv_nmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMTP8B B8B TGP VIN VDDA sg13_lv_pmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMIP8 RISEB8 RISE8 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMIN8 RISEB8 RISE8 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMR8B B8B RISEB8 REFSW VDDA sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMG8B B8B RISEB8 GNDSW VSS sg13_lv_nmos w=0.62u l=0.13u ng=1 ad=0.2108p as=0.2108p pd=1.92u ps=1.92u

* weight 7
XMTN7A B7A TGN VIN VSS sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMTP7A B7A TGP VIN VDDA sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMR7A B7A FALL7 REFSW VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMG7A B7A FALL7 GNDSW VSS sg13_lv_nmos w=0.31u l=0.13u ng=1 ad=0.1054p as=0.1054p pd=1.3u ps=1.3u
XMTN7B B7B TGN VIN VSS sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMTP7B B7B TGP VIN VDDA sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMIP7 RISEB7 RISE7 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMIN7 RISEB7 RISE7 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMR7B B7B RISEB7 REFSW VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMG7B B7B RISEB7 GNDSW VSS sg13_lv_nmos w=0.31u l=0.13u ng=1 ad=0.1054p as=0.1054p pd=1.3u ps=1.3u

* weight 6
XMTN6A B6A TGN VIN VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMTP6A B6A TGP VIN VDDA sg13_lv_pmos w=0.6u l=0.3u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMR6A B6A FALL6 REFSW VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMG6A B6A FALL6 GNDSW VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMTN6B B6B TGN VIN VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMTP6B B6B TGP VIN VDDA sg13_lv_pmos w=0.6u l=0.3u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMIP6 RISEB6 RISE6 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMIN6 RISEB6 RISE6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMR6B B6B RISEB6 REFSW VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMG6B B6B RISEB6 GNDSW VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* weight 5
XMTN5A B5A TGN VIN VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMTP5A B5A TGP VIN VDDA sg13_lv_pmos w=0.6u l=0.3u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMR5A B5A FALL5 REFSW VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMG5A B5A FALL5 GNDSW VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMTN5B B5B TGN VIN VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMTP5B B5B TGP VIN VDDA sg13_lv_pmos w=0.6u l=0.3u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMIP5 RISEB5 RISE5 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMIN5 RISEB5 RISE5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMR5B B5B RISEB5 REFSW VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMG5B B5B RISEB5 GNDSW VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* weight 4
XMTN4A B4A TGN VIN VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMTP4A B4A TGP VIN VDDA sg13_lv_pmos w=0.6u l=0.3u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMR4A B4A FALL4 REFSW VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMG4A B4A FALL4 GNDSW VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMTN4B B4B TGN VIN VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMTP4B B4B TGP VIN VDDA sg13_lv_pmos w=0.6u l=0.3u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMIP4 RISEB4 RISE4 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMIN4 RISEB4 RISE4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMR4B B4B RISEB4 REFSW VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMG4B B4B RISEB4 GNDSW VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* weight 3
XMTN3A B3A TGN VIN VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMTP3A B3A TGP VIN VDDA sg13_lv_pmos w=0.6u l=0.3u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMR3A B3A FALL3 REFSW VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMG3A B3A FALL3 GNDSW VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMTN3B B3B TGN VIN VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMTP3B B3B TGP VIN VDDA sg13_lv_pmos w=0.6u l=0.3u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMIP3 RISEB3 RISE3 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMIN3 RISEB3 RISE3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMR3B B3B RISEB3 REFSW VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMG3B B3B RISEB3 GNDSW VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* weight 2
XMTN2A B2A TGN VIN VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMTP2A B2A TGP VIN VDDA sg13_lv_pmos w=0.6u l=0.3u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMR2A B2A FALL2 REFSW VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMG2A B2A FALL2 GNDSW VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMTN2B B2B TGN VIN VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMTP2B B2B TGP VIN VDDA sg13_lv_pmos w=0.6u l=0.3u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMIP2 RISEB2 RISE2 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMIN2 RISEB2 RISE2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMR2B B2B RISEB2 REFSW VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMG2B B2B RISEB2 GNDSW VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* weight 1
XMTN1A B1A TGN VIN VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMTP1A B1A TGP VIN VDDA sg13_lv_pmos w=0.6u l=0.3u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMR1A B1A FALL1 REFSW VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMG1A B1A FALL1 GNDSW VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMTN1B B1B TGN VIN VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMTP1B B1B TGP VIN VDDA sg13_lv_pmos w=0.6u l=0.3u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMIP1 RISEB1 RISE1 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMIN1 RISEB1 RISE1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMR1B B1B RISEB1 REFSW VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMG1B B1B RISEB1 GNDSW VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* LSB
XMTN0 B0 TGN VIN VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMTP0 B0 TGP VIN VDDA sg13_lv_pmos w=0.6u l=0.3u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMIP0 RISEB0 RISE0 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMIN0 RISEB0 RISE0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMR0 B0 RISEB0 REFSW VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMG0 B0 RISEB0 GNDSW VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* dummy, at ground after TRACK
XMTNDUMMY BDUMMY TGN VIN VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMTPDUMMY BDUMMY TGP VIN VDDA sg13_lv_pmos w=0.6u l=0.3u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMGDUMMY BDUMMY VDDA GNDSW VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* wire loads
XCWTOP TOP VSS cparasitic c=100f $ top-plate routing over the array
XCW10A B10A VSS cparasitic c=31f
XCW10B B10B VSS cparasitic c=31f
XCW9A B9A VSS cparasitic c=18f
XCW9B B9B VSS cparasitic c=18f
XCW8A B8A VSS cparasitic c=11f
XCW8B B8B VSS cparasitic c=11f
XCW7A B7A VSS cparasitic c=8f
XCW7B B7B VSS cparasitic c=8f
XCWREF REFSW VSS cparasitic c=50f
XCWGND GNDSW VSS cparasitic c=50f
XCWVIN VIN VSS cparasitic c=30f
XCWTGN TGN VSS cparasitic c=20f
XCWTGP TGP VSS cparasitic c=20f

.ends cdac
