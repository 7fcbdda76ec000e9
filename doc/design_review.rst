Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the
plan. They worked concrete cases through it and reported faults they could show. The table keeps
each finding with its fix and the run that covers it. "Not yet" marks a covering run that belongs
to a part still listed in ``signoff/pending``.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With CINT2 = 3 CRES the NTF peak grows from 5.7 at G = 17 to 49 at G = 24, so the upper half of
       the 12x to 24x gain row breaks the loop while the gain row still passes. ff_hot alone moves G
       from 17 towards 21.
     - serious
     - CINT2 = 6 CRES (150 fF). The loop filter builds every capacitor from one 25 fF unit, so the
       ratio holds at every cap corner.
     - ``adc`` bench, ramp_error at tt, ss_cold and ff_hot. ``tests/test_model.py`` checks the
       model's NTF against the closed form at G = 12, 17 and 24, and the ``model`` bench runs the
       loop with each corner's measured gain.
   * - R2
     - Parasitic Cp at the comparator side of CINT2 joins the second charge sharing and attenuates
       the top-plate residue by k, which raises the effective loop gain.
     - serious
     - The loop is written with a2 = CRES/(CRES + CINT2 + Cp) and the weight 1/k. Cp is kept small
       (CINT2 top plate on the comparator side, small switches, estimated wire loads in the cells).
     - ``adc`` bench, noise_shaping row (uses a2 with the estimated Cp). The ``model`` bench prints
       a1, a2, k and Cp from its coefficient and divider runs at every corner (Cp 6.3 to 6.7 fF).
   * - R3
     - A free-running comparison of model and transistor codes decorrelates after one flipped
       decision, so model agreement fails as often as not.
     - serious
     - Loop of R1, a noiseless agreement run from the reset state with parameters from block runs at
       the corner, DAC settled to 0.02 LSB before the amplifier window, and a one-step figure.
     - model_agreement at every corner, with the one-step figure beside it. With amp_core extracted
       (CI run) the free-running difference is 0.67 / 0.50 / 0.45 LSB rms and the one-step
       difference 0.32 / 0.00 / 0.00 LSB rms at tt / ss_cold / ff_hot.
   * - R4
     - Reset asserted during the amplifier window leaves up to 77 mV on CRES, which the first INT2
       after release dumps into CINT2.
     - serious
     - Reset is asynchronous. It drops AMPEN, INT1 and INT2 at once and holds RESRST and LFRST high
       while it is low.
     - The ``logic`` bench's reset test (rows logic_reset and logic_failures), with reset asserted
       at a random point of every half cycle of the frame.
   * - R5
     - A weight drawn as one capacitor of its whole area is not binary because of the cap_cmim
       perimeter term (about 1.3 LSB of INL).
     - serious
     - Every half, the LSB and the dummy are one unit shape with ``m`` set to the unit count.
     - ``tests/test_cdac_units.py`` reads ``cells/cdac.spice``. The ``model`` bench reads every
       half's unit count and the unit's capacitance from the netlist at the corner, and draws
       mismatch unit by unit (dac_mismatch_sndr and sndr rows).
   * - R6
     - The redundant 32 covers 16 LSB, not 32.
     - minor
     - Early settling and comparator errors are budgeted against 16 LSB (30 mV).
     - ``dac_settle`` and ``comparator`` design benches at ss_cold.
   * - R7
     - The DAC settling budget had no room for the edge-to-switch delay.
     - minor
     - 14 ns less the measured edge-to-switch delay.
     - ``dac_settle`` design bench at ss_cold.
   * - R8
     - The whole-converter run was expected to take about 25 minutes of one core a corner.
     - minor
     - The CPU time of the run is recorded in the README and the ``adc`` bench's minutes are set to
       twice the measured run.
     - ``adc`` bench prints cpu_seconds.
   * - R9
     - VREF or the input applied before VDDA forward-biases the PMOS switch junctions.
     - minor
     - The datasheet states the power-up order. A make target runs the converter through a supply
       ramp with the references present.
     - ``make power_up_order`` (``doc/power_up_order.md``): supplies, then references, then input,
       then reset release, at every corner with amp_core extracted. The ramp after release stays
       within 0.69 / 0.69 / 0.96 LSB at tt / ss_cold / ff_hot, and the references draw at most
       13 uA. A run with VREF ahead of VDDA draws 13.5 mA from VREF. The datasheet states the
       order.
   * - R10
     - Long-channel switches leak tens of nA at ff_hot when a terminal sits at a rail.
     - minor
     - The loop filter's amplifier switches, the only ones whose far side can drift to a rail, are
       minimum length. Every other loop-filter switch sees mid-rail voltages on both sides.
     - ``adc`` bench at ff_hot (ramp_error and noise_shaping).
   * - R11
     - Minimum-length input pairs sit below threshold at ss_cold.
     - minor
     - Long-channel input pairs in the amplifier and the comparator, their gate capacitance counted
       in Cp.
     - ``amp_gain`` and ``comparator`` at ss_cold.

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - CRES B connected across CINT2 N without the reversal makes CMPP and CMPN move together. The
       converter is then a plain SAR whose ramp error and model agreement still pass, while the
       comparator noise is no longer shaped.
     - serious
     - The ``adc`` bench predicts each conversion's change of the differential CINT2 voltage from
       the measured residue, the in-circuit gain, a1 and a2, and the noise_shaping row fails above
       20% disagreement.
     - noise_shaping row at every corner, and the unreversed-slice case in ``tests/test_measure.py``.
       A copy of the schematic with CRES B unreversed, run once through the ``adc`` deck with 8
       conversions at tt (a scratch run outside CI, judging conversions 5 to 8), gave ramp_error
       0.45 LSB (passing) and filter_error 4800% (failing).
   * - S2
     - Level-dependent errors (switch leakage near the input peaks) are budgeted but never measured,
       because the only whole-converter run stays near zero.
     - serious
     - Static inputs up to plus and minus 0.891 V converted with the DAC, switches, loop filter and
       comparator on transistors at each corner, and the error curve handed to the model.
     - ``make static_inputs`` (``model/static_error.csv``, ``doc/notes/static_inputs.md``): ten
       static inputs with the loop filter held, read to 0.01 LSB from the final residue. Largest
       error 0.003 / 0.002 / 0.075 LSB at tt / ss_cold / ff_hot, after the fix of S4 (0.023 /
       0.001 / 0.285 before it). The model adds the curve of its corner (sndr and sfdr rows).
   * - S3
     - A start-up that works by supply coupling starts the bias on a 2 us ramp but not on a 10 ms one.
     - serious
     - ``bias_startup`` runs a 2 us and a 10 ms ramp and reports the worse start-up time.
     - bias_startup row at every corner.
   * - S4
     - When the DAC leaves track, the shared ground switch closes about 0.3 ns before the shared
       reference switch, so the A halves float while the B halves fall. At a -0.891 V input the
       low-side top plate dips to about -0.2 V, and at ff_hot the top-plate NMOS switch lets charge
       in. The front end then compresses the largest inputs by 0.29 LSB, and the model's SFDR at
       ff_hot falls to 71.9 dB, below the stretch row.
     - minor
     - DRIVE and DRIVEB come from one node, DRIVEB through an inverter and DRIVE through an
       always-on pass gate of the same delay, so the two switches close within 35 ps at every
       corner (``doc/notes/cdac_rail_skew.md``).
     - ``make static_inputs``: largest error at ff_hot 0.075 LSB after the change, against 0.285
       before. The model's SFDR at ff_hot rose from 71.8 to 78.1 dB (``model`` bench).
       ``dac_settle`` at every corner, unchanged.

