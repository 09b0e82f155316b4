Integrator
==========

``integrator_n1``, ``integrator_n2``, ``integrator_n4`` and ``integrator_n8`` are the integrator of the column at each split ratio N. Each holds one amplifier, the integrating capacitor of that N and the switches that set its feedback in each phase. Every build writes all four, like the ``cint`` cells, because they do not depend on the build's N. The generator is ``roic.cells.integrator``.

Design
------

The amplifier is ``amp_nN``, the ``amp`` generator with its Miller capacitor split for N. Its non-inverting input is on VCOM and its inverting input is the summing node SUM. C2 of ``cint_nN`` runs from SUM to FB, the capacitors' output-side node. The amplifier output OUT and FB are separate pins, which the column joins in metal, so the loop testbench can break the loop between them. The reset switch joins SUM to FB while PHI_RST is high.

From N = 2 up, C1 has its own top plate T1 (see the MIM arrays section of the primitives document). While PHI_C1 is high, two switches join T1 to SUM and C1's bottom plate B1 to FB, so C1 is in parallel with C2. While PHI_C1 is low, two park switches hold T1 and B1 on VCOM, so C1 carries no charge into the signal integration. The park switches are ``switch_park`` cells, which close while PHI is low, so PHI_C1 drives all four switches and each makes its own complement.

The Miller capacitor is split in the same way. Both sections hang from the Miller node XM, which the nulling resistor of ``amp`` joins to the first-stage output X. The C1 section CM1 ends on the node X1, and a switch on PHI_MIL joins X1 to XM. The C2 section CM2 stays on XM. While PHI_MIL is low only CM2 compensates the amplifier, so C_F w_u is the same in the reference integration (C2 and CM2) as in the signal integration (C1 + C2 and CM1 + CM2), and the ramp lag takes the same share of the current in both.

The lines leave the summing node while it still lags, and that charge divides by C2 in one integration and by C1 + C2 in the other. The reference integration must therefore have k times the C_F w_u of the signal integration, with k from ``roic.model.miller_trim``. Its C_F is C2 against N C2, and its Miller capacitor CM2 against CM1 + CM2, so (CM1 + CM2)/CM2 = N k and CM1/CM2 = N k - 1 (``roic.model.miller_ratio``). k is set by the bolometer conductance G (three bolometers of ``bolometer_kohm`` in parallel, 20 uS), the line capacitance ``line_pf`` (2 pF) and T_INT (8 us) of ``operating_point`` in ``specs/column.yaml``.

The ratio that counts is the effective one, with every capacitance from OUT to X and XM included, and CM2 is not alone there. The nulling resistor is about 40 kOhm on SKY130 and 24 kOhm on SG13G2, so at the frequencies of the ramp X and XM are one node for this purpose. The gate-drain capacitance of M6 and the OUT-X wiring stay on X in both integrations. While PHI_MIL is low, CM1 also reaches X through its floating node X1, which the Miller array's X1 and X2 lanes and buses couple to X by about 50 to 60 fF on SKY130. These strays take 20 to 40 percent off the ratio, so the 16-unit Miller array cannot make it by itself. A trim capacitor CMT in its own array (``amp_nN_trim``) is added in parallel with CM1. It holds an even number of units no larger than a Miller unit, sized from the kit's model card figures so that CM1 + CMT = (N k - 1) CM2 plus a stray allowance. The allowance (``STRAY_FF`` in ``roic.cells.integrator``) was measured with the ``miller_split_n2``, ``_n4`` and ``_n8`` study testbenches and set in two steps until the effective ratio fell within 1 percent of the target, first (N - 1) k and, from commit ced6720, N k - 1 with the same allowance. A third step followed the nulling resistor (commit 0e4d5db), and a fourth the SKY130 resize of the amplifier for offset (commit d6f5959).

Each testbench holds two copies of the extracted integrator in reset with C1 in, one with PHI_MIL high and one with it low, and closes their loops through 1 GOhm at DC only. At 100 kHz the open-loop gain is gm1/(w C_M), so the ratio of the two gains less one is CM1/CM2 with every stray counted. Each split has its own deck, because the SG13G2 operating point of six copies in one deck does not converge.

