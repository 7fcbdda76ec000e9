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

which is the update that `benches/measure.py` (filter_error) checks against the transistors. In z the loop filter is LF(z) = (2 G a1 a2 / k) z^-1 / ((1 - (1 - a1) z^-1)(1 - (1 - a2) z^-1)), and the top-plate attenuation cancels in the loop. The static error curve of the front end is interpolated at the input and added to it in LSB.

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
| Amplifier noise | amp_noise | .noise of the enabled amplifier with the loop filter, input-referred |
| Comparator offset | comparator | 32 MHz clock, input ramp of 0.25 mV a decision up and down through +-6 mV |
| Comparator noise | comparator_noise, comparator | .noise with the clock high at the decision point, over the integration time |
| Static error | model/static_error.csv | the corner's rows, interpolated |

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
| Comparator | input-referred .noise density through the integration time, white from decision to decision |

The two clocked noise figures are estimates from .noise, because ngspice has no periodic noise analysis, and the bench prints them as such. The comparator's estimate is pessimistic. With its clock held high the StrongARM settles at its balanced point with the input pair in triode, and the gain from the input to the outputs is 0.3 at tt and 0.06 at ss_cold, against many times that during the real integration. The comparator's integration time is taken from the ramp run, from the clock edge to where the winning output turns back up.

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

From `signoff sim signoff/nilshape.toml model --corner tt,ss_cold,ff_hot` with amp_core extracted,
the other blocks on their schematics, and the static error table of `make static_inputs` after the
DAC's rail switches were made to close together.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| sndr (dB) | 75.70 | 74.22 | 75.77 | at least 66 |
| mismatch_sndr (dB) | 75.85 | 75.84 | 75.84 | at least 72.9 |
| sfdr (dB) | 79.24 | 79.23 | 78.09 | at least 75 (stretch) |
| mismatch_cost (dB) | 10.06 | 4.03 | 6.94 | at most 1 (stretch) |
| SNDR without mismatch, worst draw (dB) | 84.97 | 77.88 | 82.10 | |
| G | 17.85 | 14.90 | 19.22 | |
| a1, a2, k | 0.267, 0.152, 0.959 | 0.267, 0.151, 0.961 | 0.268, 0.152, 0.956 | |
| Comparator noise, estimate (uV rms) | 2,420 | 9,023 | 1,774 | |
| Amplifier noise over the window, estimate (uV rms) | 72 | 70 | 75 | |

DAC mismatch sets the SNDR at every corner. At ss_cold the comparator's noise estimate, shaped by
the loop, costs about as much as the mismatch. With the ss_cold parameters and that noise as the
only error, 12 draws of the model read 79 dB. The bench takes about 45 CPU seconds a corner (the
whole `signoff sim` call), of which the draws take about 6.

With CINT1 drawn at the size of CRES (`tests/faults/cint1_small.patch`) the coefficient run reads
a1 = 0.51 to 0.52, and the model's sndr falls to 64.1 dB at tt and 45.4 dB at ff_hot, where the
loop is no longer stable. The model has no swing limits, so its states then run far past the rails
instead of clipping, but the row fails either way.
