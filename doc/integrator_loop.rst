Integrator loop margins
=======================

The ``loop`` bench prints the phase margin of every integrator cell in every phase of a row, and the ``loop_pm`` row holds each value to at least 60 deg after extraction at tt, ss_hot and ff_cold. One deck holds ``integrator_n1``, ``integrator_n2``, ``integrator_n4`` and ``integrator_n8``, each with its own lines and hold capacitors, and steps all four through both resets and both counts of a row with ``alter`` on the control sources. A single run per corner so prints 16 margins under ``loop.phase_margin_deg``. Each kit has its own deck, ``benches/loop_sky130.sp`` and ``benches/loop_sg13g2.sp``, which differ only in how they reach the operating point (see Operating point).

Probe
-----

Each integrator has its loop broken between OUT and FB, where the column joins the two pins in metal. The probe is Tian's double injection: one AC sweep injects a voltage in series between OUT and FB, and a second sweep injects a current into FB. The bench combines the two into the loop gain

.. math::

   T = \frac{T_v T_i - 1}{T_v + T_i + 2}, \quad T_v = -\frac{v_{OUT}}{v_{FB}}, \quad T_i = \frac{i_{OUT}}{i_{FB}}

where the currents are those leaving the injection point towards the amplifier and towards the capacitors. The result does not depend on the impedance on either side of the break, which matters here because the amplifier's output impedance near the crossover is not small against the feedback network. The margin is 180 deg plus the phase of T at its last falling unity-gain crossing, found by linear interpolation in log frequency on a sweep of 10 points a decade from 10 kHz to 100 MHz. On an earlier form of the deck, 40 points a decade moved the extracted SKY130 margins at tt by less than 0.1 deg.

An integrating or sampling loop has no DC feedback, so each integrator gets a 1 TH inductor from FB to SUM. It holds OUT at VCOM for the operating point and resonates with the smallest feedback capacitor (C2 at N = 8, 375 fF) near 260 Hz, well below the sweep. The far end of every bolometer is moved to VCOM, so no DC current flows through the inductor and the operating point is that at the start of an integration. VDET, CAL_OUT and ground are AC grounds like VCOM, so the small-signal load is unchanged.

In the integrations the feedback factor falls with frequency as fast as the amplifier's gain, so the loop gain stays near w_u C_F / G, roughly 0 dB, over the whole band below the amplifier's second pole. Where it stays under 0 dB across the sweep the loop has no crossover at which to lose phase, and the bench prints ``no unity-gain crossing above 10 kHz``, the peak loop gain in dB, and a margin of 180 deg. Note that this flat loop gain near 1 is also why the integrator lags the ideal ramp (``doc/integrator.rst``).

Phase loads
-----------

Each phase carries exactly what the timing table connects to the integrator. Every line has its 150 kOhm bolometer, and LINE_S and LINE_CDS carry 2 pF. The lines sit on the input unit's own switch cells: ``switch_pair`` joins LINE_S and LINE_CDS to SUM, and ``switch_line`` cells join LINE_B and LINE_C and park every line on VCOM. All of them are present in every phase, so SUM always sees the off capacitance of the switches that are open. The cells are driven straight from the controls, without the input unit's gap logic and wiring: with the ``input_unit`` cell itself every operating point of the four-integrator deck took minutes of gmin and source stepping, and the runs did not end within signoff's 30 minutes (one integrator with its input unit took 10 s for its operating point against 0.2 s without it). The hold capacitor of the count is the ``hold`` cell, joined to OUT from the reset before its count to the end of the count, with its clear off.

.. list-table:: Controls of each phase (1 is VDDA, 0 is VSSA)
   :header-rows: 1

   * - Phase
     - PHI_RST
     - PHI_C1
     - PHI_MIL
     - Lines on SUM
     - Hold capacitor on OUT
   * - reset_ref, reset before the reference count
     - 1
     - 0
     - 1
     - B, C, CDS
     - C_RS
   * - ref, reference count
     - 0
     - 0
     - 0
     - B, C, CDS
     - C_RS
   * - reset_sig, reset before the signal count
     - 1
     - 1
     - 1
     - B, C, S
     - C_SS
   * - sig, signal count
     - 0
     - 1
     - 1
     - B, C, S
     - C_SS

Each reset has the whole Miller capacitor from its first edge, because PHI_MIL rises on the edge that starts it. PHI_C1 changes during each reset, so each reset is printed with C1 out (reset_ref) and in (reset_sig). ``integrator_n1`` has no PHI_C1 and no PHI_MIL, so its two resets differ only in which 2 pF line and which hold capacitor are joined, as do its two counts.

