# Clock events ran the logic ahead of the transient

## Failing case

The adc bench first took its clock as plain d_source events into the logic, with no analog
clock source. On the first six conversions at tt, ngspice's log showed 12 messages from d_cosim,
"Error: time reversal (... ) in Icarus Shim VPI", 100 to 580 ps back, in the SAR cycles and in
cycle 30 of every frame. The codes were those of the analog clock, but CRES moved by up to 0.3%,
and the same deck with the merged netlist of amp_core, which changes nothing else, moved CRES by
another 0.3% against it.

## Cause

XSPICE hands every event that falls inside the next analog step to the digital side before it
solves that step. If the step is then rejected, the event queue is rolled back, but Icarus cannot
go back in time, so the logic stays at the later time and takes its next inputs late. The
buffered analog clock never showed this, because its source edges are breakpoints: after each
one ngspice restarts with steps of a few picoseconds, and the clock event that the bridge posts
100 ps later falls in one of those short steps, which are hardly ever rejected. A bare event
lands in whatever step the transient is taking, up to 2 ns long after a quiet stretch.

## Fix

Each clock event now follows a breakpoint by 100 ps (VSTEP in `benches/adc.py`), so the step
across it is the short first step after a breakpoint. The same six conversions showed no time
reversal, and the bench now fails if ngspice's log holds one. One breakpoint an edge costs about
five time points, where the buffered clock's two breakpoints an edge cost about twenty.

A related trap: a dac_bridge with out_low above out_high, which looks like an inverting bridge,
switches in one step and ignores t_rise and t_fall. Inversion belongs in the digital domain,
ahead of the bridge.
