amp_gain: residue amplifier gain over the 62.5 ns window, loop filter at the converter's phases

.param period=31.25n frame='32*period' step=4m edge=100p start=1n

* supplies
VAMP vamp 0 {vdd}
RAMP vamp vdda 1
VLF vlf 0 {vdd}
RLF vlf vddlf 1
VDIG vddd 0 {vddd}
VCMS vcms 0 {vcm}
RCMS vcms vcmin 100

* top plates
* As in the converter, the top plates are reset to VCM in track and float from the sampling
* edge on, and the residue comes from a bottom-plate move in the SAR cycles. The amplifier
* then sees the DAC as its source, with its own kickback and Miller feedback. Four frames:
* the first brings the amplifier and the integrators into their periodic state, and the
* next three move the bottom plates by 0, +step and -step in cycle 18.
VBOTP srcp 0 PWL(0 {vcm} '2*frame+18*period' {vcm} '2*frame+18*period+edge' {vcm+step/2}
+ '3*frame+2*period' {vcm+step/2} '3*frame+2*period+edge' {vcm}
+ '3*frame+18*period' {vcm} '3*frame+18*period+edge' {vcm-step/2})
VBOTN srcn 0 PWL(0 {vcm} '2*frame+18*period' {vcm} '2*frame+18*period+edge' {vcm-step/2}
+ '3*frame+2*period' {vcm-step/2} '3*frame+2*period+edge' {vcm}
+ '3*frame+18*period' {vcm} '3*frame+18*period+edge' {vcm+step/2})
RBOTP srcp botp 50
RBOTN srcn botn 50
XDACP topp botp cap_cmim w=79.2u l=79.2u
XDACN topn botn cap_cmim w=79.2u l=79.2u
XTOP topp topn vcmin toprst vddlf 0 topsw

* phases of the frame
* TOPRST in cycles 0 to 11, INT2 6 to 8, RESRST 10 to 23, AMPEN 24 and 25, INT1 27, as the
* logic drives them
VTOPRST toprstraw 0 PULSE(0 {vddd} 0 {edge} {edge} '12*period-edge' {frame})
VINT2 int2raw 0 PULSE(0 {vddd} '6*period' {edge} {edge} '3*period-edge' {frame})
VRST rstraw 0 PULSE(0 {vddd} '10*period' {edge} {edge} '14*period-edge' {frame})
VEN enraw 0 PULSE(0 {vddd} '24*period' {edge} {edge} '2*period-edge' {frame})
VINT1 int1raw 0 PULSE(0 {vddd} '27*period' {edge} {edge} '1*period-edge' {frame})

* start-up state
* Every switch is closed for the first nanosecond, so each plate has a DC path to VCM or
* the enabled amplifier and the operating point needs no shunt. In the converter LFRST
* stays low outside reset.
VSTART start 0 PWL(0 {vddd} {start} {vddd} 'start+edge' 0)
VSINT2 int2in int2raw PWL(0 {vddd} {start} {vddd} 'start+edge' 0)
VSRST rstin rstraw PWL(0 {vddd} {start} {vddd} 'start+edge' 0)
VSEN enin enraw PWL(0 {vddd} {start} {vddd} 'start+edge' 0)
VSINT1 int1in int1raw PWL(0 {vddd} {start} {vddd} 'start+edge' 0)

XBTOP toprst toprstraw vddd 0 sg13g2_buf_2
XBINT2 int2 int2in vddd 0 sg13g2_buf_2
XBRST resrst rstin vddd 0 sg13g2_buf_2
XBEN ampen enin vddd 0 sg13g2_buf_2
XBINT1 int1 int1in vddd 0 sg13g2_buf_2
XBLF lfrst start vddd 0 sg13g2_buf_2

* amplifier and loop filter, loop closed at FBP and FBN
XDUT topp topn outp outn outp outn ampen resrst vdda 0 amp_core
XLF topp topn cmpp cmpn outp outn ampen resrst int1 int2 lfrst vddlf 0 loopfilter
XWOP outp 0 cparasitic c=2f
XWON outn 0 cparasitic c=2f

* Newton's first iterations from zero fail on the bias loop and the enabled amplifier
* together, so the bias and the outputs get a starting guess near their values.
.nodeset v(xdut.vbp)='vdd-0.45' v(outp)={vcm} v(outn)={vcm}

.save v(topp) v(topn) v(outp) v(outn) v(ampen) v(xlf.rap) v(xlf.ran) i(vamp)
* Between the switching edges a step of 2 ns holds the gain within 0.05% of 0.5 ns.
.tran 0.5n '4*frame' 0 2n

* residue before each window and CRES half a cycle after it, as the converter reads them
.meas tran top_zero_p find v(topp) at='1*frame+23.9*period'
.meas tran top_zero_n find v(topn) at='1*frame+23.9*period'
.meas tran top_pos_p find v(topp) at='2*frame+23.9*period'
.meas tran top_pos_n find v(topn) at='2*frame+23.9*period'
.meas tran top_neg_p find v(topp) at='3*frame+23.9*period'
.meas tran top_neg_n find v(topn) at='3*frame+23.9*period'
.meas tran cres_zero_p find v(xlf.rap) at='1*frame+26.5*period'
.meas tran cres_zero_n find v(xlf.ran) at='1*frame+26.5*period'
.meas tran cres_pos_p find v(xlf.rap) at='2*frame+26.5*period'
.meas tran cres_pos_n find v(xlf.ran) at='2*frame+26.5*period'
.meas tran cres_neg_p find v(xlf.rap) at='3*frame+26.5*period'
.meas tran cres_neg_n find v(xlf.ran) at='3*frame+26.5*period'
.meas tran res_zero param='top_zero_p-top_zero_n'
.meas tran res_pos param='top_pos_p-top_pos_n'
.meas tran res_neg param='top_neg_p-top_neg_n'
.meas tran cres_zero param='cres_zero_p-cres_zero_n'
.meas tran cres_pos param='cres_pos_p-cres_pos_n'
.meas tran cres_neg param='cres_neg_p-cres_neg_n'

* common mode at the falling edge of AMPEN (the start-up state is the first)
.meas tran end_p find v(outp) when v(ampen)='vddd/2' fall=3
.meas tran end_n find v(outn) when v(ampen)='vddd/2' fall=3

* gain of each sign, offset and common mode
.meas tran gain_pos param='(cres_pos-cres_zero)/(res_pos-res_zero)'
.meas tran gain_neg param='(cres_neg-cres_zero)/(res_neg-res_zero)'
.meas tran gain param='gain_pos'
.meas tran gain param='gain_neg'
.meas tran residue_step param='res_pos-res_zero'
.meas tran offset_out param='cres_zero'
.meas tran offset_in param='2*offset_out/(gain_pos+gain_neg)'
.meas tran out_cm param='(end_p+end_n)/2'

* average amp_core power over the last frame, bias included
.meas tran supply_current avg i(vamp) from='3*frame' to='4*frame'
.meas tran power_uw param='-supply_current*vdd*1e6'
.end
