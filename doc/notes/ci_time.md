# CI time

CI (`.ci/run`) sets up the machine, builds the logic, the synthesis check and the layout of
amp_core, and then runs `make test`. That starts every configuration in `signoff/` and the own
tests side by side, and prints the open items when all of them have ended. The length of CI is
set by one whole-converter run, the `adc` bench at its slowest corner, and by the faults stage of
`signoff/nilshape.toml`, which signoff starts only once every row has its figure. Everything else
has to end while the three `adc` runs are still going.

Every figure below comes from a run on this machine while other work shared it, at a load of 4
to 11. CPU seconds rise with the load, so we compare decks by their time points and Newton
iterations (`rusage all` after `run`), and by their device evaluations, the iterations times the
transistors, since device evaluation is nearly 90% of a run. CPU seconds are the ngspice
process's own, user and system, and we compare two decks' CPU seconds only where they ran side by
side. Everything is on the schematics with amp_core extracted, as in CI.

## Where the time goes

| Stage | What runs | Time on the idle machine |
|---|---|---|
| Set-up and build | `tools/setup`, `make clean`, the logic, the synthesis check, the GDS of amp_core | about 10 s |
| nilshape, rows | netlists and extraction, then the rows with 8 jobs, of which the three `adc` runs are the longest | 1,200 to 1,250 s |
| nilshape, faults | cint1_small (`model` at three corners), cres_twice (`amp_gain` at three corners), amp_window_short (`logic`) | about 110 s |
| Beside them | `amp_core` with 2 jobs (61 s), the own tests (43 s) | |

So `.ci/run` should take about 23 minutes (1,400 s) on the idle machine, against the 53 minutes
(3,166 s) of the release before. The floor is the slowest `adc` transient, about 1,190 s at
ff_hot, and after it the `model` bench that the cint1_small fault reruns, about 100 s. Both
estimates rest on the runs below. `.ci/run` itself was run only as far as its set-up and build.

The rest of `nilshape`'s rows must end on the five cores that the `adc` runs leave. They take
about 5,000 CPU seconds: 23 `bias_startup` runs of about 165 s each (its slow supply ramp runs
10 ms at a 0.2 us step limit), 23 `amp_gain` runs of 16 s, `logic_flow` 266 s, three `model`
runs of about 100 s, the `adc` bench's own block runs beside each transient (66 s at tt) and the
short ones. On five cores that is about 1,000 s, inside the `adc` runs' 1,200 s. This is why
`make test` gives `nilshape` eight jobs. With five, the others would have needed 2,500 s and set
the length of CI themselves. For the first minute or two, `amp_core`, the own
tests and the block runs beside the `adc` transients make 14 processes on the 8 cores.

A second converter mode at three corners (adc_mes) would put six whole-converter transients on
the eight cores. If its deck costs what the `adc` deck costs, the rest of the work (about 5,200
CPU seconds) would have two cores left and take 2,600 s. Given more jobs than cores, all of it
would share the machine, about 12,400 CPU seconds on 8 cores or 1,550 s, and CI would take about
28 minutes with the faults. `bias_startup` is the lever there. Its 23 runs are three quarters of the rest, and if
its slow ramp took a tenth of its time points the rest would fit on the two cores left, so CI
would stay near the floor of one transient, about 24 minutes.

## The model's block runs

