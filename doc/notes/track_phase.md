# Track phase in the model

In cycles 0 to 11 of the frame the bottom plates follow VINP and VINN through the cdac's input
transmission gates while topsw holds the top plates at VCM. The top-plate switches open at the
rising edge of cycle 12, and the charge then on each top plate is what the search converts. That
charge reaches the source through the 50 ohm source resistance, the input gates, the array and the
top-plate switch, so it follows the input about 8 ns late at tt. The lag alone is harmless, since it
only delays the samples. But each side's gates see their own input level, so the lag changes with
the level, and a lag that changes over the sine bends it into odd harmonics that grow with the input
frequency. Neither the static error table nor the 1 kHz tone of the model bench sees that.

## Measurement

The track block run (`model/blocks.py`, track_deck) holds both cdac halves and topsw in the track
state: TRACK and TOPRST high, every UP and DN low, as nilshape_ctrl leaves them in cycles 0 to 11.
Each input comes from its own source behind 50 ohm, as on the adc bench, and a zero-volt source
between each top-plate switch and its plate senses the current into the plate. At each of 17
differential levels from -0.891 to +0.891 V (VINP at VCM + v/2, VINN at VCM - v/2) the run takes an
operating point and one .ac point at 100 kHz, with the N source in antiphase.

A plate charge of C v / (1 + j w tau) gives a current whose real part over w times its imaginary
part is tau, and at 100 kHz w tau is at most 0.016, so this is the lag's low-frequency limit. A copy
of the deck at 10 kHz gave the same lags within 0.1% (a scratch run at ss_cold, not kept). The same
currents give C, which must be the DAC array's own within 3%, and the run fails on a lead, on w tau
above 0.1, or on a plate whose charge does not fall as its own input rises. The sequencing of the
input gates is a loop (TGP, TGN, CLOSE, DRIVEB) in which Newton lost its way, so every operating
point fell back on gmin stepping at about 190 iterations a level. A .nodeset of the track state
brings that to about 20, and the whole run takes 2 to 3 CPU seconds (306 to 362 iterations over the
17 levels).

The model keeps the lag of each side at each level as track_lag_p and track_lag_n in its parameters,
with the run that gave them.

## How the model uses it

The track phase lasts 49 time constants at tt and 17 at ss_cold, so at the sampling edge the plates
hold the input of one lag before. The model converts

    vin_sampled = vin - tau(vin) dvin/dt

where tau is the mean of the two sides' lags at the differential level vin, interpolated linearly,
and dvin/dt is the input's rate of change at the sampling edge (loop.sampled). Every caller passes
its slope: the tone records the derivative of the tone, the adc and overload benches the slope of
the input pins over the last 1.5 cycles of track before each sampling edge (measure.sampled_slopes),
and the sine bench the slope of its source. A held input has none. The record with DAC mismatch as
its only error leaves the lag out, as it leaves every other error out.

The lag then sits in every figure of the model bench, in the adc and overload benches' agreement,
and in the datasheet's curves. The static error table is taken with held inputs, so it holds no lag
and the two add.

## Lags

From `signoff sim signoff/nilshape.toml model --corner tt,ss_cold,ff_hot --out
build/runs/model_final` on commit 1d54863 (schematic cdac and topsw, as every block run). The
differential lag is the mean of the two sides at that level.

| Lag (ns) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Differential, at zero input | 7.56 | 20.72 | 5.57 |
| Differential, lowest over +-0.891 V | 7.19 | 16.66 | 5.56 |
| Differential, highest | 7.74 | 21.49 | 5.59 |
| One side, lowest (its input at 0.05 V) | 6.54 | 16.03 | 5.13 |
| One side, highest | 8.67 (0.72 V) | 25.35 (0.61 V) | 6.03 (0.95 V) |

At ss_cold the gates are weakest near 0.6 V, where neither device has much gate drive, so each
side's lag peaks there and the differential lag peaks 0.1 to 0.2 V from zero input. At ff_hot each
side's lag rises almost linearly with its own level, so the two sides cancel and the differential
lag hardly moves.

## Check against a transient

