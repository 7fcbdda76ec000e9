# nilshape datasheet

nilshape is a second-order noise-shaping SAR ADC for IHP SG13G2, built on sg13_lv devices. It
samples a differential input at 1 MS/s and, with an oversampling ratio of 16, resolves a 31.25 kHz
band. The 11-step SAR search runs on a split binary cap_cmim DAC with one redundant bit. Its residue
is amplified by a duty-cycled inverter-based amplifier, whose gain comes from incomplete settling
over a two-clock window, and integrated by two passive switched-capacitor integrators whose output
is summed at the comparator input. The decimation filter is not part of the IP.

The IP has two parts: the analog top `nilshape` (`cells/nilshape.spice` and the cells below it) and
the control logic `nilshape_ctrl` (`rtl/nilshape_ctrl.sv`), which drives every phase from the
clock. The residue amplifier and its bias (amp_core) and the comparator are drawn and extracted.
The DAC, switches and loop filter are schematics with junction areas and estimated wire loads.

## Ports

| Port | Part | Direction | Description |
|---|---|---|---|
| VINP, VINN | nilshape | in | Differential input, common mode 0.5 V, full scale 2.0 V peak-to-peak differential |
| VREF | nilshape | in | Reference, 1.0 V, decoupled inside the IP by 5 pF |
| VCM | nilshape | in | Common mode, 0.5 V, decoupled inside the IP by 5 pF |
| VDDA | nilshape | supply | Analog supply, 1.08 to 1.32 V |
| VDDD | both | supply | Logic supply, equal to VDDA |
| VSS | both | supply | The one ground of both parts |
| CLK | nilshape_ctrl | in | 32 MHz clock, 32 cycles a conversion |
| RST_N | nilshape_ctrl | in | Asynchronous reset, active low, released on the clock |
| CODE[10:0] | nilshape_ctrl | out | Output code, 0 to 1055, 527.5 at zero input |
| VALID | nilshape_ctrl | out | High for one clock when CODE changes |

Inside the IP, nilshape_ctrl drives TRACK, TOPRST, CMPCLK, AMPEN, RESRST, INT1, INT2, LFRST and the
DAC moves UP[10:0] and DN[10:0] of the analog top, and reads the decision DEC. These nets are logic
levels on VDDD.

## Timing

A conversion takes 32 cycles of CLK.

| Cycles | Phase |
|---|---|
| 0 to 11 | Track: the DAC's bottom plates follow the input, the top plates sit at VCM |
| 6 to 8 | INT2: CRES, which holds the first integrator's state since INT1, is shared with CINT2 |
| 10 to 23 | RESRST: CRES and the amplifier's outputs shorted |
| 12, rising edge | Sampling instant: the top-plate switches open |
| 13 to 23 | SAR search, one decision on each falling edge |
| 24, rising edge | CODE is registered and VALID rises for one cycle |
| 24 and 25 | Amplifier window |
| 27 | INT1: the amplified residue is shared with the first integrator |

A code is therefore available 12 cycles (375 ns) after its sampling instant. The code is the sum
of the weights 512, 256, 128, 64, 32, 32, 16, 8, 4, 2 and 1 whose decision was 1. One LSB is
2 VREF / 1056 = 1.894 mV differential, so the ideal code is 527.5 + (VINP - VINN) / 1.894 mV.

While RST_N is low, the frame is held in track, every integrator and residue capacitor is
shorted, and the amplifier runs into its shorted outputs, so that its internal nodes sit at their
operating point when the first conversion comes. RST_N is released through a two-stage
synchroniser, and the first conversion samples at the rising edge of cycle 12 after that. The
noise shaping needs a few conversions to settle, so the first four codes after reset should be
discarded. Under mismatch the comparator's offset takes longer to ring out, and three mismatch
samples at tt stay within 3.0 LSB of the input from the fifth code (`make adc_offset`,
`doc/adc_offset.md`).

## Overload