The model's block runs were made nine times in a CI run: by the `model` bench at each corner,
beside each `adc` transient (they give the model's codes on the same ramp) and by the cint1_small
fault, which reruns the `model` bench at three corners after the rows. Benches share no results,
so each keeps its own runs, and the runs had to get cheaper instead. Three changes did that.

The comparator's thresholds are found by two bisections in one transient (`model.md`), in place
of a coarse ramp of 1 mV a decision and a fine one of 0.083 mV a decision around the coarse
threshold, 196 clock cycles in two runs. The searches take 50 cycles at the same 50 ps step limit
(`comparator_ramp_step.md`), and each threshold is found within 6 uV instead of 83 uV.

The swing and comparator-side runs take a step limit of 5 ns instead of 2 ns. Both hold the
converter's frame with a few switching edges in it, and most of their time points were 2 ns steps
through the quiet stretches. `benches/amp_gain.sp`, which the model runs as it stands, takes 2 ns
where its `.tran` line gave it 0.5 ns by default. That deck is also the `amp_gain` row's, so the
row's 23 runs a CI run get cheaper too. Its gain reads 17.84, 14.89 and 19.21 at tt, ss_cold
and ff_hot, both signs within 0.015, in `signoff run signoff/amp_core.toml`, which passes.

The extraction of amp_core gives every finger of a device a transistor of its own, 76 in all, six
of them dummies with all four terminals on one net. `benches/netlist.py` merges parallel fingers
(same model, size, gate, bulk, and drain and source nets with their junction areas) into one
instance with m set and leaves the dummies out, which leaves 29. ngspice stamps an instance with
m set as it stamps the fingers, and the merged runs give the same results to 0.004%. Under
mismatch samples the extraction is used as it is, because the copies of one instance share a
single mismatch draw.

At tt, each run before and after, from the same header and netlist, the two sets side by side
(time points are accepted plus rejected):

| Run | Time points before | after | Iterations before | after | CPU (s) before | after |
|---|---|---|---|---|---|---|
| comparator_search and comparator, now comparator | 105,012 | 35,714 | 252,589 | 85,724 | 60.8 | 20.2 |
| amp_swing | 17,362 | 9,990 | 46,620 | 29,965 | 49.2 | 23.1 |
| amp_gain | 9,344 | 3,496 | 21,741 | 9,705 | 26.9 | 8.0 |
| side | 5,538 | 2,959 | 12,852 | 7,495 | 6.8 | 4.0 |
| comparator_integration | 12,527 | 12,527 | 25,932 | 25,932 | 6.8 | 5.9 |
| coefficients, divider, capacitance and the two .noise runs | 2,224 | 2,224 | 5,004 | 5,004 | 5.1 | 5.0 |
| All | 152,007 | 66,910 | 364,738 | 163,825 | 155.5 | 66.2 |

The `model` bench (`signoff sim signoff/nilshape.toml model --corner tt,ss_cold,ff_hot -j 3`)
took 105, 108 and 95 CPU seconds at tt, ss_cold and ff_hot, of which the draws took 17 to 22,
against 228, 250 and 251 before. The 17 .noise points of the comparator take 0.4 s, because each
is one device at one bias point. The integration run before them, two clock periods at a 5 ps
step limit, is now the largest of the runs that were left as they were.

The parameters agree with those of the block runs before within these bounds:

| Parameter | Bound | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Comparator offset (uV) | 42 | 18.4 to 0.001 | 18.4 to 0.001 | 23.4 to 0.001 |
| Comparator hysteresis (uV) | 83 | -38.5 to -5.7 | -38.7 to -5.7 | -28.2 to -5.7 |
| Comparator turn time (ns) | 0.05 | 0.4064 to 0.4068 | 0.9522 to 0.9522 | 0.2663 to 0.2663 |
| Comparator noise estimate (uV rms) | same run | 631.4 | 464.2 | 944.7 |
| Amplifier gain G | 0.1% | +0.002% | -0.014% | -0.043% |
| Amplifier output offset c (uV) | 10 | +6.6 | -0.3 | +7.1 |
| Linear range, low and high edge (mV) | 0.5 | -0.15, +0.06 | +0.19, -0.11 | +0.10, -0.04 |
| Swing curve, largest change (mV) | 1 | 0.66 | 0.61 | 0.33 |
| Comparator-side limits, low and high (mV) | 1 | +0.04, +0.74 | +0.40, -0.30 | +0.83, -0.88 |

The offset and hysteresis bounds are half a step and a step of the fine ramp, since that ramp put
each threshold midway between the inputs on either side of its change. The thresholds of the
searches lie inside those pairs at every corner, and in three mismatch samples of
`comparator_offset` at tt (`signoff sim signoff/nilshape.toml comparator_offset --corner tt
--samples 3`), where the offsets read -7.0828, 4.4788 and 4.5470 mV from the ramps and -7.0806,
4.4974 and 4.5520 mV from the searches. With no mismatch both thresholds lie within 6 uV of zero,
and the ramps' 18 to 23 uV was their step. The turn time is read on the time points of a 50 ps
step limit, so one step is its bound. The searches read it 1 mV either side of the threshold,
the median distance of the fine ramp's 96 decisions from it. The swing curve and its linear range
are bounded by the 0.2% by which the swing run's own tolerances were allowed to move CRES, and
the comparator-side limits by 1 mV, against some 100 mV between corners. The gain's bound is
that to which the `adc` bench's loop gain, which the model must match, reads it.

The `model` bench's figures moved by at most 0.02 dB in sndr and mismatch_sndr and 0.08 dB in
sfdr, and amp_beyond_linear reads 0.278% at ff_hot against 0.296%. The new offset changes one
figure beyond its bound: on the same transistor codes (the full run at ss_cold below) the
free-running model agrees within 0.55 LSB rms against 0.71 with the old parameters, and the
offset alone moves it between the two. The free-running model follows the transistors' dither
only by chance, and 18 uV of comparator offset decides it here.

With `tests/faults/cint1_small.patch` the `model` bench (a patched copy through `signoff sim`)
reads amp_beyond_linear 89.97%, 0.006% and 99.65% at tt, ss_cold and ff_hot with a1 at 0.51, so
the amp_headroom row still catches the fault at two corners, in 99 to 123 CPU seconds a corner
where it took about 250.

## The whole-converter deck

The first six conversions at tt took 30,528 time points and 97,544 iterations. In the 32-cycle
frame, each SAR cycle took 147 to 181 accepted time points and each quiet cycle 47, of which
about 18 went to each edge of the bench clock. Each attempt below ran on those six conversions
from the same header and netlist, and was to be kept only if it kept every code, and CRES and
CINT1 within 0.2% of the largest value each reaches in the run (36.6 mV and 9.2 mV).

| Attempt | Time points, accepted | rejected | Iterations | Transistors | Device evaluations (M) | Largest change of CRES, CINT1 (uV) | Kept |
|---|---|---|---|---|---|---|---|
| Deck of the release before | 23,736 | 6,792 | 97,544 | 529 | 51.6 | | |
| Parallel fingers of amp_core merged | 23,733 | 6,801 | 97,544 | 482 | 47.0 | 1.6, 0.6 | yes |
| Clock as events into the logic, each behind a breakpoint | 16,566 | 5,324 | 64,742 | 525 | 34.0 | 14.6, 3.2 | yes |
| Both, the deck now | 16,569 | 5,314 | 64,718 | 478 | 30.9 | 15.9, 4.0 | |
| Clock as events with no breakpoints | 15,937 | 5,299 | 68,011 | 525 | 35.7 | 43.7, 9.1 | no, time reversals |
| sg13g2_inv_2 in place of the 32 sg13g2_buf_2, 100 ps bridge edges | 22,389 | 6,424 | 93,658 | 465 | 43.6 | 24.8, 22.0 | no |
| The same, 50 ps bridge edges | 22,642 | 6,202 | 93,595 | 465 | 43.5 | 63.6, 16.4 | no |
| The same, 30 ps bridge edges | 22,954 | 6,271 | 94,619 | 465 | 44.0 | 82.1, 24.3 | no |

Every attempt kept every code. Side by side, the deck before took 498 CPU seconds for the six
conversions and the deck now 301 (-40%, as the device evaluations say).

**Merged fingers.** The same netlist as in the block runs. It leaves 47 of the 529 transistors
out of every evaluation and changes nothing else, so the time points and iterations stay those of
the deck before.

**Clock events.** The bench clock reached the logic through a PULSE source, a sg13g2_buf_2 and an
adc_bridge, and went nowhere else, since the comparator clock and every phase come from the
logic through their own kit buffers. Each source edge is two breakpoints 100 ps apart, after which
ngspice restarts with steps of a few picoseconds and doubles them back to the 2 ns limit. That
cost about 18 time points an edge, 64 edges a frame, whether the logic did anything on the edge or
not. The logic now takes the clock as d_source events at the times the buffered clock used to
reach it (220 ps after each source edge began, which puts TOPRST's edges within 3 ps of where
they were), and a PWL source with one corner 100 ps ahead of each event gives the one
breakpoint that keeps the step across the event short (`adc_clock_events.md`). A quiet cycle now
takes 22 time points and a SAR cycle 106 to 136. With the clock buffer gone the `adc` bench's
logic_power (the kit buffers on VDDD) reads 0.89 uW at tt against 1.44 uW.

The state of the second integrator, x2, drifts by 10 to 20 uV (about 0.01 LSB) over the six
conversions, and CRES changes by up to 16 uV. That comes from the time grid, not the circuit. The
deck now with the old clock source and buffer added back, driving nothing, moved CRES by up to 42 uV
and x2 by up to 19 uV against the deck before, at the deck's reltol of 1e-3.

**Kit inverters.** A sg13g2_inv_2 is the output stage of a sg13g2_buf_2, so driving the analog
top through inverters behind inverted logic would leave out 64 transistors. It moved CRES by up
to 0.2% and x2 by 60 to 90 uV, and the move follows the bridge's edge time (30, 50 and 100 ps
gave +0.23%, +0.17% and -0.07% on the largest CRES), because the amplifier's enable window and
the charge its switches inject follow the driver's edges. That is a change of the converter's drive,
not of the simulation, and the records taken with the buffers (the static table among them)
would have to be taken again, so the buffers stay. An inverted dac_bridge (out_low above
out_high) switches in one step and ignores its edge times, so the inversion has to come from the
digital side.