.. list-table:: Miller trim at tt, SKY130 at commit d6f5959 and SG13G2 at commit 0e4d5db
   :header-rows: 1

   * - Kit
     - N
     - N k - 1
     - Stray allowance (fF)
     - CMT
     - CM1/CM2, model card
     - CM1/CM2, effective
     - Error (percent)
   * - SKY130
     - 2
     - 1.0247
     - 117.8
     - 4 x 32.4 fF (3.875 um)
     - 1.2722
     - 1.0243
     - -0.03
   * - SKY130
     - 4
     - 3.1481
     - 315.9
     - 6 x 58.5 fF (5.26 um)
     - 4.4754
     - 3.1463
     - -0.06
   * - SKY130
     - 8
     - 7.6914
     - 676.8
     - 14 x 54.3 fF (5.06 um)
     - 13.3853
     - 7.6860
     - -0.07
   * - SG13G2
     - 2
     - 1.0247
     - 164.4
     - 4 x 44.3 fF (5.38 um)
     - 1.3463
     - 1.0253
     - +0.06
   * - SG13G2
     - 4
     - 3.1481
     - 392.2
     - 8 x 53.8 fF (5.935 um)
     - 4.6828
     - 3.1389
     - -0.29
   * - SG13G2
     - 8
     - 7.6914
     - 733.0
     - 14 x 58.7 fF (6.205 um)
     - 13.4329
     - 7.6621
     - -0.38

The effective ratios come from ``signoff sim signoff/study_KIT.toml miller_split_n2 miller_split_n4 miller_split_n8 --corner tt -j 2`` on the build of the commit named in the caption, and the model card ratios from its build report. The SKY130 resize of the amplifier left the errors at -0.03, -0.60 and -1.15 percent with the allowances of commit 0e4d5db (117.8, 309.8 and 659.2 fF), so the allowances at N = 4 and 8 were raised by 6.1 fF and 17.6 fF. Each step is the error times N k - 1 times the effective CM2, taken as CM2 and about 80 fF of strays on X. The nulling resistor of ``amp`` (commit 87ca059) put 44 fF (SKY130) and 109 fF (SG13G2) of gate capacitance on X and XM and left the effective ratios 1.9 and 2.2 percent low at N = 8, so the allowances at N = 4 and 8 were measured again (and at N = 2 on SKY130). At commit ced6720, before the resistor, the errors were -0.38 to -0.75 percent. Before the trim (commit 46a930f), the same testbenches gave 0.814, 2.212 and 4.486 on SKY130 and 0.745, 2.083 and 4.391 on SG13G2 (20 to 42 percent low), so the allowance is as large as a third of CM1 at N = 8. ``integrator_n1`` has no split and no trim.

The allowance is a measured figure and holds only for this layout. A change to the amplifier, the Miller array or the cell's wiring must be followed by the three testbenches, and ``tests/test_integrator.py`` runs them on both kits and fails beyond 1 percent. Note that the allowance was set at tt. The allowance is built of MIM units, which move with the capacitor corner, while the strays that it stands for do not, so the effective ratio is high where the MIM units are large (ss_hot, high capacitance) and low where they are small (ff_cold). The error grows with N, because the allowance is a larger share of CM1 there. The table gives the three corners from the same command with ``--corner tt,ss_hot,ff_cold``. The resize moved the errors at ss_hot and ff_cold by no more than 0.14 percent, so the spread belongs to the trim itself.

.. list-table:: Error of the effective CM1/CM2 against N k - 1 at the three corners, SKY130, extracted (percent)
   :header-rows: 1

   * - N
     - tt
     - ss_hot
     - ff_cold
     - tt, commit be47d3e
     - ss_hot, commit be47d3e
     - ff_cold, commit be47d3e
   * - 2
     - -0.03
     - +2.30
     - -2.81
     - -0.05
     - +2.38
     - -2.87
   * - 4
     - -0.06
     - +3.35
     - -4.12
     - -0.17
     - +3.30
     - -4.22
   * - 8
     - -0.07
     - +4.99
     - -5.94
     - -0.25
     - +4.89
     - -6.08

The first three columns are from commit d6f5959. Only the tt column is trimmed, and within 0.5 percent.

Ports
-----

.. list-table:: Ports, in netlist order
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDDA, VSSA
     - supply
     - 3.3 V analog supply and ground, also the substrate tie of the guard ring
   * - VCOM
     - input
     - 1.65 V virtual ground, the non-inverting input and the parking node of C1
   * - IBIAS
     - input
     - 1 uA bias current into the amplifier's bias mirror
   * - SUM
     - analog
     - summing node, the inverting input, where the lines join
   * - OUT
     - output
     - amplifier output
   * - FB
     - analog
     - output-side plates of C1 and C2, joined to OUT by the column
   * - PHI_RST
     - input
     - shorts SUM to FB while high
   * - PHI_C1
     - input
     - C1 in the feedback while high, parked on VCOM while low (N >= 2 only)
   * - PHI_MIL
     - input
     - CM1 joined to XM while high (N >= 2 only)

