Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the specification and the plan. Each
case below was worked by hand or with behavioural arithmetic; none was simulated by the reviewers. A second reading
of the plan added cases S1 to S4, which were then checked against the first cut. The covering test names the bench
or test in this repository, or says that the part is not built yet, in which case the row of the pending list that
holds it is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Captures 3 and 4 with the first decision free: stage A leaves about +-0.86 Vref, and forcing the second
       decision against it drives the residue to -2.4 Vref.
     - fatal
     - In captures 3 and 4 the comparator latches mid at the first strobe, so stage A amplifies the shorted input
       with its Cs bottom plates shorted p to n (a differential dac of zero) and stage B starts near zero.
     - sequencer test (stage A at mid-scale in kinds 3 and 4); loop bench, peak residue of the captures 351 mV
       against 410 mV at every corner; radix_a and radix_b, the logic's estimate 0.0007 to 0.0027 % in the closing run
   * - R2
     - Mid-rail transmission gates at ss, -40 C, 1.08 V do not conduct (NMOS Vth 0.55 V plus body effect against
       0.54 V of drive).
     - fatal
     - Sampling, flip, output-reset, dac and bottom-plate short switches have boosted gates. The boost goes to a
       fixed level of about vcm + 0.9 VDD rather than tracking the source, which leaves at least 0.77 V of Vgs at
       the top of the range at ss_cold.
     - switch block bench at ss_cold (sampling switch 168 ohm at 0.745 V); convert at ss_cold (0.404 LSB)
   * - R3
     - Power-down at ff_hot: a long sg13_lv NMOS at Vgs = 0 leaks up to 85 nA/um, so the bias alone can exceed 5 uA.
     - serious
     - Every branch in power-down is cut by a short or PMOS device that leaks little, and every node is tied.
     - powerdown bench (pd_current, 3.33 uA at ff_hot)
   * - D1
     - With the comparator pairs on the MDAC outputs, the cycle 0 decision reads stage B's stale output, not the
       input (345 LSB of error for half of all samples).
     - fatal
     - The pair strobed at the end of phase 1 sits on A's Cs bottom plates and the phase 2 pair on B's; each strobe
       fires after the early phase has opened the top plates.
     - ramp and convert print cycle0_sign_errors, the frames whose first decision disagrees with an input outside
       +-31 mV (0 at every corner in convert)
   * - D2
     - An OTA output offset of +8 mV moves the all-ones point to 0.391 V, so the top codes need inputs beyond full
       scale, and at ss_cold the residue passes the swing.
     - serious
     - References at VDD/2 +- 0.205 V (2.5 % over-range), encoder saturating at 0 and 1023, OTA offset budgeted as a
       residue shift.
     - the harness sets the references; model DNL over mismatch and the encoder are not built yet
       (gull_radix:spec:dnl_mismatch)
   * - D3
     - After a long power-down at a hot corner the CMFB charge is lost, and from a discharged start the CMFB needs
       2.6 us plus 0.5 us of bias.
     - serious
     - Every node is tied in power-down and the CMFB capacitors are preset from the bias's CMFB reference; the logic
       waits 2 us of elapsed time before the first capture.
     - wakeup bench (ss_cold) and startup (every corner), both from a discharged power-down
   * - D4
     - The loop bench simulating the whole calibration through the solve takes 20 to 43 minutes a corner.
     - serious
     - The transient ends after the captures (one pass), the captured decisions are solved outside the transient,
       and convert is a bench of its own. The CPU rate is measured on the real netlist.
     - CPU seconds per microsecond printed by every loop bench and recorded in the README; the loop runs at 100 to
       130 s per microsecond with about 480 devices, so the ramp run and the whole sign-off run are over the plan's
       time budget (recorded in the design notes)
   * - D5
     - One capture of each kind gives a radix spread of 0.08 to 0.11 %, and 5 to 7 % of calibrations a DNL beyond
       0.5 LSB.
     - serious
     - Each sequence is captured up to four times (repeat input, default 4) and the decision differences are summed.
     - logic bench (every repeat count); model bench (dnl 0.31 to 0.39 LSB, dnl_mismatch 0.34 to 0.42 LSB, radix
       spread 0.048 to 0.070 % with four repeats); cal_cycles 485 of 560
   * - D6
     - model_agreement at tt with the model's noise on scatters by 0.05 to 0.1 %.
     - serious
     - The agreement run uses the noiseless model, as the transistors are noiseless.
     - loop bench, agreement with the noiseless model on that run's stage fits 0.0012 % at tt
   * - D7
     - At ss_hot, 1.08 V the output stack's Vdsat grows to 0.18 to 0.26 V, so the swing shrinks below +-0.2 V and the
       gain depends on the residue.
     - serious
     - Output stack sized at ss_hot for Vdsat of 0.15 V or less, cascodes biased from replicas, open-loop gain
       checked at 0.335 and 0.745 V at both ss corners.
     - stability bench (gain at the swing ends, 60.0 dB at ss_hot); convert at ss_hot
   * - D8
     - Captures of 21 cycles put the forced stage-A decision of every second capture in stage B.
     - serious if built
     - Captures of 20 cycles, each launched on a phase 2 cycle so that its cycle 0 is phase 1; a frame that finds
       phase 2 in its cycle 0 is dropped and relaunched.
     - sequencer test (a frame starting on phase 2 fails it); logic bench, capture and conversion requested on
       phase 2
   * - D9
     - The sampling MDAC's bottom plates still hold the last dac level, so the amplifying OTA starts from a state that
       depends on the previous residue.
     - minor
     - Bottom plates shorted p to n in the non-overlap gap before sampling, with the top plates at vcmi (see S2).
     - clock generator bench (reset interval at every corner); switch block bench (charge left after the reset)
   * - D10
     - w0 = 1 does not fit Q0.24, e reaches +-4.3, and the all-ones sum wraps to code 2.
     - minor
     - Weights Q1.23, accumulators signed with 3 integer bits, encoder saturation.
     - logic bench (inputs beyond full scale give 0 and 1023 with no wrap; logic_failures 0); planted sign error
       in the Newton step fails it
   * - S1
     - The ENOB and INL rows use a straight-line stage model, so OTA gain compression near full output (about 1 LSB
       at the ends at ss_hot) is never counted.
     - serious
     - The model must take each stage's measured transfer per decision, including the fit residual, at every corner
       and sample; the straight-line fit serves the radix rows only. The loop benches print the largest fit
       residual of each stage, and convert shows the curvature (stage A up to 164 uV at ss_cold).
     - model bench: each stage's transfer per decision as c0 + c1 x + c3 x^3, measured at every corner and sample
       (fit residuals 2 to 95 uV); enob 9.47 to 9.52 bit, inl 0.43 to 0.46 LSB
   * - S2
     - Shorting the bottom plates in the gap leaves the old sample on the floating top plates, so the next sample
       carries history that no radix absorbs.
     - serious
     - The early phase rises at the start of the gap, so the top plates are at vcmi while the bottom plates are
       shorted; the gap is set by an RC delay and lies between 1 ns at ff_hot and 3 ns at ss_cold.
     - clock generator bench (reset_ns at every corner); switch block bench, the same -0.41 V input sampled after
       residues of +0.41 and -0.41 V, leaves 0.8 to 1.8 uV of the old sample at the input over the four corners
   * - S3
     - No edge is agreed between the logic's controls and the analog phases, so sel_ext can change before the top
       plates open, and ph and dec can be read on either side of their change.
     - serious
     - The logic launches every control and samples dec and ph on the falling clock edge; the phases turn over on the
       rising edge; the comparator latches force, force value and mid at its strobe.
     - sequencer test (it caught sel_ext released in the middle of cycle 0); loop benches with the logic in
       d_cosim; flow (port constraints against the falling edge at 28 MHz, setup slack 4.08 ns, hold
       0.092 ns); loop bench at the routed delay range's ends, 0.6 ns and 1.88 ns on every control, at every
       corner, outside CI (radix errors 0.0001 to 0.0027 %)
   * - S4
     - The power-down bench counts the supply only, while off switches to the references, vcm and the inputs leak
       from those sources at ff_hot.
     - serious
     - pd_current sums the magnitudes of the currents from the supply, both references, vcm and both inputs, with
       the input at positive full scale.
     - powerdown bench (3.33 uA at ff_hot, of which vcm 0.088 uA and the inputs and references below 0.001 uA)