Changes made during design
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Change
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - With INT1 in cycle 24 + N, the amplifier's enable switches open at the same clock edge as CRES
       meets CINT1, so for a moment CINT1 sees the amplifier output.
     - minor
     - INT1 moves one cycle later (cycle 25 + N, with N = 2 cycle 27), leaving an idle cycle.
     - The ``logic`` bench's frame monitor (logic_failures), which checks INT1 in cycle 25 + N.
   * - D2
     - The amplifier outputs start each window from whatever they held, which couples the previous
       residue into the next (a memory term).
     - minor
     - RESRST also shorts the amplifier outputs in cycles 13 to 23, while CRES is disconnected.
       Since G1 the short starts in cycle 10.
     - ``amp_gain`` (zero-input window).

Review of the first landed converter
------------------------------------

Cases found by running the landed converter on its schematic. Each names the run that now
covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The converter does not start at ff, 1.32 V and -40 C (bcs passives). The operating point,
       gmin and source stepping and the transient operating point all fail. d_cosim holds every
       logic output low until after its first time step, so the operating point saw every
       loop-filter and top-plate switch open while RST_N was low, and the comparator side of
       CINT2 hung on leakage alone.
     - serious
     - The bench ORs the inverted RST_N into TRACK, TOPRST, RESRST and LFRST ahead of their bridges,
       as the logic asserts them under reset (``benches/ctrl_io.inc``). No cell changed.
       ``doc/notes/adc_fast_cold_start.md`` has the scratch decks that located the node.
     - The adc bench at that point with amp_core extracted (``signoff sim signoff/nilshape.toml adc
       --corner ff_hot --at temp=-40``, outside CI): ramp_error 1.47 LSB. No CI corner visits it.
   * - V2
     - amp_gain read 15.1 / 17.5 / 19.7 at ss_cold / tt / ff_hot, the converter's own fit 13.5 /
       16.8 / 19.0. The bench drove the top plates from a source, so the amplifier never saw the
       floating DAC as its source. The spread from the slow hot to the fast cold end (13.3 to 23.7)
       also used nearly all of the 12x to 24x row.
     - serious
     - amp_gain runs the loop filter at the converter's phases, resets the top plates through
       topsw and makes the residue with a bottom-plate move, and reads CRES as the converter does.
       The bias devices and the current source have four times their gate area, and the rppd
       (209 um) centres the extracted gain. ``doc/notes/amp_core.md`` keeps the steps.
     - amp_gain against the adc bench's loop_gain. Schematic: 18.6 / 15.7 / 20.2 against 18.5 /
       15.4 / 20.2 at tt / ss_cold / ff_hot. Extracted (CI run): 17.8 / 14.9 / 19.2 against 17.7 /
       14.6 / 19.3, and 22.5 against 22.4 at ff, 1.32 V and -40 C. Extracted gain over 20 samples:
       14.25 to 19.43 at the locked corners, 13.77 to 23.05 at the slow hot and fast cold crossings
       (``make crossed``).
   * - V3
     - amp_gain's operating point converged only through ngspice's transient fallback, behind a
       1 Tohm shunt on every node.
     - minor
     - Every switch is closed for the first nanosecond and the shunt is gone. A ``.nodeset`` on
       VBP and the outputs lets Newton's method start near the answer.
     - amp_gain rows in CI. Of 105 extracted runs with these devices (three corners and the fast cold
       crossing with their mismatch samples, the rppd at 209 or 213 um) 102 converged by Newton's method and three through
       dynamic gmin stepping. None used source stepping or the transient operating point.
   * - V4
     - Under mismatch the amplifier's input offset exceeds the residues that the loop leaves, and
       the noise-shaping check fitted the gain through zero. Three samples at tt read loop gains of
       7 to 17 and filter errors of 43 to 140%, against 18.8 and 1.8% without mismatch (schematic, before the rppd was centred).
     - minor
     - The fit of CRES against the residue has an offset term.
     - ``tests/test_measure.py`` (offset of either sign, and an unreversed slice under offset).
       ``make adc_offset`` (``doc/adc_offset.md``): loop gain 17.6 to 18.0 and filter error 6.9 to
       13.8% on the three samples, extracted.
   * - X1
     - The specification's ranges allow corners that the locked ones do not visit: slow and hot,
       fast and cold, and passives against transistors.
     - minor
     - ``make crossed`` runs every block bench at four crossings, with 20 mismatch samples of the
       gain at the slow hot and fast cold ends and of the bias start-up at tt and ss_cold. Before the
       sizing of V2 the gain reached 24.31 at the fast cold end (schematic, samples up to 25.01).
     - ``make crossed`` (``doc/crossed_corners.md``), outside CI. Every block bench meets its row or
       design target at every crossing. The gain reaches 13.77 to 23.05 with its samples.
   * - X2
     - The bias start-up depends on the ratio of the start-up pull-down to its weak pull-up, a
       matching question that a nominal run does not see.
     - minor
     - A row of the project's own, bias_startup_mismatch, holds 20 fixed-seed samples at tt to the
       10 us limit.
     - bias_startup_mismatch row in CI, and 20 samples at ss_cold in ``make crossed``.