Operating point
---------------

The SKY130 deck reaches its operating point by Newton iterations from node sets on OUT, FB and SUM, with a 1 TOhm shunt (``rshunt``) on every node for the plates behind open switches. On the extracted SG13G2 netlists these iterations do not converge, and gmin and source stepping fail after several minutes before a transient operating point takes over, which made one corner run take over 20 min. The SG13G2 deck therefore adds node sets on the first-stage output, the mirror node and the tail of each amplifier, uses 1 GOhm shunts, and loosens abstol to 0.1 nA and vntol to 0.1 mV. Every operating point of its runs then converges by Newton. A 1 GOhm shunt is far above the impedance of every node from 10 kHz up, but it moves OUT by about 10 mV. Against a transient operating point with 1 TOhm shunts, the SG13G2 reset margins at tt read 0.9 to 1.2 deg higher. The node sets name the amplifier's nets both as the schematic (``xN.xamp.x``) and as the extracted netlist (``xN.xamp_x``) has them, and ngspice ignores the names that a run does not have with a warning. The same node sets slow the SKY130 deck down, because its Newton iterations then fail and fall back to gmin stepping, so the SKY130 deck keeps its three node sets.

Nulling resistor
----------------

The first extracted runs, without a nulling resistor, gave 58.6 deg in reset_sig of ``integrator_n2`` and 59.1 deg in the resets of ``integrator_n1`` on SKY130 at ff_cold, under the 60 deg of ``loop_pm``, with 63.6 deg at tt. In reset the amplifier drives the 2 pF CDS line through the reset and line switches, and extraction adds the Miller array's lanes to the first-stage output, which lowers the second pole. A resistor in series with the Miller capacitor was swept on the SKY130 schematic at ff_cold: 0, 10, 20 and 40 kOhm gave 66.1, 70.8, 75.4 and 84.4 deg in the worst phase. ``amp`` now has a PMOS in triode with its gate on VSSA from the first-stage output X to the Miller node XM (``miller_resistor``). In the amplifier it is about 62 kOhm on SKY130 (1.0 um / 8.5 um since commit 4434ea7, 5.5 um from commit d6f5959 and 4 um before) and 23.6 kOhm on SG13G2 at tt, and the Nulling resistor section of the Miller amplifier document gives every corner. It falls at ff_cold, where the margin is lowest, and rises at ss_hot, where the margin has room.

Margins
-------

The reset and both sample phases have a feedback factor near 1 and the whole Miller capacitor, so their margins are those of the amplifier with its load, 64 to 93 deg on SKY130. In reset the loop also carries the 2 pF line, and ``integrator_n1`` has the largest Miller-section share on X, so its resets set the minimum on both kits. The sample V_REF margin rises with N, because C2 alone is a smaller feedback factor with the whole Miller capacitor. The integrations cross over where the feedback factor has its pole, or not at all.

.. list-table:: Lowest margin after extraction (deg)
   :header-rows: 1

   * - Kit
     - tt
     - ss_hot
     - ff_cold
     - Where
   * - SKY130, commit 2419074
     - 73.1
     - 82.5
     - 63.7
     - integrator_n1 in reset_sig
   * - SG13G2, commit 2419074
     - 67.1
     - 70.6
     - 64.4
     - integrator_n1 in reset_ref
   * - SKY130, commit d6f5959
     - 72.7
     - 80.3
     - 64.4
     - integrator_n1 in either reset
   * - SKY130, commit b41b54f
     - 73.0
     - 79.2
     - 66.2
     - integrator_n1 in either reset
   * - SG13G2, commit b41b54f
     - 72.1
     - 75.7
     - 69.2
     - integrator_n1 in either reset

The rows of commit 2419074 are the four phases with the hold capacitor joined in reset, from ``signoff sim signoff/column_KIT.toml loop -j 3``, which took 159 s on SKY130 and 118 s on SG13G2 for the three corners. With the hold capacitor joined in reset the SKY130 margin of integrator_n1 at ff_cold fell to 58.1 deg with the 5.5 um nulling resistor, and 7.0 um gave 60.3 deg and 8.5 um 62.4 deg, so the resistor is now 8.5 um. The older rows had six phases and no hold capacitor in reset. The SKY130 row of commit d6f5959 is from ``signoff run signoff/column_sky130.toml --only drc,lvs,pex,spec -j 2``, and the rows of commit b41b54f from ``signoff sim signoff/column_KIT.toml loop -j 3``. The SKY130 resize of the amplifier for offset (see the Offset section of the Miller amplifier document) puts the load mirror's pole near 7 MHz, which the longer nulling resistor offsets at tt and ss_hot but not fully at ff_cold.

