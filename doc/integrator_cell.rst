Integrator cell
===============

``integrator_n1``, ``integrator_n2``, ``integrator_n4`` and ``integrator_n8`` are the integrator of the column at each split ratio N. Each holds one amplifier, the integrating capacitor of that N and the switches that set its feedback in each phase. Every build writes all four, like the ``cint`` cells, because they do not depend on the build's N. The generator is ``roic.cells.integrator``.

Design
------

The amplifier is ``amp_nN``, the ``amp`` generator with its Miller capacitor split for N. Its non-inverting input is on VCOM and its inverting input is the summing node SUM. C2 of ``cint_nN`` runs from SUM to FB, the capacitors' output-side node. The amplifier output OUT and FB are separate pins, which the column joins in metal, so the loop testbench can break the loop between them. The reset switch joins SUM to FB while PHI_RST is high.

From N = 2 up, C1 has its own top plate T1 (see the MIM arrays section of the primitives document). While PHI_C1 is high, two switches join T1 to SUM and C1's bottom plate B1 to FB, so C1 is in parallel with C2. While PHI_C1 is low, two park switches hold T1 and B1 on VCOM, so C1 carries no charge into the signal integration. The park switches are ``switch_park`` cells, which close while PHI is low, so PHI_C1 drives all four switches and each makes its own complement.

The Miller capacitor is split in the same way. Its C1 section CM1 ends on the node X1, and a switch on PHI_MIL joins X1 to the first-stage output X. Its C2 section CM2 stays on X. While PHI_MIL is low only CM2 compensates the amplifier, so C_F w_u is the same in the reference integration (C2 and CM2) as in the signal integration (C1 + C2 and CM1 + CM2), and the ramp lag takes the same share of the current in both.

The lines leave the summing node while it still lags, and that charge divides by C2 in one integration and by C1 + C2 in the other. CM1 is therefore made larger than the plain C1:C2 ratio by the factor k of ``roic.model.miller_trim``, so CM1/CM2 = (N - 1) k. k is set by the bolometer conductance G (three bolometers of ``bolometer_kohm`` in parallel, 20 uS), the line capacitance ``line_pf`` (2 pF) and T_INT (8 us) of ``operating_point`` in ``specs/column.yaml``.

The ratio that counts is the effective one, with every capacitance from OUT to X included, and CM2 is not alone on X. The gate-drain capacitance of M6 and the OUT-X wiring stay on X in both integrations. While PHI_MIL is low, CM1 also reaches X through its floating node X1, which the Miller array's X1 and X2 lanes and buses couple to X by about 50 to 60 fF on SKY130. These strays take 20 to 40 percent off the ratio, so the 16-unit Miller array cannot make it by itself. A trim capacitor CMT in its own array (``amp_nN_trim``) is added in parallel with CM1. It holds an even number of units no larger than a Miller unit, sized from the kit's model card figures so that CM1 + CMT = (N - 1) k CM2 plus a stray allowance. The allowance (``STRAY_FF`` in ``roic.cells.integrator``) was measured with the ``miller_split_n2``, ``_n4`` and ``_n8`` study testbenches and set in two steps until the effective ratio fell within 1 percent of (N - 1) k.

Each testbench holds two copies of the extracted integrator in reset with C1 in, one with PHI_MIL high and one with it low, and closes their loops through 1 GOhm at DC only. At 100 kHz the open-loop gain is gm1/(w C_M), so the ratio of the two gains less one is CM1/CM2 with every stray counted. Each split has its own deck, because the SG13G2 operating point of six copies in one deck does not converge.

