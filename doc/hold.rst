Hold capacitors
===============

``hold`` holds the two hold capacitors of a row, C_RS for V_REF and C_SS for V_SIG, with the switches that join them to the integrator output. While a capacitor tracks, its top plate is held on VCOM and its bottom plate follows OUT. The count ends when the top-plate switch opens (PHI_TR or PHI_TS falling), and the bottom-plate switch opens 20 ns later, so the value is sampled on the bottom plate. The plate nets are ports, because ``sample_hold`` joins them to the read switches and the readout, and because testbenches read the voltage across each capacitor. The generator is ``roic.cells.hold``. Every build writes the cell, because it does not depend on N.

Design
------

The capacitors are the ``chold`` array: C_RS and C_SS, 8 MIM units of 250 fF each, interleaved in one common-centroid core with separate top and bottom plates (see MIM capacitor arrays in Primitives). Each capacitor has two ``switch_sample`` transmission gates:

.. list-table:: Switches
   :header-rows: 1

   * - Instance
     - A
     - B
     - PHI
     - Role
   * - TR
     - RS_TOP
     - VCOM
     - PHI_TR
     - top plate of C_RS, ends the reference count
   * - SR
     - RS_BOT
     - OUT
     - PHI_SR
     - bottom plate of C_RS
   * - TS
     - SS_TOP
     - VCOM
     - PHI_TS
     - top plate of C_SS, ends the signal count
   * - SS
     - SS_BOT
     - OUT
     - PHI_SS
     - bottom plate of C_SS

All four switches are the same cell, so both capacitors see the same on-resistance, the same junction capacitance and the same charge from their switches. The charge that a top-plate switch leaves lands on a plate at VCOM, the same for C_RS and C_SS, and cancels in V_SIG - V_REF as far as the two switches match.

.. list-table:: Ports, in netlist order
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDDA, VSSA
     - supply
     - 3.3 V analog supply and ground, also the substrate tie of the guard ring and the dummy plates
   * - VCOM
     - input
     - 1.65 V, the level of a top plate while it tracks
   * - OUT
     - input
     - integrator output, followed by a bottom plate while it tracks
   * - RS_TOP, RS_BOT
     - analog
     - top and bottom plate of C_RS
   * - SS_TOP, SS_BOT
     - analog
     - top and bottom plate of C_SS
   * - PHI_TR
     - input
     - joins RS_TOP to VCOM while high, its falling edge ends the reference count
   * - PHI_SR
     - input
     - joins RS_BOT to OUT while high, falls 20 ns after PHI_TR
   * - PHI_TS
     - input
     - joins SS_TOP to VCOM while high, its falling edge ends the signal count
   * - PHI_SS
     - input
     - joins SS_BOT to OUT while high, falls 20 ns after PHI_TS

Tracking time constant
----------------------

A capacitor tracks OUT through its two switches with the time constant τ = (R_top + R_bottom)·C_hold, so the held value lags the ramp by its slope times τ. The reference ramp is N times steeper than the signal ramp, so the lag costs (N - 1)·τ/T_INT of gain balance between V_REF and V_SIG. The switches are sized for τ of at most 6 ns at ss_hot over the output range of 0.6 V to 2.7 V (``HOLD_TAU_LIMIT`` in ``roic.model``), which is 0.075 percent at N = 2 and 0.53 percent at N = 8 with T_INT = 8 us. A wider switch would track faster but leave more charge on the plates, so the smallest width that meets the limit with about 10 percent to spare is used.

τ is taken as 2·R_on·C_hold, where R_on is the largest on-resistance of ``switch_sample`` from 0.6 V to 2.7 V that ``switch_ron`` prints on the extracted cell, and C_hold is the larger of C_RS and C_SS from ``cint_ratio`` on the extracted ``chold``. ``roic.model.worst_hold_tau`` and ``hold_tau_problems`` compute it and hold it to the limit. The top-plate switch always sits at VCOM, where its resistance is below the largest, so this figure is an upper bound.

With the size of ``switch_reset`` (NMOS 8 um, PMOS 16 um), the SKY130 switch reached 1417 ohm at ss_hot and τ = 6.49 ns on 2.29 pF, over the limit. ``switch_sample`` is therefore 1.2 times as wide on SKY130 (NMOS 9.6 um, PMOS 19.2 um at L = 0.5 um, finger widths 1.2 um and 2.4 um). SG13G2 keeps 8 um and 16 um at L = 0.55 um, at 4.86 ns.

