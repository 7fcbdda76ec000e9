# Behavioural model

The model in `model/` converts a record conversion by conversion, as the transistors do. Each conversion runs the 11-step SAR search on the drawn DAC, amplifies the final top-plate residue, and updates the two integrator states. Its parameters come from block runs at the same corner (`model/blocks.py`), and `python3 -m benches.model` runs them and then 50 mismatch draws of the tone record.

## Equations

The states are the CINT1 difference x1 = v(iap) - v(ian) and the CINT2 difference x2 = (v(cmpp) - v(topp)) - (v(cmpn) - v(topn)), both in volts and both taken at the sampling edge. After the start move the top-plate difference is

    t = VREF (sum(A_P)/C_P - sum(A_N)/C_N) - (att_P VINP - att_N VINN)

where A are the halves that start at VREF, C_P and C_N are each side's whole top-plate capacitance and att = C_array/C_top. A decision of 1 raises half B of that weight on the P side and drops half A on the N side, a 0 does the reverse, and the LSB is a single rising unit on either side. The comparator decides 1 when

    k t + x2 + v_os + n_cmp < 0

and the code is the sum of the weights decided 1 (527.5 at zero input). After the search the loop runs

    CRES  = G (t + n_amp) + c
    x1'   = (1 - a1) x1 + a1 CRES
    x2'   = x2 + a2 (2 x1' - x2)

which is the update that `benches/measure.py` (filter_error) checks against the transistors. In z the loop filter is LF(z) = (2 G a1 a2 / k) z^-1 / ((1 - (1 - a1) z^-1)(1 - (1 - a2) z^-1)), and the top-plate attenuation cancels in the loop. The input is first taken one track lag late, vin - tau(vin) dvin/dt (`track_phase.md`), and the static error curve of the front end is then interpolated at the input and added to it in LSB.

## Swing limits and the overload rule

The equations above hold while the amplifier and the comparator-side nodes stay in their range, which covers every input within full scale. An overload drives both past their limits, so the model carries those limits too and recovers as the transistors do instead of diverging.

The amplifier's large-signal curve comes from the amp_swing run. It holds the circuit of amp_gain (amplifier, loop filter and top-plate switches at the converter's phases) and makes one residue a frame with a bottom-plate step of 4 mV to 1 V differential, of either sign. Inside the linear range CRES is G t + c as above, with G and c from amp_gain. The range ends at the last step on each side that stays within 1% of the run's own small-signal line, and that line must agree with amp_gain within 3%. Outside the range CRES follows the run's curve, moved to meet the line at the edge. At tt the line holds to ±0.27 V of CRES, the curve flattens near 0.42 V from 30 mV of residue, and it reaches 0.89 V at 1 V, where the outputs sit near the rails.

In the search the comparator-side nodes sit at VCM ± (k t + x2)/2. The switches that join CMPP and CMPN to the top plates and to CRES have their gates at a rail, so a node pushed a few hundred millivolts past ground or VDDA turns them on, and the charge that holds it there leaves its CINT2. The side run charges the loop filter towards its largest x2 (amplifier outputs held 0.9 V apart), then moves the top plates apart as the start move of a 1.3 V overload does, and reads each node one clock period later, where the search makes its first DAC move. The model holds each node at that level after the start move, under the final residue and after INT2, and x2 loses the excess. At tt the levels are -0.25 V and 1.47 V. A hard limit at the level reached after a whole search instead (-0.17 V) took too much charge, and the model's x2 settled at -0.43 V in an overload against -0.58 V on transistors.

A SAR code of 0 or 1055 shorts the loop filter from that conversion's amplifier window to the amplifier window of the next conversion whose code lies inside, as nilshape_ctrl does (`logic_overload.md`). The model sets x1 and x2 to zero after such a conversion, and the held conversion compares t alone, because LFRST joins the comparator side to the top plates. When the hold ends, the comparator side sits at the held search's residue t, and once the top plates are back at VCM it keeps x2 = (1 - k) t, so the model starts that conversion's amplifier window from x1 = 0 and that x2. `overload_rule=False` leaves the rule out, to show the loop without it.

None of this acts inside the linear range. With the parameters of the same tt block runs the adc bench's ramp gave the same 20 codes as before, and so did the noiseless records of the tone (mismatch_sndr 75.85 dB before and after).