An input beyond full scale drives the SAR code to 0 or 1055 with a residue larger than the
redundancy. An input within the last LSB of full scale also gives code 0 or 1055. Either end code
makes the logic hold the loop filter as reset does, from cycle 24 of that conversion to cycle 24
of the next conversion whose code lies inside. That conversion is found with the loop filter
shorted, as by a plain SAR, and the loop runs on from its residue. CODE keeps reporting each
conversion. As after reset, the first four codes after the input returns should be discarded.
Near either end of full scale the loop reaches an end code now and then, and each time the next
conversion is a plain SAR one. The 8 LSB ramps rising from code 0 and falling from code 1055 stay
within 1.45 LSB of the input from the fifth conversion at every corner (`make end_codes`,
`doc/end_codes.md`).

After +1.3 V for nine conversions, every code from the fifth after the input returns stays within
1.80 LSB of the input at every corner, whether the input returns near zero or to +0.9 V, 52 LSB
inside full scale (`make overload`, `doc/overload_recovery.md`, on commit e0ff757).

In an overload the comparator-side nodes swing beyond the supplies. At +1.3 V for nine conversions
they reach -0.218 to 1.164 V at tt, -0.151 to 1.203 V at ss_cold and -0.165 to 1.140 V at ff_hot.
The comparator's input gates stay below VDDA at tt and ff_hot and rise 123 mV above it for 29 ns
at ss_cold.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDA, VDDD (equal) | 1.08 | 1.2 | 1.32 | V |
| Junction temperature | -40 | 27 | 105 | C |
| VREF | | 1.0 | | V |
| VCM, input common mode | | 0.5 | | V |
| Differential input | -1.0 | | 1.0 | V |
| CLK frequency | | 32 | | MHz |
| Input source impedance, each side | | 50 | | ohm |

The figures below were simulated with VREF behind 5 ohm and 1 nH, VCM behind 100 ohm, the supplies
behind 1 ohm and the clock with 100 ps edges into a kit buffer.

## Power-up

VDDA and VDDD must come up first. VREF, VCM and the input must not rise before VDDA, because they
would forward-bias the junctions of the PMOS switches into the n-well. Hold RST_N low until the
bias has started (10 us after VDDA at the latest) and the references have settled.

The order was run on the whole converter at every corner by `make power_up_order`
(`doc/power_up_order.md`, amp_core extracted, the other blocks on their schematics):

| Step | Signal | Ramp | Start (us) | End (us) |
|---|---|---|---|---|
| 1 | VDDA and VDDD | 0 to the supply | 0 | 2 |
| 2 | VREF and VCM | 0 to 1.0 V and to 0.5 V | 7 | 8 |
| 3 | VINP and VINN | 0 to 0.5 V common mode | 8.5 | 9 |
| 4 | RST_N | released | 9.5 | |

The bias started within 4.4, 5.7 and 1.9 us at tt, ss_cold and ff_hot, the references and the
input drew at most 13 uA while they rose, and the ramp after the release stayed within 0.7 to
1.0 LSB of the input from the fifth conversion on. In a run with VREF and VCM up before VDDA (tt),
VREF drove 13.5 mA into the forward-biased junctions, which is what the order avoids.

## Electrical characteristics

Each figure gives its source: model (M), transistors with amp_core and the comparator extracted
and the other blocks on their schematics (E), block runs on the extracted comparator (X), or
schematic only (S). The
runs are named in the last column and listed below the table. The three columns are the specification's corners: tt (1.2 V, 27 C), ss_cold
(1.08 V, -40 C, slow passives) and ff_hot (1.32 V, 105 C, fast passives). No trim is applied, so
offsets and gain errors are untrimmed.

