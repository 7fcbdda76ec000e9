amp_gain: residue amplifier gain over the 62.5 ns window, loop filter at the converter's phases

.param period=31.25n frame='32*period' step=4m edge=100p start=1n

* supplies
VAMP vamp 0 {vdd}
RAMP vamp vdda 1
VLF vlf 0 {vdd}
RLF vlf vddlf 1
VDIG vddd 0 {vddd}

* top plates
* Four frames. The first brings the amplifier and the integrators into their periodic
* state, and the next three measure inputs of 0, +step and -step.
VINP srcp 0 PWL(0 {vcm} '2*frame+2*period' {vcm} '2*frame+2*period+edge' {vcm+step/2}
+ '3*frame+2*period' {vcm+step/2} '3*frame+2*period+edge' {vcm-step/2})
VINN srcn 0 PWL(0 {vcm} '2*frame+2*period' {vcm} '2*frame+2*period+edge' {vcm-step/2}
+ '3*frame+2*period' {vcm-step/2} '3*frame+2*period+edge' {vcm+step/2})
RINP srcp topp 50
RINN srcn topn 50
XDACP topp 0 cap_cmim w=79.2u l=79.2u
XDACN topn 0 cap_cmim w=79.2u l=79.2u

* phases of the frame
* INT2 in cycles 6 to 8, RESRST 13 to 23, AMPEN 24 and 25, INT1 27, as the logic drives them
VINT2 int2raw 0 PULSE(0 {vddd} '6*period' {edge} {edge} '3*period-edge' {frame})
VRST rstraw 0 PULSE(0 {vddd} '13*period' {edge} {edge} '11*period-edge' {frame})
VEN enraw 0 PULSE(0 {vddd} '24*period' {edge} {edge} '2*period-edge' {frame})
VINT1 int1raw 0 PULSE(0 {vddd} '27*period' {edge} {edge} '1*period-edge' {frame})

* start-up state
* Every switch is closed for the first nanosecond, so each plate has a DC path to the
* driven top plates or the enabled amplifier and the operating point needs no shunt.
* In the converter LFRST stays low outside reset.
VSTART start 0 PWL(0 {vddd} {start} {vddd} 'start+edge' 0)
VSINT2 int2in int2raw PWL(0 {vddd} {start} {vddd} 'start+edge' 0)
VSRST rstin rstraw PWL(0 {vddd} {start} {vddd} 'start+edge' 0)
VSEN enin enraw PWL(0 {vddd} {start} {vddd} 'start+edge' 0)
VSINT1 int1in int1raw PWL(0 {vddd} {start} {vddd} 'start+edge' 0)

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

.save v(outp) v(outn) v(ampen) v(xlf.rap) v(xlf.ran) i(vamp)
.tran 0.5n '4*frame'

* CRES half a cycle after each window, as the converter reads it
.meas tran zero_p find v(xlf.rap) at='1*frame+26.5*period'
.meas tran zero_n find v(xlf.ran) at='1*frame+26.5*period'
.meas tran pos_p find v(xlf.rap) at='2*frame+26.5*period'
.meas tran pos_n find v(xlf.ran) at='2*frame+26.5*period'
.meas tran neg_p find v(xlf.rap) at='3*frame+26.5*period'
.meas tran neg_n find v(xlf.ran) at='3*frame+26.5*period'

* common mode at the falling edge of AMPEN (the start-up state is the first)
.meas tran end_p find v(outp) when v(ampen)='vddd/2' fall=3
.meas tran end_n find v(outn) when v(ampen)='vddd/2' fall=3

* gain of each sign, offset and common mode
.meas tran gain_pos param='(pos_p-pos_n-zero_p+zero_n)/step'
.meas tran gain_neg param='(neg_p-neg_n-zero_p+zero_n)/(-step)'
.meas tran gain param='gain_pos'
.meas tran gain param='gain_neg'
.meas tran offset_out param='zero_p-zero_n'
.meas tran offset_in param='2*offset_out/(gain_pos+gain_neg)'
.meas tran out_cm param='(end_p+end_n)/2'

* average amp_core power over the last frame, bias included
.meas tran supply_current avg i(vamp) from='3*frame' to='4*frame'
.meas tran power_uw param='-supply_current*vdd*1e6'
.end