The bench also counts the amplifier windows in which G t + c leaves the linear range, over every draw of the noisy tone records, settling included, and prints the worst draw's share as amp_beyond_linear. The row amp_headroom, one of the project's own, holds it to 1%, because the loop is meant to keep the amplifier on its line for a -1 dBFS tone. It reads 0, 0 and 0.29% at tt, ss_cold and ff_hot, where the linear range is narrowest (±0.15 V of CRES, against ±0.27 V at tt).

The two runs add about 100 CPU seconds to the block runs of each corner and the limits 10 seconds to the draws, so the model bench at tt took 189 CPU seconds against 78 before.

## Parameters and their runs

Each block run writes its deck (`NAME.sp`) and log (`NAME.log`) in the bench's run folder, and the bench writes every parameter with its source to `parameters.json`.

| Parameter | Run | How |
|---|---|---|
| DAC halves, dummy, unit shape | netlist | cap_cmim instances of cdac, by name (XC10A to XCDUMMY) |
| Unit, CRES, CINT1, CINT2 capacitance | capacitance | charge of each cap_cmim shape at the corner |
| Unit mismatch | kit figure | sigma = 1%/sqrt(A/um2) for each unit, 0.42% for the 5.71 um2 unit |
| Top-plate parasitic | netlist, divider | cparasitic on TOP (cdac) and TOPP (nilshape), plus CINT2 in series with Cp, CINT2 (1 - k) |
| a1, a2 | coefficients | the loop-filter run that the adc bench also uses |
| k | divider | comparator-side move for a 20 mV top-plate step, comparator in reset |
| G, c | amp_gain | benches/amp_gain.sp as it stands, least-squares fit over its three windows |
| Amplifier swing and linear range | amp_swing, amp_gain | CRES against the residue for 24 bottom-plate steps of 4 mV to 1 V of either sign, and the range within 1% of the run's small-signal line |
| Comparator-side limits | side | each node one period after an overload's start move, with the loop filter charged |
| Amplifier noise | amp_noise | .noise of the enabled amplifier with the loop filter, input-referred |
| Comparator offset | comparator | 32 MHz clock and two bisections in one transient (below) |
| Comparator noise | comparator_integration, comparator_drain_noise | .noise of the input device's drain current at 17 bias points of a decision at 0.2 mV, integrated over the window up to where a cross-coupled PMOS turns on |
| Static error | model/static_error.csv | the corner's rows, interpolated |
| Track lag of each side | track | operating point and .ac at 100 kHz of both DAC halves and topsw in track, at 17 levels over +-0.891 V (`track_phase.md`) |