| Parameter | Conditions | tt | ss_cold | ff_hot | Unit | Source | Run |
|---|---|---|---|---|---|---|---|
| **Converter** | | | | | | | |
| Sampling rate | 32 MHz clock | 1 | 1 | 1 | MS/s | design | |
| Signal band | OSR 16 | 31.25 | 31.25 | 31.25 | kHz | design | |
| Code range | | 0 to 1055 | 0 to 1055 | 0 to 1055 | | design | |
| SNDR | -1 dBFS at 1.038 kHz, in band, worst of 50 mismatch draws | 75.7 | 75.7 | 76.0 | dB | M | model |
| SNDR, median of 50 draws | as above | 80.1 | 80.1 | 79.7 | dB | M | model |
| SNDR without DAC mismatch | as above | 86.7 | 86.8 | 84.6 | dB | M | model |
| SFDR | as above, worst draw | 79.1 | 79.1 | 78.5 | dB | M | model |
| SNDR with DAC mismatch alone | as above, worst draw | 75.8 | 75.9 | 75.9 | dB | M | model |
| SNDR against input frequency | -1 dBFS, eight tones from 1.04 to 31.07 kHz, worst draw's DAC, lowest | 75.5 | 75.5 | 76.0 | dB | M | model |
| SFDR against input frequency | as above, in band, lowest | 79.7 | 77.2 (10.19 kHz) | 79.9 | dB | M | model |
| Ramp error | 8 LSB ramp, conversions 5 to 20 | 1.26 | 1.58 | 1.16 | LSB | E | adc |
| Offset, mean code error | same ramp, no mismatch | -0.004 | -0.067 | -0.067 | LSB | E | adc |
| Offset under mismatch | 3 samples at tt | -0.19 to +1.37 | | | LSB | E | adc_offset |
| Ramp error under mismatch | 3 samples at tt, conversions 5 to 20 | 1.48 to 3.00 | | | LSB | E | adc_offset |
| Static error of the front end | largest over ±0.891 V, loop running | 0.002 | 0.004 | 0.041 | LSB | E | static_inputs |
| Static error after a best-fit line | as above; the project's row asks at most 0.012 | 0.0009 | 0.0018 | 0.0214 (open) | LSB | E | static_inputs |
| Gain error | slope of the static error over ±0.891 V | -0.0002 | +0.0008 | -0.0041 | % | E | static_inputs |
| Ramp error from code 0 | 8 LSB ramp rising from code 0 (-0.99905 V), conversions 5 to 20 | 1.45 | 0.76 | 0.87 | LSB | E | adc_low_end, end_codes |
| Ramp error from code 1055 | 8 LSB ramp falling from code 1055 (+0.99905 V), conversions 5 to 20 | 1.19 | 1.13 | 1.13 | LSB | E | end_codes |
| Overload recovery | largest code error from the fifth conversion after +1.3 V for nine conversions, then the ramp from 4 LSB below zero | 1.53 | 1.16 | 0.89 | LSB | E | overload |
| Overload recovery, -1.3 V | as above | 1.53 | | | LSB | E | overload |
| Overload recovery near full scale | +1.3 V for nine conversions, then the ramp from +0.9 V | 1.20 | 1.80 | 0.88 | LSB | E | overload |
| Mean code error at large inputs | 8 LSB ramp at -450 and at +450 LSB | -0.01, -0.07 | | -0.01, -0.06 | LSB | E | large_inputs |
| Model against transistor codes | 20-conversion ramp from reset, free-running | 0.95 | 0.81 | 0.00 | LSB rms | E and M | adc |
| Model against transistor codes, one step | from the run's own loop-filter states at each conversion | 0.39 | 0.50 | 0.00 | LSB rms | E and M | adc |
| Model against transistor codes, 25 kHz sine | -1 dBFS, conversions 5 to 40 from reset, free-running and one step, NMOS comparator | 0.85, 0.24 | | | LSB rms | E and M | sine |
| **Power** | | | | | | | |
| Analog power | VDDA, VREF and VCM, converting | 18.9 | 18.6 | 20.3 | uW | E | adc |
| Logic power, in simulation | VDDD: boundary buffers of the bench | 0.87 | 0.67 | 1.95 | uW | E | adc |
| Logic power, synthesised nilshape_ctrl | stock flow with the activity of the routed netlist over 64 conversions of a -1 dBFS tone, slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners; the project's row asks at most 50 at the slow corner | 44.1 (slow) | | 68.5 (fast) | uW | flow | logic_flow |
| Logic power, at the flow's default activity | as above | 36.8 (slow) | | 56.2 (fast) | uW | flow | logic_flow |
| Total power | analog at tt and synthesised logic at the slow corner, added | 63.0 | | | uW | E and flow | adc, logic_flow |
| VDDA current under reset | bias and leakage, before the references rise | 1.22 | 0.81 | 2.49 | uA | E | power_up_order |
| Bias start-up | from VDDA at 10%, worse of 2 us and 10 ms ramps | 4.38 | 5.7 | 2.0 | us | E | bias_startup |
| **Residue amplifier** | | | | | | | |
| Gain | end of the 62.5 ns window, both signs | 17.8 | 14.9 | 19.2 | V/V | E | amp_gain |
| Gain under mismatch | 20 samples | 17.3 to 18.3 | 14.25 to 15.70 | 18.9 to 19.4 | V/V | E | amp_gain |
| Common-mode loop phase margin | enabled and loaded | 82.2 | 82.9 | 82.1 | deg | E | amp_cm_loop |
| Offset at CRES | no mismatch | 0.13 | -0.05 | 0.27 | mV | E | model |
| Input noise over the window | estimate from .noise | 72 | 70 | 75 | uV rms | E | model |
| **Comparator** | | | | | | | |
| Decision delay | 0.2 mV input, slower decision, drawing of commit ebe4b54 | 4.14 | 9.18 | 3.22 | ns | X | comparator, extracted |
| Offset of the drawn comparator | no mismatch, the model's threshold searches on the extraction | -0.033 | -0.012 | -0.067 | mV | X | comparator layout |
| Offset spread | 30 mismatch samples on the extraction: tt threshold searches, ss_cold and ff_hot coarse and fine ramps on the drawing of commit ebe4b54 | 2.01 | 1.56 | 3.06 | mV rms | X | comparator_offset |
| Input noise | estimate from .noise over the integration phase, both input devices | 0.43 | 0.26 | 0.65 | mV rms | X | model |
| **DAC and loop filter** | | | | | | | |
| Unit capacitor | 2.39 um square cap_cmim | 8.95 | 9.80 | 8.10 | fF | S | model |
| Unit mismatch | kit figure, 1%/sqrt(area) | 0.42 | 0.42 | 0.42 | % | S | model |
| Settling after an MSB move | to 0.25 LSB | 4.3 | 5.2 | 3.1 | ns | S | dac_settle |
| Tracking, from the start of track | charge error of each side within 0.02 LSB, of the 374 ns of track | 94 | 324 | 61 | ns | S | dac_settle |
| Track lag | sampled charge behind the source, differential, at zero input (lowest to highest over ±0.891 V) | 7.56 (7.19 to 7.74) | 20.7 (16.7 to 21.5) | 5.57 (5.56 to 5.59) | ns | S | model, track lag |
| Top-plate attenuation | | 0.988 | 0.989 | 0.987 | | S | model |
| a1, a2 | coefficient run | 0.267, 0.144 | 0.267, 0.144 | 0.268, 0.143 | | X | model |
| k, comparator-side Cp | divider run | 0.900, 16.6 fF | 0.907, 16.8 fF | 0.890, 16.8 fF | | X | model |
| **Logic** | | | | | | | |
| Cells after synthesis | ihp-sg13g2, 49 flip-flops and 6 clock gates | 213 | | | | flow | logic_flow |
| Setup slack | worse of the slow and fast Liberty corners, 5% derate | 0.177 | | | ns | flow | logic_flow |
| Hold slack | worse of the slow and fast Liberty corners, 5% derate | 0.097 | | | ns | flow | logic_flow |
| Routing violations | | 0 | | | | flow | logic_flow |
| Conversions checked | self-checking bench in Icarus, overload sequences of both signs and the 8 LSB ramps from either end code among them | 340, no failure | | | | RTL | logic |
| Outputs unknown after reset | reset at 65 points of the frame | 0 | | | | RTL | logic |

