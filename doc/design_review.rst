Design review
=============

The column plan was reviewed before design work by reviewers who had only the requirements and the plan, and who reported only faults that they could show with a concrete case. A second review of the plan added cases S1 to S3, a review of the revised plan added cases T1 to T5, a review of the hold-capacitor timing added cases U1 to U5, and a review of the documents added case U6. The plan was changed for every finding, and no limit of the specification was eased.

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
     - Every line is steered between the summing node and VCOM and sits on the summing node only from the reset before its integration to the end of it. Idle lines are parked on VCOM.
     - ``input_unit`` steers every line between SUM and VCOM, and the ``row`` testbench runs the lines through five rows with the hold capacitors. The two-row testbench of the column at N = 1 and N = 8, ss_hot and ff_cold, is not built yet, under ``roic-*:cell:column``.
   * - R2
     - The 20 uS of bolometer load on the summing node makes each integration lose G/(C_F w_u) of its current. The reference ramp is N times steeper, so a fixed 4 MHz amplifier gave a gain ratio of 0.82 at N = 2.
     - high
     - The Miller capacitor is split in the C1:C2 ratio and switched with the feedback capacitor. The Miller capacitor of ``amp`` is a 16-unit MIM array in sections CM1 and CM2 in the C1:C2 unit ratio of the build's N, joined until the integrator switches them (``doc/amp.rst``).
     - ``integrator_n2`` to ``integrator_n8`` switch the CM1 section with PHI_MIL (``doc/integrator.rst``). The hand-model gain-ratio test at N = 2 and N = 8 (``tests/test_integrate.py``) runs and misses on both kits, for example +5.5 percent at N = 2 and +30.5 percent at N = 8 on the SKY130 schematic at commit 70dca54, because the line switches leave 100 to 170 fC on the summing node and the amplifier's w_u is 1.1 to 1.45 MHz rather than 4 MHz. The misses are listed in the test and under ``roic:check:hand_model``. cds_residual is not built yet.
   * - R3
     - cds_residual ran at tt only, while the on-resistance mismatch of the signal and reference switches gives about 3.8 mV sigma at ss_hot.
     - high
     - cds_residual holds at all three corners, and the switch pair is matched to under 5 ohm sigma at ss_hot.
     - The row ``switch_pair_mismatch`` holds the sigma of the on-resistance difference of two extracted ``switch_line`` cells, over 40 samples at ss_hot, under 5 ohm on both kits. ``signoff run signoff/column_KIT.toml`` in CI at commit 741b1ba gave 1.80 ohm on SKY130 and 1.41 ohm on SG13G2, against a Pelgrom hand estimate of 2.0 ohm on SKY130 (``doc/primitives.rst``). cds_residual at every corner is not built yet, under ``column_*:spec:cds_residual``.
   * - R4
     - A sigma row cannot see a systematic residual such as (N - 1) Q/C_INT.
     - medium
     - Binding row cds_offset, within 20 mV of zero at every corner.
     - Not built yet. ``column_*:spec:cds_offset``.
   * - R5
     - The loop bench left out the sampling phases, where an amplifier at 60 deg in the other phases had 33 to 48 deg, and the buffer loops had no row.
     - medium
     - loop_pm covers all five integrator phases at every built N and both buffer loops, and amp_gain covers every amplifier cell.
     - amp_gain on ``amp`` runs in ``signoff run`` at three corners after extraction on both kits. The ``loop`` bench prints all six phases of ``integrator_n1`` to ``integrator_n8``, and loop_pm is met after extraction at tt, ss_hot and ff_cold, lowest 64.4 deg on SKY130 at commit d6f5959 (``signoff run signoff/column_sky130.toml --only drc,lvs,pex,spec``) and 69.2 deg on SG13G2 at commit b41b54f (``signoff sim signoff/column_sg13g2.toml loop``), both at ff_cold (see the integrator loop margins document). ``signoff run`` in CI runs the same rows. The buffer loops are not built yet, under ``roic-*:cell:amp_buffer``.
   * - R6
     - The hand-model ratio check divided 0 by 0 with R_CDS = R_B, and plain equation (2) was off by up to 21 percent from switch resistance alone.
     - medium
     - The ratio is measured with equal currents in both integrations, and the hand value includes switch resistance and ramp lag.
     - ``roic.model`` carries switch resistance, ramp lag and line charge, and ``tests/test_integrate.py`` measures the ratio with R_S = R_CDS = 145 kOhm. The tests run ``signoff sim signoff/study_KIT.toml integrate cint_ratio --schematic --corner tt`` and miss every limit on both kits at commit 70dca54 (``doc/integrator.rst``), and they still miss in CI at commit c87951a, so they stand as listed misses under ``roic:check:hand_model``.
   * - R7
     - I_S = VCOM/R_S is a hyperbola, so an R_S sweep showed 7 percent gain error at 0.6 V and 2.7 V even for an ideal column.
     - medium
     - The range bench sweeps VDET, which moves I_INT linearly, refers the gain to I_INT from equation (1), and holds the gain error against the mid-range gain of the same corner.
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
     - ``cint_n1`` is built on both kits with no C1 unit and the header ``array C1=empty C2``, and ``amp_miller`` declares CM1 empty at N = 1 the same way. ``cint_n1`` passes drc, lvs and pex in ``signoff run signoff/column_KIT.toml`` in CI at commit 741b1ba, and the arrays rule passes every array at N = 1, 2, 4 and 8 on both kits in the same CI run. The rule fails an empty device that is not declared empty (``test_header_errors`` in ``tests/test_arrays.py``). ``integrator_n1`` is built on both kits, with ``cint_n1`` and the unsplit ``amp_n1``, and passes drc, lvs and pex. column_n1 is not built yet, under ``roic-*:cell:column``.
   * - R10
     - On 2 cores CI needed about 46 minutes of simulation.
     - medium
     - CI is budgeted by run count, and stretch samples are cut before any binding row.
     - Stage times on 8 and 2 cores in ``doc/ci_times.rst``.
   * - R11
     - Square MIM arrays are 60 um to 80 um wide against the 25 um pitch row.
     - low
     - Unit size and core shape are parameters of the array generator.
     - The cint and chold cells are 2 x 8 cores of 3 um wide units in a dummy ring. ``cint_n1`` to ``cint_n8`` are 23.20 um wide on SKY130 and 23.18 um on SG13G2, and ``chold`` 24.00 um and 23.98 um, at 335 um to 600 um of height (GDS of ``make build`` at commit 741b1ba, ``doc/primitives.rst``). The pitch stretch row on column_n2 is not built yet, under ``roic-*:cell:column``.
   * - S1
     - The loop bench puts the 2 pF line on the summing node in every phase, but no line is connected while sampling. Sampling V_REF at N = 2 has a feedback factor of 0.88 (1.5 pF against 0.2 pF of input parasitics), not the 0.41 that the bench sees, and 0.65 against 0.15 at N = 8 with one eighth of the Miller capacitor. A loop that prints 60 deg then has about 46 deg at N = 2 and 23 deg at N = 8.
     - high
     - The loop bench loads each phase with exactly what the timing table connects, with no line while sampling. The timing table gives the Miller sections of each phase: all of them in reset and in both sample phases, and only the C2 sections during the reference integration.
     - The ``loop`` bench loads each of the six phases with the lines, hold capacitors and Miller sections of the table in ``doc/integrator_loop.rst``, no line while sampling, and prints every integrator in every phase. loop_pm holds after extraction at three corners on both kits (see R5).
   * - S2
     - After reset the summing node sits at VCOM + Vos, while idle lines sit at VCOM. Steering a 2 pF line onto it at the start of an integration leaves 0.67 Vos in V_SIG minus V_REF at N = 2 and 4.7 Vos at N = 8.
     - high
     - Each integration's lines join the summing node during the reset before it and leave break before make at its end, so no line charge and no VCOM path reaches the feedback capacitor while charge is counted. The offset of every amplifier cell is measured by Monte Carlo and given in its document.
     - The offset of ``amp`` is 3.1 mV sigma on SKY130 (commit d6f5959, after a resize for offset, 10.7 mV at commit 441fe1a) and 4.4 mV on SG13G2 (commit be47d3e) at tt over 40 seeds, and that of the integrator's ``amp_n2`` 3.2 mV and 3.3 mV, from ``signoff sim signoff/study_KIT.toml amp_offset amp_n2_offset --samples 40`` on the extracted netlists (see the Offset section of the Miller amplifier document). Lines and residual are not built yet, under ``roic-*:cell:column:line_offset`` and ``column_*:spec:cds_residual``.
   * - S3
     - The column bus capacitance had no value and no row checked the read time. With 10 pF, a read from 2.7 V to 1.65 V and then to 0.6 V on 3 uA takes 7 us against the 5 us window at N = 2.
     - medium
     - VOUT drives at most 3 pF. Each value is read in its own slot, the shortest being 3 us at N = 8, and settles within 1 mV there.
     - Not built yet, under ``roic-*:cell:sample_hold:bus_load``.
   * - T1
     - C_RS and C_SS shared one top-plate switch, so reading V_SIG of row k while C_RS sampled row k + 1 opened the readout loop and sent VOUT to a rail exactly when the benches read.
     - high
     - C_RS and C_SS have separate top-plate nodes and switches (PHI_TR, PHI_TS). A read switch is never closed while its capacitor samples, and RD_REF and RD_SIG are never high together.
     - Not built yet. Two-row bench at N = 8 under ``roic-*:cell:sample_hold``.
   * - T2
     - No control kept C1 out of the feedback in sample V_REF. Following PHI_REF halved V_REF minus VCOM at N = 2, and following PHI_SR left a gap in which C1 met the floating summing node.
     - high
     - PHI_C1 changes only while PHI_RST is high, every edge of a row keeps its order with at least 20 ns between edges, and PHI_MIL reconnects the C1 Miller sections only after the lines have left.
     - The integrators have PHI_C1 and PHI_MIL as separate controls, and the ``loop`` bench runs each reset with C1 out and in. The two-row bench with every ordered edge pair at its minimum spacing, cds_offset and cds_residual is not built yet, under ``roic-*:cell:column``.
   * - T3
     - The lines leave the summing node while it lags by v_x, so C_line v_x never reaches the feedback capacitor and is divided by C2 in one integration and by C1 + C2 in the other. The gain ratio is 0.997 at N = 2 and 0.982 at N = 8.
     - medium
     - The C2 Miller sections are smaller than the plain ratio by k = (G + N C_line/T_INT)/(G + C_line/T_INT), 1.012 at N = 2 and 1.086 at N = 8, with a trim unit where needed.
     - The equal-gain condition is CM1/CM2 = N k - 1 (``roic.model.miller_ratio``). The integrators reach it within 0.4 percent on both kits after extraction, strays on X and XM included, with ``signoff sim signoff/study_KIT.toml miller_split_n2 miller_split_n4 miller_split_n8 --corner tt`` at commit 0e4d5db (``doc/integrator.rst``), and ``tests/test_integrator.py`` runs the same testbenches with a 1 percent limit. The hand-model gain-ratio test still misses, under ``roic:check:hand_model``.
   * - T4
     - The CI table undercounted runs. Each kit makes about 340 runs, which did not fit 60 minutes on 2 cores at the cost first assumed.
     - medium
     - Every run is counted, a bench prints all its configurations from one run, column benches are written for speed, and the cost of one residual run is measured when the column first exists.
     - Stage times on 2 cores in ``doc/ci_times.rst``: 45.8 min at commit c87951a with the integrators and their loop bench. The residual run is not built yet.
   * - T5
     - A make-before-break input unit put VCOM on the summing node through two closed switches at the end of each integration, and the float of LINE_B and LINE_C in the gap was understated.
     - low
     - The input unit is break-before-make with a local non-overlap gap of at least 5 ns, and the float is described as it is.
     - ``input_unit`` makes the gap from each control itself. The project rows ``input_gap`` (at least 5 ns) and ``input_gap_longest`` (at most 30 ns) hold it after extraction at every corner, 7.5 ns to 23.7 ns on SKY130 and 6.6 ns to 23.2 ns on SG13G2 in ``signoff run signoff/column_KIT.toml`` at commit 162778b. The two-row testbench at N = 8 is not built yet, under ``roic-*:cell:column``.
   * - U1
     - The hold capacitor joined the output late in the reset with its last value on it, up to 1.05 V from VCOM, and the output also came back from the previous held value, while every testbench ran one row from rest. An unsettled summing node at the start of a count moves V_REF - V_SIG by about 0.4 times the error at N = 2, and C_RS always brings the previous row's V_REF.
     - high
     - The hold capacitor joins at the start of the reset. A reset leaves no trace of the row before it, which a two-row testbench holds.
     - The ``row`` testbench runs five rows in a chain and holds the change of the zero-current V_SIG - V_REF after a row that ends near 2.7 V against one that ends near 0.6 V under 1 mV at N = 2 (``row_memory``, and ``row_memory_n8`` as a stretch row). The hold cell clears each capacitor to VCOM before it joins, and the reset before the reference lasts 3 us. The row is met at every corner on both kits, under 0.1 mV, in ``signoff sim signoff/column_KIT.toml row --at tref=3u`` at commit 4774d82 (see Memory in the row document).
   * - U2
     - The plan's own runs gave about 2 percent gain mismatch at N = 2 (extracted, tt), about 2.3 mV of residual sigma against the 2 mV row, and the plan treated it as an offset.
     - high
     - The residual budget names the gain mismatch, and its source is found before the row is built further, with PHI_MIL held high, an ideal sample and a longer reset before the signal.
     - The three runs are in the row document. The Miller trim is now set for the whole summing-node capacitance C_S, 5.3 pF on SKY130 and 5.6 pF on SG13G2 (``sum_node`` testbench), not the 2 pF line alone. ``row_gain_match`` holds the change of V_SIG - V_REF at the range ends within 3.5 mV at N = 2 and is not met yet. It stands in ``signoff/pending`` with its figures.
   * - U3
     - PHI_MIL rose 20 ns after PHI_RST, so each reset before the signal started as a follower with only the C2 Miller sections, with 32 to 37 deg of two-pole margin at N = 8.
     - medium
     - PHI_MIL rises on the edge that starts the reset.
     - The ``loop`` testbench runs both resets and both counts with PHI_MIL high from the first edge of each reset, the lines of the count that follows and its hold capacitor joined, and loop_pm holds every margin at 60 deg or more after extraction at tt, ss_hot and ff_cold on both kits (see the integrator loop margins document).
   * - U4
     - The hand-model test against plain equation (2) within 25 percent fails on a correct column, because the built row keeps only part of equation (2), and that part moves with the corner. After extraction at N = 2, V_REF of the 140 kOhm row is 0.51, 0.41 and 0.64 of equation (2) at tt, ss_hot and ff_cold on SKY130, and 0.46, 0.40 and 0.54 on SG13G2 (Results in the row document).
     - medium
     - That case stays in as a listed miss with its reason, and a third test holds the swing between 0.4 and 0.8 of plain equation (2).
     - ``tests/test_row.py`` holds the swings of the row testbench at 140 kOhm and 160 kOhm between 0.4 and 0.8 of plain equation (2) on the schematic of both kits at tt. The swing tests of the hand model on the row testbench with the zero-current values taken off are not written yet, under ``roic:check:hand_model``.
   * - U5
     - The CI budget assumed 20 s for a column run, while the nearest measured extracted run took 48 s, so the column alone would take about 63 min on 8 cores.
     - medium
     - CI runs on the project's 8-core machine, and the column's runs must average under 30 s, measured on a stand-in row before the column testbenches are written.
     - The cost of one extracted row run on each kit and the stage times are in ``doc/ci_times.rst``. The switches now have no end dummies or dummy rows, which took about 40 percent of the devices out of the row and loop testbenches.
   * - U6
     - With R_B on VDDA, which Table I calls V_DD, each count integrates (VDDA - 2·VCOM)/R_B, 2 uA at ss_hot and ff_cold, and OUT rails.
     - medium
     - VDET is a rail of its own at 2·VCOM.
     - Documents only (integrator document, Equations).
