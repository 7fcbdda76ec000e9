# nilshape

nilshape is a second-order noise-shaping SAR ADC for IHP SG13G2, built on sg13_lv devices. It
converts a differential input at 1 MS/s with an oversampling ratio of 16, aiming at 66 dB SNDR in a
31.25 kHz band, from a 1.08 to 1.32 V supply and a 1.0 V bench reference (2.0 V peak-to-peak
differential full scale). The loop is the cascade-of-integrators feedforward structure of the
duty-cycled amplifier technique: the SAR residue is amplified by an inverter-based amplifier that
gets its gain from incomplete settling over a window of two clock periods, then integrated by two
passive switched-capacitor integrators whose output is summed in front of the comparator.

```
 VINP,VINN ─> cdac P,N ──TOPP,TOPN──┬──> CINT2 P,N (series) ──CMPP,CMPN──> comparator ──DEC──> nilshape_ctrl ──> CODE[10:0]
 (bottom-plate sampling)   │        │          ^                                                 │
                topsw to VCM        v          │ INT2                                            │ phases, UP[10:0], DN[10:0]
                                resamp ──AMP──> CRES A,B ──INT1──> CINT1 A,B                     v
                                  ^ VBP                                                     every switch
                                cgm_bias (continuous)
```

## Results

Every figure below names its run and says whether it comes from the model, the schematic or the
extracted layout. amp_core and the comparator are drawn, so every bench that holds them simulates
their extraction (E), while the other blocks stay on their schematics with junction areas and
estimated wire loads. The whole-converter figures (bench adc) come from the CI run of commit
dbb24e0 (`.ci/run` on a clean clone with an empty HOME, which runs `signoff run
signoff/nilshape.toml`; exit 0), on the comparator as now drawn, with its integration capacitors
2.62 um from the centre line. The
amplifier rows come from the CI run of commit 8409573, since amp_core has not changed.