The runs:

| Run | Command | Record |
|---|---|---|
| adc, model, amp_gain, amp_cm_loop, bias_startup | `signoff run signoff/nilshape.toml` in `.ci/run` on a clean clone | build/signoff/nilshape/spec/table.md and each run's log |
| logic, logic_flow | `signoff sim signoff/nilshape.toml logic` and the same for `logic_flow`, at tt, on the tree committed as e0ff757 | each run's log |
| amp_gain samples at ss_cold and ff_hot | `signoff sim signoff/nilshape.toml amp_gain --corner tt,ss_cold,ff_hot --out build/runs/amp` (20 samples at each) | its run logs |
| comparator, dac_settle | `signoff sim signoff/nilshape.toml comparator dac_settle --corner tt,ss_cold,ff_hot` | each run's log |
| comparator, extracted | `signoff sim signoff/nilshape.toml comparator --corner tt,ss_cold,ff_hot` on commit ebe4b54, the comparator extracted | each run's log, `doc/notes/comparator_layout.md` |
| comparator layout | `signoff run signoff/comparator.toml` in the CI run of commit dbb24e0 on a clean clone | build/signoff/comparator/spec/table.md, `doc/notes/comparator_layout.md` |
| static_inputs | `make static_inputs` | `model/static_error.csv`, `doc/notes/static_inputs.md` |
| power_up_order | `make power_up_order` | `doc/power_up_order.md` |
| adc | `signoff run signoff/nilshape.toml` in the CI run of commit dbb24e0 on a clean clone | build/signoff/nilshape/spec/adc, each corner's command.log |
| model | `signoff sim signoff/nilshape.toml model --corner tt,ss_cold,ff_hot --out build/model_fix` on commit dbf3677 | each run's log |
| comparator_offset | at tt: the CI run of commit dbb24e0, 30 samples; ss_cold and ff_hot: `signoff sim signoff/nilshape.toml comparator_offset --corner tt,ss_cold,ff_hot` on commit ebe4b54, 30 samples a corner, not rerun on the present drawing | each run's log |
| bias_startup | at tt: `signoff sim signoff/nilshape.toml bias_startup --corner tt` on commit 5a86ae4; ss_cold and ff_hot: the CI run of commit 8409573 | each run's log |
| adc_offset | `make adc_offset` | `doc/adc_offset.md` |
| overload | `make overload` on commit e0ff757 | `doc/overload_recovery.md`, `doc/notes/overload.md`, `doc/notes/overload_hold_release.md` |
| end_codes | `make end_codes` on commit e0ff757 | `doc/end_codes.md` |
| adc_low_end | at tt: `signoff sim signoff/nilshape.toml adc_low_end --corner tt` on the tree committed as e0ff757, and in CI | its run log |
| large_inputs | `make large_inputs` | `doc/large_inputs.md` |
| crossed corners | `make crossed` | `doc/crossed_corners.md` |
| model, track lag | `signoff sim signoff/nilshape.toml model --corner tt,ss_cold,ff_hot --out build/runs/model_final` on commit 1d54863 | its run logs and frequency_sweep.csv, `doc/notes/track_phase.md` |
| track_lag | `signoff sim signoff/nilshape.toml track_lag --corner tt,ss_cold,ff_hot --out build/runs/track_lag_final` on commit 1d54863 | its run logs, `doc/notes/track_phase.md` |
| sine | `make sine` | `doc/sine.md` |

