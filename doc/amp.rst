Miller amplifier
================

``amp`` is the two-stage Miller amplifier that the integrator, the DAC output stage and the flip-around readout are built on. It runs on the 3.3 V devices of each kit (nfet_g5v0d10v5 and pfet_g5v0d10v5 on SKY130, sg13_hv_nmos and sg13_hv_pmos on SG13G2) from a 1 uA bias current and draws 8 uA in all. One generator draws it on both kits, and only the sizes in ``specs/column.yaml`` differ.

Design
------

An NMOS input pair (M1, M2) works into a PMOS mirror (M3, M4). The first-stage output X drives the PMOS common-source device M6, which works against the NMOS sink M7. The bias mirror takes IBIAS into the diode M8 and sets the tail current in M5 and the second-stage current in M7. The Miller capacitor CC connects OUT to X with no nulling resistor, because the phase margin holds above 65 deg at every corner and crossing without one.

M6 uses the unit of M3 and M4, and its current is 5 times theirs as M7 is 2.5 times M5, so the drain of M4 sits at the drain voltage of M3 and the systematic offset stays under 0.03 mV on both kits.

The input pair runs in moderate inversion (gm/Id about 9 per volt on SKY130 and 8 on SG13G2). A low gm for its current keeps CC near 1 pF while the second pole stays well above the unity-gain frequency. The price is more offset and 1/f noise than a weak-inversion pair of the same current would have.

The two kits need different lengths:

- On SKY130 the PMOS devices have L = 1.05 um. Under 1 um the output conductance of pfet_g5v0d10v5 rises steeply, and the model bins break at 1 um, so the length sits just above that edge.
- The hv devices of SG13G2 have a much lower output conductance, so the SKY130 sizes alone give 100 dB of gain there. The gain is spent on a short, wide PMOS unit (8 um / 0.7 um), which gives M6 the most gm for the least gate capacitance at X and buys about 3 deg of phase margin. The PMOS devices then run in weak inversion (gm/Id about 22), so the load mirror adds more offset than the input pair. The input pair is 1.1 um / 9 um, four times the SKY130 gate area, which halves its share of the offset. The hv models hold up to L = 10 um.

.. list-table:: Devices (a unit is two fingers)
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
     - 0.55 / 4.5
     - 1.1 / 9
   * - M3, M4
     - ``load_mirror`` (MREF, MOUT1)
     - 2 each
     - 1 uA each
     - 4 / 1.05
     - 8 / 0.7
   * - M6
     - ``output_stage``
     - 10
     - 5 uA
     - 4 / 1.05
     - 8 / 0.7
   * - CC
     - four MIM units
     -
     -
     - cap_mim_m3_1, 10.75 um x 10.75 um, 0.95 pF
     - cap_cmim, 13 um x 13 um, 1.02 pF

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

Layout
------

Every group of devices is a common-centroid array of two-finger units with a dummy finger at both ends of each row and a row of dummies above and below. The upper half of each array is the lower half turned by 180 degrees, so every device has the array's centroid. Arrays of four rows or more get a tap strip across the middle, which keeps every diffusion within the latch-up distance of a tap (15 um on SKY130, 20 um on SG13G2). Each array sits in its own closed guard ring, a p-tap ring for NMOS and an n-tap ring in n-well for PMOS, and ``amp`` sits in an outer p-tap ring. Each net of an array runs in second-metal tracks between the rows to a third-metal bus, and the blocks are joined by fourth-metal trunks above them.

CC is one bottom plate under four MIM units whose top plates are joined, so the capacitor can be split into sections later. On SKY130 the bottom plate is met3 and the top plate met4. On SG13G2 the capacitor sits between Metal5 and TopMetal1, and via stacks take both plates down to the Metal4 trunks of OUT and X.

The four blocks stand side by side, so the cell is much wider than it needs to be. The column pitch is a stretch row of the specification, and the floorplan will be folded when the column is laid out.

Results
-------