``integrator_n1`` has no PHI_C1 and no PHI_MIL, because its C1 is empty and its Miller capacitor is not split. Its ports are VDDA VSSA VCOM IBIAS SUM OUT FB PHI_RST.

Phases
------

The switches follow the controls of the column's timing table as shown below. A switch named twice is the same switch seen from both ends.

.. list-table:: Switch states in each phase (1 closed, 0 open)
   :header-rows: 1

   * - Phase
     - PHI_RST
     - PHI_C1
     - PHI_MIL
     - RST
     - C1T, C1B
     - PKT, PKB
     - MIL
     - Feedback
   * - reset before the reference
     - 1
     - falls
     - 1
     - 1
     - 1 then 0
     - 0 then 1
     - 1
     - shorted
   * - reference integration
     - 0
     - 0
     - 0
     - 0
     - 0
     - 1
     - 0
     - C2, CM2
   * - sample V_REF
     - 0
     - 0
     - 1
     - 0
     - 0
     - 1
     - 1
     - C2, CM1 + CM2
   * - reset before the signal
     - 1
     - rises
     - 1
     - 1
     - 0 then 1
     - 1 then 0
     - 1
     - shorted
   * - signal integration
     - 0
     - 1
     - 1
     - 0
     - 1
     - 0
     - 1
     - C1 + C2, CM1 + CM2
   * - sample V_SIG
     - 0
     - 1
     - 1
     - 0
     - 1
     - 0
     - 1
     - C1 + C2, CM1 + CM2

PHI_C1 changes only while PHI_RST is high, with SUM held at VCOM through the reset switch, so the charge that the C1 and park switches inject is cleared before an integration starts. The C1 and park switches on one plate are both closed for the few ns of the PHI_C1 edge, which also happens only in reset.

Switches
--------