Noise of the clocked blocks is an estimate, because ngspice has no periodic noise analysis and its
devices are silent in transient. The amplifier's is its input-referred .noise spectrum shaped by
the window's integration. The comparator's follows its integration phase: a transient of a decision
at 0.2 mV gives the window from the clock edge until a cross-coupled PMOS turns on, .noise of the
input device's drain current runs at 17 bias points along it, and the noise charge of both input
devices is referred to the input through the integral of their gm over the same window
(`doc/notes/model.md`). The balanced-point estimate that it replaced read 2.4, 9.0 and 1.8 mV rms
at tt, ss_cold and ff_hot, with the input pair in triode.

With the integration-phase estimate, the model's SNDR without DAC mismatch is 86.7, 86.8 and 84.6
dB at tt, ss_cold and ff_hot (84.97, 77.88 and 82.10 dB with the balanced-point estimate, in the
same model before the static table was taken with the loop running), so DAC mismatch alone sets
the SNDR of 75.7 to 76.0 dB at every corner (`model` on commit dbf3677).

The model now samples its input through the track phase's lag, measured at each input level by a
block run at the corner (`doc/notes/track_phase.md`). At 1 kHz the lag changes little: the model
bench on commit 1d54863 gives an sndr of 75.70, 75.59 and 75.97 dB and an sfdr of 79.19, 79.11 and
78.46 dB at tt, ss_cold and ff_hot (`build/runs/model_final`), within 0.1 dB of the CI figures
above. Its cost shows at higher input frequencies, in the rows against input frequency and the
curve below.

