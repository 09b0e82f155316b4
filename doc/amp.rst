Miller amplifier
================

``amp`` is the two-stage Miller amplifier that the integrator, the DAC output stage and the flip-around readout are built on. It runs on the 3.3 V devices of each kit (nfet_g5v0d10v5 and pfet_g5v0d10v5 on SKY130, sg13_hv_nmos and sg13_hv_pmos on SG13G2) from a 1 uA bias current and draws 8 uA in all. One generator draws it on both kits, and only the sizes in ``specs/column.yaml`` differ.

Design
------

An NMOS input pair (M1, M2) works into a PMOS mirror (M3, M4). The first-stage output X drives the PMOS common-source device M6, which works against the NMOS sink M7. The bias mirror takes IBIAS into the diode M8 and sets the tail current in M5 and the second-stage current in M7. The Miller capacitor runs from OUT to the node XM, and the nulling resistor MZ joins XM to X. The capacitor is built in two sections, CM1 and CM2, which take the C1 and C2 unit counts of the integrator at the build's N (``capacitors.split`` in ``specs/column.yaml``), so that the sections of C1 can be switched with C1 itself. At N = 2 each section has 8 units, at N = 8 CM1 has 14 and CM2 has 2, and at N = 1 CM1 is empty. In ``amp`` both sections end on XM, and CC below means their sum. In the integrator amplifiers ``amp_n2`` to ``amp_n8`` CM1 ends on its own port X1, and the integrator's PHI_MIL switch joins X1 to XM (``doc/integrator.rst``).

MZ is a PMOS in triode with its gate on VSSA and its n-well on VDDA. It carries no DC current, so both of its ends sit at V(X), and its resistance Rz is set by V(X) against a threshold that the back-gate bias VDDA - V(X) raises. It is drawn by the same common-centroid generator as the other devices, and because V(X) is set by M6, Rz moves in the same direction as 1/gm6 over the corners. Without MZ the Miller capacitor leaves a right-half-plane zero at gm6/(2 pi CC), 15.5 MHz on SKY130 at tt. With MZ in series the zero moves to 1/(2 pi CC (Rz - 1/gm6)) in the left half plane, because Rz exceeds 1/gm6 at every corner and crossing, and it adds phase at the unity-gain frequency (see Nulling resistor below). MZ was added at commit 87ca059 to keep the loop margins of the integrators in reset above their 60 deg limit after extraction at ff_cold on SKY130 (see the Nulling resistor section of the integrator loop margins document). With the SKY130 sizes of commit d6f5959 the lowest extracted margin there is 64.4 deg, for ``integrator_n1`` in reset, from ``signoff run signoff/column_sky130.toml --only drc,lvs,pex,spec -j 2`` at that commit.

On SG13G2, M6 uses the unit of M3 and M4, and its current is 5 times theirs as M7 is 2.5 times M5, so the drain of M4 sits at the drain voltage of M3 and the systematic offset stays under 0.01 mV. On SKY130 the load mirror has a long unit of its own in strong inversion, and M6 keeps a short, wide unit in weak inversion for its gm (see Offset below). V(X) is then set by M6 about 0.25 V above the drain of M3 at tt, and the first-stage gain of about 300 turns that into a systematic offset of 0.55 to 1.07 mV over the three corners. The systematic part is the same in every column, so it adds no spread to the swings.

The input pair runs in moderate inversion (gm/Id about 9 per volt on SKY130 and 8 on SG13G2). A low gm for its current keeps CC near 1 pF while the second pole stays well above the unity-gain frequency. The price is more offset and 1/f noise than a weak-inversion pair of the same current would have. The pair is 1.1 um / 9 um on both kits.

The two kits need different PMOS units:

