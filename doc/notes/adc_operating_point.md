# Whole-converter operating point failed

The first `adc` run at tt (schematic) stopped before the transient began. The operating point
failed, gmin and source stepping failed after it, and the transient operating point then ended
with "timestep too small". The plates of CRES and CINT1 and the comparator side of CINT2 connect
only to capacitors and to switches that are open at time zero, so those nodes have no DC path and
the matrix is singular.

The deck now sets `.option rshunt=1e12`, which ngspice places from every node to ground. At 1 Tohm
a plate pair that holds 50 mV leaks 0.05 pA between its plates, about 2 uV on 25 fF over a
microsecond (0.001 LSB), and the common mode of a floating plate drifts with a 25 ms time constant.
The amp_cm_loop bench, which loads the amplifier with the loop filter, uses the same option for
the same reason. The amp_gain bench closes every switch for its first nanosecond instead, so it
needs no shunt (amp_core.md). Since the reset phases follow RST_N from time zero
(adc_fast_cold_start.md), the shunt in the adc deck only holds the common mode of the shorted
plate pairs.