The ``hold_track`` testbench (``benches/hold_track.sp``) checks the figure with a second simulation of the extracted ``hold`` cell. With every switch closed, OUT rises at 10 V/us from 0.1 V, and the bench prints the largest lag of each capacitor's voltage behind VCOM - OUT over the slope from 0.6 V to 2.7 V (``tau_rs_ns``, ``tau_ss_ns``). It sees the top-plate switch at VCOM and the junction and plate strays, which the bound leaves out.

.. list-table:: Tracking time constant on the extracted cells
   :header-rows: 1

   * - Kit
     - Corner
     - R_on (ohm)
     - C_hold (pF)
     - 2·R_on·C_hold (ns)
     - hold_track, C_RS / C_SS (ns)
     - (N - 1)·τ/T_INT at N = 2 / N = 8 (percent)
   * - SKY130
     - tt
     - 753.9
     - 2.000
     - 3.02
     - 2.69 / 2.70
     - 0.038 / 0.26
   * - SKY130
     - ss_hot
     - 1175.0
     - 2.291
     - 5.38
     - 5.31 / 5.32
     - 0.067 / 0.47
   * - SKY130
     - ff_cold
     - 485.1
     - 1.734
     - 1.68
     - 1.42 / 1.43
     - 0.021 / 0.15
   * - SG13G2
     - tt
     - 702.8
     - 2.000
     - 2.81
     - 2.56 / 2.53
     - 0.035 / 0.25
   * - SG13G2
     - ss_hot
     - 1107.8
     - 2.195
     - 4.86
     - 4.78 / 4.74
     - 0.061 / 0.43
   * - SG13G2
     - ff_cold
     - 454.0
     - 1.805
     - 1.64
     - 1.40 / 1.38
     - 0.020 / 0.14

The figures come from ``signoff sim signoff/study_KIT.toml switch_ron cint_ratio hold_track -j 2`` on the build of commit 6a45fc7. At ss_hot the bench reads 0.988 (SKY130) and 0.984 (SG13G2) of the bound, and at tt and ff_cold 0.85 to 0.91, where the largest on-resistance lies further from VCOM. The two capacitors track within 12 ps of each other on SKY130 and 41 ps on SG13G2, where the bottom plate of C_RS carries 43 fF more of the array's own strays than that of C_SS.

Note that the limit is met at the specification's corners only. At the slow and cold crossing (ss at 3.0 V and -40 C, run as ``--corner ss_hot --at temp=-40``) the SKY130 switch reaches 1456 ohm, which gives 6.67 ns (``hold_track`` 6.61 ns), 0.083 percent at N = 2. SG13G2 gives 4.22 ns there. ``tests/test_hold.py`` keeps the SKY130 case as a listed miss.

Layout
------

The switches stand in two columns at the left, one for each capacitor, with the top-plate switch above the bottom-plate switch, and ``chold`` stands at the right. Each column has a channel of third-metal risers at its left, and the fourth-metal trunks run above the band. The integrator is drawn with the same helpers (``switch_columns``, ``land_buses`` and ``pin_ports`` in ``roic.layout.route``). The trunks are ordered from the bottom up as VSSA, VDDA, PHI_TR, PHI_SR, PHI_TS, PHI_SS, OUT, RS_BOT, RS_TOP, VCOM, SS_TOP and SS_BOT, so the clocks stay below OUT and each plate trunk of C_SS has the same kind of neighbours as its C_RS twin, mirrored about VCOM. The capacitor's buses rise in their plate metal to their trunks. The VSSA bus of ``chold`` is carried on up to the top trunk, where it separates the bottom-plate buses from the top-plate buses. The four plate trunks start at the same x, so each C_SS trunk is as long as its C_RS twin within one bus pitch (0.8 um). The ports are pinned at the left end of their trunks, and a closed p-tap guard ring tied to VSSA surrounds the cell.

.. list-table:: Cell width x height, bounding box of the GDS that ``make build KIT=KIT N=2`` wrote at commit 6a45fc7 (um)
   :header-rows: 1

   * - Cell
     - SKY130
     - SG13G2
   * - hold
     - 107.22 x 451.70
     - 111.46 x 617.47
   * - switch_sample
     - 29.08 x 55.25
     - 31.02 x 54.12

The height is that of ``chold``, and the switches take only the top 110 um of it.

The wiring of ``hold`` adds nearly the same capacitance to each plate net of C_RS as to its twin of C_SS. The table compares the total capacitance on each net in the extracted ``hold`` with that in the extracted ``chold`` alone, both from the netlists of ``signoff run signoff/column_KIT.toml --only drc,lvs,pex -j 2`` at commit 6a45fc7, summed over each net as ``net_capacitance`` in ``tests/test_hold.py`` does. The last two rows are the capacitors that join the two nets.