**Bench rules.** The specification asks for no ideal source, switch, delay or amplifier in or
between the IP's analog blocks, and for signals and clocks fed through a real source impedance
with real edges. Neither kept change touches the IP or its inputs. The merged netlist is the
extraction with its parallel devices joined, as LVS joins them. The clock events reach the logic
model only, which turns them into its phases, and the phases, the DAC controls and the comparator
clock still reach the analog top through the kit's buffers with the bridge's 100 ps edges. The
input, the supplies and the reference keep the plan's source impedances (50 ohm a side, 1 ohm,
5 ohm with 1 nH, 100 ohm).

Settings that earlier trials had shown to do little were not tried again: a 10 ns step limit,
slower clock or bridge edges, itl4, looser vntol and abstol, and a sine clock.

## Full runs

Both decks converted the whole ramp (reset and 20 conversions, 21 codes read) at each corner.
The three runs of each deck ran side by side, the deck now at a load near 8 and the deck before
near 11. The figures come from the `adc` bench's report on each run's waveforms, with the
parameters of the block runs of its own code.

| Figure | tt before | tt now | ss_cold before | ss_cold now | ff_hot before | ff_hot now |
|---|---|---|---|---|---|---|
| Codes | | the same 21 | | the same 21 | | the same 21 |
| CRES, largest change (uV) | | 18.3 (0.04%) | | 21.1 (0.07%) | | 34.0 (0.07%) |
| CINT1, largest change (uV) | | 3.8 (0.04%) | | 6.3 (0.10%) | | 6.6 (0.07%) |
| Time points, accepted | 69,952 | 49,122 | 67,178 | 47,173 | 74,178 | 52,673 |
| Time points, rejected | 20,202 | 15,885 | 18,561 | 15,273 | 22,542 | 17,347 |
| Iterations | 287,470 | 192,408 | 282,639 | 190,881 | 300,359 | 201,736 |
| Device evaluations (M) | 152.1 | 92.0 | 149.5 | 91.2 | 158.9 | 96.4 |
| CPU seconds of the transient | 1,955 | 1,179 | 1,922 | 1,155 | 2,037 | 1,186 |
| Ramp error (LSB) | 1.422 | 1.422 | 1.159 | 1.159 | 1.420 | 1.420 |
| Model against transistor codes, free-running (LSB rms) | 0.775 | 0.775 | 0.707 | 0.548 | 0.632 | 0.632 |
| Noise shaping, filter error (%) | 1.99 | 2.07 | 2.14 | 1.93 | 2.47 | 2.42 |
| Analog power (uW) | 17.16 | 17.16 | 17.44 | 17.44 | 17.77 | 17.77 |