- On SKY130 the output stage has L = 1.05 um. Under 1 um the output conductance of pfet_g5v0d10v5 rises steeply, and the model bins break at 1 um, so the length sits just above that edge. The load mirror is 1 um / 6 um, which puts it in strong inversion (gm/Id about 6) with a low gm against the pair's, and its long channel also raises the first-stage gain, so the amplifier has 92.7 to 98.5 dB.
- The hv devices of SG13G2 have a much lower output conductance, so the SKY130 sizes before commit d6f5959 (4 um / 1.05 um PMOS units) alone gave 100 dB of gain there. The gain is spent on a short, wide PMOS unit (8 um / 0.7 um), which gives M6 the most gm for the least gate capacitance at X and buys about 3 deg of phase margin. The PMOS devices then run in weak inversion (gm/Id about 22), so the load mirror adds more offset than the input pair. The hv models hold up to L = 10 um.

.. list-table:: Devices (a MOS unit is two fingers)
   :header-rows: 1

   * - Device
     - Cell
     - Units
     - Current
     - SKY130 finger W / L (um)
     - SG13G2 finger W / L (um)
   * - M8, M5, M7
     - ``current_mirror`` (MREF, MOUT1, MOUT2)
     - 2, 4, 10
     - 1, 2, 5 uA
     - 2 / 5
     - 2 / 5
   * - M1, M2
     - ``diff_pair``
     - 2 each
     - 1 uA each
     - 1.1 / 9
     - 1.1 / 9
   * - M3, M4
     - ``load_mirror`` (MREF, MOUT1)
     - 2 each
     - 1 uA each
     - 1.0 / 6.0
     - 8 / 0.7
   * - M6
     - ``output_stage``
     - 10
     - 5 uA
     - 4 / 1.05
     - 8 / 0.7
   * - MZ
     - ``miller_resistor``
     - 2
     - none at DC
     - 1.0 / 5.5
     - 1.0 / 6.0
   * - CM1, CM2
     - ``amp_miller`` (CM1, CM2)
     - 16 in all, 8 each at N = 2
     -
     - cap_mim_m3_1, 5.305 um x 5.305 um, 0.95 pF in all
     - cap_cmim, 6.475 um x 6.475 um, 1.02 pF in all

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDDA, VSSA
     - supply
     - 3.3 V analog supply and ground. VSSA is also the substrate and every p-tap ring.
   * - INP, INN
     - input
     - non-inverting and inverting inputs, biased near VCOM
   * - OUT
     - output
     - amplifier output
   * - IBIAS
     - input
     - 1 uA into the bias diode M8
   * - XM
     - inout
     - ``amp_n2`` to ``amp_n8`` only. The node between MZ and CM2.
   * - X1
     - inout
     - ``amp_n2`` to ``amp_n8`` only. The bottom plates of CM1 and of the trim capacitor CMT, which a switch joins to XM.

Layout
------

Every group of devices is a common-centroid array of two-finger units with a dummy finger at both ends of each row and a row of dummies above and below. The upper half of each array is the lower half turned by 180 degrees, so every device has the array's centroid. On SKY130 the input pair and the load mirror stand one unit to a row in four rows (M1, M2, M2, M1 from the bottom), so their long gates do not widen the cell. Arrays of four rows or more get a tap strip across the middle, which keeps every diffusion within the latch-up distance of a tap (15 um on SKY130, 20 um on SG13G2). Each array sits in its own closed guard ring, a p-tap ring for NMOS and an n-tap ring in n-well for PMOS, and ``amp`` sits in an outer p-tap ring. Each net of an array runs in second-metal tracks between the rows to a third-metal bus, and the blocks are joined by fourth-metal trunks above them.

The nulling resistor is the child cell ``miller_resistor``, the fifth block, placed at the right of the output stage. Its two units stand one to a row in an n-tap ring, with the same end dummies and dummy rows as the other arrays. The end dummies have gate, source and drain on X, so they are off and add only capacitance to X, and the dummy rows are tied to VDDA. The array carries the header text ``array MZ``. Its two ends join the X and XM trunks.