| Figure | Bench | tt | ss_cold | ff_hot | Limit or design target |
|---|---|---|---|---|---|
| Ramp error, conversions 5 to 20 (LSB) | adc | 1.26 | 1.58 | 1.16 | at most 4 |
| The same ramp rising from code 0 (LSB) | adc_low_end | 1.45 | 0.76 | 0.87 | at most 4 (project's row at tt) |
| The same ramp falling from code 1055 (LSB) | adc_high_end | 1.19 | 1.13 | 1.13 | at most 4 |
| Mean code error on the same ramp (LSB) | adc | -0.004 | -0.067 | -0.067 | |
| Model against transistor codes, free-running (LSB rms) | adc | 0.95 | 0.81 | 0.00 | at most 1 |
| Model against transistor codes, one step (LSB rms) | adc | 0.39 | 0.50 | 0.00 | |
| Analog power, VDDA, VREF and VCM (uW) | adc | 18.9 | 18.6 | 20.3 | at most 30 at tt |
| Noise shaping, predicted against measured CINT2 steps (%) | adc | 8.1 | 4.5 | 4.1 | at most 20 |
| In-circuit gain, CRES against the residue | adc | 17.7 | 14.6 | 19.2 | |
| Loop filter a1, a2 | adc | 0.267, 0.144 | 0.267, 0.144 | 0.268, 0.144 | |
| Amplifier gain, both signs | amp_gain | 17.8 | 14.9 | 19.2 | 12 to 24 |
| Amplifier gain, 20 mismatch samples | amp_gain | 17.3 to 18.3 | 14.3 to 15.7 | 18.9 to 19.4 | 12 to 24 at tt |
| Common-mode loop phase margin (deg) | amp_cm_loop | 82.2 | 82.9 | 82.1 | at least 45 |
| Bias start-up, worse of 2 us and 10 ms ramps (us) | bias_startup | 4.38 | 5.7 | 2.0 | at most 10 |
| Bias start-up, 20 mismatch samples (us) | bias_startup | 4.32 to 4.45 | 5.64 to 5.88 | | at most 10 at tt |
| Comparator offset spread, 30 mismatch samples (mV rms) | comparator_offset | 2.01 | 1.56 | 3.06 | at most 2.7 at tt (project's row) |
| Comparator offset of the drawing, no mismatch (mV) | comparator_offset | -0.033 | -0.012 | -0.067 | within 0.5 (comparator configuration) |
| Comparator delay at 0.2 mV (ns) | comparator | 4.14 | 9.18 | 3.22 | target 12 at ss_cold |
| DAC settling to 0.25 LSB after an MSB move (ns), schematic | dac_settle | 4.3 | 5.2 | 3.1 | target 14 less switch delay |
| DAC and top plates tracking to 0.02 LSB (ns), schematic | dac_settle | 94 | 324 | 61 | within the 374 ns of track |

The start-up figure at tt and its mismatch samples come from `signoff sim signoff/nilshape.toml
bias_startup --corner tt` on commit 5a86ae4, where the deck became two transients; the other
start-up figures are those of the one-transient deck in the CI run of 8409573, and the samples at
ss_cold come from `make crossed`. The amplifier samples at ss_cold and ff_hot come from `signoff
sim signoff/nilshape.toml amp_gain --corner tt,ss_cold,ff_hot --samples 20` (build/runs/amp). The
comparator's spread comes from 30 samples on the extraction: at tt, the row, from the model's
threshold searches in the CI run of dbb24e0; at ss_cold and ff_hot from the earlier coarse and fine
ramps on commit ebe4b54, whose drawing had the capacitors 0.05 um nearer the centre line, not rerun.
Its offset without mismatch comes from `signoff run signoff/comparator.toml` in the same CI run,
and its delay and the DAC rows from `signoff sim signoff/nilshape.toml comparator dac_settle` on
commit ebe4b54 (`doc/notes/comparator_layout.md`); the delay was not rerun on the present drawing.
The drawn comparator is 538 um2, and `signoff/comparator.toml` passes DRC, LVS, extraction, its
offset row and its planted fault. The end-code, overload, large-input and sine records below name
commits before 3bd471c, so they ran on the earlier drawing.

The ramps from the end codes come from `make end_codes` on commit e0ff757 (`doc/end_codes.md`),
except the rising one at tt, which is the row ramp_error_low_end and comes from `signoff sim
signoff/nilshape.toml adc_low_end --corner tt` on the tree committed as e0ff757. Code 0 and code
1055 each cover the last LSB inside full scale, and like an overload they hold the loop filter
until the next conversion whose code lies inside, so the first codes of these ramps alternate
between the end code and its neighbour before the loop runs on.

At tt the 20 codes of the ramp (`adc`) are 524, 523, 525, 524, 526, 525, 526, 527, 527, 526, 528,
529, 528, 529, 529, 530, 530, 531, 531 and 531, against a ramp that rises from 523.47 to 531.47. The
codes dither around the ramp as the loop shapes the quantization error. The model, run free from
the reset state, gives 12 of the 20 one or two codes apart, and started from the transistor run's
own loop-filter states at each conversion it misses 3 by one code. The free-running figure at
ss_cold meets the 1 LSB row at 0.81 LSB on the present drawing, and read 1.16 LSB on that of commit
dbf3677, whose comparator differs only in the capacitors' place. The figure rests on how a few
codes of one ramp dither, so it carries no margin against the charge that the deck still loses on
the floating comparator side at every decision of the PMOS comparator at ss_cold, which a reltol
of 5e-4 mostly removes for 22% more time points in a six-conversion deck
(`doc/notes/adc_deck_tolerance.md`); the adc bench does not take that reltol yet.

### Model

The model (`model/`, run by `signoff sim signoff/nilshape.toml model --corner tt,ss_cold,ff_hot` on
commit dbf3677, build/model_fix) takes its parameters from block runs at each corner with amp_core
and the comparator extracted, and converts 50 mismatch draws of a -1 dBFS tone at 1.038 kHz (17
cycles in 2^14 points, Hann window).

| Figure (model) | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| SNDR in 31.25 kHz, worst of 50 draws (dB) | 75.7 | 75.7 | 76.0 | at least 66 |
| SNDR, median of 50 draws (dB) | 80.1 | 80.1 | 79.7 | |
| SNDR without DAC mismatch (dB) | 86.7 | 86.8 | 84.6 | |
| SNDR with DAC mismatch as the only error, worst draw (dB) | 75.8 | 75.9 | 75.9 | at least 72.9 |
| SFDR, worst draw (dB) | 79.1 | 79.1 | 78.5 | at least 75 (stretch) |
| SFDR against input frequency, lowest of eight tones to 31.07 kHz (dB) | 79.7 | 77.2 (10.19 kHz) | 79.9 | |
| SNDR without mismatch less SNDR with it, worst draw (dB) | 12.0 | 11.8 | 9.4 | at most 1 (stretch) |
| Amplifier windows beyond its linear range (%) | 0 | 0 | 0.047 | at most 1 (project's row) |
| Ramp from rest, comparator offset at ±9.45 mV, worst code from conversion 5 (LSB) | 3.18 | 3.68 | 2.82 | at most 4 (project's row) |
| Overload recovery, comparator offset at ±9.45 mV (LSB) | 2.82 | 2.18 | 2.39 | at most 4 (project's row) |
| Static error after a best-fit line (LSB) | 0.0009 | 0.0018 | 0.0214 | at most 0.012 (project's row, open) |
| Comparator noise, estimate from .noise over the integration phase (uV rms) | 431 | 259 | 648 | |
| Amplifier noise over its window, estimate from .noise (uV rms) | 72 | 70 | 75 | |
| Gain, from the gain run | 17.84 | 14.90 | 19.22 | |
| k and Cp (fF), from the divider run | 0.900, 16.6 | 0.907, 16.8 | 0.890, 16.8 | |

The overload recovery row follows the hold of commit e0ff757, and its figures come from the
model's recovery run on the parameters of the block runs of `make overload` on that commit, which
give the ramp from rest the same figures as above.

The comparator is a StrongARM with a PMOS input pair of 4 / 1 um in two fingers, chosen for its
offset (`doc/notes/comparator_offset_sizing.md`): 3.5 sigma of its spread must stay inside the
offset range that keeps the ramp from rest within 4 LSB from conversion 5, -11.0 to +13.0 mV at tt
on the extraction. Its gate capacitance raises Cp from about 6.5 fF to 16.7 fF, and the model's
ramp from rest and its overload recovery are run with the offset at plus and minus 3.5 times the
2.7 mV that the spread row allows. The comparator noise follows its integration phase
(`doc/notes/model.md`), and 10 fF on each drain of the pair lengthens that phase. DAC mismatch
alone sets the SNDR at every corner. The stretch row on the mismatch cost is not met, for the
reason the plan's budgets give: 1 dB of the SNDR reached would need about 700 pF of DAC a side.
Stretch rows are printed and gate nothing. The front end's static error with the loop running comes
from `make static_inputs` (`model/static_error.csv`, taken before the PMOS comparator); at ff_hot the
curve leaves 0.0214 LSB after a best-fit line against the project's 0.012 LSB row, which is open
after three attempts (`doc/notes/static_inputs.md`).

### Logic and power

The logic passes its own bench: 340 conversions checked against the frame with no failure,
including 24 codes at 0 or 1055, 44 checked recoveries after overloads and 32 checked codes of the
8 LSB ramps from either end code, and no unknown output after reset asserted in each of 65 points
of the frame (`logic`). The stock OpenROAD flow routes `nilshape_ctrl` (213 cells, 4,180 um2, 49
flip-flops, 42 of them behind six sg13g2_lgcp_1 clock gates) with no violation, and leaves
0.177 ns of setup slack and 0.097 ns of hold slack, the worse of its slow and fast corners with a
5% derate (`logic_flow`). With the switching activity that the logic bench records on the routed
netlist over 64 conversions of a -1 dBFS tone, the flow puts the logic at 44.1 uW at its slow
corner (1.08 V, 125 C) and 68.5 uW at its fast corner (1.32 V, -40 C), against the project's row
of at most 50 uW at the slow corner; at the flow's default activity it reads 36.8 and 56.2 uW.
The ungated logic of the first release read 99 uW at the slow corner. These figures come from
`signoff sim signoff/nilshape.toml logic logic_flow --corner tt` on the tree committed as e0ff757.

| Power (uW) | Figure | Source and run |
|---|---|---|
| Analog, VDDA, VREF and VCM, at tt | 17.2 | E, `adc` in CI |
| Logic, nilshape_ctrl with the frame's activity, slow Liberty corner | 44.1 | flow, `logic_flow` |
| Total, the two added | 61.3 | |
| Logic, fast Liberty corner | 68.5 | flow, `logic_flow` |

The two figures of the total come from different corners, since the flow analyses power at its own
Liberty corners only. The logic takes about two and a half times the analog power; about half of it
is the clock of the seven registers that must see every edge and its tree
(`doc/notes/logic_clock_gates.md`).

### Overload, large inputs and records

| Record | Run | Figures |
|---|---|---|
| Overload recovery | `make overload`, `doc/overload_recovery.md` (E, commit e0ff757) | Largest code error from the fifth conversion after +1.3 V for nine conversions: 1.53, 1.16 and 0.89 LSB at tt, ss_cold and ff_hot with a return near zero, 1.20, 1.80 and 0.88 LSB with a return to +0.9 V, and 1.53 LSB after -1.3 V at tt, against 4 |
| Ramps from the end codes | `make end_codes`, `doc/end_codes.md` (E, commit e0ff757) | 8 LSB ramp rising from code 0 at ss_cold and ff_hot: 0.76 and 0.87 LSB; falling from code 1055 at tt, ss_cold and ff_hot: 1.19, 1.13 and 1.13 LSB, against 4 |
| Large inputs | `make large_inputs`, `doc/large_inputs.md` (E, NMOS comparator) | 8 LSB ramp at -450 and +450 LSB at tt and ff_hot: mean code error -0.01 to -0.07 LSB, ramp error 1.16 to 1.48 LSB, model one step 0.00 to 0.22 LSB rms, model free-running 0.00 to 0.59 LSB rms but 1.09 at +450 LSB at tt, which misses 1 LSB; not rerun with the PMOS comparator |
| Static inputs | `make static_inputs`, `model/static_error.csv` (E, NMOS comparator) | Largest static error with the loop running 0.002, 0.004 and 0.041 LSB; gain error -0.0002, +0.0008 and -0.0041%; not rerun with the PMOS comparator |
| 25 kHz sine | `make sine`, `doc/sine.md` (E, NMOS comparator) | 40 conversions of a -1 dBFS sine at tt: model one step 0.24 LSB rms with the track lag, free-running 0.85; not rerun with the PMOS comparator |
| ff, 1.32 V, -40 C and ss, 1.08 V, 105 C | `make crossed`, `doc/crossed_corners.md` (E) | The whole ramp at both crossings with its model agreement, beside every block bench at four crossings |
| Offset under mismatch | `make adc_offset`, `doc/adc_offset.md` (E) | Three samples at tt on commit dbf3677: mean code error +1.37, +0.56 and -0.19 LSB, ramp error 3.00, 2.37 and 1.48 LSB against 4 |
| Power-up order | `make power_up_order`, `doc/power_up_order.md` (E, NMOS comparator) | Ramp after release within 0.69 to 0.95 LSB; VDDA current under reset 1.22, 0.81 and 2.49 uA |

### Time

CI (`.ci/run`) took 15 minutes (900 s) on a clean clone of commit dee0216 with an empty HOME, on
this 8-core machine with nothing else running. `amp_core` and `comparator` ended SIGNOFF PASS,
`nilshape` SIGNOFF OPEN with only the rows of `signoff/pending` open, and every planted fault was
caught (3 of 3 in `nilshape`, 1 of 1 in each other configuration). The rows of `nilshape` took
768 s and its faults stage 123 s. The four whole-converter runs (`adc` at tt, ss_cold and ff_hot,
and `adc_low_end` at tt) took 711, 668, 733 and 715 CPU seconds with 56,636, 52,155, 60,247 and
57,675 accepted time points. The `adc` runs took the same time points in the CI run of commit
f3632c0, which took 37 minutes (2,201 s) with 1,535 to 1,735 CPU seconds an `adc` run while three
`make overload` transients ran beside it for its first 7 minutes, and the first CI run with the
PMOS comparator drawn took 34 minutes (2,054 s, commit a103507). The deck's cost is therefore
unchanged, and CI time follows the machine's speed and load by a factor of about two. One
whole-converter run is the floor, and the faults stage follows the rows. What was done to come
near the floor, with the time points and CPU seconds of each step, is in `doc/notes/ci_time.md`:
the model's block runs cost 66 CPU s at tt where they cost 155, the adc transient 1,179 CPU s where
it cost 1,955 (merged parallel fingers of amp_core and the clock into the logic as events), and
`bias_startup` runs as two transients with 5,706 time points where one took over 50,000. The adc
bench sets a reltol of 1e-3, trapezoidal integration and a 2 ns step limit for itself, and allows
108 minutes. ci_time stays in `signoff/pending` until CI has kept within 30 minutes on a loaded
machine as well.

A second converter mode at three corners (adc_mes) would put seven whole-converter transients on the
eight cores at once; each then runs slower, and CI would be set by them and the faults stage that
follows.

Open items are listed in `signoff/pending` and printed at the end of every CI run.

## Getting started

Two commands do the whole set-up on a fresh machine with the tools listed below. The first runs the
whole converter at typical (reset, then an 8 LSB ramp over 20 conversions) and prints its codes and
figures. The second runs the project's tests and `signoff run` on every configuration in
`signoff/`.

```
make adc
make test
```

`make test` is what CI runs (`.ci/run`). Both call `tools/setup`, which installs `make`, `git`,
`patch`, NumPy and Matplotlib where they are missing and fails if a required tool is absent.
`make all` builds the logic, a synthesis check and the layout of amp_core
(`build/gds/amp_core.gds`). `make model`, `make logic` and `make flow` run the model bench, the
logic bench and the stock flow alone.

Required tools: ngspice 45 with XSPICE and its Icarus bridge (`ivlng.so`), Icarus Verilog 13, Yosys
with `read_slang`, KLayout with the kit's PCells, Magic and netgen (for LVS and extraction),
OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), the IHP SG13G2
PDK under `$PDK_ROOT` (default `/opt/pdk`), Python 3 with NumPy, and `signoff`, the
project's sign-off command. `signoff` judges the benches against the specification's limits; its
last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item is on the pending list.

Longer runs stay out of CI and record their results in `doc/`:

| Target | What it runs | Record |
|---|---|---|
| `make crossed` | Every block bench at four crossings of the specification's ranges, with mismatch samples | `doc/crossed_corners.md` |
| `make adc_offset` | The whole converter at tt with three mismatch samples | `doc/adc_offset.md` |
| `make static_inputs` | 18 static inputs to ±0.891 V with the loop running, at every corner | `model/static_error.csv`, read by the model |
| `make large_inputs` | The adc bench's ramp moved to -450 and +450 LSB, at tt and ff_hot | `doc/large_inputs.md` |
| `make overload` | +1.3 V for nine conversions and then the ramp from 4 LSB below zero or from +0.9 V, at every corner, and -1.3 V at tt | `doc/overload_recovery.md` |
| `make end_codes` | The adc bench's ramp rising from code 0 at ss_cold and ff_hot, and falling from code 1055 at every corner | `doc/end_codes.md` |
| `make sine` | A -1 dBFS 25 kHz sine over 40 conversions at tt | `doc/sine.md` |
| `make power_up_order` | The whole converter from a cold start in the datasheet's order, at every corner | `doc/power_up_order.md` |
| `make plots` | The datasheet's curves and the pictures of the drawn amp_core and comparator, from a `signoff run` | `doc/*.png` |

Five planted faults run in CI as [[fault]] entries, each a patch in `tests/faults/` applied to a
copy: a CRES slice placed twice (caught by amp_gain), CINT1 drawn at the size of CRES (caught by
the model's amp_headroom, because the loop then rings with the amplifier clipped), a slip in the
layout of amp_core (caught by LVS in `signoff/amp_core.toml`), one comparator latch output routed
the long way round (caught by the offset row of `signoff/comparator.toml`), and an amplifier window
one clock short in the logic (caught by logic_failures).

## Blocks

| Block | File | Function |
|---|---|---|
| cdac | `cells/cdac.spice` | One side of the split binary DAC, 1056 cap_cmim units of 2.39 um square, bottom-plate switches |
| topsw | `cells/topsw.spice` | Top-plate switches to VCM, 5 um NMOS |
| comparator | `cells/comparator.spice` | StrongARM with a 4/1 um PMOS input pair in two fingers, 10 fF integration capacitors, NAND latch |
| resamp | `cells/resamp.spice` | Duty-cycled inverter-based residue amplifier with split-tail common-mode feedback |
| cgm_bias | `cells/cgm_bias.spice` | Constant-gm bias with rppd resistor and static start-up |
| amp_core | `cells/amp_core.spice` | resamp and cgm_bias together |
| loopfilter | `cells/loopfilter.spice` | CRES A and B (25 fF), CINT1 A and B (75 fF), CINT2 P and N (150 fF) and their switches |
| nilshape | `cells/nilshape.spice` | Analog top with VREF and VCM decoupling |
| nilshape_ctrl | `rtl/nilshape_ctrl.sv` | SAR register, 32-cycle phase sequencer, output code 0 to 1055, overload hold, six clock gates |

The conversion frame is 32 cycles of the 32 MHz bench clock. The input is tracked in cycles 0 to
11 and sampled at the rising edge of cycle 12, the SAR takes cycles 13 to 23, the amplifier is
enabled in cycles 24 and 25, INT1 follows in cycle 27 and INT2 in cycles 6 to 8 of the next frame.
RESRST shorts CRES and the amplifier's outputs from cycle 10 to 23. Under reset the loop filter is
held shorted and the amplifier runs into its shorted outputs. A SAR code of 0 or 1055, from an
input beyond full scale or within its last LSB, does the same from cycle 24 to cycle 24 of the
next conversion whose code lies inside. That conversion is found as by a plain SAR, and the loop
runs on from its residue.
The output code is the sum of the weights 512, 256, 128, 64, 32, 32, 16, 8, 4, 2 and 1 whose
decision was 1, with 527.5 at zero input and 1 LSB = 2 VREF/1056 = 1.894 mV differential.

VREF, VCM and the input must not rise before VDDA, because they would forward-bias the junctions of
the PMOS switches.

## Layout of amp_core

The residue amplifier and its bias are drawn by `layout/amp_core.py`, a klayout.db script that
places the kit's PCells and joins them with straight wires. The input pairs are common-centroid by
finger, the split-tail pair sits together, the current source XMCS is interdigitated with the bias
mirror, M1 and M2 of the constant-gm core form a 1:4 common-centroid group, and the rppd stands
between dummies with the two decoupling capacitors beside the bias. Tap rings surround the core.
`signoff/amp_core.toml` checks its DRC, LVS and extraction and holds the gain row on the extracted
netlist, and `signoff/nilshape.toml` simulates that extraction in every bench that holds amp_core.
`doc/notes/amp_core_layout.md` describes the floorplan.

![amp_core layout](doc/amp_core_layout.png)

## Layout of the comparator

The comparator is drawn by `layout/comparator.py` over the helpers of `layout/drawing.py`. Each half
is drawn once and turned over for the other, the input pair is a cross-quad between dummies, and
the wiring of INP and INN, XP and XN, OUTP and OUTN and the clock is matched to a few attofarad
(`doc/notes/comparator_layout.md`). It is 538 um2, and `signoff/comparator.toml` checks its DRC, LVS
and extraction and holds its offset without mismatch on the extraction within 0.5 mV at every
corner. `signoff/nilshape.toml` simulates the extraction in every bench that holds the comparator.

![comparator layout](doc/comparator_layout.png)

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block |
| `rtl/` | `nilshape_ctrl.sv` and its d_cosim wrapper |
| `layout/` | The layout scripts of amp_core and the comparator, their shared helpers and the picture script |
| `benches/` | ngspice decks, the command benches (adc, model, logic, static inputs, power-up) and their measurements |
| `model/` | The Python model of errors and noise, its block runs, and the static error table |
| `flow/` | The stock OpenROAD flow's configuration, constraints and the script that runs it |
| `signoff/` | The configurations, the locked copy of the limits, and `pending` |
| `tests/` | Tests of the measurement code, the DAC units and the logic; `cases/` holds Icarus benches, `faults/` the planted faults |
| `doc/` | Datasheet, design review, design notes, the records of the longer runs and the plots |
| `tools/` | Set-up script and the scripts of the longer runs |