The design bench track_lag (`benches/track_lag.py`) runs the same circuit with the sources tracking
a -1 dBFS 25 kHz sine for 42 us (reltol 1e-6, 2 ns steps), takes the harmonics of the plates'
current over the last period and divides them by j k w to get the charge. The fundamental's phase
against the input gives the lag, and the third and fifth harmonics in quadrature with the
fundamental give the distortion that a level-dependent lag makes. A static curve would put its
harmonics in phase instead. The bench compares these with the same figures of the model's sampled
input, vin less tau(vin) dvin/dt over one period, from the .ac table. From `signoff sim
signoff/nilshape.toml track_lag --corner tt,ss_cold,ff_hot --out build/runs/track_lag_final` on
commit 1d54863:

| Figure | tt, .ac | tt, transient | ss_cold, .ac | ss_cold, transient | ff_hot, .ac | ff_hot, transient |
|---|---|---|---|---|---|---|
| Lag over the period (ns) | 7.604 | 7.607 | 19.313 | 19.324 | 5.567 | 5.567 |
| Third harmonic from the lag (dBc) | -100.1 | -100.3 | -72.0 | -71.9 | -118.8 | -118.4 |
| Fifth harmonic from the lag (dBc) | -97.3 | -96.8 | -80.3 | -80.0 | -131.2 | -129.4 |
| Third harmonic in phase (dBc) | | -139.9 | | -114.4 | | -138.4 |

The lag agrees within 0.1%, and each harmonic above -120 dBc within 0.5 dB, so an operating point
and one .ac point at each level stand for the large-signal track. The in-phase harmonics, which the
lag cannot make, stay 40 dB below. Each transient takes 150 to 300 CPU seconds (21,000 time points
and 62,000 to 95,000 iterations), which is why the model reads the .ac run.

## Against input frequency

The model bench converts a -1 dBFS tone at eight coherent frequencies from 1.04 to 31.07 kHz (17 to
509 cycles in the record) with the DAC of the worst of its 50 draws, its noise drawn afresh, once
with the lag and once without it on the same noise. All sixteen records go through one run of the
loop, whose cost is in its 16,896 conversions and hardly in its rows, so the sweep takes 7 to 13 CPU
seconds a corner against 16 to 26 for the 50 draws, and the track run 2 to 3 (the whole bench 259 to
274). That is cheap enough for CI, so the curve comes at every corner from the same parameters as
the SNDR rows. The bench writes the figures to frequency_sweep.csv in its run folder, and
`tools/plots.py` draws `doc/model_sndr_frequency.png` from them. From the same model run:

| Tone (kHz) | SNDR tt | SNDR ss_cold | SNDR ff_hot | SFDR tt | SFDR ss_cold | SFDR ff_hot | SFDR ss_cold without the lag |
|---|---|---|---|---|---|---|---|
| 1.04 | 75.5 | 75.5 | 76.0 | 79.9 | 79.9 | 79.9 | 79.9 |
| 3.60 | 76.4 | 76.1 | 78.5 | 79.6 | 79.6 | 80.3 | 79.6 |
| 6.90 | 80.0 | 78.2 | 85.7 | 80.8 | 78.7 | 91.4 | 80.6 |
| 10.19 | 79.8 | 76.7 | 85.2 | 80.8 | 77.2 | 92.2 | 80.7 |
| 15.32 | 87.2 | 87.8 | 86.4 | 102.6 | 103.4 | 101.3 | 102.8 |
| 20.57 | 86.7 | 87.2 | 86.3 | 97.3 | 97.7 | 99.7 | 97.4 |
| 24.96 | 86.1 | 86.4 | 85.6 | 95.2 | 95.3 | 95.6 | 95.2 |
| 31.07 | 86.8 | 87.3 | 85.7 | 98.8 | 97.8 | 94.5 | 98.7 |

All figures are in dB. Below 15.6 kHz the DAC mismatch's second and third harmonics fall in band and
set both figures, as they set the bench's sndr and sfdr rows at 1.04 kHz (the sweep draws its own
noise, so it reads 75.5 dB there where the row reads 75.7 dB at tt). Above that they leave the band,
and the SNDR rises to the 86 to 88 dB that the noise and the static error leave.