Review of the model, the static inputs and the logic
----------------------------------------------------

Cases found while building the model, its static-input runs, the logic bench and the flow.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The comparator's .noise, taken at the balanced point of its latch with the clock high, sees
       the input pair in triode and a gain of 0.3 (tt) to 0.06 (ss_cold) to the outputs. The
       input-referred estimate of 2.4 / 9.0 / 1.8 mV rms is far above what a StrongARM of this size
       makes, and at ss_cold it costs the model about as much SNDR as DAC mismatch.
     - minor
     - None in the circuit. The model took the estimate as an upper bound until the integration-phase
       estimate of F1 replaced it.
     - F1.
   * - M2
     - The adc bench took its power window from the rising edges of TOPRST, which skip the first
       frame after reset, so analog_power averaged frames 6 to 21 instead of conversions 5 to 20.
     - minor
     - The window starts 12 cycles before the fifth sampling edge and ends 20 cycles after the
       twentieth.
     - analog_power row in CI.
   * - M3
     - The model has no swing limits. With CINT1 drawn at the size of CRES (a1 = 0.52) the loop
       is marginal at tt and unstable at ff_hot, and the model's states run far past the rails
       instead of clipping.
     - minor
     - The model now has the amplifier's measured output range and the comparator-side limits (F3).
       Such a slip fails the sndr row either way.
     - [[fault]] ``tests/faults/cint1_small.patch`` on the sndr row, caught in CI at 46.4 dB at
       ff_hot (64.1 dB at tt in a ``signoff sim`` run with the patch).
   * - M4
     - The first conversion after reset reads its DAC steps 2% small at ff_hot (0.15% at tt, none
       at ss_cold).
     - minor
     - Traced to the disabled amplifier's floating nodes before its first window, and mended by
       running the amplifier while the loop filter is held (G2).
     - G2 and F5.