.. list-table:: Miller trim at tt
   :header-rows: 1

   * - Kit
     - N
     - (N - 1) k
     - Stray allowance (fF)
     - CMT
     - CM1/CM2, model card
     - CM1/CM2, effective
     - Error (percent)
   * - SKY130
     - 2
     - 1.0123
     - 114.9
     - 4 x 30.3 fF (3.74 um)
     - 1.2543
     - 1.0110
     - -0.13
   * - SKY130
     - 4
     - 3.1111
     - 299.3
     - 6 x 54.4 fF (5.065 um)
     - 4.3709
     - 3.1075
     - -0.12
   * - SKY130
     - 8
     - 7.6049
     - 634.4
     - 12 x 59.0 fF (5.28 um)
     - 12.9451
     - 7.5929
     - -0.16
   * - SG13G2
     - 2
     - 1.0123
     - 164.4
     - 4 x 42.7 fF (5.285 um)
     - 1.3343
     - 1.0174
     - +0.50
   * - SG13G2
     - 4
     - 3.1111
     - 377.5
     - 8 x 50.8 fF (5.765 um)
     - 4.5886
     - 3.0991
     - -0.38
   * - SG13G2
     - 8
     - 7.6049
     - 700.8
     - 14 x 55.6 fF (6.035 um)
     - 13.0882
     - 7.5822
     - -0.30

The effective ratios come from ``signoff sim signoff/study_KIT.toml miller_split_n2 miller_split_n4 miller_split_n8 --corner tt`` on the build of commit 65cc17b, and the model card ratios from its build report. Before the trim, the same testbenches gave 0.814, 2.212 and 4.486 on SKY130 and 0.745, 2.083 and 4.391 on SG13G2 (20 to 42 percent low), so the allowance is as large as a third of CM1 at N = 8. ``integrator_n1`` has no split and no trim.

The allowance is a measured figure and holds only for this layout. A change to the amplifier, the Miller array or the cell's wiring must be followed by the three testbenches, and ``tests/test_integrator.py`` runs them on both kits and fails beyond 1 percent. Note that the allowance was set at tt. The strays and the MIM units do not track across corners, so the effective ratio moves at the other corners, which these testbenches can show with ``--corner``.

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
     - CM1 joined to X while high (N >= 2 only)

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
- The PHI_MIL switch is in series with CM1 and acts as a small nulling resistor. Its junction capacitance loads X, so the smallest size is kept.

``switch_line`` is not used, because its four times wider devices would put four times the junction and overlap capacitance on SUM and inject four times the charge, only to lower an on-resistance that no phase needs lower.

Layout
------

The amplifier sits on top, its width sets the cell's width, and its risers come down a channel at its left. Below it lies a band of fourth-metal trunks, one for each net of the cell, from VSSA at the bottom to SUM at the top, with VCOM beside SUM so no clock trunk runs next to the summing node. Below the trunks, the switches stand in two columns of three (only RST at N = 1), with their risers in a channel at the left of each column, and ``cint_nN`` stands at the right. Each block's own trunk is carried left to a riser in its channel in fourth metal, and the riser (third metal) runs up or down to the trunk of the net. The capacitor's buses run up in their own plate metal and drop onto the trunks through a via stack. The ports are pinned at the left end of their trunks. A closed p-tap guard ring surrounds the cell and is tied to the VSSA trunk, and one thick-oxide marker covers it. The blocks keep their own guard rings.

The height is set by ``cint_nN``, which is a narrow strip of units so the column stays narrow. Area could be saved by putting the capacitor beside the amplifier, at the cost of about 25 um of width.

.. list-table:: Cell width x height, bounding box of the GDS that ``make build KIT=KIT N=2`` wrote at commit 65cc17b (um)
   :header-rows: 1

   * - Cell
     - SKY130
     - SG13G2
   * - integrator_n1
     - 159.01 x 467.05
     - 182.43 x 610.46
   * - integrator_n2
     - 164.65 x 517.35
     - 188.16 x 668.87
   * - integrator_n4
     - 164.65 x 531.73
     - 188.16 x 690.54
   * - integrator_n8
     - 164.65 x 560.70
     - 188.16 x 722.60
   * - amp_n1 (as amp)
     - 150.15 x 116.41
     - 173.19 x 136.42
   * - amp_n2
     - 154.19 x 156.09
     - 177.32 x 183.11
   * - amp_n8
     - 154.19 x 199.46
     - 177.32 x 236.84

The trim array stands above the Miller capacitor with its buses just right of it, which makes ``amp_n2`` to ``amp_n8`` 4 um wider than ``amp`` and 40 to 100 um taller. Every integrator is far wider than the 25 um column pitch, because ``amp`` alone is 150 um (SKY130) and 173 um (SG13G2) wide. The empty space above the amplifier's transistors and left of its Miller capacitor could take the trim array if the riser channel below it were moved.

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
