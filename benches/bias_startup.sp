bias_startup: constant-gm bias start-up on a fast and a slow supply ramp

.param fastramp=2u slowramp=10m

* Two independent copies, each with its own supply ramp behind 1 Ohm. The amplifier
* stays disabled, so the supply current of each amp_core is the bias current.

* fast ramp
VSF supf 0 PWL(0 0 {fastramp} {vdd})
RSF supf vddf 1
VIF inf 0 PWL(0 0 {fastramp} {vcm})
XFAST inf inf outpf outnf outpf outnf 0 0 vddf 0 amp_core

* slow ramp
VSS sups 0 PWL(0 0 {slowramp} {vdd})
RSS sups vdds 1
VIS ins 0 PWL(0 0 {slowramp} {vcm})
XSLOW ins ins outps outns outps outns 0 0 vdds 0 amp_core

* Two transients: the fast ramp at a 0.2 us step limit, then the slow one at 2 us, where one
* transient at 0.2 us took ten times the time points.
.save v(supf) v(sups) i(vsf) i(vss)

.control
tran 0.2u 50u
let ifast = -i(vsf)
let nlast = length(ifast) - 1
let ifast_final = ifast[nlast]
let vfinal = v(supf)[nlast]
let vstart = 0.1*vfinal
let errfast = abs(ifast - ifast_final)/ifast_final
let tstart_fast = -1
let tsettle_fast = -1
meas tran tstart_fast when v(supf)=$&vstart rise=1
meas tran tsettle_fast when errfast=0.02 cross=last
* a new plot holds the second transient, so the fast figures go over as variables
set fast_final = $&ifast_final
set fast_start = $&tstart_fast
set fast_settle = $&tsettle_fast

tran 2u 10.01m
let ifast_final = $fast_final
let tstart_fast = $fast_start
let tsettle_fast = $fast_settle
let islow = -i(vss)
let nlast = length(islow) - 1
let islow_final = islow[nlast]
let vend = 0.999*v(sups)[nlast]
let errslow = abs(islow - islow_final)/islow_final
let tfinal_slow = -1
let tsettle_slow = -1
meas tran tfinal_slow when v(sups)=$&vend rise=1
meas tran tsettle_slow when errslow=0.02 cross=last
let ifast_ua = ifast_final*1e6
let islow_ua = islow_final*1e6
echo "bias_current_fast_ua = $&ifast_ua"
echo "bias_current_slow_ua = $&islow_ua"
* A bias that never starts draws only leakage, which would sit inside its own
* 2% band, so a current floor is checked before any time is printed.
if (ifast_final > 0.3u) and (islow_final > 0.3u) and (tstart_fast > 0) and (tfinal_slow > 0) and (tsettle_fast > 0) and (tsettle_slow > 0)
  let startup_fast = (tsettle_fast - tstart_fast)*1e6
  let startup_slow = (tsettle_slow - tfinal_slow)*1e6
  * the slow ramp counts from the supply reaching its final value
  if startup_slow < 0
    let startup_slow = 0
  end
  let startup_time = startup_fast
  if startup_slow > startup_fast
    let startup_time = startup_slow
  end
  echo "startup_fast = $&startup_fast"
  echo "startup_slow = $&startup_slow"
  echo "startup_time = $&startup_time"
else
  echo "bias_startup: the bias did not start on one of the ramps"
end
.endc
.end