Review of the first full release
--------------------------------

Cases found by running the release outside the rows it was tuned to. Each names the run that now
covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The comparator noise came from .noise at the latch's balanced point with the input pair in
       triode (2.4 / 9.0 / 1.8 mV rms at tt / ss_cold / ff_hot), an order of magnitude too high. It
       alone held the model's SNDR without mismatch to 77.9 dB at ss_cold.
     - serious
     - The estimate follows the integration phase. A transient of a decision at 0.2 mV gives the
       window from the clock edge until a cross-coupled PMOS turns on, .noise of the input
       device's drain current runs at 17 bias points along it, and the noise charge of both
       devices is referred to the input through the integral of gm (``doc/notes/model.md``).
     - ``model`` bench at every corner: 0.63, 0.46 and 0.94 mV rms at tt, ss_cold and
       ff_hot in CI; the model's SNDR without mismatch is 86.5, 87.0 and 84.5 dB, and the SNDR
       75.7, 75.7 and 76.0 dB. ``tests/test_comparator_noise.py`` checks the
       integration against 4kT gamma/((gm/I) C dV) and fails a missing or garbled .noise output.
   * - F2
     - The stock flow put nilshape_ctrl at 99 (slow) to 150 uW (fast) at its default activity,
       six to nine times the analog power, two thirds of it the internal power of 48 flip-flops
       clocked every cycle.
     - serious
     - The logic bench records the activity of the routed netlist converting a -1 dBFS tone, and
       the flow's power analysis reads it. Six clock gates (the kit's sg13g2_lgcp_1) put 43 of the
       50 flip-flops behind a gate. A row of the project's own holds the slow corner to 50 uW.
     - logic_power row (``logic_flow`` bench): 47.0 uW at the slow corner and 73.1 uW at the fast
       corner with the frame's activity in CI (37.0 and 56.6 uW at the default activity), setup
       slack 0.191 ns and hold slack 0.123 ns, no violation.
   * - F3
     - An input beyond full scale left the loop ringing: after +1.3 V for nine conversions the
       codes were still 7 LSB off fifteen conversions later, and the model, without swing limits,
       diverged.
     - serious
     - When the SAR code is 0 or 1055 the logic holds LFRST and RESRST from cycle 24 to the end of
       the next frame, with the amplifier running into its shorted outputs (G2). The model has the
       amplifier's measured output range, the comparator-side limits and the same rule.
     - ``logic`` bench (overload bursts of both signs, logic_failures row), and ``make overload``
       on transistors (``doc/overload_recovery.md``): after +1.3 V at tt, ss_cold and ff_hot and -1.3 V at tt
       the largest code error from the fifth conversion after the return is 1.00, 1.00, 0.95 and
       1.00 LSB against 4 (schematic blocks, amp_core extracted; it was 59.9 LSB at tt without
       the rule).
   * - F4
     - At 450 LSB from zero the ramp read 0.6 to 0.9 LSB off on average at tt and ff_hot, and the
       model missed the codes by 0.8 LSB rms from the transistors' own states, while the static
       table saw nothing.
     - serious
     - Two causes (``doc/notes/amp_output_short.md``). The amplifier's outputs were shorted after
       the sampling edge, so the difference that the top plates' swing had left on them went into
       the floating plates (G1). And the adc bench read its input at the sampling edge, where the
       top-plate switches kick the pins by up to 0.73 LSB, so the ramp and the model's input were
       off. The input is now read a nanosecond before the edge. The static table is taken with
       the loop running on 17 inputs, and the model reads it.
     - ``make large_inputs`` (``doc/large_inputs.md``): mean code error -0.01 to -0.07 LSB at -450 and +450 LSB
       at tt and ff_hot; the model one step from the transistors' states 0.00 to 0.22 LSB rms, free
       running 0.55 and 0.59 LSB rms at -450 LSB (tt, ff_hot), 0.00 at +450 LSB at ff_hot, and
       1.09 at +450 LSB at tt, which misses 1 LSB and is listed in the record (schematic blocks). ``make static_inputs``
       (``model/static_error.csv``) and the static_residual row: 0.0009, 0.0018 and 0.0214 LSB after a best-fit line at
       tt, ss_cold and ff_hot against 0.012; ff_hot is unmet and listed in signoff/pending with
       three attempts (``doc/notes/static_inputs.md``).
   * - F5
     - At ff, 1.32 V and -40 C the free-running model drifted from the transistors after
       conversion 3 (1.07 LSB rms, one step 0.00), where the untraced first-conversion DAC error
       (M4) acts.
     - minor
     - M4 traced to the disabled amplifier's floating nodes before the first window
       (``doc/notes/first_conversion_after_reset.md``). The amplifier now runs while the loop
       filter is held (G2).
     - The adc bench at that point, outside CI (``signoff sim signoff/nilshape.toml adc --corner
       ff_hot --at temp=-40``, ``doc/notes/adc_fast_cold_start.md``): free-running 0.92 LSB rms (was 1.07),
       one step 0.00, ramp_error 1.63 LSB, first conversion at full DAC step (amp_core extracted).
   * - F6
     - ``doc/adc_offset.md`` and ``doc/crossed_corners.md`` predated the DAC drive change.
     - minor
     - Both runs again on the design as it now stands.
     - ``make adc_offset`` and ``make crossed``: untrimmed mean code error -0.69, -0.44 and +0.12 LSB on
       three mismatch samples at tt (+1.25, +0.72 and +0.17 before), ramp error 1.79, 4.16 and 1.84
       LSB (H1 below); at the four crossed corners the gain is 14.1 to 22.5 (13.8 to 23.1 under
       mismatch) against 12 to 24, the start-up at most 5.9 us against 10, and the DAC's track
       settles to 0.02 LSB in 268 ns at ss_bcs_cold (174 ns with the 10 um top-plate switches of
       G3) within the 374 ns of track.