The front end's static error, taken with the loop running (`make static_inputs`), is a slight
compression of the largest inputs at ff_hot, 0.041 LSB at full scale, of which 0.021 LSB is left
after a best-fit line. That residual misses the 0.012 LSB row of the project's own at ff_hot and is
listed as open (`doc/notes/static_inputs.md`, three attempts). The logic power from the adc run is
that of the bench's buffers and bridges, since the logic itself runs in Icarus. The flow's figure
for the synthesised logic uses the switching activity that the logic bench records on the routed
netlist over a -1 dBFS tone (`doc/notes/logic_flow.md`), and six clock gates keep 43 of its 50
flip-flops from being clocked outside the cycles in which they change (`doc/notes/logic_clock_gates.md`).
The mismatch cost stretch row (at most 1 dB) is missed at every corner, for the reason given in the
budgets of the design: mismatch is allotted 1 dB of the 66 dB row, not 1 dB of the SNDR reached.

## Curves

The curves are drawn by `tools/plots.py`. The model's curves and the ramp come from the `model` and
`adc` runs of commit dbf3677 (`python3 tools/plots.py build/model_fix build/adc_fix --only NAME`).
The gain curve comes from the CI run of commit 8409573 and, for the gain samples at ss_cold and
ff_hot, from the amp_gain run with samples at every corner; amp_core has not changed since.

The model's output spectrum at the worst of the 50 draws, at the corner with the lowest SNDR. The
noise rises at 40 dB a decade above the band, as a second-order loop shapes it.

![Model output spectrum](model_spectrum.png)

SNDR against input amplitude from the model at the same corner, worst and median of 10 draws.

![SNDR against amplitude](model_sndr_amplitude.png)

The 20 codes of the transistor run at tt against the ramp, with the model's codes from the reset
state. The first four conversions (shaded) are not judged.

![Transistor ramp at tt](adc_ramp_tt.png)

SNDR and SFDR against the input frequency from the model at every corner, a -1 dBFS tone at eight
coherent frequencies converted by the DAC of the worst of the 50 draws, with the track lag and
(dotted) without it. A tone up to 10.4 kHz keeps its third harmonic in band, and that is where the
lag costs SFDR: 3.5 dB at 10.19 kHz at ss_cold, whose lag is the longest and changes most with the
level. Above 15.6 kHz the DAC's harmonics leave the band. The curve comes from the model, run by
`signoff sim signoff/nilshape.toml model` on commit 1d54863 (`build/runs/model_final`), and is drawn
by `python3 tools/plots.py build/runs/model_final --only model_frequency`
(`doc/notes/track_phase.md`).

![SNDR and SFDR against input frequency](model_sndr_frequency.png)

The residue amplifier's gain at the three corners, with 20 mismatch samples at each, against the
12 to 24 of the gain row.

![Amplifier gain over corners](amp_gain_corners.png)

The drawn amp_core (105 x 80 um).

![amp_core layout](amp_core_layout.png)

The drawn comparator, 538 um² (17.7 x 30.5 um, comparator.area_um2 of `signoff run
signoff/comparator.toml`). Its two halves are mirror images about the vertical centre line, and
its offset without mismatch on the extraction is -0.067 to -0.012 mV over the three corners. Its
input wiring carries 2.20 fF on INP and 2.18 fF on INN (`doc/notes/comparator_layout.md`).

![comparator layout](comparator_layout.png)