The Miller capacitor is the child cell ``amp_miller``, drawn by the MIM array generator that also draws the integrating and hold capacitors. Its 16 units fill a 4 x 4 core in which CM1 and CM2 alternate and share the core's centroid, and a ring of 20 dummy units with both plates on VSSA surrounds the core. Every unit has its own bottom plate. Tabs take the top plates (OUT) and the bottom plates (X1 for CM1, X2 for CM2) to lanes in the channels between the unit rows, where a VSSA lane runs between the two kinds to keep the bottom-plate wiring off the top plates. The lanes end on buses at the right of the array, and a p-tap guard ring tied to VSSA encloses plates, lanes and buses. On SKY130 the plates are met3 and met4, the lanes met2 and the buses met3. On SG13G2 the plates are Metal5 and TopMetal1, the lanes Metal4 and the buses Metal5. The array carries the header text ``array CM1 CM2`` (``array CM1=empty CM2`` at N = 1).

``amp`` places the array above the fourth-metal trunks, to the right of every riser, and mirrors it so that its buses end at its lower edge. Each bus runs straight down to its trunk and lands on it through a via stack. In ``amp`` X1 and X2 both land on the XM trunk, where one strap joins their landing pads, so the two sections are joined inside ``amp`` and not in the array. In ``amp_n2`` to ``amp_n8`` X1 lands on its own trunk, which ends in the port X1.

The five blocks stand side by side with the capacitor at the upper right, above the output stage and the nulling resistor, so much of the cell is empty. The array with its ring is 45.78 um x 65.13 um on SKY130 and 52.73 um x 73.66 um on SG13G2, and it sets the height of the cell. On SKY130 the input pair is 46.2 um wide, the load mirror 31.9 um and the nulling resistor's array 30.7 um, and the cell is 207.9 um x 117.4 um (24413 um2). The resize for offset at commit d6f5959 made it 31.1 um wider than the 176.8 um of commit be47d3e (20761 um2). On SG13G2 the nulling resistor's array is 33.43 um wide and the cell is 208.6 um x 137.4 um (28669 um2). The column pitch is a stretch row of the specification, and the floorplan will be folded when the column is laid out.

Results
-------

Every figure below names the command that printed it, so you can repeat it from the project's root after ``make KIT=KIT``. The figures come from the ``amp_dc`` and ``amp_swing`` benches with 2 pF on OUT, run with ``signoff sim signoff/column_KIT.toml amp_dc amp_swing --corner CORNER -j 2``, on the schematic with ``--schematic`` (pre) and on the netlists that signoff extracted (post). The SKY130 figures are from commit d6f5959 and the SG13G2 figures from commit 995aa99, because the SG13G2 sizes have not changed since. ``signoff run`` in CI prints the same post-layout gains. The offset comes from ``signoff sim signoff/study_KIT.toml amp_offset amp_n2_offset --samples 40 --corner tt -j 2`` on the extracted netlists at commit d6f5959 on both kits (see Offset). The area is ``amp.area_um2`` from ``signoff run signoff/column_KIT.toml --only drc,lvs,pex,spec -j 2``, in which DRC, LVS and extraction of every cell pass, at commit d6f5959 on SKY130 and 995aa99 on SG13G2.

.. list-table:: amp on both kits, tt, post-layout
   :header-rows: 1

   * - Figure
     - SKY130
     - SG13G2
   * - gain_db (at least 70)
     - 95.78
     - 95.40
   * - supply_ua
     - 8.03
     - 8.13
   * - ugf_mhz
     - 1.32
     - 1.18
   * - pm_deg
     - 80.7
     - 79.2
   * - offset sigma over 40 samples, amp (mV)
     - 3.1
     - 4.4
   * - offset sigma over 40 samples, amp_n2 (mV)
     - 3.2
     - 3.3
   * - area (um2)
     - 24413
     - 28669

.. list-table:: amp on SKY130
   :header-rows: 1

   * - Figure
     - tt pre
     - tt post
     - ss_hot pre
     - ss_hot post
     - ff_cold pre
     - ff_cold post
   * - gain_db (at least 70)
     - 95.79
     - 95.78
     - 92.75
     - 92.75
     - 98.52
     - 98.52
   * - supply_ua
     - 8.03
     - 8.03
     - 8.04
     - 8.04
     - 8.03
     - 8.03
   * - ugf_mhz
     - 1.41
     - 1.32
     - 1.08
     - 1.02
     - 1.99
     - 1.83
   * - pm_deg
     - 84.1
     - 80.7
     - 92.4
     - 89.2
     - 76.2
     - 72.5
   * - gain_low_db, output at 0.6 V (at least 60)
     - 95.14
     - 95.14
     - 92.51
     - 92.51
     - 97.64
     - 97.64
   * - gain_high_db, output at 2.7 V (at least 60)
     - 91.21
     - 91.21
     - 84.74
     - 84.74
     - 95.54
     - 95.54