.. list-table:: Phase margin (deg) and crossover (MHz), SKY130, ff_cold, extracted, commit d6f5959
   :header-rows: 1

   * - Phase
     - N = 1
     - N = 2
     - N = 4
     - N = 8
   * - reset_ref
     - 64.5, 1.40
     - 68.5, 1.18
     - 73.3, 1.03
     - 79.2, 0.83
   * - ref
     - 124.7, 0.51
     - 132.3, 0.46
     - 145.1, 0.34
     - no crossing
   * - sample_ref
     - 72.8, 1.23
     - 80.0, 0.78
     - 86.0, 0.45
     - 89.5, 0.21
   * - reset_sig
     - 64.4, 1.40
     - 67.4, 1.17
     - 72.2, 1.02
     - 78.2, 0.82
   * - sig
     - 124.7, 0.51
     - 134.2, 0.36
     - 150.0, 0.22
     - no crossing
   * - sample_sig
     - 72.8, 1.23
     - 75.2, 0.99
     - 79.1, 0.84
     - 83.7, 0.66

.. list-table:: Phase margin (deg) and crossover (MHz), SG13G2, ff_cold, extracted, commit b41b54f
   :header-rows: 1

   * - Phase
     - N = 1
     - N = 2
     - N = 4
     - N = 8
   * - reset_ref
     - 69.2, 1.14
     - 72.9, 0.94
     - 76.8, 0.82
     - 80.8, 0.67
   * - ref
     - 139.1, 0.31
     - 158.3, 0.17
     - no crossing
     - no crossing
   * - sample_ref
     - 75.7, 0.94
     - 81.9, 0.56
     - 86.7, 0.32
     - 89.5, 0.16
   * - reset_sig
     - 69.2, 1.14
     - 72.0, 0.94
     - 75.8, 0.82
     - 79.8, 0.67
   * - sig
     - 139.1, 0.31
     - 159.6, 0.13
     - no crossing
     - no crossing
   * - sample_sig
     - 75.8, 0.94
     - 78.1, 0.73
     - 81.0, 0.62
     - 84.0, 0.50

The figures are read from each run's ``run.log``, where every margin follows its ``loop nN PHASE`` label.

Step cross-check
----------------

``benches/loop_step.sp`` closes ``integrator_n2`` in the reset before the reference integration, with the same lines and hold capacitors as that phase, and steps the integrator's VCOM pin by 10 mV. A two-pole loop with a margin above 76.4 deg does not overshoot, and the built integrators do not, so on them the step bounds the margin from below only. ``tests/test_loop.py`` therefore builds a copy of the spec with the ``miller_shrunk`` fault applied, runs both benches at tt on its schematic, converts the overshoot into the margin that a two-pole loop needs for it, and requires the probe's margin within 10 deg of that value. A margin off by 20 deg fails it.

.. list-table:: Step cross-check on the miller_shrunk copy, tt, schematic, ``tests/test_loop.py``, at commit 3643fc6 on SKY130 and 0e4d5db on SG13G2
   :header-rows: 1

   * - Kit
     - Probe margin, integrator_n2 reset_ref (deg)
     - Overshoot (percent)
     - Margin implied by the overshoot (deg)
   * - SKY130
     - 61.3
     - 6.59
     - 62.6
   * - SG13G2
     - 56.3
     - 11.42
     - 57.0

Cost
----

A run of the SKY130 deck on the extracted netlists takes about 90 s of ngspice time and 4 GB of memory. The kit's transistor models sit inside subcircuits with 56 bins each, which ngspice copies for every instance, and the extracted integrators and load switches hold about 8000 instances because every finger is its own device. Half of the time goes to reading the netlist and half to the 12 operating points and AC sweeps. The first form of the deck, with one integrator for each of 23 configurations, needed over 11 GB and did not finish. A SG13G2 run takes about 4 min, most of it in the PSP model's operating points, and needs 1.3 GB. ``signoff sim signoff/column_KIT.toml loop -j 3`` with extraction took 323 s on SKY130 and 390 s on SG13G2 for the three corners at commit b41b54f.