Changes made for the first full release's review
------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Change
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - RESRST shorted the amplifier's outputs in cycles 13 to 23 (D2), one cycle after the sampling
       edge. The DAC's return to its start state in cycle 31 leaves the floating outputs up to
       0.2 V apart at 450 LSB, and shorting them moved charge into the floating top plates. Copies
       of the static-input bench at tt read -0.14 and +0.16 LSB at -0.852 and +0.852 V with the
       loop running, each conversion carrying the error of the input before it.
     - serious
     - RESRST rises in cycle 10, one cycle after INT2 and two before the sampling edge, while the
       top-plate switches hold the plates. CRES is idle then. amp_gain drives RESRST the same way.
     - ``make static_inputs`` (the second of two conversions of each input, and the first's
       difference from it, largest_first_change): the largest first-conversion change is 0.0003, 0.0076 and
       0.0002 LSB at tt, ss_cold and ff_hot, and the largest static error 0.002, 0.004 and 0.041
       LSB. The ``logic`` bench's frame
       monitor checks RESRST from cycle 10.
   * - G2
     - The amplifier was off under reset, so before its first window its internal nodes held the
       operating point's values, and at ff_hot its input devices loaded the top plates with 2%
       more capacitance in the first conversion (M4). An overload hold would leave it off for two
       frames.
     - minor
     - AMPEN follows LFRST, so the amplifier runs into its shorted outputs whenever the loop filter
       is held. CRES stays shorted, so R4 still holds. The bench ORs RST_N into AMPEN for the
       operating point.
     - ``logic`` bench (the reset test expects AMPEN high under reset, the monitor under a hold).
       Copies of the static-input bench at ff_hot read the first conversion's attenuation 0.9782
       against 0.9776 later (0.9572 before).
   * - G3
     - At ff_hot a top plate near ground in the first cycle of the search draws charge from VCM
       through its top-plate switch, 0.9 fC at full scale, which compressed the largest inputs by
       0.05 LSB.
     - minor
     - The top-plate switches are 5 um wide instead of 10 um (1.4 kohm at ss_cold, seven time
       constants from INT2 to the sampling edge). Four times the VREF decoupling changed nothing,
       and a shorter channel at the same conductance would leak 23% less.
     - ``make static_inputs`` at ff_hot, and the adc bench at ss_cold (ramp_error,
       model_agreement). A scratch copy at -0.891 V and ff_hot read 0.045 LSB against 0.076 LSB.
       The ``dac_settle`` bench tracks to 0.02 LSB in 324 ns at ss_cold, within the 374 ns of
       track.
   * - G4
     - The model bench's comparator ramp stopped at ff_hot with a time step too small, so the
       model and every row it serves gave no value there in CI. Its largest step, 200 ps, was
       about the latch's regeneration time.
     - serious
     - The coarse ramp took 100 ps and the fine ramp 50 ps as their largest step, which agree
       on the offset within 1 uV (``doc/notes/comparator_ramp_step.md``). The threshold searches
       that replaced them keep 50 ps (``doc/notes/ci_time.md``).
     - ``model`` bench at every corner in CI.