.. list-table:: amp on SG13G2
   :header-rows: 1

   * - Figure
     - tt pre
     - tt post
     - ss_hot pre
     - ss_hot post
     - ff_cold pre
     - ff_cold post
   * - gain_db (at least 70)
     - 95.40
     - 95.40
     - 94.62
     - 94.62
     - 95.55
     - 95.55
   * - supply_ua
     - 8.13
     - 8.13
     - 8.11
     - 8.11
     - 8.16
     - 8.16
   * - ugf_mhz
     - 1.20
     - 1.18
     - 0.98
     - 0.96
     - 1.49
     - 1.47
   * - pm_deg
     - 80.6
     - 79.2
     - 83.9
     - 82.7
     - 78.2
     - 76.8
   * - gain_low_db, output at 0.6 V (at least 60)
     - 92.83
     - 92.83
     - 92.27
     - 92.27
     - 92.76
     - 92.76
   * - gain_high_db, output at 2.7 V (at least 60)
     - 93.46
     - 93.46
     - 88.97
     - 88.97
     - 94.44
     - 94.44

The extraction adds junction and wiring capacitance, which lowers the unity-gain frequency by 6 to 8 percent and the phase margin by 3.2 to 3.7 deg on SKY130. Before commit d6f5959 the margin lost 1.9 to 2.5 deg. The mirror node D1 now counts, because gm3 is 6.3 uS against 18.2 uS before, and the node carries 51 fF of wiring (35 fF before) beside the 86 fF of gate capacitance of M3 and M4, which puts the mirror pole near 7 MHz by hand. On SG13G2 the extraction lowers the unity-gain frequency by 1.3 to 1.7 percent and the phase margin by 1.2 to 1.4 deg. The bottom plates, lanes and buses of the Miller array load XM, behind MZ, and not X. In the netlist that ``signoff extract signoff/column_KIT.toml amp`` writes, the capacitors from XM to VSSA add up to 53 fF on SKY130 and 86 fF on SG13G2, and those from X to VSSA to 9 fF on both kits. At commit 83228e4, when the array loaded X, the extraction took 2.0 deg off the margin at tt on SKY130 and 1.8 deg on SG13G2. The DC figures do not move, because signoff extracts capacitance only (``parasitics = "c"``). The supply current of SG13G2 is 8.13 uA rather than 8 uA because the drain of M7 sits at 1.65 V against 0.67 V on the diode M8.

The capacitor corners move the unity-gain frequency as much as the transistor corners do. On SKY130 they move the plate edge by 0.095 um, which on a 5.305 um unit puts CC at 1099 fF with high capacitance and 818 fF with low, against 952 fF at tt. The SG13G2 corners scale the capacitance per area by 10 percent (1124 fF and 922 fF). The ss_hot corner and the ss_low_rc crossing differ only in their passives, and their post-layout unity-gain frequencies are 1.02 MHz and 1.31 MHz on SKY130.

Note that the amp_swing rows are the project's own. The range rows of the specification hold the gain error within 1 percent of the mid-range gain of the same corner at 0.6 V and 2.7 V. A closed-loop error under 1 percent there bounds that change, and the smallest feedback factor of the integrator (C2 at N = 8 against a 2 pF line) is 0.15, which takes 57 dB. The rows ask 60 dB.

Unity-gain frequency by hand
----------------------------