Every figure below names the command that printed it, so you can repeat it from the project's root after ``make KIT=KIT``. The figures come from the ``amp_dc`` and ``amp_swing`` benches with 2 pF on OUT, run at commit 441fe1a with ``signoff sim signoff/column_KIT.toml amp_dc amp_swing --corner CORNER``, on the schematic with ``--schematic`` (pre) and on the netlists that signoff extracted (post). ``signoff run`` in CI prints the same post-layout gains. The offset comes from ``signoff sim signoff/study_KIT.toml amp_offset --samples 40 --corner tt`` on the extracted netlists at the same commit, and the area is signoff's ``amp.area_um2``.

.. list-table:: amp on both kits, tt, post-layout
   :header-rows: 1

   * - Figure
     - SKY130
     - SG13G2
   * - gain_db (at least 70)
     - 84.18
     - 95.40
   * - supply_ua
     - 8.03
     - 8.13
   * - ugf_mhz
     - 1.34
     - 1.19
   * - pm_deg
     - 68.7
     - 71.1
   * - offset sigma over 40 samples (mV)
     - 10.7
     - 4.2
   * - area (um2)
     - 11038
     - 15645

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
     - 84.18
     - 84.18
     - 81.07
     - 81.07
     - 87.32
     - 87.31
   * - supply_ua
     - 8.03
     - 8.03
     - 8.04
     - 8.04
     - 8.03
     - 8.03
   * - ugf_mhz
     - 1.43
     - 1.34
     - 1.05
     - 0.99
     - 2.06
     - 1.91
   * - pm_deg
     - 70.0
     - 68.7
     - 72.4
     - 71.1
     - 67.1
     - 65.7
   * - gain_low_db, output at 0.6 V (at least 60)
     - 83.51
     - 83.51
     - 80.80
     - 80.80
     - 86.42
     - 86.42
   * - gain_high_db, output at 2.7 V (at least 60)
     - 79.62
     - 79.62
     - 73.09
     - 73.09
     - 84.35
     - 84.35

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
     - 1.19
     - 1.19
     - 0.96
     - 0.96
     - 1.49
     - 1.49
   * - pm_deg
     - 72.0
     - 71.1
     - 72.6
     - 71.7
     - 71.9
     - 71.0
   * - gain_low_db, output at 0.6 V (at least 60)
     - 92.83
     - 92.83
     - 92.27
     - 92.27
     - 92.76
     - 92.76
   * - gain_high_db, output at 2.7 V (at least 60)
     - 93.47
     - 93.47
     - 88.97
     - 88.97
     - 94.44
     - 94.44

The extraction adds junction and wiring capacitance, which lowers the unity-gain frequency by about 7 percent and the phase margin by about 1.3 deg on SKY130. On SG13G2 it lowers the unity-gain frequency by under 1 percent and the phase margin by 0.9 deg. The DC figures do not move, because signoff extracts capacitance only (``parasitics = "c"``). The supply current of SG13G2 is 8.13 uA rather than 8 uA because the drain of M7 sits at 1.65 V against 0.67 V on the diode M8.

Note that the amp_swing rows are the project's own. The range rows of the specification need a closed-loop error under 1 percent at 0.6 V and 2.7 V, and the smallest feedback factor of the integrator (C2 at N = 8 against a 2 pF line) is 0.15, which takes 57 dB. The rows ask 60 dB.

Unity-gain frequency by hand
----------------------------

``tests/test_amp_figures.py`` builds each kit, runs ``signoff sim signoff/study_KIT.toml amp_dc amp_op --schematic --corner tt`` and checks the unity-gain frequency against gm1/(2 pi CC) within 30 percent. The ``amp_op`` bench prints gm of M2 over all its fingers and CC over all its units from the operating point. The figures below are from that command at commit 441fe1a.

.. list-table::
   :header-rows: 1

   * - Kit
     - gm1 (uS)
     - CC (fF)
     - gm1/(2 pi CC) (MHz)
     - ugf_mhz from amp_dc
   * - SKY130
     - 9.01
     - 950.5
     - 1.51
     - 1.43
   * - SG13G2
     - 8.04
     - 1022.3
     - 1.25
     - 1.19

CC agrees with the unit count and the kit's capacitance per area: 4 x 2 fF/um2 x (10.75 um + 0.15 um)^2 = 950.5 fF on SKY130, and 4 x (1.5 fF/um2 x 169 um2 + 0.04 fF/um x 52 um) = 1022.3 fF on SG13G2.