Found by the reruns of the records
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - Under mismatch the comparator's offset sets the first code after reset, and the loop rings
       it out over about ten conversions. One of three samples at tt (about 12.5 mV of offset)
       read 4.16 LSB of ramp error at conversion 5 against 4.
     - serious
     - A PMOS input pair of 4 / 1 um in two fingers, drawn as a cross-quad (see the next
       section).
     - ``make adc_offset`` (``doc/adc_offset.md``); the model with the comparator offset swept
       puts the limit near ±15 mV.

Review of the honest-figures release
------------------------------------

Cases found by running the honest-figures release outside its rows, and the cases met while
mending them. The figures name their runs. ``adc`` and ``model`` are ``signoff sim
signoff/nilshape.toml BENCH --corner tt,ss_cold,ff_hot`` on commit dbf3677, with amp_core and the
comparator extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - I1
     - CI took 53 minutes against the specification's aim of 30. The whole-converter deck had not
       got slower, but everything around it had: the model's block runs ran nine times a CI run
       at 155 CPU s at tt, the faults stage ran the model bench three times after the rows, and
       on a saturated machine every run's CPU time rises.
     - serious
     - The comparator thresholds by two bisections in one transient, 5 ns step limits in the
       swing and comparator-side runs, amp_gain at 2 ns, amp_core's parallel fingers merged, the
       clock into the logic as events, and ``bias_startup`` as two transients (5,706 time points
       where one took over 50,000). The whole-converter run itself stays the floor
       (``doc/notes/ci_time.md``).
     - ``.ci/run`` on a clean clone (README, Time), and ci_time in signoff/pending while CI is
       longer than 30 minutes.
   * - I2
     - tools/setup installed matplotlib with pip, which a system Python refuses, so ``.ci/run``
       stopped at once with /usr/bin/python3 first on PATH.
     - minor
     - python3-matplotlib comes from apt, as numpy does, wherever python3 is the system's.
     - ``.ci/run`` with /usr/bin/python3 first on PATH and an empty HOME.
   * - I3
     - The model took its input at the sampling edge, the transistors through the track phase,
       whose lag (7.6, 20.7 and 5.6 ns) depends on the input level.
     - minor
     - A block run measures the track lag at 17 levels, and the model samples vin less the lag
       times its slope. The model bench gives SNDR and SFDR against frequency (worst SFDR 77.2 dB
       at 10.19 kHz at ss_cold).
     - ``model`` bench (sweep_sfdr_min) and ``make sine`` (``doc/sine.md``).
   * - I4
     - At ff, 1.32 V, -40 C the comparator-side limit run stopped the adc bench, because it
       expected every node to be pulled back by 20 mV within a period.
     - serious
     - The limit run gives the levels the nodes reach, and the model holds them there. ``make
       crossed`` converts the whole ramp at ff_cold and ss_hot.
     - ``tests/test_swing.py`` and ``make crossed`` (``doc/crossed_corners.md``).
   * - J1
     - The first PMOS comparator (2 / 1 um pair) had 1.40 mV rms of noise at ff_hot, which put
       2.3% of the amplifier's windows beyond its linear range (row amp_headroom, at most 1%).
     - serious
     - A 10 fF cap_cmim on each drain of the pair lengthens the integration: 0.65 mV rms at
       ff_hot on the extraction.
     - amp_headroom row (0.047% at ff_hot in ``model``).
   * - J2
     - A larger pair raises Cp, and with it the error of the ramp from rest, by about 0.05 LSB a
       femtofarad (``doc/notes/comparator_cp_offset_start.md``).
     - minor
     - The spread is held within 2.7 mV, 3.5 sigma within 9.45 mV where the range at tt on the
       extraction is -11.0 to +13.0 mV.
     - Rows comparator_offset_spread, offset_start (3.18, 3.68 and 2.82 LSB) and offset_overload
       (2.61, 2.61 and 2.82 LSB).
   * - J3
     - The PMOS comparator decides near its threshold in up to 10 ns at ss_cold, so the threshold
       search, which moved its input at the clock's rising edge, read some decisions before they
       had settled.
     - minor
     - The search value and the input move after the clock falls.
     - ``tests/test_model.py`` and the ``model`` bench at ss_cold.
   * - J4
     - With the PMOS comparator drawn, CI failed model_agreement (1.118 LSB at ss_cold) and
       noise_shaping (21.4% at ff_hot). The whole-converter deck's vntol and abstol (10 uV, 10 pA)
       let the floating comparator-side CINT2 nodes lose charge at every decision of the larger
       pair, up to 0.34 mV of x2 a conversion at ff_hot.
     - serious
     - vntol and abstol at their defaults in the adc, overload and sine decks, for the same time
       points (``doc/notes/adc_deck_tolerance.md``): noise_shaping reads 8.6, 8.9 and 3.1% and
       model_agreement 0.95, 1.16 and 0.00 LSB. At ss_cold 75 uV a conversion is left, which a
       reltol of 5e-4 cuts to 20 uV at 1.22 times the time points; the adc bench does not take
       it yet. On the present comparator drawing model_agreement reads 0.81 LSB at ss_cold (CI run
       of dbb24e0), met on one ramp's dither with no margin against the drift. A self-timed
       comparator reset, which cuts the pair's gate current, was tried and not kept.
     - noise_shaping and model_agreement rows at every corner in CI.
   * - J5
     - Releasing the hold at cycle 0 left (1 - k) of the sampled input on CINT2, so ramps from an
       end code stuck there every second code.
     - serious
     - Release at the next in-range amplifier window.
     - ramp_error_low_end, make end_codes, make overload.