``tests/test_amp_figures.py`` builds each kit, runs ``signoff sim signoff/study_KIT.toml amp_dc amp_op --schematic --corner tt`` and checks the unity-gain frequency against gm1/(2 pi CC) within 30 percent. The ``amp_op`` bench prints gm of M2 over all its fingers and CC as the sum of CM1 and CM2 over all their units from the operating point, and also gm of the load device M4 (``gm3_us``) for the offset below. The figures below are from that command at commit d6f5959 on SKY130 and 995aa99 on SG13G2.

.. list-table::
   :header-rows: 1

   * - Kit
     - gm1 (uS)
     - CC (fF)
     - gm1/(2 pi CC) (MHz)
     - ugf_mhz from amp_dc
   * - SKY130
     - 8.64
     - 952.2
     - 1.44
     - 1.41
   * - SG13G2
     - 8.04
     - 1022.8
     - 1.25
     - 1.20

CC agrees with the unit count and the kit's capacitance per area and per edge: 16 x 2 fF/um2 x (5.305 um + 0.15 um)^2 = 952.2 fF on SKY130, and 16 x (1.5 fF/um2 x 41.93 um2 + 0.04 fF/um x 25.9 um) = 1022.8 fF on SG13G2.

Nulling resistor
----------------

The table gives Rz and the zero at the operating point of ``amp``, with its output at VCOM.

.. list-table:: MZ at the operating point of ``amp_op``, schematic
   :header-rows: 1

   * - Kit
     - Corner
     - V(X) (V)
     - abs(Vth) of MZ (V)
     - Rz (kOhm)
     - 1/gm6 (kOhm)
     - CC (fF)
     - Zero (MHz)
   * - SKY130
     - tt
     - 2.31
     - 1.22
     - 40.3
     - 10.8
     - 952
     - 5.7
   * - SKY130
     - ss_hot
     - 2.07
     - 1.14
     - 60.6
     - 12.5
     - 1099
     - 3.0
   * - SKY130
     - ff_cold
     - 2.53
     - 1.33
     - 25.6
     - 8.8
     - 818
     - 11.6
   * - SG13G2
     - tt
     - 2.72
     - 0.96
     - 23.6
     - 8.9
     - 1023
     - 10.6
   * - SG13G2
     - ss_hot
     - 2.45
     - 0.95
     - 33.4
     - 10.7
     - 1124
     - 6.2
   * - SG13G2
     - ff_cold
     - 2.99
     - 0.97
     - 16.7
     - 7.0
     - 922
     - 17.7

The table comes from a copy of the ``amp_op`` testbench with one more print line, for V(X), the vth and gds of MZ and the gm of M6 as ngspice reports them. The copy is not committed. It was run with ngspice in the folders that ``signoff sim signoff/study_sky130.toml amp_op --schematic --corner CORNER`` had left at commit d6f5959 (SKY130), and that ``signoff sim signoff/column_sg13g2.toml amp_dc --schematic --corner CORNER`` had left at commit 995aa99 (SG13G2), with their model includes and the ``.spiceinit`` of that run. Rz is 1/gds of MZ, and the zero is 1/(2 pi CC (Rz - 1/gm6)). On SG13G2 V(X) sits only 0.58 V below VDDA at tt, because M6 runs in weak inversion. MZ therefore has more overdrive there, and with 6 um against 5.5 um its Rz is about 40 percent lower than on SKY130.

On SKY130 MZ was 1.0 um / 4.0 um up to commit d6f5959, which lengthened it to 5.5 um to win back the phase margin that the new load mirror's pole costs (see Offset). V(X) did not move, because M6 is unchanged, so Rz rose by the same factor at every corner.

By hand, the triode conductance at VDS = 0 is ueff Cox (W/L) (VSG - abs(Vth)). For the 4 um device of commit 995aa99 at tt the model's bin for L = 4 um and W = 1 um gives u0 = 178 cm2/Vs after binning and Cox = 2.94 fF/um2 from toxe = 11.75 nm, and the four fingers give W/L = 1.00 after lint and wint. With V(X) = 2.31 V and abs(Vth) = 1.22 V from the operating point, the overdrive is 1.10 V, and the formula gives 17.4 kOhm. The mobility degradation of the model (mobMod = 0, with its binned ua, ub and uc at the field (Vgst + 2 Vth)/toxe) divides u0 by 1.63, which gives 28.4 kOhm against the 28.9 kOhm simulated then. With the same V(X) and threshold, Rz of the 5.5 um device scales with the effective length, 5.41 um against 3.91 um, to 40.0 kOhm against the 40.3 kOhm simulated.