The comparator run looks for the input at which the decision changes, once coming from a 1 and
once from a 0, as a ramp up and a ramp down would. Every test decision follows a preset decision
on -60 mV (first search) or +60 mV (second search), and after each test a current into a bench
capacitor moves the input towards the threshold by half the step before. The first search makes
13 tests from zero with a first step of 12 mV, so it reaches ±24 mV (under mismatch the input
pair's offset passed ±6 mV in one sample of three). The second makes 10 from where the first
ended, with a first step of 1 mV. The closest tests of opposite decision must lie within 10 uV
of each other, and they end 3.9 and 5.9 uV apart. The offset is minus the mean of the two thresholds and the
hysteresis their difference. Four more cycles, 1 mV either side of the second threshold, give the
turn time. The run replaced a coarse ramp of 1 mV a decision and a fine one of 0.083 mV a
decision, which took three times the time points (`ci_time.md`).

Parallel fingers of the extracted amp_core are merged into one instance with m set for every
block run at a corner (`benches/netlist.py`), which leaves the results as they were and takes about
a third off the runs that hold the amplifier. Under mismatch the netlist is used as extracted,
because the copies of one instance share a single draw.

Device capacitance on the top plates (switch junctions, amplifier gates) is not counted, because the attenuation is read from the netlist's capacitors. It only scales how the comparator offset and noise refer to the input.

## Noise

Each noise source is drawn once a conversion (once a decision for the comparator):

| Source | Variance |
|---|---|
| Sampling | 2kT/C_top, referred to the input |
| CRES reset | kT/CRES, halved because x1 and CRES stand for the mean of two slices |
| INT1 | kT/(CRES + CINT1), halved for the same reason |
| INT2 | 2kT/(CRES + CINT2 + Cp), both slices |
| Amplifier | input-referred .noise density seen through the window (sinc^2 of 62.5 ns), folded to 1 MS/s, so its flicker part stays coloured |
| Comparator | drain-current noise of the input pair over its integration phase, referred to the input through the integral of gm, white from decision to decision |

The two clocked noise figures are estimates from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient, and the bench prints them as such.

### Comparator noise

A StrongARM's noise is set by its input pair while the pair integrates its drain currents onto XP, XN and the outputs, so we estimate it over that phase alone. The comparator_integration run clocks the comparator as in the SAR, through a sg13g2_buf_2, with 0.2 mV between CMPP and CMPN behind the 10 kΩ and 150 fF that stand for CINT2 and the top plates. The window opens where the clock at the comparator crosses half the supply on the second rising edge, so that the comparator comes out of a real decision and reset. It closes when the outputs have fallen far enough for a cross-coupled PMOS to turn on, that is when VDDA less OUTN reaches the threshold of XMPP at that instant (or VDDA less OUTP that of XMPN), read from the PSP model in the transient. The drain nodes of the input pair have by then fallen by an NMOS threshold, and the cross-coupled NMOS have only passed the pair's current on to OUTP and OUTN. From that point the latch regenerates, and what the pair adds later counts for little.

The comparator_drain_noise run takes 17 bias points spread evenly over the window. At each, the gate (CMPN), drain (XP) and source (TAIL) voltages of XMIP are read from the transient, and a DC circuit holds a copy of XMIP, sized from the netlist, at those voltages. Its drain current is sensed through a zero-volt source and a current-controlled voltage source of 1 Ω, which is noiseless, so the output noise of .noise is the drain-current density itself. Its gm is the ratio of output to input noise at the bottom of the sweep (1 kHz). The sweep stops at 1 GHz and the density there is held as white above it, because with every terminal held by an ideal source the sensed current picks up the device capacitances from a few GHz on. KLU is left off because it breaks .noise, and the run fails if its log shows KLU.

With S(t) the one-sided drain-current density of one device and gm(t) its transconductance, the two devices together give the input-referred variance

    sigma^2 = integral(S dt) / (integral(gm dt))^2

over the window. The spectrum averaged over the window is weighted by sinc^2(f T) as the amplifier's is, so flicker noise counts only as far as the window sees it. For constant gm and S = 4kT gamma gm over T = C dV / I this is the closed form 4kT gamma / ((gm/I) C dV), against which `tests/test_comparator_noise.py` checks the integration. The run also fails if the white drain noise over the window is outside 0.25 to 4 times 4kT times the integral of gm, which catches a device model whose channel noise is off or far from its usual size.

The window was checked once against the comparator's own response. A probe copy of the cell with XP, XN and TAIL brought out took a small charge (5 aC) from XP to TAIL at 16 to 20 instants across the decision, and the change it made in OUTP less OUTN at a later instant was compared with that of a 50 uV input. This gives the input-referred weight of drain noise at each instant, which stays near 1/(35 fF) at tt up to 0.23 ns and then falls with a time constant of about 70 ps. With the same drain noise it gave 0.63, 0.47 and 0.82 mV at tt, ss_cold and ff_hot, against 0.63, 0.46 and 0.94 mV from the window. Those runs were made at the same corners outside the project and are not kept. Ending the window where the cross-coupled NMOS turn on instead would give about 1.0, 0.7 and 1.4 mV, because it drops the second half of the integration.

The model used to take this figure from .noise of the whole comparator with its clock held high, where the StrongARM settles at its balanced point with the input pair in triode and a gain of only 0.3 (tt) to 0.06 (ss_cold) to the outputs. That gave 2.4, 9.0 and 1.8 mV.

## Spectrum

The record is 2^14 conversions after 512 to settle. The tone has 17 cycles in the record (1.038 kHz, the nearest prime count to 1 kHz) at 0.891 V differential, so it falls on a bin, and a Hann window holds it in three bins. The window's sidelobes fall faster than the shaped noise rises, so nothing from above the band leaks in. Noise and distortion are the in-band bins less DC and the tone, scaled up for the bins left out. A known tone over white noise reads back without bias and with a scatter of about 0.27 dB (one sigma), which is the limit of 2^14 points at OSR 16 with this window.

## Draws

The bench draws the DAC of both sides unit by unit 50 times with fixed seeds (moved by signoff's sample seed, if any), and converts three sets of records:

| Figure | Records |
|---|---|
| sndr, sfdr | all errors and noise, worst of 50 draws |
| mismatch_sndr | DAC mismatch alone, with the corner's loop, worst of 50 draws |
| mismatch_cost | the worst draw of sndr against the same draw's noise without mismatch |

## Results

From `signoff sim signoff/nilshape.toml model --corner tt,ss_cold,ff_hot --out build/model_now`
with amp_core extracted, the other blocks on their schematics, and the static error table of
`make static_inputs` taken with the loop running. Every figure comes from the model, and the runs
are in `build/model_now/spec/model/CORNER`.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| sndr (dB) | 75.73 | 75.68 | 75.93 | at least 66 |
| mismatch_sndr (dB) | 75.85 | 75.84 | 75.84 | at least 72.9 |
| sfdr (dB) | 79.17 | 79.11 | 78.42 | at least 75 (stretch) |
| mismatch_cost (dB) | 11.77 | 12.14 | 9.41 | at most 1 (stretch) |
| amp_beyond_linear (%) | 0 | 0 | 0.29 | at most 1 (amp_headroom) |
| static_residual (LSB) | 0.0009 | 0.0018 | 0.0214 | at most 0.012 |
| SNDR without mismatch, worst draw (dB) | 86.53 | 86.94 | 84.48 | |
| G | 17.84 | 14.90 | 19.23 | |
| Comparator noise, estimate (uV rms) | 631 | 464 | 945 | |
| Amplifier noise over the window, estimate (uV rms) | 72 | 70 | 75 | |

The comparator's estimate rests on these figures, which the bench prints with their runs:

| Figure | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| Integration window (ns) | 0.276 | 0.863 | 0.148 | comparator_integration |
| Integral of gm over the window (fF) | 35.0 | 63.4 | 20.2 | comparator_drain_noise |
| White drain noise of one input device, window average (pA/sqrt(Hz)) | 1.31 | 0.98 | 1.55 | comparator_drain_noise |
| gamma of that noise against 4kT gm | 0.82 | 1.02 | 0.85 | comparator_drain_noise |
| Clock edge to the winning output's turn (ns) | 0.384 | 0.866 | 0.216 | comparator (the ramp run of that time) |

The window is shortest at ff_hot, where the PMOS threshold is lowest (0.31 V against 0.42 V at tt
and 0.53 V at ss_cold), so the estimate is largest there.

The change of the comparator estimate alone was recorded by the same command on commit 3db37c5,
with the earlier estimate (`--out build/model_before`), and on db6ac0e with the new one (`--out
build/model_after`), both with the static table of that time:

| Figure (model) | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| Comparator noise, estimate (uV rms) | 2,420 | 631 | 9,023 | 464 | 1,774 | 945 |
| sndr (dB) | 75.70 | 75.69 | 74.22 | 75.68 | 75.77 | 75.80 |
| sndr_without_mismatch (dB) | 84.97 | 86.49 | 77.88 | 87.00 | 82.10 | 82.33 |

DAC mismatch now sets the SNDR at every corner, within 0.2 dB of mismatch_sndr. Without mismatch,
ss_cold gains 9.1 dB, and the comparator costs at most 0.3 dB at any corner. With its noise set to
zero in the same `parameters.json`, the model's draws give 86.76, 87.17 and 82.51 dB at tt, ss_cold
and ff_hot. At ff_hot the static error table holds the figure to 82.3 dB (85.7 dB with the table
zeroed in the same way). mismatch_cost grows because the figure without mismatch rose. With the
swing runs the bench takes about 190 CPU seconds a corner (the whole `signoff sim` call), of which
the draws take about 18 and the two comparator noise runs about 9. With the finer steps of the comparator's offset ramps (`comparator_ramp_step.md`) it took 236 to 267 CPU seconds a corner in CI. The threshold searches, the longer step limits of the swing, side and gain runs and the merged fingers of amp_core bring it to 95 to 108 (`ci_time.md`). Since the static table was taken
with the loop running and 5 um top-plate switches, the figure without mismatch at ff_hot is 84.5 dB.

With CINT1 drawn at the size of CRES (`tests/faults/cint1_small.patch`) the coefficient run reads
a1 = 0.51 to 0.52, and the loop's poles leave the unit circle above G = 17.2. Before the model had
its swing limits, its sndr then fell to 64.1 dB at tt and 45.4 dB at ff_hot, where the states ran
far past the rails. With the limits the amplifier's compression holds the loop in a limit cycle
near half the sampling rate at tt and ff_hot, the band stays clean, and the patched copy reads an
sndr of 74.85 dB or more at every corner. The limit cycle keeps the amplifier past its linear range
in 89.9% of the windows at tt and 99.7% at ff_hot, so the fault is aimed at the amp_headroom row
(a patched copy through `signoff sim ... model`, amp_core extracted). At ss_cold G = 14.9 keeps
the loop stable and the share is 0.02%.