The bench itself, `signoff sim signoff/nilshape.toml adc --corner tt`, then ran the deck now in
21 minutes of wall time at a load of 8 to 16, with the same time points, iterations and figures
as the run above and every row of the adc bench met. Its cpu_seconds read 1,334.

The percentages are of the largest value of each state in the run. CRES and CINT1 values below
2.5 mV move by up to 6 uV, which is more than 0.2% of their own size. The codes at tt are those
of the README's run. The `adc` bench's cpu_seconds adds the block runs beside the transient to
the transient's own, which is how the release before read 2,190 CPU seconds at tt alone. The
bench now also prints the transient's time points and iterations.

## With the PMOS comparator drawn

The full runs above were made with the first release's NMOS comparator. With the PMOS comparator
drawn and extracted, the adc transient takes more time points (52,155 to 60,247 accepted at
ss_cold and ff_hot against 47,173 and 52,673), since its decisions near the threshold take longer,
and the first CI run with it took 34 minutes (2,054 s, commit a103507). The deck's vntol and abstol
went back to their defaults there for a reason of accuracy (`adc_deck_tolerance.md`), which left
the time points within 0.5%.

The largest of the other benches was then `bias_startup`: 23 runs a CI run (three corners and 20
samples), each of 10 ms at a 0.2 us step limit, so over 50,000 time points and about 165 CPU s. The
bench now runs the fast ramp for 50 us at 0.2 us and the slow ramp for its 10 ms at 2 us, 308 and
5,398 time points at tt. Its figures at tt stayed those of the one-transient deck: 4.38 us, and 4.32
to 4.45 us over the 20 samples (`signoff sim signoff/nilshape.toml bias_startup --corner tt` on
commit 5a86ae4). The slow ramp's start-up counts from the supply reaching its final value, and at tt
the bias has settled before then, so its figure is 0 in both decks.

## With the end-code row

The row ramp_error_low_end adds a fourth whole-converter run to CI (`adc_low_end` at tt, 57,675
accepted time points). On a quiet machine the CI run of commit dee0216 took 15 minutes (900 s):
the four whole-converter runs took 668 to 733 CPU seconds, with the `adc` runs at exactly the time
points of the CI run of f3632c0 (52,155 to 60,247), which took 1,535 to 1,735 CPU seconds each and
37 minutes in all on a loaded machine. The deck did not get cheaper; the machine was faster.