At commit 995aa99 the two zeros accounted for the rise in phase margin to within 2 deg. At the SKY130 unity-gain frequency of 1.44 MHz the left-half-plane zero added atan(1.44/9.2) = 8.9 deg and the removed right-half-plane zero gave back atan(1.44/15.5) = 5.3 deg, 14.2 deg in all against the 12.9 deg that the schematic margin at tt rose by since commit 83228e4 (70.0 to 82.9 deg). On SG13G2 the same sum is 10.4 deg against 8.5 deg (72.1 to 80.6 deg). With the 5.5 um device the left-half-plane zero adds atan(1.41/5.7) = 14.0 deg at tt on SKY130. The sum leaves out the channel of MZ, whose gate capacitance (cgg of 60 fF on SKY130 and 109 fF on SG13G2 at tt) hangs from X and XM to VSSA.

Offset
------

No row of the specification limits the offset of ``amp``. In the column the offset moves the summing node, and the 20 uS of bolometers on it turn that into a current common to both integrations, so each sample's swing moves by about 30 V per V of offset. The two integrations' gains match only to a fraction of a percent, so the spread of that swing leaks into the CDS residual. It must stay near 0.12 V sigma, which is about 4 mV of offset sigma on each kit (case S2 of the design review).

The bench ``amp_offset`` runs ``amp`` as a follower with INP at VCOM and 2 pF on OUT, and prints V(OUT) minus V(INP). ``amp_n2_offset`` does the same for ``amp_n2``, the amplifier of ``integrator_n2``, with X1 tied to XM as PHI_MIL does, so that the layout of the integrator's own amplifier is measured too. Both run from ``signoff sim signoff/study_KIT.toml amp_offset amp_n2_offset --samples 40 --corner CORNER -j 2`` on the extracted netlists with 40 fixed seeds. The systematic column is the run without mismatch. The same seeds are drawn at every corner, so the rows of one cell are not independent.

.. list-table:: Input-referred offset (mV), extracted, 40 samples
   :header-rows: 1

   * - Kit
     - Cell
     - Corner
     - Commit
     - Systematic
     - Mean
     - Sigma
     - Range
   * - SKY130
     - amp
     - tt
     - d6f5959
     - 0.79
     - 1.13
     - 3.1
     - -7.6 to 7.5
   * - SKY130
     - amp
     - ss_hot
     - d6f5959
     - 1.07
     - 1.42
     - 3.2
     - -7.6 to 7.9
   * - SKY130
     - amp
     - ff_cold
     - d6f5959
     - 0.55
     - 0.89
     - 3.0
     - -7.5 to 7.0
   * - SKY130
     - amp_n2
     - tt
     - d6f5959
     - 0.79
     - 0.07
     - 3.2
     - -8.9 to 5.9
   * - SKY130
     - amp_n2
     - ss_hot
     - d6f5959
     - 1.07
     - 0.34
     - 3.3
     - -9.1 to 6.3
   * - SKY130
     - amp_n2
     - ff_cold
     - d6f5959
     - 0.55
     - -0.16
     - 3.0
     - -8.5 to 5.4
   * - SKY130, before the resize
     - amp
     - tt
     - be47d3e
     - 0.02
     - -2.76
     - 7.8
     - -19.0 to 11.2
   * - SKY130, before the resize
     - amp_n2
     - tt
     - be47d3e
     - 0.02
     -
     - 11.0
     - -24.2 to 26.4
   * - SG13G2
     - amp
     - tt
     - be47d3e
     - 0.005
     - -0.10
     - 4.4
     - -10.3 to 7.7
   * - SG13G2
     - amp_n2
     - tt
     - be47d3e
     - 0.005
     - -0.20
     - 3.3
     - -8.4 to 8.3
   * - SG13G2
     - amp
     - ss_hot
     - 995aa99
     - 0.002
     - -0.10
     - 4.2
     - -9.7 to 7.5
   * - SG13G2
     - amp
     - ff_cold
     - 995aa99
     - 0.008
     - -0.11
     - 4.8
     - -11.3 to 8.2

