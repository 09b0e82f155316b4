Design review
=============

The column plan was reviewed before design work by reviewers who had only the requirements and the plan, and who reported only faults that they could show with a concrete case. A second review of the plan later added cases S1 to S3. The plan was changed for every finding, and no limit of the specification was eased.

The last column names the test or run that covers each finding. Where that test does not exist yet, the finding's part stands in ``signoff/pending`` under the row named here, and the fix is carried in that part's description until it is built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - R_B stayed on the summing node between integrations, so C2 kept ramping through the sample phases and the amplifier sank 11 uA in reset. Idle lines sagged to 0 V and dumped 3.3 pC onto the summing node when they reconnected.
     - high
     - Every line is switched make-before-break between the summing node and VCOM and sits on the summing node only in its own integration.
     - Not built yet. Two-row bench at N = 1 and N = 8, ss_hot and ff_cold, under ``roic-*:cell:input_unit`` and ``roic-*:cell:column``.
   * - R2
     - The 20 uS of bolometer load on the summing node makes each integration lose G/(C_F w_u) of its current. The reference ramp is N times steeper, so a fixed 4 MHz amplifier gave a gain ratio of 0.82 at N = 2.
     - high
     - The Miller capacitor is split in the C1:C2 ratio and switched with the feedback capacitor. The ``amp`` Miller capacitor is an array of MIM units on one bottom plate, ready to be split.
     - Not built yet. Hand-model gain-ratio test at N = 2 and N = 8 and the cds_residual row, under ``roic:check:hand_model`` and ``column_*:spec:cds_residual``.
   * - R3
     - cds_residual ran at tt only, while the on-resistance mismatch of the signal and reference switches gives about 3.8 mV sigma at ss_hot.
     - high
     - cds_residual holds at all three corners, and the switch pair is matched to under 5 ohm sigma at ss_hot.
     - Not built yet. cds_residual at every corner, under ``column_*:spec:cds_residual``.
   * - R4
     - A sigma row cannot see a systematic residual such as (N - 1) Q/C_INT.
     - medium
     - Binding row cds_offset, within 20 mV of zero at every corner.
     - Not built yet. ``column_*:spec:cds_offset``.
   * - R5
     - The loop bench left out the sampling phases, where an amplifier at 60 deg in the other phases had 33 to 48 deg, and the buffer loops had no row.
     - medium
     - loop_pm covers all five integrator phases at every built N and both buffer loops, and amp_gain covers every amplifier cell.
     - amp_gain on ``amp`` runs in signoff at three corners after extraction. loop_pm is not built yet, under ``column_*:spec:loop_pm``.
   * - R6
     - The hand-model ratio check divided 0 by 0 with R_CDS = R_B, and plain equation (2) was off by up to 21 percent from switch resistance alone.
     - medium
     - The ratio is measured with equal currents in both integrations, and the hand value includes switch resistance and ramp lag.
     - Not built yet, under ``roic:check:hand_model``.
   * - R7
     - I_S = VCOM/R_S is a hyperbola, so an R_S sweep showed 7 percent gain error at 0.6 V and 2.7 V even for an ideal column.
     - medium
     - The range bench sweeps VDET, which moves I_INT linearly, and refers the gain to I_INT from equation (1).
     - Not built yet, under ``column_*:spec:range_low`` and ``range_high``. The swing of ``amp`` alone is in ``doc/amp.rst``.
   * - R8
     - Both held values of a row exist together for only 5 us at N = 2 and 2 us at N = 8.
     - medium
     - The read window is stated in the timing and the readout amplifier is sized for it.
     - Not built yet. Two-row bench at N = 8 with the bus load, under ``roic-*:cell:sample_hold``.
   * - R9
     - N = 1 was accepted but never built or benched, and the arrays rule took the centroid of an empty C1.
     - medium
     - integrator_n1 and column_n1 are built and signed off, and the arrays rule fails on an undeclared empty device.
     - The command line builds N = 1 (``tests/test_cli.py``). The cells at N = 1 are not built yet, under ``roic-*:cell:integrator`` and ``roic:check:array_rule``.
   * - R10
     - On 2 cores CI needed about 46 minutes of simulation.
     - medium
     - CI is budgeted by run count, and stretch samples are cut before any binding row.
     - Stage times on 8 and 2 cores in ``doc/ci_times.rst``.
   * - R11
     - Square MIM arrays are 60 um to 80 um wide against the 25 um pitch row.
     - low
     - Unit size and core shape are parameters of the array generator.
     - Not built yet, under ``roic-*:cell:mim_array`` and the pitch stretch row.
   * - S1
     - The loop bench puts the 2 pF line on the summing node in every phase, but no line is connected in reset or sampling. Sampling V_REF at N = 2 has a feedback factor of 0.88 (1.5 pF against 0.2 pF of input parasitics), not the 0.41 that the bench sees, and 0.65 against 0.15 at N = 8 with one eighth of the Miller capacitor. A loop that prints 60 deg then has about 46 deg at N = 2 and 23 deg at N = 8.
     - high
     - The loop bench loads each phase with exactly what the timing table connects, so there is no line in reset or sampling. The integrator description states which Miller sections are connected in each reset.
     - Not built yet, under ``roic-*:cell:integrator:phase_loads`` and ``column_*:spec:loop_pm``.
   * - S2
     - After reset the summing node sits at VCOM + Vos, while idle lines sit at VCOM. Steering a 2 pF line onto it moves the output by 1.33 Vos on C2 at N = 2 and by 0.67 Vos on C1 + C2, so 0.67 Vos stays in V_SIG minus V_REF. With 3 mV of offset sigma that is 2.0 mV, and 2.4 mV with the budgeted 1.4 mV, against 2 mV. The factor is 4.7 at N = 8.
     - high
     - Each integration's lines are steered onto the summing node during the reset before it, and the integration starts when PHI_RST opens. Amplifier offset enters the residual budget.
     - Not built yet, under ``roic-*:cell:column:line_offset`` and ``column_*:spec:cds_residual``.
   * - S3
     - The column bus capacitance has no value and no row checks the read time. With 10 pF, a read from 2.7 V to 1.65 V and then to 0.6 V on 3 uA takes 7 us against the 5 us window at N = 2.
     - medium
     - The column states its largest bus capacitance, and every column and readout-loop bench uses it. The range and residual benches take both reads within the window.
     - Not built yet, under ``roic-*:cell:sample_hold:bus_load``.