Review of the first cut
-----------------------

The first cut was read against the specification, the plan and its netlists, with the figures of its whole run.
Nothing was simulated for the review itself. Each case was then repaired and covered as below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - A decision that resolves after the amplify phase has started discharges the second precharged dac bar too,
       so both dac sets close, the dac gives about zero and dec reports +-1 (up to about 450 LSB on the first
       decision).
     - fatal
     - Each bar's path runs through a lock gated by the other bar, with a feedback device that finishes a started
       discharge, so a late decision leaves the old value in the dac. dec is taken from the amplifying mdac's dac
       bar, not from the comparator.
     - late-decision bench (rows late_double_enables, late_dec_mismatches and late_exercised at ff_hot), and among
       the crossings at ss transistors with bcs passives
   * - F2
     - Amplify noise of 119 to 145 uV against the 60 uV budget, so 153 to 159 uV per step at 125 C against 90.
     - serious
     - The stability bench prints the .noise breakdown by device group, thermal and flicker apart, from 1 kHz to
       2 GHz (an estimate). Longer fold-node sinks lowered the amplify noise to 93 to 136 uV. The boosters dominate,
       and the budget needs about 2.3 times the capacitance and gm, over the 1 mW row, so the figure is listed.
     - stability bench (noise and its breakdown at every corner); model bench with the noise estimates (enob
       9.47 to 9.52 bit, dnl 0.34 to 0.40 LSB, radix spread 0.049 to 0.065 %); ota_noise listed
   * - F3
     - The booster's release NMOS sees about 1.85 V of Vds at ff_hot, and the boost falls while the gate is high,
       forward-biasing the pass PMOS's drain by about 1.2 V every phase.
     - serious
     - Two NMOS in series release the gate, the upper with its gate at vdd, clocked so that the gate falls before the
       boost, and a phase-gated device precharges the gate.
     - switch block bench, largest release Vds 1.43 V and largest forward bias 0.50 V at ff_hot, against 1.6 V in the
       kit's model cards
   * - F4
     - CI took 63 minutes on 8 cores and 3.6 core-hours of ngspice, the ramp alone 62 minutes.
     - serious
     - Loop benches start discharged, with no operating point, at a 2 ns print step, and end once their last frame
       is reported; block benches print at 1 ns; the drawn core is simulated with its fingers merged. Tighter
       tolerances stay, because doubling reltol or trtol moved a fitted radix by 0.0054 %.
     - the README's CPU table, from the closing run: 22 minutes on eight cores and 1.74 core-hours, the ramp 11
       minutes (3.82 core-hours on the earlier machine of the run of 75f20db); listed while that machine misses it
       (ci_cpu)
   * - F5
     - The gain-boosting amplifiers are feedback loops whose stability has not been shown.
     - serious
     - The stability bench breaks the booster loops in their reference line with the main and common-mode loops
       closed and prints the smallest margin; the amplify step is checked for a slow tail at 10 uV.
     - stability bench (booster_phase_margin, 54.0 to 56.8 degrees over the corners); OTA block bench (settling to
       10 uV within 43 to 57 ns)


Change to the wake-up sequence
------------------------------

A case found in the wake-up bench, not by a review, changed the logic's wake-up wait. The case and its cover are
kept here with the others; the change has not had a review of its own.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - At ss_cold, with the input deselected in the wake-up wait, stage A leaves 463 mV two cycles after the
       release, beyond the 409 mV fixed point of the loop's map, and the free-running loop latches with both OTAs
       at the rails until the first frame; the output common mode then steps by 8 mV when conversions start.
     - minor
     - Stage A samples the input in every cycle of the wait but the last, so the first frame still starts on the
       rising edge of sel_ext.
     - wakeup bench (step_a_common_mv and step_b_common_mv at every corner); logic bench and the sequencer test

Change to the logic's clocking
------------------------------

A case found by the power bench, not by a review, changed the calibration logic's clocking. It has not had a
review of its own.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Every logic register takes every 14 MHz edge, and the multiplier forms a weight each cycle: 3.2 mW.
     - serious
     - Clock gates for each register group; the 13 weights held in a table.
     - power bench (converter_power)