Every switch of the cell is the ``switch_reset`` size (NMOS 8 um and PMOS 16 um at the kits' shortest 3.3 V length).

- The reset switch must settle C_INT within the 1 us reset, which the ``switch_ron`` row holds at this size.
- The C1 switches carry only C1's share of the integration current, a few uA, and are in series with C1, where 6 kOhm against 2.6 pF puts a zero near 10 MHz. A larger switch would add junction capacitance to SUM and inject more charge.
- The park switches carry no current once C1 sits on VCOM.
- The PHI_MIL switch is in series with CM1, beside the nulling resistor of ``amp``. Its junction capacitance loads XM, so the smallest size is kept.

``switch_line`` is not used, because its four times wider devices would put four times the junction and overlap capacitance on SUM and inject four times the charge, only to lower an on-resistance that no phase needs lower.

Layout
------

The amplifier sits on top, its width sets the cell's width, and its risers come down a channel at its left. Below it lies a band of fourth-metal trunks, one for each net of the cell, from VSSA at the bottom to SUM at the top, with VCOM beside SUM so no clock trunk runs next to the summing node. Below the trunks, the switches stand in two columns of three (only RST at N = 1), with their risers in a channel at the left of each column, and ``cint_nN`` stands at the right. Each block's own trunk is carried left to a riser in its channel in fourth metal, and the riser (third metal) runs up or down to the trunk of the net. The capacitor's buses run up in their own plate metal and drop onto the trunks through a via stack. The ports are pinned at the left end of their trunks. A closed p-tap guard ring surrounds the cell and is tied to the VSSA trunk, and one thick-oxide marker covers it. The blocks keep their own guard rings. The switch columns, the landing of the capacitor's buses and the pins are drawn by helpers in ``roic.layout.route`` that the ``hold`` cell shares, and moving them there at commit 19cd6a2 left the netlists of all four cells unchanged on both kits, and their GDS too, by klayout's ``LayoutDiff`` and by an XOR of every layer against the build of commit 9cfcace.

The height is set by ``cint_nN``, which is a narrow strip of units so the column stays narrow. Area could be saved by putting the capacitor beside the amplifier, at the cost of about 25 um of width.

.. list-table:: Cell width x height, bounding box of the GDS that ``make build KIT=KIT N=2`` wrote, at commit d6f5959 on SKY130 and 0af307f on SG13G2 (um)
   :header-rows: 1

   * - Cell
     - SKY130
     - SG13G2
   * - integrator_n1
     - 216.78 x 468.05
     - 217.86 x 611.46
   * - integrator_n2
     - 222.42 x 518.88
     - 223.59 x 670.25
   * - integrator_n4
     - 222.42 x 533.70
     - 223.59 x 691.96
   * - integrator_n8
     - 222.42 x 569.02
     - 223.59 x 724.00
   * - amp_n1 (as amp)
     - 207.92 x 117.41
     - 208.62 x 137.42
   * - amp_n2
     - 211.96 x 157.63
     - 212.75 x 184.49
   * - amp_n8
     - 211.96 x 207.78
     - 212.75 x 238.24

The trim array stands above the Miller capacitor with its buses just right of it, which makes ``amp_n2`` to ``amp_n8`` 4 um wider than ``amp`` and 40 to 100 um taller. Every integrator is far wider than the 25 um column pitch, because ``amp`` alone is 208 um (SKY130) and 209 um (SG13G2) wide. The empty space above the amplifier's transistors and left of its Miller capacitor could take the trim array if the riser channel below it were moved.

Checks
------

.. list-table:: Checks of the four integrator cells
   :header-rows: 1

   * - Check
     - Command
     - Result
   * - DRC, LVS, PEX
     - ``signoff run signoff/column_KIT.toml --only drc,lvs,pex -j 2``
     - SKY130 and SG13G2 pass
   * - KLayout LVS
     - ``python -m roic.lvs ihp-sg13g2 build/ihp-sg13g2/n2 integrator_n1 integrator_n2 integrator_n4 integrator_n8``
     - all four match
   * - own rules
     - ``python -m roic.rules.guard_ring KIT GDS...`` and ``roic.rules.arrays`` on every GDS at N = 1, 2, 4 and 8
     - clean on both kits
   * - fault output_shorted
     - ``signoff run signoff/column_KIT.toml --only faults -v -j 2``
     - caught by LVS on both kits

``tests/test_integrator.py`` checks the ports and switches of every integrator netlist, C1's own top plate, the polarity of ``switch_park``, CM1 + CMT against k worked out by hand plus the allowance, and the effective ratio of the extracted cells within 1 percent.


Hand model
----------

``roic.model`` predicts the two held swings of a row, V_REF and V_SIG, from the bolometers and the integrator. It starts from equations (1), (2) and (8) of document 1 and adds the three first-order effects that the transistor integrator shows: the on-resistance of the line switches, the ramp lag of the summing node, and the line charge that leaves with each line. The bench ``integrate`` runs the transistor integrators through one row so that you can compare them with the model.

Equations
~~~~~~~~~

The current into the summing node is equation (1), with each bolometer in series with the on-resistance R_ON of its line switch:

.. math::

   I_{INT} = \frac{V_{DD} - V_{COM}}{R_B + R_{ON}} - \frac{V_{COM}}{R_S + R_{ON}} + \frac{V_{DAC} - V_{COM}}{R_C + R_{ON}}

V_DD here is the detector rail VDET, a rail of its own at 2·V_COM (3.3 V) that you must never take from VDDA. With V_DAC at V_COM, the hardwired code, equation (1) splits into the pixel current V_COM/R_B - V_COM/R_S and (VDET - 2·V_COM)/R_B. Each count integrates the second term beside the pixel current, and the hardwired code of the reference count cannot cancel it. By equation (2) it moves each count by T_INT/(R_B·C_INT), 17.8 V for each volt of VDET - 2·V_COM with 150 kOhm bolometers. It is common to both counts, so it cancels in V_SIG - V_REF only as far as their gains match, and it takes up output range. With R_B on VDDA, which is 3.0 V at ss_hot and 3.6 V at ff_cold, the second term is about 2 uA, five times the pixel current of a 145 kOhm bolometer, and drives OUT into a rail.

Equation (2) turns the current into the swing of one integration of length T on the feedback capacitor C_F, and equation (8) gives the split, N = 1 + C1/C2. The reference integration has T = T_INT/N and C_F = C2 = C_INT/N, and the signal integration has T = T_INT and C_F = C_INT, so both have the gain T_INT/C_INT.

The amplifier is treated as a single pole at its unity-gain frequency w_u. A ramp of slope S holds the summing node at v_x = -S/w_u behind VCOM. The bolometers, of total conductance G, then return G·v_x for the whole ramp, and the line that leaves at the end takes C_line·v_x with it. The swing of one integration is therefore

.. math::

   V_{OUT} - V_{COM} = \frac{-I_{INT}\,T/C_F}{1 + \dfrac{G}{C_F\,w_u} + \dfrac{C_{line}}{T\,C_F\,w_u}}

The terms are not expanded to first order, because G/(C_F·w_u) is about 0.77 on the built amplifier.

.. list-table:: Terms of one integration
   :header-rows: 1

   * - Term
     - Function
     - Table I with a 4 MHz amplifier, signal integration
   * - switch on-resistance
     - ``integration_current(..., switch=R_ON)``
     - 0.2 percent of I_INT per 150 ohm at R_S = 145 kOhm
   * - ramp lag G/(C_F·w_u)
     - ``ramp_lag``
     - 0.2653 (20 uS, 3 pF)
   * - line charge C_line/(T·C_F·w_u)
     - ``line_charge``
     - 0.0033 (2 pF, 8 us)

In the reference integration only the C2 Miller section is connected, so w_u is (1 + CM1/CM2) times that of the signal integration. Both integrations lose the same fraction when (C_F·w_u) of the reference integration is k times that of the signal integration, with k from ``miller_trim``. That needs CM1/CM2 = N·k - 1. The integrator cells used CM1/CM2 = (N - 1)·k up to commit ced6720, for which the model gives a reference-to-signal gain ratio of 0.9973 at N = 2 and 0.9957 at N = 8 for the SKY130 amplifier (w_u = 1.45 MHz), against 1.00000 with N·k - 1. From that commit they use N·k - 1. The swings below were run before it.

``Row`` holds one row of the column (N, R_S, R_CDS, and the Table I values unless given), and ``Row.swings()`` returns V_REF and V_SIG against VCOM. ``Row.plain()`` returns equations (1) and (2) alone. Every function refuses a resistance of zero or less, an N that is not a power of two, and any input that is not a finite number, with a ``ModelError``.

.. code-block:: python

   from roic.model import Row

   row = Row(2, r_s=145e3, r_cds=150e3, switch=150, unity_gain=9.11e6, c_int=2.873e-12)
   v_ref, v_sig = row.swings()

Bench ``integrate``
~~~~~~~~~~~~~~~~~~~

``benches/integrate.sp`` runs ``integrator_n2`` and ``integrator_n8`` side by side, each with OUT joined to FB and its own 1 uA bias. Each integrator has R_B from VDET to LINE_B, R_C from CAL_OUT (a source at VCOM, the hardwired code) to LINE_C, and R_S and R_CDS from their lines to ground, with 2 pF on LINE_S and LINE_CDS. Each line has two ``switch_line`` cells, one to the summing node and one to VCOM, because the input unit is not built yet. The hold capacitors are left out, since the charge on the feedback capacitor does not depend on them.

The parameters ``rs`` and ``rcds`` (145 kOhm both by default) can be set with ``--at rs=150k`` or by a row's ``at``. The edges follow the Timing section of the architecture, each at least 20 ns after the one before.

.. list-table:: Edges of one row (t2 = 1 us + T_INT/N, so 5 us at N = 2 and 2 us at N = 8)
   :header-rows: 1

   * - Time
     - Edge
   * - 0
     - reset, PHI_RST, PHI_MIL and PHI_C1 high, lines B, C and CDS on the summing node, S on VCOM
   * - 100 ns
     - PHI_C1 falls
   * - 1 us
     - PHI_RST and PHI_MIL fall, reference integration
   * - t2
     - lines B, C and CDS leave the summing node, parked on VCOM 5 ns later
   * - t2 + 20 ns
     - PHI_MIL rises, sample V_REF
   * - t2 + 1 us
     - PHI_RST rises
   * - t2 + 1.02 us
     - lines B, C and S leave VCOM, on the summing node 5 ns later
   * - t2 + 1.1 us
     - PHI_C1 rises
   * - t2 + 2 us
     - PHI_RST falls, signal integration
   * - t2 + 2 us + T_INT
     - lines B, C and S leave the summing node, parked 5 ns later, sample V_SIG for 1 us

.. list-table:: Figures, each printed for N = 2 and N = 8 (``_n2``, ``_n8``)
   :header-rows: 1

   * - Figure
     - Meaning
   * - ref_nN_v, sig_nN_v
     - V_REF and V_SIG against VCOM on OUT, 20 ns before the end of each sample phase
   * - diff_nN_mv, ratio_error_nN_pct
     - V_SIG - V_REF, and V_REF/V_SIG - 1 in percent
   * - ref_lag_nN_mv, sig_lag_nN_mv
     - SUM against VCOM at three quarters of each integration
   * - ref_slope_nN_v_us, sig_slope_nN_v_us
     - slope of OUT over the second half of each integration
   * - ron_nN_ohm
     - on-resistance of the S line switch in the signal integration

The ratio of slope to lag is the w_u that the model needs, and C_INT comes from ``cint_ratio`` in the same run, so the hand value uses the capacitors of the netlist it is compared with.

Swings against the hand model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below come from ``signoff sim signoff/study_KIT.toml integrate cint_ratio --schematic --corner tt -j 2`` at commit 70dca54, which runs the bench once with R_S = R_CDS = 145 kOhm and once with R_CDS = 150 kOhm. ``tests/test_integrate.py`` makes the same run. The hand value is ``Row.swings()`` with R_ON, w_u and C_INT of that run, and equation (2) is ``Row.plain()`` with the same C_INT (2.873 pF on SKY130, 2.967 pF on SG13G2).

.. list-table:: Swings at tt, schematic
   :header-rows: 1

   * - Figure
     - SKY130 N = 2
     - SKY130 N = 8
     - SG13G2 N = 2
     - SG13G2 N = 8
   * - V_REF, R_CDS = 145 kOhm (V)
     - 0.6693
     - 0.8038
     - 0.6412
     - 0.7483
   * - V_SIG, R_S = 145 kOhm (V)
     - 0.6343
     - 0.6160
     - 0.5954
     - 0.5771
   * - V_REF/V_SIG - 1 (within 1 percent)
     - +5.5 %
     - +30.5 %
     - +7.7 %
     - +29.7 %
   * - V_SIG - V_REF, R_CDS = 150 kOhm (mV)
     - 553.9
     - 329.8
     - 481.0
     - 219.4
   * - hand value (mV, within 3 percent)
     - 591.6 (-6.4 %)
     - 574.6 (-42.6 %)
     - 535.7 (-10.2 %)
     - 517.6 (-57.6 %)
   * - equation (2) (mV, within 25 percent)
     - 1056.3 (-47.6 %)
     - 1056.3 (-68.8 %)
     - 1022.9 (-53.0 %)
     - 1022.9 (-78.6 %)
   * - w_u from slope and lag (MHz)
     - 1.450
     - 1.358
     - 1.212
     - 1.128
   * - R_ON of the S line switch (ohm)
     - 150.1
     - 150.1
     - 119.5
     - 119.4

None of the twelve cases meets its limit, and each stays in ``tests/test_integrate.py`` as a strict expected failure with its figure. The SKY130 figures have moved since, and the test holds those of commit d6f5959: V_REF and V_SIG of 0.681 V and 0.619 V at N = 2 and 0.698 V and 0.503 V at N = 8, and V_SIG - V_REF of 515.1 mV and 230.7 mV with R_CDS = 150 kOhm. Before the resize of the amplifier for offset (commit be47d3e) the last two were 526.8 mV and 242.6 mV. Two effects account for the misses.

- The line switches leave charge on the summing node as they open at the end of each integration. With R_CDS = 150 kOhm the reference current is zero, yet V_REF is 80.4 mV at N = 2 and 286.2 mV at N = 8 on SKY130 (114.1 mV and 356.7 mV on SG13G2), which is 103 to 169 fC on C2. The same charge lands on C1 + C2 in the signal integration, so it adds (N - 1)·Q/C_INT to V_REF - V_SIG. LINE_B and LINE_C carry no capacitance in the bench, so the line side of their switches cannot take its share of the channel charge. The ``switch_charge`` row holds the line side with a source and does not see this case.
- The amplifier of the integrator has w_u of 1.1 to 1.45 MHz, against the 4 MHz that the architecture assumed. G/(C_F·w_u) is then about 0.77, so at N = 2 and tt the swings are near 1/1.77 = 0.56 of equation (2) (V_SIG - V_REF of the table is 0.52 of it on SKY130 and 0.47 on SG13G2), and equation (2) alone cannot come within 25 percent. At N = 8 the table gives 0.31 (SKY130) and 0.21 (SG13G2) for V_SIG - V_REF, and the share also moves with the corner (case U4 of the design review).

The model itself holds once the fixed charge is taken out. V_SIG less V_REF/N of the zero-current run is 0.5941 V and 0.5803 V on SKY130 at N = 2 and 8, and 0.5384 V and 0.5325 V on SG13G2, which is 0.4, 1.0, 0.5 and 2.9 percent above the hand values.

The Miller split itself works. The lag of the summing node is 8.2 mV in both integrations at N = 2 on SKY130, where a fixed amplifier would have twice the lag in the reference integration. The measured w_u of the reference integration on SKY130 is 1.98 times that of the signal integration at N = 2 and 7.67 times at N = 8, against 2.01 and 8.60 from the unit counts, so the reference integration lags by 0.7 and 1.9 percent more than the signal integration on SKY130 (1.3 and 4.7 percent on SG13G2, where N = 2 has no trim unit). At N = 8 the two units of CM2 are small beside the fixed capacitance between OUT and X.

The reset before the signal integration has not fully settled when PHI_RST falls. On SG13G2 at N = 8, SUM is 2.0 mV lower 20 ns before that edge after a V_REF of 0.75 V than after one of 0.36 V, which is why the bench takes every lag against VCOM.

Post-layout
~~~~~~~~~~~

The figures below come from ``signoff sim signoff/column_KIT.toml integrate --corner tt -j 1`` at commit 2c1edc3, before the nulling resistor, and the lags and slopes are read from the run log. The column configurations printed these swings as stretch rows until commit 808e3dd. Two extracted runs of about 3 min each on every kit put CI at 59 min on 2 cores, so the rows now stand in the study configurations alone, where ``signoff sim signoff/study_KIT.toml integrate --corner tt`` runs them on the extracted netlists.

.. list-table:: Swings at tt, extracted, R_S = R_CDS = 145 kOhm
   :header-rows: 1

   * - Figure
     - SKY130 N = 2
     - SKY130 N = 8
     - SG13G2 N = 2
     - SG13G2 N = 8
   * - V_REF (V)
     - 0.6695
     - 0.7385
     - 0.6246
     - 0.6467
   * - V_SIG (V)
     - 0.6183
     - 0.6029
     - 0.5864
     - 0.5680
   * - V_REF/V_SIG - 1
     - +8.3 %
     - +22.5 %
     - +6.5 %
     - +13.8 %
   * - lag of SUM, reference / signal (mV)
     - 8.72 / 8.29
     - 10.07 / 8.58
     - 9.50 / 8.90
     - 10.68 / 9.23
   * - w_u of the reference over w_u of the signal integration
     - 1.81
     - 5.42
     - 1.75
     - 5.34

With the nulling resistor, the last CI run that printed these rows (commit 808e3dd) gave V_REF, V_SIG and V_REF/V_SIG - 1 of 0.6552 V, 0.5881 V and +11.4 percent at N = 2 and 0.5649 V, 0.4780 V and +18.2 percent at N = 8 on SKY130, and 0.6028 V, 0.5451 V and +10.6 percent and 0.4721 V, 0.4404 V and +7.2 percent on SG13G2. The swings are 2 to 27 percent lower than in the table, most at N = 8, and the cause was not studied.

After extraction the reference integration lags by 5 to 17 percent more than the signal integration. The wiring adds capacitance between OUT and X that stays connected when PHI_MIL opens, and at N = 8 it is comparable with the two units of CM2, so w_u of the reference integration is 5.4 times that of the signal integration instead of 8.6. This lowers V_REF, which hides part of the fixed charge in the ratio at N = 8.

Cost
~~~~

One ``integrate`` run simulates both integrators over 16 us. At commit 0afa89c, ``signoff sim signoff/column_KIT.toml integrate --schematic --corner tt -j 1`` took 9.3 s on SKY130 and 20.1 s on SG13G2 from start to end. On the extracted netlists the same command without ``--schematic`` took 145 s on SKY130 and 168 s on SG13G2 at commit 2c1edc3, of which ngspice took 123 s and 151 s and extraction the rest. The extracted run is slow because every finger becomes its own device, so the deck holds 820 devices in each integrator and 96 in each of the sixteen ``switch_line`` cells, where the schematic uses multipliers. These times were taken on a machine that other jobs shared (load average 3.5 to 4.5 on 8 cores), so they are upper bounds.

Crossings
---------

The specification's ranges allow corners that the three sign-off corners do not cover. The ``loop`` bench, whose ``loop_pm`` row is the integrator's binding row at every corner, was run once, outside CI, at the four crossings of ``signoff/crossings_KIT.toml`` on the extracted netlists with ``signoff sim signoff/crossings_KIT.toml loop --corner ss_cold,ff_hot_low,ss_low_rc,ff_high_rc -j 2``, at commit d6f5959 on SKY130 and 808e3dd on SG13G2. ``loop_pm`` holds at every crossing on both kits.

.. list-table:: Lowest loop margin over the 24 configurations at each crossing (deg), extracted
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives
     - SKY130
     - SG13G2
   * - ss_cold
     - ss, 3.0 V, -40 C, high
     - 88.9 (integrator_n1, either reset)
     - 77.5 (integrator_n1, reset_ref), 8 of 24 configurations
   * - ff_hot_low
     - ff, 3.0 V, 85 C, low
     - 69.9 (integrator_n1, either reset)
     - 69.3 (integrator_n1, reset_ref)
   * - ss_low_rc
     - ss, 3.0 V, 85 C, low
     - 73.1 (integrator_n1, either reset)
     - 71.3 (integrator_n1, reset_ref)
   * - ff_high_rc
     - ff, 3.6 V, -40 C, high
     - 71.9 (integrator_n1, either reset)
     - 73.6 (integrator_n1, reset_ref)

The lowest margin at every crossing is above that of ff_cold (64.4 deg on SKY130, 69.2 deg on SG13G2), so the crossings break no row. Before the SKY130 resize for offset (commit 808e3dd) the SKY130 crossings gave 86.5, 70.1, 73.2 and 72.4 deg. At ff_hot_low the fast transistors run at the low supply and high temperature, where gm6 falls faster than gm1, as in the amplifier's own crossings (``doc/amp.rst``).

The SG13G2 run at ss_cold did not finish. Its node sets follow VDD but not temperature, so at -40 C on the low supply the Newton iterations miss and every operating point falls back to gmin stepping and a transient run. The run was stopped after 40 min, when it had printed the two phases of the reference half of the row: 77.5 deg in reset_ref and 145.2 deg or no crossing in the reference integration. The slow, cold crossing is the one with the most margin on SKY130 (88.9 deg) and in the amplifier's own crossings.

Trim for the summing node and Miller compensation
-------------------------------------------------

Since commit 4434ea7 the trim is set for C_S, the whole summing-node capacitance of the row, not for the 2 pF line alone: the charge C_S v_x that leaves the node as each ramp starts goes to C2 in one count and to C1 + C2 in the other, so k takes C_S in place of C_line. ``summing_node`` in ``specs/column.yaml`` gives what the node carries beside the line (3.28 pF on SKY130 and 3.59 pF on SG13G2), from the ``sum_node`` study testbench on the extracted cells (see Gain balance in the row document). The targets N k - 1 become 1.064, 3.383 and 8.789 on SKY130 and 1.068, 3.405 and 8.891 on SG13G2. The stray allowances were measured again after the change and after the switches lost their end dummies, and are now 117.8, 323.6 and 758.7 fF on SKY130 and 166.6, 408.9 and 806.2 fF on SG13G2. ``signoff sim signoff/study_KIT.toml miller_split_n2 miller_split_n4 miller_split_n8 --corner tt`` then gives 1.0616, 3.3607 and 8.7987 on SKY130 (-0.22, -0.67 and +0.11 percent) and 1.0669, 3.3921 and 8.8258 on SG13G2 (-0.06, -0.38 and -0.73 percent). Each Miller split testbench now solves its operating point before the AC sweep, because on the extracted SG13G2 cells the sweep's own solution fell back to a transient operating point that left both amplifiers in the wrong state.

The Miller switch is ``switch_miller``, the reset switch's size with its PHI_B on a port. That PHI_B drives ``comp_nN``, a PMOS with source and drain on XM whose channel and overlap give XM back the charge that the switch and the PHI_MIL wiring leave there when PHI_MIL falls at the start of the reference count (see Charge budget in the row document). Its width is 8.0 um at N = 2 and 4 and 6.0 um at N = 8 on SKY130, and 5.0 um at every N on SG13G2, in units of two 0.5 um (SKY130) or 0.42 um (SG13G2) fingers. The device sits right of the integrating capacitor, and its MILB net has a trunk of its own between PHI_MIL and IBIAS.
