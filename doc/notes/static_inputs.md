# Static error of the front end

The model adds a static error curve to its input, read from `model/static_error.csv`. We measure
that curve on transistors by converting static inputs as plain SAR conversions and reading each to
a fraction of an LSB from the residue that the last DAC move leaves on the top plates. The reading
does not depend on the comparator's decisions, so the curve holds the front end alone (sampling,
top-plate switches, DAC and reference). Comparator and amplifier offsets are not in it.

## Bench

`benches/static_inputs.py` runs the converter of the adc bench, with its logic in d_cosim, kit
buffers and the same source impedances. All five blocks are on transistors, amp_core from its
extracted layout. It runs as the command bench static_inputs of `tools/static_inputs.toml`, so CI
never runs it, and `make static_inputs` runs it at tt, ss_cold and ff_hot.

The loop filter is held in reset rather than left out. The bench's copy of the control interface
ORs a HOLD level into LFRST and RESRST, ahead of the bridges and kit buffers. LFRST shorts CINT1 and
both CINT2, so the comparator sees the top plates directly, and RESRST keeps CRES shorted through
every amplifier window, so no conversion carries a state into the next. We kept the amplifier
because its input pair loads the top plates and so sets part of the attenuation that scales the
fraction. A deck without it would read another attenuation than the converter has.

The inputs, converted in this order in one transient at each corner, are 0, 0.6 mV, then -0.891,
-0.668, -0.446, -0.223, +0.223, +0.446, +0.668 and +0.891 V (0.891 V is the -1 dBFS peak). Each
input is applied 15 cycles after the previous sampling edge, which is after the last DAC move and
a whole track phase before the next sampling edge. A conversion of 0 V runs ahead of them and is
left out, for the reason given below.

## Reading the fraction

The top plates move against the input, and after the eleventh move

    TOPP - TOPN = α · LSB · (code - 527.5 - vin / LSB)

where α = C_DAC / (C_DAC + C_p) is the top-plate attenuation and LSB = 2 VREF / 1056 = 1.894 mV.
The fraction is therefore -r / (α · LSB), so a negative residue means the code is short of the
input. The table's error is code + fraction - (527.5 + vin / LSB).

We take α from the DAC itself. Each of the last five moves (16 to 1 units, 8 to 0.5 LSB) changes
the residue by ±α · LSB · w / 2, and a least-squares fit over them gives α for each conversion. The
residues are read 0.95 clock periods after each move, just before the next comparator edge, and
the run's mean α scales every fraction. The code is checked against the UP bits the DAC holds.

For example, at ss_cold the zero input gave code 527 and a residue of -0.927 mV. With α = 0.9798
the fraction is +0.4996, and the reading is 527.4996.

The 0.6 mV step after the zero input (0.317 LSB) checks the scale and the sign, because the
reading must move by 0.317 LSB. With the codes seen at tt (528 twice), a fraction twice too large
would move it by 0.634 LSB and one of the wrong sign by -0.317 LSB. `tools/static_inputs.py`
writes no table when the step reads outside 0.9 to 1.1 times itself.

## Results

Figures from `make static_inputs` (build/static/inputs/, amp_core extracted, the other blocks
schematic), after the DAC's rail switches were made to close together
(`doc/notes/cdac_rail_skew.md`). The error columns give the larger of the two signs at each
magnitude.

| Corner | α | Step read (of 0.317 LSB) | Error at ±0.223 V (LSB) | ±0.446 V | ±0.668 V | ±0.891 V | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 0.9789 | 1.001 | 0.0009 | 0.0021 | 0.0024 | 0.0034 | 679 |
| ss_cold | 0.9798 | 1.000 | 0.0010 | 0.0020 | 0.0015 | 0.0009 | 705 |
| ff_hot | 0.9775 | 1.013 | 0.0007 | 0.0042 | 0.0109 | 0.0751 | 709 |

Before that change the same run read 0.0233, 0.0011 and 0.2851 LSB at ±0.891 V at tt, ss_cold and
ff_hot.

The curve is odd: a negative input reads high and a positive one low, so the front end compresses
the largest inputs. The zero input reads within 0.002 LSB at every corner.

## What limits it

At tt and ss_cold the curve is flat within a few hundredths of an LSB. The sampled charge is
frozen when TOPRST falls with both top plates at VCM, so the top-plate switches inject common
mode, and the final residue brings the plates back near VCM, where their nonlinear capacitance
holds the charge it held at sampling.

The compression at ff_hot came from the first DAC state. When TRACK fell, the ground switch
(XMGND, gate DRIVE) closed about 0.3 ns before the reference switch (XMREF, gate DRIVEB, one
inverter later). For that time the A halves floated and followed the top plate, so the plate
headed for the low side swung with the whole of the B halves' fall. At -0.891 V, TOPN dipped to
-0.2 V (-0.14 V at ss_cold) for about half a nanosecond and then settled at 64 mV. The top-plate
NMOS switch on that plate, whose gate is at ground, then had 0.2 V of gate drive against the plate
and passed charge from VCM, most of all at ff_hot where its threshold is lowest. A short copy of
the ff_hot deck (build/static/diag/, one constant input of -0.891 V, VREF, REFSW, GNDSW, DRIVE and
DRIVEB saved) showed the order of the switches. The diagnostic copy is not a product run.

The two switches now close within 35 ps of each other (`doc/notes/cdac_rail_skew.md`), and the
error at ff_hot fell from 0.285 to 0.075 LSB at full scale. What is left grows as steeply with the
input, so it is most likely the rest of the dip (about 0.1 V at ff_hot), which remains at zero
skew because the two switches do not turn on equally for equal gate swings.

The curve leaves out DAC capacitor mismatch (copies made with m share one draw, so the model draws
the DAC unit by unit), noise (the transient is noiseless) and the wiring of the DAC and top plates,
which has no extraction yet. The residue reading is good to about 0.01 LSB, since the adc bench's
reltol of 1e-3, used here as well, moved residues by up to 15 uV against 1e-4.

## First conversion after reset

The first conversion after reset reads its DAC steps smaller than every later conversion: 2% at
ff_hot (α 0.957 against 0.978) and 0.15% at tt, with no difference at ss_cold. In an earlier run
of the bench without the warm-up, the zero input was the first conversion. It read +0.021 LSB at
ff_hot, while 0.6 mV one conversion later read +0.002 LSB, and the step check read 0.94 of itself. We have not traced the cause. The bench now converts
0 V once ahead of the table's inputs and prints that conversion as a warm-up line.