The SG13G2 sizes are the same at both commits, and its rows at tt were measured again at commit be47d3e with the same command. With 40 samples a sigma is known to about 11 percent, and the ratio of two such figures to about 16 percent. The figures of ``amp`` and ``amp_n2`` for one circuit (4.4 mV and 3.3 mV on SG13G2, 7.8 mV and 11.0 mV on SKY130 before the resize) differ by about two of those errors, which two fixed draws of 40 samples can give. A run of 200 samples of ``amp`` at tt on SKY130 (the same command with ``--samples 200``, at commit d6f5959) gives 3.07 mV, which pins the new figure to about 5 percent.

Note that a mismatch run on the SKY130 schematic (the same command with ``--schematic``) reads far too high, 15.8 mV at tt at commit 995aa99, because the kit's mismatch term scales with the model's own multiplier and not with m, so an m = 4 instance gets one single-finger draw. The extracted netlist lists every finger, and only its figures are used here.

Offset by hand
~~~~~~~~~~~~~~

The kit's mismatch model for the 3.3 V devices is a threshold shift alone, with a sigma of 8.2 mV um (nfet_g5v0d10v5) and 12.0 mV um (pfet_g5v0d10v5) over the square root of the gate area of each instance. Each finger of the extracted netlist is its own instance, so a device of n fingers has sigma(Vt) = A/sqrt(n W L), and the difference of two devices has sqrt(2) times that. Referred to the input, the pair's difference counts as it is and the load mirror's difference is scaled by gm3/gm1, with gm1 and gm3 from ``signoff sim signoff/study_sky130.toml amp_op --schematic --corner tt``. The tail, the bias mirror and M6 only move V(X), which the first-stage gain of about 300 divides down to under 0.01 mV.

.. list-table:: SKY130 offset by hand, tt
   :header-rows: 1

   * - Contributor
     - Gate area of one device (um2)
     - sigma(Vt) of one device (mV)
     - sigma of the difference (mV)
     - gm / gm1
     - Input-referred sigma (mV)
   * - M1, M2, 0.55 um / 4.5 um x 4 (commit be47d3e)
     - 9.9
     - 2.61
     - 3.69
     - 1
     - 3.69
   * - M3, M4, 4 um / 1.05 um x 4 (commit be47d3e)
     - 16.8
     - 2.93
     - 4.14
     - 18.16/9.01 = 2.02
     - 8.34
   * - in all (commit be47d3e)
     -
     -
     -
     -
     - 9.1, measured 7.8 (amp) and 11.0 (amp_n2)
   * - M1, M2, 1.1 um / 9 um x 4 (commit d6f5959)
     - 39.6
     - 1.30
     - 1.84
     - 1
     - 1.84
   * - M3, M4, 1.0 um / 6 um x 4 (commit d6f5959)
     - 24.0
     - 2.45
     - 3.46
     - 6.25/8.64 = 0.72
     - 2.51
   * - in all (commit d6f5959)
     -
     -
     -
     -
     - 3.1, measured 3.1 (amp) and 3.2 (amp_n2)

Before the resize the load mirror ran in weak inversion (gm/Id of 18) with the output stage's unit, so its threshold mismatch counted twice over at the input. In strong inversion gm3 grows as sqrt(W/L) and sigma(Vt) falls as 1/sqrt(W L), so the mirror's share of the offset goes as 1/L and does not depend on W. Its length therefore sets the offset, and a narrow unit keeps the gate capacitance on the mirror node low. The 1.0 um / 6 um unit has a third of the old share. The input pair has four times its old gate area at the same W/L, which halves its share and keeps gm1, and so the unity-gain frequency, within 5 percent.

