Miller amplifier
================

``amp`` is the two-stage Miller amplifier that the integrator, the DAC output stage and the flip-around readout are built on. It runs on the 3.3 V devices (nfet_g5v0d10v5 and pfet_g5v0d10v5) from a 1 uA bias current and draws 8 uA in all.

Design
------

An NMOS input pair (M1, M2) works into a PMOS mirror (M3, M4). The first-stage output X drives the PMOS common-source device M6, which works against the NMOS sink M7. The bias mirror takes IBIAS into the diode M8 and sets the tail current in M5 and the second-stage current in M7. The Miller capacitor CC connects OUT to X with no nulling resistor, because the phase margin holds above 65 deg at every corner without one.

The input pair runs in moderate inversion (gm/Id about 9 per volt). It has a small gate and a low gm for its current, so CC can stay under 1 pF while the second pole stays well above the unity-gain frequency. The price is more offset and 1/f noise than a weak-inversion pair of the same current would have.

The PMOS devices have L = 1.05 um. Under 1 um the output conductance of pfet_g5v0d10v5 rises steeply, and the model bins break at 1 um, so the length sits just above that edge.

.. list-table:: Devices (a unit is two fingers)
   :header-rows: 1

   * - Device
     - Cell
     - Finger W (um)
     - L (um)
     - Units
     - Current
   * - M8, M5, M7
     - ``current_mirror`` (MREF, MOUT1, MOUT2)
     - 2
     - 5
     - 2, 4, 10
     - 1, 2, 5 uA
   * - M1, M2
     - ``diff_pair``
     - 0.55
     - 4.5
     - 2 each
     - 1 uA each
   * - M3, M4
     - ``load_mirror`` (MREF, MOUT1)
     - 4
     - 1.05
     - 2 each
     - 1 uA each
   * - M6
     - ``output_stage``
     - 4
     - 1.05
     - 10
     - 5 uA
   * - CC
     - four cap_mim_m3_1 units of 10.75 um x 10.75 um
     -
     -
     -
     - 0.95 pF at typical

M6 uses the unit of M3 and M4, and its current is 5 times theirs as M7 is 2.5 times M5, so the drain of M4 sits at the drain voltage of M3 and the systematic offset is small.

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

Every group of devices is a common-centroid array of two-finger units with a dummy finger at both ends of each row and a row of dummies above and below. The upper half of each array is the lower half turned by 180 degrees, so every device has the array's centroid. Arrays of four rows or more get a tap strip across the middle, which keeps every diffusion within the 15 um latch-up distance of a tap. Each array sits in its own closed guard ring, a p-tap ring for NMOS and an n-tap ring in n-well for PMOS, and ``amp`` sits in an outer p-tap ring. Each net of an array runs in met2 tracks between the rows to a met3 bus, and the blocks are joined by met4 trunks above them. CC is one met3 bottom plate under four MIM units whose top plates are joined in met4, so the capacitor can be split into sections later.

The four blocks stand side by side, so the cell is much wider than it needs to be. The column pitch is a stretch row of the specification, and the floorplan will be folded when the column is laid out.

Results
-------

The figures below come from the ``amp_dc`` and ``amp_swing`` benches with 2 pF on OUT. Pre-layout figures were printed by ``signoff sim signoff/column_sky130.toml BENCH --schematic --corner CORNER`` at commit 3ec79a1. Post-layout figures were printed by ``signoff run signoff/column_sky130.toml`` in the CI run of commit 3ec79a1 on 8 cores, on the netlists that signoff extracted. The area is signoff's ``amp.area_um2`` from the same run.

.. list-table:: amp figures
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
     - 87.31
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

The area of ``amp`` is 11038 um2. The extraction adds the junction and wiring capacitance, which lowers the unity-gain frequency by about 7 percent and the phase margin by about 1.4 deg. The DC figures do not move, because signoff extracts capacitance only (``parasitics = "c"``).

Note that the amp_swing rows are the project's own. The range rows of the specification need a closed-loop error under 1 percent at 0.6 V and 2.7 V, and the smallest feedback factor of the integrator (C2 at N = 8 against a 2 pF line) is 0.15, which takes 57 dB. The rows ask 60 dB.

The unity-gain frequency is checked against gm1/(2 pi CC) from the operating point at tt in ``tests/test_amp_figures.py``. With gm1 = 9.01 uS and CC = 0.950 pF the hand value is 1.51 MHz, against 1.43 MHz from ``amp_dc`` on the schematic.

Crossings
---------

The specification's ranges (3.0 V to 3.6 V, -40 C to 85 C) allow crossings that the three corners do not cover. They were run once, outside CI, on the extracted netlists with ``signoff sim signoff/crossings_sky130.toml BENCH --corner CORNER`` at commit 3ec79a1. ``amp`` meets its rows at every crossing, and the lowest phase margin is at fast and hot on the low supply.

.. list-table:: amp at the crossings, post-layout
   :header-rows: 1

   * - Crossing
     - Process, VDDA, temperature, passives
     - gain_db
     - ugf_mhz
     - pm_deg
     - gain_low_db
     - gain_high_db
   * - ss_cold
     - ss, 3.0 V, -40 C, high R and C
     - 85.54
     - 1.39
     - 71.2
     - 85.44
     - 78.10
   * - ff_hot_low
     - ff, 3.0 V, 85 C, low R and C
     - 80.99
     - 1.35
     - 65.7
     - 80.82
     - 72.83
   * - ss_low_rc
     - ss, 3.0 V, 85 C, low R and C
     - 81.07
     - 1.24
     - 67.4
     - 80.80
     - 73.09
   * - ff_high_rc
     - ff, 3.6 V, -40 C, high R and C
     - 87.31
     - 1.53
     - 69.6
     - 86.42
     - 84.35
