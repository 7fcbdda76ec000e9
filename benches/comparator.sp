StrongARM comparator decision delay, errors and energy at 0.2 mV

* supplies
Vdda VDDA_SRC 0 {vdd}
Rdda VDDA_SRC VDDA 1
Vddd VDDD 0 {vddd}

* clock, 32 MHz through a kit buffer
Vclk CLK_IN 0 pulse(0 {vddd} 1n 100p 100p 15.525n 31.25n)
xbclk CLK CLK_IN VDDD 0 sg13g2_buf_2

* input pattern, one value a cycle, changed just after the clock falls
* Cycles 1 and 4 are 20 mV overdrives, so each 0.2 mV decision follows an opposite one.
.param vd1=20m vd2=-0.2m vd3=0.2m vd4=-20m vd5=0.2m vd6=-0.2m
.param te1=17.1n te2=48.35n te3=79.6n te4=110.85n te5=142.1n
Vdiff DIFF 0 pwl(0 {vd1} {te1} {vd1} {te1+0.1n} {vd2} {te2} {vd2} {te2+0.1n} {vd3}
+ {te3} {vd3} {te3+0.1n} {vd4} {te4} {vd4} {te4+0.1n} {vd5} {te5} {vd5} {te5+0.1n} {vd6})
Einp INP_SRC 0 value={vcm} + 0.5*v(DIFF)
Einn INN_SRC 0 value={vcm} - 0.5*v(DIFF)

* source as seen in the loop: CINT2 and a resistive path back to the source
Rinp INP_SRC INP 10k
Rinn INN_SRC INN 10k
Cinp INP 0 150f
Cinn INN 0 150f

xdut INP INN CLK DEC VDDA 0 comparator
xload DEC_BUF DEC VDDD 0 sg13g2_buf_2

.tran 20p 190n 0 50p
.save v(clk) v(dec) v(inp) v(inn) v(inp_src) v(diff) v(vdda_src) v(vddd) i(vdda)

.control
run

* Intermediate measures go to /dev/null, so that only the figures are printed as name = value.
let half = v(vddd)[0]/2
let high = 0.9*v(vddd)[0]
let low = 0.1*v(vddd)[0]

* decision delay from the clock at the comparator to DEC settled
meas tran tclk2 when v(clk)=$&half rise=2 > /dev/null
meas tran tclk3 when v(clk)=$&half rise=3 > /dev/null
meas tran tclk5 when v(clk)=$&half rise=5 > /dev/null
meas tran tclk6 when v(clk)=$&half rise=6 > /dev/null
meas tran tdec2 when v(dec)=$&low fall=1 from=$&tclk2 > /dev/null
meas tran tdec3 when v(dec)=$&high rise=1 from=$&tclk3 > /dev/null
meas tran tdec5 when v(dec)=$&high rise=1 from=$&tclk5 > /dev/null
meas tran tdec6 when v(dec)=$&low fall=1 from=$&tclk6 > /dev/null
let delay_pos = 1e9*(tdec3 - tclk3)
if (tdec5 - tclk5) gt (tdec3 - tclk3)
  let delay_pos = 1e9*(tdec5 - tclk5)
end
let delay_neg = 1e9*(tdec2 - tclk2)
if (tdec6 - tclk6) gt (tdec2 - tclk2)
  let delay_neg = 1e9*(tdec6 - tclk6)
end
echo "delay = $&delay_pos"
echo "delay = $&delay_neg"

* decisions sampled late in evaluation and late in reset
let wrong = 0
let k = 0
foreach expect 1 0 1 0 1 0
  let tcheck = 1.2e-9 + k*31.25e-9 + 14e-9
  let thold = tcheck + 16e-9
  meas tran deval find v(dec) at=$&tcheck > /dev/null
  meas tran dhold find v(dec) at=$&thold > /dev/null
  let wrong = wrong + abs((deval gt half) - $expect) + abs((dhold gt half) - $expect)
  let k = k + 1
end
echo "wrong_decisions = $&wrong"

* supply energy per decision over cycles 2 to 6
meas tran charge integ i(vdda) from=32.45n to=188.7n > /dev/null
let energy = -charge*v(vdda_src)[0]/5*1e15
echo "energy = $&energy"

* kickback seen on the input
let kick = 1e3*abs(v(inp) - v(inp_src))
meas tran kickback max kick from=32n to=188n > /dev/null
echo "kickback = $&kickback"

* differential kickback while the clock is high, against the 30 mV that the redundant step
* covers; the input settles from its own steps while the clock is low
let kick_diff = 1e3*abs(v(inp) - v(inn) - v(diff))*(v(clk) gt half)
meas tran kickback_diff max kick_diff from=32n to=188n > /dev/null
echo "kickback_diff = $&kickback_diff"
.endc
.end