Offset
------

No row of the specification limits the offset of ``amp``. It is measured because case S2 of the design review turns any line charge on the summing node into residual in proportion to it. The bench ``amp_offset`` runs ``amp`` as a follower with INP at VCOM and 2 pF on OUT, and prints V(OUT) minus V(INP). The table gives 40 fixed-seed mismatch samples on the extracted netlists at commit 441fe1a, from ``signoff sim signoff/study_KIT.toml amp_offset --samples 40 --corner CORNER``. The same seeds are drawn at every corner, so the three rows of a kit are not independent.

.. list-table:: Input-referred offset (mV)
   :header-rows: 1

   * - Kit
     - Corner
     - Systematic
     - Mean
     - Sigma
     - Range
   * - SKY130
     - tt
     - 0.02
     - 0.75
     - 10.7
     - -26.6 to 19.7
   * - SKY130
     - ss_hot
     - 0.01
     - 0.75
     - 11.0
     - -27.5 to 20.3
   * - SKY130
     - ff_cold
     - 0.03
     - 0.73
     - 10.3
     - -25.6 to 19.0
   * - SG13G2
     - tt
     - 0.005
     - 0.54
     - 4.2
     - -7.8 to 12.5
   * - SG13G2
     - ss_hot
     - 0.002
     - 0.51
     - 4.0
     - -7.4 to 12.0
   * - SG13G2
     - ff_cold
     - 0.008
     - 0.60
     - 4.6
     - -8.7 to 13.6

On SKY130 the load mirror sets most of the offset. By hand the input pair gives 3.7 mV and the load mirror 4.1 mV times gm3/gm1 (18.2 uS against 9.0 uS), which is 8.4 mV, for 9.1 mV in all against the 10.7 mV measured. A longer PMOS unit would lower it at the cost of phase margin. Note that a mismatch run on the SKY130 schematic reads about 16.6 mV, because the kit's mismatch term scales with the model's own multiplier and not with m, so an m = 4 instance gets one single-finger draw. The extracted netlist lists every finger, and only its figures are used here.

Crossings
---------

The specification's ranges (3.0 V to 3.6 V, -40 C to 85 C) allow crossings that the three corners do not cover. They were run once, outside CI, on the extracted netlists with ``signoff sim signoff/crossings_KIT.toml amp_dc amp_swing --corner CORNER`` at commit 441fe1a. ``amp`` meets its rows at every crossing on both kits. The lowest phase margin is at fast and hot on the low supply on both kits, and on SG13G2 also with fast passives on the slow transistors, because gm6 falls with temperature faster than gm1 and the bcs capacitors are 10 percent smaller.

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
     - 85.54
     - 1.39
     - 71.2
     - 85.44
     - 78.10
   * - ss_cold
     - ss, 3.0 V, -40 C, slow passives
     - SG13G2
     - 95.24
     - 1.17
     - 74.4
     - 92.75
     - 92.08
   * - ff_hot_low
     - ff, 3.0 V, 85 C, fast passives
     - SKY130
     - 80.99
     - 1.35
     - 65.7
     - 80.82
     - 72.83
   * - ff_hot_low
     - ff, 3.0 V, 85 C, fast passives
     - SG13G2
     - 94.05
     - 1.21
     - 67.8
     - 91.71
     - 88.52
   * - ss_low_rc
     - ss, 3.0 V, 85 C, fast passives
     - SKY130
     - 81.07
     - 1.24
     - 67.4
     - 80.80
     - 73.09
   * - ss_low_rc
     - ss, 3.0 V, 85 C, fast passives
     - SG13G2
     - 94.62
     - 1.15
     - 68.6
     - 92.28
     - 88.97
   * - ff_high_rc
     - ff, 3.6 V, -40 C, slow passives
     - SKY130
     - 87.31
     - 1.53
     - 69.6
     - 86.42
     - 84.35
   * - ff_high_rc
     - ff, 3.6 V, -40 C, slow passives
     - SG13G2
     - 95.55
     - 1.24
     - 73.9
     - 92.76
     - 94.44

Slow passives are high R and C on SKY130 and wcs on SG13G2, fast passives low R and C and bcs.
