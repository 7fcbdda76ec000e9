* nilshape_ctrl in Icarus through d_cosim, with bridges and kit buffers on VDDD

* Inputs
* The thresholds sit together at mid-supply so that a slow edge never
* reaches Icarus as an unknown, which it would count as a clock edge.
* The bench drives ctrl_clk itself.
xctrl_dec ctrl_dec_v DEC VDDD VSS sg13g2_buf_2
actrl_rst_n [RST_N] [ctrl_rst_n] ctrl_adc
actrl_dec [ctrl_dec_v] [ctrl_dec] ctrl_adc
.model ctrl_adc adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=100p fall_delay=100p)

* Logic
* @VVP@ stands for the compiled nilshape_cosim and is filled in by the bench.
* Nodes follow the wrapper's vectors din, dout and dcode, each MSB first.
* The 300 ps output delay stands in for the clock-to-output time of a flip-flop.
actrl [ctrl_dec ctrl_rst_n ctrl_clk]
+ [
+ ctrl_track_rtl ctrl_toprst_rtl ctrl_cmpclk ctrl_ampen_rtl ctrl_resrst_rtl ctrl_int1 ctrl_int2 ctrl_lfrst_rtl
+ ctrl_up10 ctrl_up9 ctrl_up8 ctrl_up7 ctrl_up6 ctrl_up5 ctrl_up4 ctrl_up3
+ ctrl_up2 ctrl_up1 ctrl_up0 ctrl_dn10 ctrl_dn9 ctrl_dn8 ctrl_dn7 ctrl_dn6
+ ctrl_dn5 ctrl_dn4 ctrl_dn3 ctrl_dn2 ctrl_dn1 ctrl_dn0 ctrl_code10 ctrl_code9
+ ctrl_code8 ctrl_code7 ctrl_code6 ctrl_code5 ctrl_code4 ctrl_code3 ctrl_code2 ctrl_code1
+ ctrl_code0 ctrl_valid
+ ] ctrl_logic
.model ctrl_logic d_cosim(simulation="ivlng" sim_args=["@VVP@"] delay=300p)

* Reset at the operating point
* d_cosim holds every output at ZERO through the operating point and its first
* delay, which would leave every switch open and the plates floating. The phases
* that reset asserts therefore also follow RST_N here, as the RTL does once it runs.
actrl_reset ctrl_rst_n ctrl_reset ctrl_inv
actrl_track_or [ctrl_track_rtl ctrl_reset] ctrl_track ctrl_or
actrl_toprst_or [ctrl_toprst_rtl ctrl_reset] ctrl_toprst ctrl_or
actrl_resrst_or [ctrl_resrst_rtl ctrl_reset] ctrl_resrst ctrl_or
actrl_lfrst_or [ctrl_lfrst_rtl ctrl_reset] ctrl_lfrst ctrl_or
actrl_ampen_or [ctrl_ampen_rtl ctrl_reset] ctrl_ampen ctrl_or
.model ctrl_inv d_inverter(rise_delay=1p fall_delay=1p)
.model ctrl_or d_or(rise_delay=1p fall_delay=1p)