.. list-table:: Capacitance on the plate nets, extracted (fF): in hold / in chold alone / added
   :header-rows: 1

   * - Net
     - SKY130
     - SG13G2
   * - RS_TOP
     - 261.7 / 197.7 / 64.1
     - 282.7 / 216.8 / 65.9
   * - SS_TOP
     - 254.1 / 189.6 / 64.5
     - 257.2 / 191.6 / 65.6
   * - RS_BOT
     - 283.2 / 213.8 / 69.4
     - 471.2 / 400.6 / 70.6
   * - SS_BOT
     - 290.5 / 221.1 / 69.4
     - 428.4 / 357.8 / 70.6
   * - RS_TOP to SS_BOT
     - 1.28 / 1.14 / 0.15
     - 4.75 / 4.64 / 0.12
   * - SS_TOP to RS_BOT
     - 1.18 / 1.12 / 0.06
     - 4.38 / 4.33 / 0.05

In a draft of the cell without the carried-up VSSA bus, whose sources were not committed, the SS_BOT bus ran beside the RS_TOP bus, and the wiring added 0.51 fF (SKY130) and 0.45 fF (SG13G2) between RS_TOP and SS_BOT, read the same way from ``signoff run --only pex`` on a configuration of ``hold`` and ``chold`` alone. The remaining differences between the twins (8 fF on the SKY130 top plates, 25 fF and 43 fF on the SG13G2 top and bottom plates) belong to ``chold`` itself.

Note that a plate of one capacitor that couples to a moving plate of the other takes charge while it floats. RS_TOP, for example, is coupled to SS_BOT by 1.3 fF (SKY130) and 4.8 fF (SG13G2), and SS_BOT follows OUT while C_SS tracks. If C_RS is read through its top plate after SS_BOT has moved by 1 V, its value moves by 0.6 mV and 2.4 mV. Whether this cancels in V_SIG - V_REF depends on the read order of ``sample_hold`` and is to be measured on that cell. Nearly all of it lies inside ``chold``.

Checks
------

.. list-table:: Checks of hold at commit 6a45fc7
   :header-rows: 1

   * - Check
     - Command
     - Result
   * - DRC, LVS, PEX
     - ``signoff run signoff/column_KIT.toml --only drc,lvs,pex -j 2 --out build/signoff/hold_KIT``
     - SKY130 and SG13G2 pass: no violation, 59 devices and 12 ports match, 1444 fF (SKY130) and 1461 fF (SG13G2) of wiring extracted; all 17 cells of each configuration pass
   * - KLayout LVS
     - ``python -m roic.lvs ihp-sg13g2 build/ihp-sg13g2/n2 hold``
     - match, 22 nets, 14 devices
   * - guard ring rule
     - ``python -m roic.rules.guard_ring KIT build/KIT/n2/gds/*.gds``
     - pass on both kits, 424 devices in ``hold`` (4 x 96 gates and 40 MIM units)
   * - arrays rule
     - ``python -m roic.rules.arrays KIT build/KIT/n2/gds/*.gds``
     - pass on both kits, ``chold`` and the NMOS and PMOS arrays of ``switch_sample`` in ``hold``

``tests/test_hold.py`` checks the port order and the nets of the four switches and of ``chold`` on both kits, the pins and the guard ring rule's device count of the built GDS, and the KLayout LVS of ``hold``. It runs ``switch_ron``, ``cint_ratio`` and ``hold_track`` on the extracted cells at ss_hot at 85 C and at -40 C, holds 2·R_on·C_hold to 6 ns, and requires ``hold_track`` within 0.9 to 1.05 of it at ss_hot. From the netlists of the same run it requires the capacitance that the wiring adds to each plate net of C_RS and to its C_SS twin to agree within 2 fF. The checks have cases just inside and just past their limits, the worst corner picked in both orders, and missing or garbled figures and netlist lines.

The ``loop`` and ``loop_step`` testbenches load each integrator with this cell, whose top-plate and bottom-plate switches of each capacitor close together. With it the lowest ``loop_pm`` margins after extraction are 72.9, 79.1 and 66.0 deg on SKY130 and 72.0, 75.6 and 69.1 deg on SG13G2 at tt, ss_hot and ff_cold, from ``signoff sim signoff/column_KIT.toml loop -j 2`` on the sources of commit 6a45fc7.
