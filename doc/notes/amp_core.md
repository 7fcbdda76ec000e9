# amp_core design notes

These are the sizes and bench set-ups that did not work while the residue amplifier and its bias were designed, with the cause and the fix. Every figure is from the schematic with estimated wire loads.

## Start-up left on at ss_cold

The first start-up used one always-on PMOS (0.15/20 um) as the pull-up of SU and an NMOS half the size of M1 as the pull-down. The pull-up carried 0.29 uA at tt, and at ss_cold the pull-down could not sink more than that, so SU stayed at 0.61 V and XMS5 kept injecting into the running core. We replaced the pull-up by three 0.15/10 um PMOS in series (about 0.19 uA at tt) and made XMS4 1.5 times M1. SU now sits below 10 mV at every corner.

## Output common mode too low at ff_hot

With a 0.3/2 um split tail the tail gate voltage, and so the output common mode, fell to 0.40 V at ff_hot while the NMOS input sources rose to 0.27 V. The input NMOS then had about 0.13 V across it, which is only 4 kT/q at 105 C, and the DC gain dropped to 20. A 0.3/4 um tail works close to its zero temperature coefficient point. The output common mode at the end of the window is now 0.47 to 0.50 V, and the DC gain is 31 at ff_hot (amp_gain and an operating point, ff_hot).

## False phase margin from shared buffers

The first amp_cm_loop deck fed AMPEN and RESRST of both injection copies from one pair of kit buffers. The loop filter switches couple the outputs into AMPEN, so each copy saw the other's injection and the double-injection formula gave 8 degrees. With buffers and top-plate sources of its own for each copy the result is 82 degrees at tt, which agrees with a plain inductor break (79 degrees, without the tail gate load).

## First window after a long off time

The operating point is taken with the amplifier off, and at ff_hot the switch leakage lifts the floating outputs to 1.24 V. In a deck with only three windows the first one started from there and the next two from 0.77 and 0.70 V, so the two gain signs read 17.7 and 19.2. In the converter every window follows 30 off cycles, so amp_gain now runs one frame first and measures the three windows after it. The two signs then agree to 0.01.

## Gain bench read higher than the converter

The first amp_gain deck drove the top plates from a 50 Ohm source and kept INT1, INT2 and LFRST low, while the converter's top plates float on the DAC from the sampling edge on. With the longer bias devices and the 204 um rppd (schematic), the bench read 19.25 at tt and 16.19 at ss_cold, and the converter's own fit of CRES against the residue (`adc`, loop_gain) 18.78 and 15.65. Running the loop filter at the converter's phases alone moved the bench by less than 0.2%. The bench now resets the top plates through topsw in track and makes the residue with a bottom-plate move in cycle 18, so the amplifier drives its window against the floating DAC, with its own kickback and Miller feedback. It then reads 18.87 and 15.94, within 0.5% and 1.8% of the converter. The gain is read from CRES half a cycle after the window, as the converter's fit reads it.

## Operating point of the gain bench

The amp_gain deck used `.option rshunt=1e12`, because at time zero CRES, CINT1 and the comparator side of CINT2 hang on open switches, and its operating point at some corners only landed through ngspice's transient fallback. The deck now closes every switch for its first nanosecond, so each plate has a DC path to VCM or to the enabled amplifier, and the shunt is gone. Newton's method from zero still failed on the bias loop and the enabled amplifier together, so the deck gives VBP and the outputs a starting guess with `.nodeset`. With these devices 102 of 105 extracted runs (three corners and the fast cold crossing with their mismatch samples, the rppd at 209 or 213 um) converge directly, and three through dynamic gmin stepping on the same circuit. None needed source stepping or the transient operating point.

## Gain spread wider than the window

With 1 um long M1 and M2 and 2 um long M3, M4 and XMCS, the gain ran from 14.2 at ss_cold to 22.4 at ff, 1.32 V and -40 C (amp_gain with the loop filter at the converter's phases, schematic), and the 20 mismatch samples spread 2.4% (one sigma) at ss_cold. Extraction takes another 4 to 5%, so the drawn core could not hold 14 at ss_cold and 24 at the fast cold crossing at once. The spread has two parts. Mismatch of the constant-gm core and its mirror moves the bias current, and at ss_cold the 2 um current source loses gain against the longer-channel version. M1 to M4, XMS4 and XMCS now have four times the gate area at the same W/L (M1 and M2 2 um long, the PMOS mirror 4 um), which brought the sigma at ss_cold to 1.4% on the schematic and lifted ss_cold by 14% but the fast cold end by 8%. The rppd (209 um, first 204 um) then centres the extracted gain between the two ends.