The long load costs phase margin, because the mirror pole at D1 falls from far above the unity-gain frequency to near 7 MHz. In trial builds that were not committed, with the pair and the load in rows of two units, the extracted loop bench gave a lowest margin at ff_cold of 61.2 deg with MZ at 4 um, 5 deg under the 66.1 deg of commit 995aa99, and 63.7 deg with MZ at 5.5 um. Four rows of one unit took 12 fF off the coupling from D1 to X, made the cell 32 um narrower and raised the margin to 64.4 deg. An output stage with the load's current density, which would remove the systematic offset, is not used. In a schematic run of that variant (M6 as 20 fingers of 1.0 um / 6 um, from a netlist written for the purpose and not committed), gm6 fell from 93 uS to 32 uS and the margin of ``amp`` at ff_cold from 76 deg to 45 deg.

Crossings
---------

The specification's ranges (3.0 V to 3.6 V, -40 C to 85 C) allow crossings that the three corners do not cover. They were run once, outside CI, on the extracted netlists with ``signoff sim signoff/crossings_KIT.toml amp_dc amp_swing --corner CORNER -j 2``, at commit d6f5959 on SKY130 and 995aa99 on SG13G2. ``amp`` meets its rows at every crossing on both kits. The lowest phase margin of the crossings is at fast and hot on the low supply on both kits (76.8 deg and 75.7 deg), and on SKY130 the ff_cold corner is lower still (72.5 deg).

The highest margin is at ss_cold, where MZ has the least overdrive. On SKY130 V(X) is 1.84 V there against an abs(Vth) of 1.42 V, so Rz is 76.2 kOhm and the zero 1/(2 pi CC (Rz - 1/gm6)) falls to 2.2 MHz, just above the unity-gain frequency of 1.88 MHz. The phase at the unity-gain frequency is then -76 deg, and the margin reads 104 deg. The zero lifts the gain near the crossover, so the unity-gain frequency there is the highest of every corner and crossing (1.59 MHz with MZ at 4 um, commit 995aa99). V(X), Vth, Rz and the zero come from the copy of ``amp_op`` described under Nulling resistor, run on the schematic at the ss_cold crossing, and the unity-gain frequency and phase from the table below. Because the overdrive of MZ is only 0.42 V there, Rz rises steeply with any further fall of V(X).

.. list-table:: amp at the crossings, post-layout
   :header-rows: 1

   * - Crossing
     - Process, VDDA, temperature, passives
     - Kit
     - gain_db
     - ugf_mhz
     - pm_deg
     - gain_low_db
     - gain_high_db
   * - ss_cold
     - ss, 3.0 V, -40 C, slow passives
     - SKY130
     - 96.42
     - 1.88
     - 104.3
     - 96.35
     - 88.95
   * - ss_cold
     - ss, 3.0 V, -40 C, slow passives
     - SG13G2
     - 95.23
     - 1.18
     - 86.3
     - 92.75
     - 92.08
   * - ff_hot_low
     - ff, 3.0 V, 85 C, fast passives
     - SKY130
     - 92.63
     - 1.32
     - 76.8
     - 92.48
     - 84.42
   * - ff_hot_low
     - ff, 3.0 V, 85 C, fast passives
     - SG13G2
     - 94.05
     - 1.20
     - 75.7
     - 91.71
     - 88.52
   * - ss_low_rc
     - ss, 3.0 V, 85 C, fast passives
     - SKY130
     - 92.75
     - 1.31
     - 82.0
     - 92.51
     - 84.74
   * - ss_low_rc
     - ss, 3.0 V, 85 C, fast passives
     - SG13G2
     - 94.62
     - 1.15
     - 78.6
     - 92.28
     - 88.97
   * - ff_high_rc
     - ff, 3.6 V, -40 C, slow passives
     - SKY130
     - 98.51
     - 1.43
     - 79.3
     - 97.64
     - 95.54
   * - ff_high_rc
     - ff, 3.6 V, -40 C, slow passives
     - SG13G2
     - 95.55
     - 1.23
     - 80.5
     - 92.76
     - 94.44

Slow passives are high R and C on SKY130 and wcs on SG13G2, fast passives low R and C and bcs.