A tone of 10.19 kHz is the highest whose third harmonic stays in band (30.6 kHz), so the lag matters
most there. At ss_cold it takes 3.5 dB off the SFDR there (77.2 against 80.7 dB without it) and 3.0
dB off the SNDR (76.7 against 79.8 dB). At tt it costs at most 0.1 dB and at ff_hot 0.6 dB, within
the scatter of the noise. The lag's third harmonic alone, from the .ac table, is -79.8 dBc at 10.19
kHz at ss_cold, -107.9 dBc at tt and -126.6 dBc at ff_hot. Above 10.4 kHz every harmonic of the tone
falls out of band and the SFDR is that of the shaped noise. The in-band SFDR stays above 75 dB at
every frequency and corner (lowest 77.2 dB), so the bottom-plate switches were left as they are. The
plan's budget holds the lag's in-band harmonics under -80 dBc, which ss_cold meets only to within
0.2 dB.

## The transistors against the model

The adc bench's ramp rises 8 LSB over 19 us, so the lag moves its samples by 0.003 LSB at tt and
0.009 LSB at ss_cold. On the adc bench's run at tt with the lag in the model (`signoff sim
signoff/nilshape.toml adc --corner tt --out build/runs/adc_lag` on commit 1d54863, 2,273 CPU
seconds), the one-step model gives the transistors' 20 codes with the lag and without it (0.00 LSB
rms both, the second read again from the run's waveforms by a scratch script that is not kept). The
free-running model does move. Without the lag it misses 9 of the 20 codes (0.77 LSB rms, as in CI),
and with it every code agrees (0.00 LSB rms). The 0.003 LSB flips one close decision in conversion
6, and from there the free-running model follows another dither path. On a ramp rebuilt from the
deck (a scratch run of the model), a shift of 0.001 LSB does the same and 0.0001 LSB does not. The
free-running figure on the ramp therefore rests on decisions closer than the model's own accuracy,
and its new 0.00 does not mean that the model gained 0.77 LSB.

The record of a -1 dBFS 25 kHz sine on transistors at tt (`make sine`, `doc/sine.md`, 40 conversions
from reset, run on commit 7caff09) shows the lag directly. The model converts the source's voltage
at each sampling edge, and from conversion 5 on:

| Model against the transistor codes | Free-running (LSB rms) | One step (LSB rms) | One-step misses of 36 |
|---|---|---|---|
| With the lag, source at the sampling edge | 0.85 | 0.24 | 2 |
| Without it, source at the sampling edge | 0.90 | 0.76 | 21, every one behind on the slope's side |
| Without it, pins read 1 ns early (the adc bench before the lag) | 0.88 | 0.65 | 15 |
| With it, pins read 1 ns early (the adc bench now) | 0.82 | 0.29 | 3 |

The last two rows come from the same run's waveforms, read again by a scratch script (not kept) as
the adc bench reads its ramp (the pins 1 ns before the edge hold 1.45 ns of lag already, the 50 ohm
drop and the 1 ns). Read that way, the model without the lag gives 0.65 LSB rms on this run, where
the sine of the design review (Review of the honest-figures release, I3) read 0.47 LSB rms with 9
misses of 40.

The lag at the sine's steepest point is 0.56 LSB. Shifting the one-step model's input conversion by
conversion (the same scratch script) shows how far it may move and still give the transistors' code:
near the zero crossings every window holds the model's lag, and together they put the lag that the
transistors show between 6.0 and 9.1 ns, against the 7.6 ns of the track run. The two codes still
missed (conversions 10 and 15) lie at +465 and +380 LSB, near the top of the sine, where the slope
is small. There the windows ask for the input 0.06 to 0.10 LSB higher than the model's, and at the
bottom of the sine up to 0.1 LSB lower, so this is a small level-dependent error at large inputs
that the static table (0.002 LSB at tt) does not hold, not the lag. The ±450 LSB ramps of
`doc/large_inputs.md` miss one code in 20 one step for what is likely the same reason. It is left
open.