* Controls to the analog top
actrl_out [
+ ctrl_track ctrl_toprst ctrl_cmpclk ctrl_ampen ctrl_resrst ctrl_int1 ctrl_int2 ctrl_lfrst
+ ctrl_up10 ctrl_up9 ctrl_up8 ctrl_up7 ctrl_up6 ctrl_up5 ctrl_up4 ctrl_up3
+ ctrl_up2 ctrl_up1 ctrl_up0 ctrl_dn10 ctrl_dn9 ctrl_dn8 ctrl_dn7 ctrl_dn6
+ ctrl_dn5 ctrl_dn4 ctrl_dn3 ctrl_dn2 ctrl_dn1 ctrl_dn0
+ ] [
+ ctrl_track_v ctrl_toprst_v ctrl_cmpclk_v ctrl_ampen_v ctrl_resrst_v ctrl_int1_v ctrl_int2_v ctrl_lfrst_v
+ ctrl_up10_v ctrl_up9_v ctrl_up8_v ctrl_up7_v ctrl_up6_v ctrl_up5_v ctrl_up4_v ctrl_up3_v
+ ctrl_up2_v ctrl_up1_v ctrl_up0_v ctrl_dn10_v ctrl_dn9_v ctrl_dn8_v ctrl_dn7_v ctrl_dn6_v
+ ctrl_dn5_v ctrl_dn4_v ctrl_dn3_v ctrl_dn2_v ctrl_dn1_v ctrl_dn0_v
+ ] ctrl_dac
xctrl_track TRACK ctrl_track_v VDDD VSS sg13g2_buf_2
xctrl_toprst TOPRST ctrl_toprst_v VDDD VSS sg13g2_buf_2
xctrl_cmpclk CMPCLK ctrl_cmpclk_v VDDD VSS sg13g2_buf_2
xctrl_ampen AMPEN ctrl_ampen_v VDDD VSS sg13g2_buf_2
xctrl_resrst RESRST ctrl_resrst_v VDDD VSS sg13g2_buf_2
xctrl_int1 INT1 ctrl_int1_v VDDD VSS sg13g2_buf_2
xctrl_int2 INT2 ctrl_int2_v VDDD VSS sg13g2_buf_2
xctrl_lfrst LFRST ctrl_lfrst_v VDDD VSS sg13g2_buf_2
xctrl_up10 UP10 ctrl_up10_v VDDD VSS sg13g2_buf_2
xctrl_up9 UP9 ctrl_up9_v VDDD VSS sg13g2_buf_2
xctrl_up8 UP8 ctrl_up8_v VDDD VSS sg13g2_buf_2
xctrl_up7 UP7 ctrl_up7_v VDDD VSS sg13g2_buf_2
xctrl_up6 UP6 ctrl_up6_v VDDD VSS sg13g2_buf_2
xctrl_up5 UP5 ctrl_up5_v VDDD VSS sg13g2_buf_2
xctrl_up4 UP4 ctrl_up4_v VDDD VSS sg13g2_buf_2
xctrl_up3 UP3 ctrl_up3_v VDDD VSS sg13g2_buf_2
xctrl_up2 UP2 ctrl_up2_v VDDD VSS sg13g2_buf_2
xctrl_up1 UP1 ctrl_up1_v VDDD VSS sg13g2_buf_2
xctrl_up0 UP0 ctrl_up0_v VDDD VSS sg13g2_buf_2
xctrl_dn10 DN10 ctrl_dn10_v VDDD VSS sg13g2_buf_2
xctrl_dn9 DN9 ctrl_dn9_v VDDD VSS sg13g2_buf_2
xctrl_dn8 DN8 ctrl_dn8_v VDDD VSS sg13g2_buf_2
xctrl_dn7 DN7 ctrl_dn7_v VDDD VSS sg13g2_buf_2
xctrl_dn6 DN6 ctrl_dn6_v VDDD VSS sg13g2_buf_2
xctrl_dn5 DN5 ctrl_dn5_v VDDD VSS sg13g2_buf_2
xctrl_dn4 DN4 ctrl_dn4_v VDDD VSS sg13g2_buf_2
xctrl_dn3 DN3 ctrl_dn3_v VDDD VSS sg13g2_buf_2
xctrl_dn2 DN2 ctrl_dn2_v VDDD VSS sg13g2_buf_2
xctrl_dn1 DN1 ctrl_dn1_v VDDD VSS sg13g2_buf_2
xctrl_dn0 DN0 ctrl_dn0_v VDDD VSS sg13g2_buf_2

* Code and valid, for the bench only
actrl_code [
+ ctrl_code10 ctrl_code9 ctrl_code8 ctrl_code7 ctrl_code6 ctrl_code5 ctrl_code4 ctrl_code3
+ ctrl_code2 ctrl_code1 ctrl_code0 ctrl_valid
+ ] [
+ CODE10 CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3
+ CODE2 CODE1 CODE0 VALID
+ ] ctrl_dac

.model ctrl_dac dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p)
