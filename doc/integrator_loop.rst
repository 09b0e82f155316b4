Integrator loop margins
=======================

The ``loop`` bench (``benches/loop.sp``) prints the phase margin of every integrator cell in every phase of a row, and the ``loop_pm`` row holds each value to at least 60 deg. One deck instantiates ``integrator_n1``, ``integrator_n2``, ``integrator_n4`` and ``integrator_n8`` once for each phase, so a single run per corner prints all 23 margins under ``loop.phase_margin_deg``.

Probe
-----

Each integrator has its loop broken between OUT and FB, where the column joins the two pins in metal. The probe is Tian's double injection: one AC sweep injects a voltage in series between OUT and FB, and a second sweep injects a current into FB. The bench combines the two into the loop gain

.. math::

   T = \frac{T_v T_i - 1}{T_v + T_i + 2}, \quad T_v = -\frac{v_{OUT}}{v_{FB}}, \quad T_i = \frac{i_{OUT}}{i_{FB}}

where the currents are those leaving the injection point towards the amplifier and towards the capacitors. The result does not depend on the impedance on either side of the break, which matters here because the amplifier's output impedance near the crossover is not small against the feedback network. The margin is 180 deg plus the phase of T at its last falling unity-gain crossing. The formula was checked against the analytic loop gain of a two-stage behavioural model with a finite output resistance before the bench was written.

An integrating or sampling loop has no DC feedback, so each configuration gets a 1 GH inductor from FB to SUM. It holds OUT at VCOM for the operating point and is an open circuit above a few hertz, so the loop at its crossover is the integrator's own. The far end of every bolometer is moved to VCOM. With VDET, CAL_OUT and ground the inductor would carry the net bolometer current and move the output, while at VCOM no DC current flows and the operating point is that at the start of an integration. The small-signal load is unchanged, because all four far ends are AC grounds. The deck also sets ``rshunt=1e12``, which gives the plates behind open switches a DC path, and starts OUT, FB and SUM of every loop at 1.65 V with ``.nodeset``, without which the operating point of the 23 loops needs source stepping.

Phase loads
-----------

Each configuration carries exactly what the timing table connects to the integrator in that phase. The lines are ``switch_line`` pairs, one switch to SUM and one to VCOM, with a 150 kOhm bolometer on each line and 2 pF on LINE_S and LINE_CDS. All four pairs are present in every phase, so SUM always sees the off capacitance of the switches that are open. The hold capacitors are the ``chold`` array with its bottom plates switched to OUT and its top plates switched to VCOM by ``switch_sample`` cells, open except in the phase that samples onto them.

.. list-table:: Controls of each configuration (1 is VDDA, 0 is VSSA)
   :header-rows: 1

   * - Configuration
     - PHI_RST
     - PHI_C1
     - PHI_MIL
     - Lines on SUM
     - Hold capacitor on OUT
   * - reset_ref, reset before the reference integration
     - 1
     - 0
     - 1
     - B, C, CDS
     - none
   * - ref, reference integration
     - 0
     - 0
     - 0
     - B, C, CDS
     - none
   * - sample_ref, sample V_REF
     - 0
     - 0
     - 1
     - none
     - C_RS
   * - reset_sig, reset before the signal integration
     - 1
     - 1
     - 1
     - B, C, S
     - none
   * - sig, signal integration
     - 0
     - 1
     - 1
     - B, C, S
     - none
   * - sample_sig, sample V_SIG
     - 0
     - 1
     - 1
     - none
     - C_SS

PHI_C1 changes during each reset, so both of its states are printed there. ``integrator_n1`` has no PHI_C1 and no PHI_MIL, and prints one reset with lines B, C and CDS. Its reference and signal configurations differ only in which 150 kOhm, 2 pF line is joined, as do its two sample configurations, so they print the same margins.

Margins
-------

The reset and both sample phases have a feedback factor near 1 and the whole Miller capacitor, so their margins are those of the amplifier with its load, about 70 deg. The integrating phases cross over where the feedback factor has its pole, G/(C_F + C_SUM), about 0.4 MHz, and keep more than 130 deg. The Miller split makes w_u C_F equal in both integrations, so their loop gains match. The sample V_REF margin rises with N, because C2 alone is a smaller feedback factor with the whole Miller capacitor.

.. list-table:: Phase margin (deg) and crossover (MHz), SKY130, tt, schematic
   :header-rows: 1

   * - Phase
     - N = 1
     - N = 2
     - N = 4
     - N = 8
   * - reset_ref
     - 70.4, 1.13
     - 69.8, 1.10
     - 70.2, 1.08
     - 70.9, 1.04
   * - ref
     - 134.4, 0.42
     - 135.8, 0.53
     - 139.1, 0.57
     - 145.8, 0.51
   * - sample_ref
     - 70.8, 1.20
     - 72.6, 1.03
     - 76.7, 0.80
     - 81.2, 0.54
   * - reset_sig
     -
     - 69.3, 1.10
     - 69.7, 1.08
     - 70.5, 1.04
   * - sig
     - 134.4, 0.42
     - 134.5, 0.40
     - 136.2, 0.38
     - 140.1, 0.34
   * - sample_sig
     - 70.8, 1.20
     - 69.6, 1.16
     - 70.0, 1.13
     - 70.7, 1.09

The table comes from ``signoff sim signoff/column_sky130.toml loop --schematic --corner tt -j 2`` at commit d3d5b02, read from the run's ``run.log``, where each margin follows its ``loop CONFIGURATION`` label.

Step cross-check
----------------

``benches/loop_step.sp`` closes ``integrator_n2`` in the reset before the reference integration, with the same lines and hold capacitors as that configuration, and steps the integrator's VCOM pin by 10 mV. ``tests/test_loop.py`` runs both benches at tt on the schematic, converts the overshoot into the margin that a two-pole loop needs for it, and requires the probe's margin within 10 deg of that value. A margin off by 20 deg fails it. Above 76.4 deg a two-pole loop does not overshoot, so a step without overshoot bounds the margin from below only.

.. list-table:: Step cross-check, tt, schematic
   :header-rows: 1

   * - Kit
     - Probe margin, n2_reset_ref (deg)
     - Overshoot (percent)
     - Margin implied by the overshoot (deg)
   * - SKY130
     - 69.8
     - 0.109
     - 73.8
   * - SG13G2
     - see below
     - 0.417
     - 72.4

The overshoot comes from ``signoff sim signoff/study_KIT.toml loop_step --schematic --corner tt -j 2`` at commit 79364da.

Cost
----

One SKY130 run of ``loop`` on the schematic took 82 s of wall time at tt (``time signoff sim signoff/column_sky130.toml loop --schematic --corner tt -j 2``, commit d3d5b02). Most of it goes to reading the models for 23 copies of the integrator with its eight line switches and four sample switches. Before the nodesets and KLU the same deck took 4 min 45 s, nearly all of it in the operating point.

On the extracted netlists the deck is not yet usable. ``signoff sim signoff/column_KIT.toml loop --corner tt -j 2`` at commit 6a5a0fa was stopped after 15 min on both kits. The SKY130 run was still reading its netlist, and the SG13G2 run had fallen back to gmin stepping for its operating point. No post-layout margin, corner, crossing or fault run exists yet, so ``loop_pm`` stays open.
