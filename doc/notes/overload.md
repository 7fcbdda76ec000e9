# Overload recovery

An input beyond full scale ends every search at code 0 or 1055 and leaves a residue far larger than the 16 LSB of redundancy. The logic holds the loop filter after such a code (`logic_overload.md`), and `make overload` checks on transistors whether the converter then recovers like a reset, with every code within 4 LSB of the input from the fifth conversion after the input returns. The record is `doc/overload_recovery.md`. The first form of the rule missed that limit at +1.3 V at ff_hot and at -1.3 V at tt. This note keeps what the runs showed and the change that mended it: the amplifier now runs through the hold into its shorted outputs.

## Without the rule

With the logic of the first full release, the overload bench at tt (+1.3 V differential for nine conversions, then the 8 LSB ramp from 523.46 to 529.38) gave these codes for the 15 conversions after the return:

| Source | Codes |
|---|---|
| Transistors | 852, 840, 775, 683, 585, 500, 471, 478, 508, 546, 548, 530, 516, 526, 536 |
| Model with its swing limits, without the rule | 834, 834, 782, 700, 608, 522, 474, 469, 491, 528, 549, 543, 520, 519, 534 |

The largest error from the fifth conversion after the return was 59.9 LSB, and the last code was still 6.6 LSB high. The run is `build/overload_before/run/spec/overload/tt` (schematic blocks, amp_core extracted, 2,281 CPU seconds).

In each overloaded conversion the residue is -0.29 V on the top plates. The amplifier saturates and CRES reads -0.74 V, CINT1 charges towards it (x1 reached -0.69 V) and CINT2 follows until the comparator-side nodes are held past the rails (x2 reached -0.58 V, CMPP fell to -0.39 V and CMPN rose to 1.48 V). Once the input returns, the loop needs a dozen conversions to work that charge off. The model without swing limits diverged on the same input, because its amplifier kept its small-signal gain at any residue.

## Swing limits in the model

The model now takes two limits from block runs at the corner (`model.md`). The amplifier follows its swing run outside a linear range of about ±0.27 V of CRES at tt. The comparator-side nodes are held at the level they reach one clock period after an overload's start move (-0.25 V and 1.47 V at tt), because the loop-filter switches whose gates sit at a rail turn on as a node passes it. With these limits the model rings as the transistors do (the table above, 13.3 LSB rms apart over the 15 conversions), where before it diverged. With the rule the model recovers within 1 LSB in every case of the record.

## The first form of the rule

| Case | Largest error from the fifth conversion after the return (LSB) | x2 at the first conversion after the hold (mV) |
|---|---|---|
| +1.3 V, tt | 3.43 | -14.7 |
| +1.3 V, ss_cold | 1.04 | 0.3 |
| +1.3 V, ff_hot | 10.15 | -34.7 |
| -1.3 V, tt | 4.57 | 15.4 |

In that form AMPEN stayed low through the hold. The runs were made with it (schematic blocks, amp_core extracted, before the change below), and x2 was read from their waveforms. In every case the held conversion gives the right code, and the first conversion after the hold is off (532, 544 and 515 for 523.9 at the three failing or marginal cases). The loop filter was at rest, yet x2 read 8 to 18 LSB at the comparator at the sampling edge of that conversion.

The cause is the common mode of the CRES slices. RESRST shorts each slice but leaves its common mode floating, and normally every amplifier window sets it again. Under the hold the amplifier stays off for nine frames. In each overloaded search of +1.3 V, TOPP starts near -0.14 V, so the off INT2 switch from RAN to TOPP (gate at ground) conducts, and CRES A's common mode falls from 0.48 V to 0.11 V at tt and to 0.10 V at ff_hot. CRES B's plates face TOPN, which stays high. The first INT2 after the hold then joins RAN to TOPP at VCM, and the step of CRES A's plates reaches CMPP through the parasitic capacitance of RAP, with nothing to match it on CMPN. At ff_hot CINT1 A drifts with CRES A through its own off switches (to 0.09 V), and at ss_cold nothing drifts (CRES A stays at 0.495 V). An overload of the other sign puts TOPN below ground, so CRES B drifts and x2 steps the other way.

A run of the amplifier, loop filter and top-plate switches alone, with the top plates moved as in nine overloaded searches at tt and the loop filter held as the rule holds it, repeated the drift (CRES A at 0.30 V and CRES B at 0.52 V before the first INT2) and the step (-7.2 mV). With that INT2 left out, the amplifier window of the same frame set both slices again and the step was under 0.1 mV.

## Mending the rule

Two changes to the hold were tried first on copies of the tree, outside the repository. In the first, INT2 stays low in the frame after a hold; it left 11 mV on x2 one frame later at ff_hot (3.15 LSB), where CINT1 A came back from the hold at 0.15 V. In the second, INT1 and INT2 keep their normal phases through the hold; it held every case that was run (1.43 LSB at +1.3 V ff_hot, 1.15 at -1.3 V tt) but left 5.7 mV on x2 whose cause was not traced.

The change that was made goes to the cause instead: the slices lose their common mode because nothing drives it while the amplifier is off. AMPEN is now the amplifier phase or LFRST, so the amplifier runs whenever the loop filter is held, under reset as under the hold, and its common-mode loop sets every CRES slice in each frame while RESRST shorts its outputs. INT1 and INT2 stay low through the hold as before. The same change mends the first conversion after reset (`first_conversion_after_reset.md`), and it costs the amplifier's current only in held frames.

| Case | First form (LSB) | Amplifier running in the hold (LSB) | Model with the rule (LSB) |
|---|---|---|---|
| +1.3 V, tt | 3.43 | 1.00 | 1.00 |
| +1.3 V, ss_cold | 1.04 | 1.00 | 0.95 |
| +1.3 V, ff_hot | 10.15 | 0.95 | 1.74 |
| -1.3 V, tt | 4.57 | 1.00 | 1.00 |

The figures are the largest code error from the fifth conversion after the return, from `make overload` on the committed logic (schematic blocks, amp_core extracted; runs build/overload/positive and build/overload/negative, 2,480 to 2,650 CPU seconds each). The largest CRES difference during the recovery is now 27 to 34 mV and the largest CINT2 difference about 1 mV. At ff_hot the model's 1.74 LSB comes from the same conversions that the transistor and model codes differ on by 1.03 LSB rms after the return; both stay well inside the limit. The model has no common mode, so it shows neither the first form's error nor the fix.
