# Overload rule in nilshape_ctrl

An input beyond full scale ends the search at code 0 or 1055 with a residue larger than the redundancy covers. Left alone, the amplifier and the integrators carry that residue into the following conversions, and the loop rings for a dozen of them once the input is back in range. The logic therefore treats a SAR code D of 0 or 1055 as an overload and restarts the loop from rest.

## Operation

D is the sum of the weights decided 1, the value that is registered into CODE at the start of cycle 24. It is 0 exactly when every decision was 0 and 1055 exactly when every decision was 1, so the logic tests UP for all zeros or all ones on that edge. When it finds either, LFRST, RESRST and AMPEN are held high and INT1 and INT2 low from the start of cycle 24 to the start of cycle 24 of the next conversion whose D lies inside, as under reset. TRACK, TOPRST, CMPCLK, UP, DN and CODE keep their normal frame. An input within the last LSB of full scale also gives D = 0 or 1055 and starts the hold.

| Conversion | Loop filter | Code |
|---|---|---|
| n, D at 0 or 1055 | shorted from cycle 24, residue discarded | D(n) |
| n+1 | shorted through its search, so a plain SAR conversion | D(n+1) |
| n+1, if D(n+1) is in range | released at the start of cycle 24, the loop runs on from this residue | |
| n+2 | normal, from the state that conversion n+1 left | D(n+2) |

If D(n+1) is again 0 or 1055, the hold runs on to the next amplifier window, and so on for as long as the codes stay at the ends. Reset clears the hold. One flip-flop, hold, carries the rule, and it is the state of LFRST apart from reset.

The hold ends only at the start of an amplifier window. LFRST joins each comparator-side node to its top plate, and when it opens, the node keeps whatever the top plates then carry. Once the top plates return to VCM, the node has followed them only by k = CINT2/(CINT2 + Cp) through CINT2, so (1 - k) of their difference, about a tenth, stays on the comparator side as a loop-filter state. At cycle 24 the top plates carry the held search's residue, an LSB or less. At any point of the track phase before they have settled, they still carry most of the sampled input inverted (`overload_hold_release.md`).

RESRST stays glitch-free when the hold starts, because its phase register is already high in cycle 23 and is kept high by the hold. AMPEN stays high without a glitch when the hold ends, because the hold is part of its phase register and the amplifier window starts on the same edge.

## Verification

The logic bench (tb_nilshape_ctrl with nilshape_frame_monitor) checks the rule in two ways.

The frame monitor keeps its own copy of the rule, computed from D rather than from UP, and checks LFRST, RESRST, AMPEN, INT1 and INT2 after every clock edge of every conversion. Any code at an end in the other parts of the bench (both ends at the start, the random levels) is checked the same way.

Three overload bursts follow the steady inputs and the end ramps, each 20 conversions long.

| Burst | Input beyond full scale | Conversions beyond | Input back in range |
|---|---|---|---|
| 1 | 1240 LSB | 9 | 531.3 LSB |
| 2 | -190 LSB | 6 | 97.8 LSB |
| 3 | 1100 LSB | 1 | 986.4 LSB |

Every conversion beyond full scale must give a code at an end, and no conversion back in range may. From the first conversion back in range to the end of the burst, every code must lie within 4 LSB of the input (44 conversions in all). Before the bursts, the 8 LSB ramp rises from code 0 to code 8 and falls from code 1055 to code 1047 over 20 conversions each, and every code from the fifth must lie within 4 LSB of the ramp (32 conversions). The bench prints the number of codes at an end that it saw (overloads, 24), the recovery checks (recovery_checked, 44) and the end-ramp checks (end_ramp_checked, 32).

The behavioural converter carries the comparator-side attenuation k = 0.9 and keeps (1 - k) of the top-plate difference on the comparator side when LFRST opens. With the hold released at the start of cycle 0 instead, as in the first form of the rule, the end ramps read code 0 or 1055 on every second conversion, which fails from the twelfth on (five failures each), and the codes after the bursts to 97.8 and 986.4 LSB lie up to 45 LSB off the input. With the rule taken out of the RTL and the monitor, the behavioural loop rings as the transistor run of the first release did.

The bench's converter is behavioural, so this says nothing about recovery on transistors, which needs the whole converter run with an overload.
