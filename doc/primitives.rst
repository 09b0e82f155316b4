Primitives
==========

The primitives are the blocks that every larger cell of the column is drawn from. Unit MIM arrays hold the integrating capacitor C1 + C2, the hold capacitors C_RS and C_SS and the Miller capacitor of ``amp``. One transmission-gate generator gives every switch of the input unit, the integrator and the sample and hold, and a poly string gives the 4-bit calibration DAC its reference taps. Each is built on both kits from one description in ``specs/column.yaml``, and each is signed off with DRC, LVS and extraction in ``signoff run signoff/column_KIT.toml``. Two layout rules of the project's own check what extraction cannot see, the closed guard rings and the symmetry of the arrays.

.. list-table:: Primitive cells
   :header-rows: 1

   * - Cell
     - Contents
     - Used in
   * - ``cint_n1``, ``cint_n2``, ``cint_n4``, ``cint_n8``
     - 16 MIM units of 187.5 fF split into C1 and C2 at each N, with a dummy ring
     - integrator
   * - ``chold``
     - C_RS and C_SS, 8 MIM units of 250 fF each, interleaved, with a dummy ring
     - sample and hold
   * - ``amp_miller`` (inside ``amp``)
     - 16 MIM units in sections CM1 and CM2 in the C1:C2 ratio, with a dummy ring
     - ``amp``
   * - ``switch_line``, ``switch_reset``, ``switch_sample``
     - transmission gate with half-size dummies and its own inverter
     - input unit, integrator, sample and hold
   * - ``poly_resistor``
     - 16 matched poly units with dummy ends
     - calibration DAC

You can build every primitive with ``make build KIT=KIT N=N``. Only ``amp`` changes with N. The integrator and the column that use these cells are not built yet, so the figures below are those of each primitive on its own bench.


MIM capacitor arrays
--------------------

The integrating capacitor, the hold capacitors and the Miller capacitor of ``amp`` are arrays of equal MIM units (cap_mim_m3_1 on SKY130, cap_cmim on SG13G2) drawn by one generator, ``mim_array`` in ``src/roic/layout/mim.py``. You give it the unit size, the core shape (columns x rows) and the named capacitors with their unit counts and their top-plate and bottom-plate nets. The sizes live in the ``capacitors`` section of ``specs/column.yaml`` and, for the Miller capacitor, in ``amp.miller``.

Design
~~~~~~

Every core position is paired with its partner turned by 180 degrees about the core's centre, and whole pairs are handed to the capacitors. Each capacitor therefore has exactly the core's centroid. The pairs are taken in snake order from the bottom row, and each goes to the capacitor furthest behind its share, so the capacitors are interleaved over the core rather than placed in blocks. At N = 2 the 2 x 8 core of the integrating capacitor is a checkerboard of C1 and C2. Unit counts must be even, and a capacitor with no units is declared empty.

A full ring of dummy units surrounds the core, and both plates of every dummy are tied to VSSA. The unit pitch is the same in both directions across the whole array, dummies included, so the centroids hold and every core unit sees the same neighbours.

Each unit has its own bottom plate (met3 on SKY130, Metal5 on SG13G2) and its own top plate (met4, TopMetal1), because the nets differ from unit to unit. A horizontal channel runs between every two rows. The bottom plate of a unit reaches down into the channel below it with a tab, and its top plate reaches up into the channel above it and drops through a pad of the bottom-plate metal. Both land on lanes of the metal below the bottom plate (met2, Metal4), which run to one vertical bus for each net at the right of the array. The lanes of a channel are ordered from the bottom up as top-plate nets, VSSA, then bottom-plate nets, and the buses from the array outwards as bottom-plate nets, VSSA, then top-plate nets. No bottom-plate tab or lane then runs beside a top-plate lane or bus, and VSSA shields one from the other. Every channel has the same height, whether or not it uses all its lanes.

A closed p-tap guard ring surrounds the array and is tied to the VSSA bus. Every bus runs up through the ring's top side, where the ports are labelled on the bus metal.

Every unit carries a text at its centre on layer 236/0 naming its capacitor or ``dummy``, and the cell carries one header text on the same layer, for example ``array C1 C2``. A capacitor declared empty is listed as ``C1=empty``.

The spacings come from the kits' rules, with the rule names given in ``kit.RULES``. On SKY130 the governing rule is capm.11 (1.34 um from a capm to any unrelated met3), which sets the 1.5 um gap between units, the 1.59 um clearance of the lanes from the units in a channel and the distance of the buses from the array. On SG13G2 the gap is set by MIM.c (Metal5 enclosure of MIM, 0.6 um) and the Metal5 spacing, and the lanes are kept 1.92 um below the next row by the TopMetal1 width and spacing (1.64 um, TM1.a and TM1.b). Via4 is kept more than 0.81 um from any MIM (MIM.i of the kit's Magic rules).

Cells
~~~~~

``cint_n1``, ``cint_n2``, ``cint_n4`` and ``cint_n8`` are built in every build, because they do not depend on the build's N. Each holds 16 units of 187.5 fF in a 2 x 8 core, split into C1 and C2 as follows.

.. list-table:: Split of the integrating capacitor
   :header-rows: 1

   * - Cell
     - C1 units
     - C2 units
     - Header
   * - cint_n1
     - 0
     - 16
     - array C1=empty C2
   * - cint_n2
     - 8
     - 8
     - array C1 C2
   * - cint_n4
     - 12
     - 4
     - array C1 C2
   * - cint_n8
     - 14
     - 2
     - array C1 C2

.. list-table:: Ports of cint_n1 to cint_n8
   :header-rows: 1

   * - Port
     - Plate
     - Use
   * - SUM
     - top plate of C2, and of C1 in cint_n1
     - summing node of the integrator
   * - T1
     - top plate of C1, cint_n2 to cint_n8 only
     - switched to SUM, or parked on VCOM
   * - B1
     - bottom plate of C1
     - switched side of C1
   * - B2
     - bottom plate of C2
     - switched side of C2
   * - VSSA
     - dummy plates and guard ring
     - analog ground

C1 has its own top plate T1 in ``cint_n2`` to ``cint_n8``, because the integrator parks C1 with both plates on VCOM while PHI_C1 is low. A C1 that shared the SUM plate would keep one plate on the summing node and could not be parked. The T1 lane is in every channel and T1 has its own bus, so ``cint_n2`` to ``cint_n8`` are 0.8 um wider than ``cint_n1`` and 4.6 um (SKY130) or 5.7 um (SG13G2) taller. ``cint_n1`` has no T1, because its C1 is empty, and it keeps its B1 port with no unit on it. Both LVS tools accept the unconnected port. The ``cint_ratio`` testbench holds T1 with SUM.

``chold`` holds C_RS and C_SS, 8 units of 250 fF each, interleaved in a 2 x 8 core, with the header ``array CRS CSS``.

.. list-table:: Ports of chold
   :header-rows: 1

   * - Port
     - Plate
   * - RS_TOP, RS_BOT
     - top and bottom plate of C_RS
   * - SS_TOP, SS_BOT
     - top and bottom plate of C_SS
   * - VSSA
     - dummy plates and guard ring

The Miller capacitor of ``amp`` is the child cell ``amp_miller``: 16 units in a 4 x 4 core, in sections CM1 and CM2 split as C1 and C2 at the build's N (CM1 is empty at N = 1). Both sections run from OUT on the top plates to the Miller node XM on the bottom plates, which the nulling resistor of ``amp`` joins to the first-stage output X. The cell brings the two bottom plates out on separate buses (X1 and X2), and ``amp`` joins them at its XM trunk, so the integrator can switch the sections. The unit keeps the total Miller capacitance at the value of the four units it replaces (950 fF on SKY130, 1022 fF on SG13G2). ``amp`` places the cell flipped about x above its trunks, so the buses end next to the trunks.

Unit sizes
~~~~~~~~~~

Each unit is sized so that the model card's capacitance and the plate fringe that extraction adds make up 187.5 fF or 250 fF at tt. The model part is ``C = 2.0 fF/um2 (w + 0.15)(l + 0.15)`` on SKY130 (the kit's combined models, which signoff simulates) and ``C = 1.5 fF/um2 w l + 0.04 fF/um 2(w + l)`` on SG13G2 (cap_typ). The extracted fringe is about 8.3 fF for each SKY130 unit and 2 fF for each SG13G2 unit.

.. list-table:: Units and cells
   :header-rows: 1

   * - Array
     - Kit
     - Unit w x l (um)
     - Model part at tt (fF)
     - Core
     - Cell width x height (um)
   * - cint_n1
     - SKY130
     - 3.0 x 28.35
     - 179.5
     - 2 x 8
     - 23.20 x 334.81
   * - cint_n2 to cint_n8
     - SKY130
     - 3.0 x 28.35
     - 179.5
     - 2 x 8
     - 24.00 x 339.43 (0da3198)
   * - chold
     - SKY130
     - 3.0 x 37.87
     - 239.5
     - 2 x 8
     - 24.00 x 434.63
   * - amp_miller
     - SKY130
     - 5.305 x 5.305
     - 59.5
     - 4 x 4
     - 45.78 x 65.13 (inside amp, 150.15 x 116.41)
   * - cint_n1
     - SG13G2
     - 3.0 x 40.43
     - 185.4
     - 2 x 8
     - 23.18 x 457.84
   * - cint_n2 to cint_n8
     - SG13G2
     - 3.0 x 40.43
     - 185.4
     - 2 x 8
     - 23.98 x 463.56 (0da3198)
   * - chold
     - SG13G2
     - 3.0 x 54.07
     - 247.9
     - 2 x 8
     - 23.98 x 599.96
   * - amp_miller
     - SG13G2
     - 6.475 x 6.475
     - 63.9
     - 4 x 4
     - 52.73 x 73.66 (inside amp, 173.19 x 136.42)

Widths and heights are the bounding boxes of the GDS that ``make build KIT=KIT N=2`` wrote at commit 741b1ba, implants included, or at the commit given with the figure. Every capacitor cell is under 25 um wide with its guard ring, so the arrays fit the column pitch. The price is height: a cint cell is 335 um tall on SKY130 and 458 um on SG13G2.

Figures
~~~~~~~

The ``cint_ratio`` testbench (``benches/cint_ratio.sp``) holds the top plates at 1.65 V and drives one bottom plate at a time with 1 V AC at 100 kHz, so the current into the held plate gives the capacitance between the two nets alone. It prints, for each cint cell in turn, ``error_pct`` = 100 (C2/(C1 + C2) - 1/N)/(1/N) and ``total_pf`` = C1 + C2, and for ``chold`` the difference of C_RS from C_SS and each of the two. The rows hold the ratio within 0.5 percent and the totals within the kits' corner spread of a unit (16 percent on SKY130, 11 percent on SG13G2) of 3 pF and 2 pF.

The figures below come from ``signoff run signoff/column_KIT.toml --only drc,lvs,pex,spec -j 2`` at commit cab8f61 after ``make build KIT=KIT N=2``, on the extracted netlists.

.. list-table:: cint_ratio on SKY130
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - error_pct, cint_n1 / n2 / n4 / n8
     - 0 / -0.005 / 0.016 / 0.046
     - 0 / -0.004 / 0.014 / 0.040
     - 0 / -0.006 / 0.019 / 0.053
   * - total_pf (all four cells within 0.001)
     - 3.001
     - 3.439
     - 2.599
   * - hold match (percent)
     - 0.012
     - 0.010
     - 0.014
   * - C_RS, C_SS (pF)
     - 2.000, 2.000
     - 2.291, 2.290
     - 1.734, 1.734

.. list-table:: cint_ratio on SG13G2
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - error_pct, cint_n1 / n2 / n4 / n8
     - 0 / -0.004 / 0.014 / 0.038
     - 0 / -0.003 / 0.013 / 0.034
     - 0 / -0.004 / 0.016 / 0.042
   * - total_pf (all four cells within 0.001)
     - 3.000
     - 3.292
     - 2.708
   * - hold match (percent)
     - 0.054
     - 0.049
     - 0.060
   * - C_RS, C_SS (pF)
     - 2.000, 1.999
     - 2.195, 2.194
     - 1.805, 1.804

The ratio error grows with N but stays ten times inside the limit. Note that the totals at ss_hot and ff_cold sit only 1 to 3 percent inside their limits (1.804 pF against 1.78 pF for C_SS on SG13G2 at ff_cold), because each limit is the corner cards' own spread of a unit with about 1 percent to spare.

The split Miller capacitor moved the phase margin of ``amp`` on the extracted netlists from 68.7, 71.1 and 65.7 deg to 68.0, 70.8 and 64.6 deg on SKY130 (tt, ss_hot, ff_cold), and from 71.1, 71.7 and 71.0 deg to 70.4, 71.0 and 70.2 deg on SG13G2, in the ``amp_dc`` runs of the same command. The gain rows are unchanged.

Checks
~~~~~~

``tests/test_mim.py`` builds both kits at N = 1, 2, 4 and 8 and checks every cell that holds MIM units of its own: one label inside every unit, a full grid of positions with dummies on the whole ring and none in the core, centroids of all capacitors within one grid step (5 nm), and a header that names exactly the capacitors with units. It also runs ``signoff sim signoff/study_KIT.toml cint_ratio --corner tt`` on the session's build and compares each ratio error with the hand value from the unit counts within 1 percent, each total with 16 units of the model card's capacitance within 10 percent, and the four totals with each other within 1 percent. One dropped unit moves a ratio or a total by at least 6 percent, and the test cases of a dropped unit in each cell are caught.


Switch
------

Every phase of the integrator, the input unit and the sample and hold goes through one generator, ``switch``: a CMOS transmission gate on the 3.3 V devices (nfet_g5v0d10v5 and pfet_g5v0d10v5 on SKY130, sg13_hv_nmos and sg13_hv_pmos on SG13G2) from A to B. The gate is closed while PHI is high. The cell makes PHI_B with its own inverter, so a control line only has to carry PHI. Three cells are built from it with the sizes in ``specs/column.yaml``: ``switch_line`` for the matched signal and reference pair of the input unit, ``switch_reset`` across C_INT and ``switch_sample`` for the sampling switches of the 2 pF hold capacitors. A fourth, ``switch_park``, has the size of ``switch_reset`` and is closed while PHI is low. Its NMOS gate is on PHI_B, its PMOS gate on PHI and its clocked PMOS dummies on PHI_B, so the integrator parks C1 from PHI_C1 without an inverter of its own.

Design
~~~~~~

The NMOS MN has its gate on PHI and the PMOS MP has its gate on PHI_B. Each main device has a dummy of half its width and the same length on the A side (MNDA, MPDA) and on the B side (MNDB, MPDB), with source and drain shorted to that node. Only the PMOS dummies are clocked. Their gates are on PHI, so they form their channel as the PMOS opens. The NMOS dummies have their gates on VSSA and stay off, because an NMOS dummy on PHI_B adds charge rather than removing it (see Charge injection below). They are kept as devices, so both arrays keep the same units and A and B see the same junction and overlap capacitance. The inverter MNI, MPI is half the size of the main devices.

Each device type is one array of two-finger units. The main device fills one half of four rows and its two dummies fill the other halves, and the inverter device takes one half of the first and last rows, whose other halves are units on the rail. Each half row is the point image of another, so MN, MNDA, MNDB and MNI share one centroid. A switch is not a matched array, so since commit 4434ea7 its arrays have no end dummies and no dummy rows and carry no unit labels for the own arrays rule: every extracted device is simulated in every run of the row and loop testbenches, and the end dummies and dummy rows were 56 of the 96 devices of each switch cell. The half-size dummies stay, because they cancel the channel charge. Rows whose source is A carry the A-side dummy and rows whose source is B carry the B-side dummy, because neighbouring units share a source column. The NMOS array sits in a closed p-tap ring and the PMOS array in a closed n-tap ring in n-well. Fourth-metal trunks above the two arrays join them, the ports are pinned on the trunks, and one thick-oxide marker covers the cell.

The dummies are devices of the schematic with their real nets, so LVS keeps and compares them. ``roic build`` also writes ``switch_line_nodummy.spice``, the schematic of ``switch_line`` without its four dummy devices. It has no layout and is never signed off, and the ``switch_charge`` testbench reads it through ``[spice] include`` of each configuration.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - A, B
     - analog
     - the two ends of the switch
   * - PHI
     - input
     - closes the switch while high, swings from VSSA to VDDA
   * - VDDA, VSSA
     - supply
     - 3.3 V analog supply and ground, also the n-well and substrate ties

Sizes
~~~~~

All devices have the shortest length that the project's device templates can draw. On-resistance, channel charge and mismatch per ohm all grow with L, so a longer device buys nothing here. On SG13G2 the length is 0.55 um rather than the 0.45 um of the models, because at 0.45 um the Metal1 of an end dummy's gate contact comes 0.135 um from the next source column, where M1.b asks 0.18 um. The array generator refuses any length under 0.54 um on SG13G2, which sits exactly on the rule, so the switches keep 10 nm of margin.

.. list-table:: Sizes (the main device has 4 x columns fingers, each dummy and each inverter device half as many)
   :header-rows: 1

   * - Cell
     - SKY130 NMOS / PMOS finger W, L (um)
     - SG13G2 NMOS / PMOS finger W, L (um)
     - Columns
     - Main NMOS / PMOS width (um)
   * - ``switch_line``
     - 4 / 8, 0.5
     - 4 / 8, 0.55
     - 2
     - 32 / 64
   * - ``switch_reset``
     - 1 / 2, 0.5
     - 1 / 2, 0.55
     - 2
     - 8 / 16
   * - ``switch_sample``
     - 1.2 / 2.4, 0.5
     - 1 / 2, 0.55
     - 2
     - 9.6 / 19.2 (SKY130), 8 / 16 (SG13G2)

.. list-table:: Cell width x height, bounding box of the GDS that ``make build KIT=KIT N=2`` wrote at commit 741b1ba (um)
   :header-rows: 1

   * - Cell
     - SKY130
     - SG13G2
   * - ``switch_line``
     - 29.08 x 100.05
     - 31.02 x 102.12
   * - ``switch_reset``
     - 29.08 x 52.05
     - 31.02 x 54.12
   * - ``switch_sample``
     - 29.08 x 55.25 (6a45fc7)
     - 31.02 x 54.12

The NMOS and PMOS arrays are stacked, so every switch is about 30 um wide on either kit, a little over the 25 um column pitch. The pitch is a stretch row of the whole column, and the switches do not meet it yet.

``switch_line`` is sized by the design review's R3: the on-resistance difference of the signal and reference switches must stay under 5 ohm sigma at ss_hot, because it adds 0.2 mV of residual per ohm. At ss_hot (VDDA = 3.0 V) the largest on-resistance falls near 1.85 V, where the NMOS is just below threshold and the PMOS carries the current with about 0.7 V of overdrive. Pelgrom's law gives the sigma of a triode conductance as g sigma(Vt)/Vov, and the difference of two switches is sqrt(2) times that of one. The SKY130 models give 8.2 mV um (NMOS) and 12 mV um (PMOS) of threshold mismatch per device, so 32 um and 64 um at 0.5 um have 2.05 mV and 2.12 mV. At 1.85 V and ss_hot the PMOS conducts 2.80 mS with 0.70 V of overdrive and the NMOS 0.20 mS just below threshold, where its conductance moves by sigma(Vt)/(n UT), about 4.7 percent with n = 1.4. The two add to 0.43 percent of the 3.0 mS of the switch, and the pair to 2.0 ohm of difference sigma, against 1.8 ohm in the Monte Carlo run below. The operating point comes from ``signoff sim signoff/study_sky130.toml switch_op --schematic --corner ss_hot`` at commit 0940735. Half the width would give 5 to 6 ohm, because the sigma grows with W to the power -1.5. A switch 30 percent narrower would still meet the limit at about 3 ohm and inject 30 percent less charge, but the width is kept for margin, because a sigma from 40 samples is uncertain by about 11 percent.

``switch_reset`` is a quarter of the line switch, which keeps its channel charge a quarter as large. With 8 um and 16 um its largest on-resistance is 1.4 kOhm at ss_hot, which gives 4.3 ns across the 3 pF of C_INT against a 1 us reset phase. ``switch_sample`` had the same size. A hold capacitor tracks the integrator output through two of them, and the lag of that tracking sets their size (see Tracking time constant in Hold capacitors). On SKY130 it is therefore 1.2 times as wide as ``switch_reset``, which brings its largest on-resistance at ss_hot to 1175 ohm. On SG13G2 it keeps the size of ``switch_reset``. The charge of these switches has not been measured yet, because it only matters in the integrator and the sample and hold.

Figures
~~~~~~~

The on-resistance comes from ``benches/switch_ron.sp``, which sweeps A from 0.6 V to 2.7 V with 10 uA drawn from B and prints the largest resistance of each cell as ``ron_max_ohm``. It runs two ``switch_line`` cells side by side and prints their difference ``ron_diff_ohm`` at the input voltage where the first is largest. The figures were made at commit fbd68f0 with ``signoff sim signoff/column_KIT.toml switch_ron switch_charge -j 2`` on the netlists that signoff extracted, and that command prints every figure of this section except the hand check and the schematic Monte Carlo runs.

.. list-table:: Largest on-resistance from 0.6 V to 2.7 V, extracted (ohm), and the input voltage where ``switch_line`` peaks
   :header-rows: 1

   * - Corner
     - SKY130 ``switch_line``
     - SKY130 reset and sample
     - SG13G2 ``switch_line``
     - SG13G2 reset and sample
   * - tt
     - 218 at 2.10 V
     - 904
     - 187 at 2.25 V
     - 703
   * - ss_hot
     - 338 at 1.85 V
     - 1417
     - 293 at 1.95 V
     - 1108
   * - ff_cold
     - 138 at 2.40 V
     - 580
     - 121 at 2.55 V
     - 454

The SKY130 ``switch_sample`` was widened after these figures were made. At commit 6a45fc7, ``signoff sim signoff/study_sky130.toml switch_ron -j 2`` gives it 754, 1175 and 485 ohm at tt, ss_hot and ff_cold, with the line and reset figures of the table unchanged.

The ``switch_ron`` row of each configuration holds ``ron_max_ohm`` under 6 kOhm at every corner. A hold capacitor is sampled through two switches in series, and a quarter of the 1 us sample phase must cover 9.9 time constants (0.1 mV of a 2 V step), so 2 R x 2 pF must stay under 25 ns. The reset switch across 3 pF gets 27 ns in the same way for a 1.05 V step.

.. list-table:: On-resistance difference of two ``switch_line`` cells at ss_hot, 40 mismatch samples
   :header-rows: 1

   * - Netlist
     - SKY130 sigma (ohm)
     - SG13G2 sigma (ohm)
   * - extracted, the ``switch_pair_mismatch`` row
     - 1.80
     - 1.41
   * - schematic, for comparison
     - 5.89
     - 2.76

Note that the SKY130 models draw one mismatch sample for each device line and scale it by their own ``mult``, not by ``m``. The schematic writes MN as one line with m = 8, so a schematic Monte Carlo run gives the eight fingers one common sample and reads sqrt(8) too high (5.89 ohm against 1.80 ohm, a ratio of 3.3). The extracted netlist has one line for each finger, which is how the row is judged. The SG13G2 models scale their threshold and mobility mismatch by m, but not their 3 nm of length and width mismatch for each device line, which is 0.55 percent of L. Their schematic run reads high too (2.76 ohm against 1.41 ohm). The extracted figures are those of the ``switch_pair_mismatch`` row in the command above, and the schematic line comes from ``signoff sim signoff/study_KIT.toml switch_ron --schematic --corner ss_hot --samples 40`` at commit dbfeae7 (SKY130) and fb5a8af (SG13G2), whose switch cells are the same.

Charge injection
~~~~~~~~~~~~~~~~

When PHI falls, the two main devices do not open together. The NMOS opens first, as PHI passes the line voltage plus its threshold (about 2.5 V with the line at 1.65 V). The PMOS still conducts at that moment, so the charge that the NMOS channel and its gate overlap release on B is returned to the line. The PMOS opens only after the inverter has turned PHI_B, when nothing but the PMOS joins B to the line, so its channel charge and the coupling of PHI_B through its overlap land on B. The PMOS is therefore the device whose charge must be cancelled, and its dummy on B, whose gate PHI falls at the same time, draws that charge back. An NMOS dummy on PHI_B forms its channel after both main devices are open and takes from B a charge of electrons that the NMOS never left there. With the line at 0.6 V only the NMOS conducts, but with an edge of 1 ns or slower its channel drains mostly into the driven line before it pinches off, while its dummy fills from B alone, so the NMOS dummies overcompensate there as well. With the line at 2.7 V only the PMOS conducts.

The charge comes from ``benches/switch_charge.sp``. ``switch_line`` and its copy without dummies each connect a line held at ``vline`` (1.65 V unless given) to an ideal 187.5 fF capacitor, one unit of C_INT, and PHI falls in ``tedge`` (2 ns unless given). The bench prints the step of the capacitor from before the edge to 90 ns after it, in mV and as charge on 187.5 fF (``charge_fc``, ``nodummy_charge_fc``). A positive charge raises B. The ``switch_line`` cell is the extracted netlist and the copy without dummies is always a schematic. The row ``switch_charge`` holds the charge of ``switch_line`` within 10 fC of zero at every corner. A fixed charge Q left on the summing node gives (N - 1) Q/C_INT of cds_offset, so 10 fC is 3.3 mV at N = 2, and the copy without dummies, which injects 21 to 27 fC, would fail the row. ``switch_charge_nodummy`` is a stretch row that only prints.

.. list-table:: Charge into 187.5 fF from one opening of ``switch_line``, line at 1.65 V, 2 ns edge (fC, step in mV in parentheses)
   :header-rows: 1

   * - Corner
     - SKY130 with dummies
     - SKY130 without
     - SG13G2 with dummies
     - SG13G2 without
   * - tt
     - -3.3 (-17.6)
     - 26.6 (142)
     - -5.9 (-31.5)
     - 20.8 (111)
   * - ss_hot
     - -1.8 (-9.6)
     - 27.0 (144)
     - -4.9 (-26.0)
     - 21.3 (114)
   * - ff_cold
     - -5.8 (-31.1)
     - 25.4 (135)
     - -6.9 (-37.0)
     - 21.1 (112)

These are the figures of the ``switch_charge`` and ``switch_charge_nodummy`` rows, from ``signoff sim signoff/column_KIT.toml switch_ron switch_charge -j 2`` at commit fbd68f0. With all four dummies clocked, the arrangement up to commit 83228e4, the sweep below gives at the same point 17.3, 14.4 and 19.7 fC on SKY130 and 12.2, 7.4 and 17.9 fC on SG13G2.

The arrangement of the dummies was chosen from a sweep of the extracted ``switch_line`` at three corners, three line voltages and three edges, for each of three arrangements: PMOS dummies clocked and NMOS dummies held off (the cells), all four clocked, and NMOS dummies clocked with PMOS dummies held off. The builds of each arrangement set ``CLOCKED`` in ``roic.cells.switch`` before the build, for example ``PYTHONPATH=src .venv/bin/python -c "import sys, roic.cells.switch as s; s.CLOCKED = ('pmos',); from roic.__main__ import main; sys.exit(main(['build', '--kit', 'sky130A', '--spec', 'specs/column.yaml', '--split', '2', '--out', 'study/pmos']))"``, and each sweep ran ``signoff sim signoff/study_KIT.toml switch_charge -D build=study/ARRANGEMENT --corner tt,ss_hot,ff_cold --at vline=0.6,1.65,2.7 --at tedge=1n,2n,5n --samples 0 -j 2``, on the sources of commit c4bbded. The copy without dummies is the same in every arrangement.

.. list-table:: SKY130, charge into 187.5 fF (fC): PMOS dummies only / all four dummies / no dummies
   :header-rows: 1

   * - Corner
     - Edge
     - Line at 0.6 V
     - Line at 1.65 V
     - Line at 2.7 V
   * - tt
     - 1 ns
     - -7.6 / 24.4 / 9.9
     - -6.2 / 14.9 / 25.7
     - 0.0 / 12.8 / 35.6
   * - tt
     - 2 ns
     - -5.3 / 26.2 / 11.2
     - -3.3 / 17.3 / 26.6
     - -4.6 / 7.1 / 33.5
   * - tt
     - 5 ns
     - -3.6 / 27.3 / 11.8
     - -1.6 / 18.5 / 25.8
     - -9.6 / 0.3 / 28.7
   * - ss_hot
     - 1 ns
     - -9.9 / 17.4 / 6.4
     - -3.6 / 13.0 / 27.1
     - 3.5 / 14.0 / 41.4
   * - ss_hot
     - 2 ns
     - -7.1 / 19.8 / 8.4
     - -1.8 / 14.4 / 27.0
     - -1.3 / 8.2 / 33.7
   * - ss_hot
     - 5 ns
     - -4.8 / 21.8 / 9.9
     - -1.2 / 14.5 / 25.3
     - -6.7 / 1.3 / 27.4
   * - ff_cold
     - 1 ns
     - -5.2 / 31.6 / 12.8
     - -9.2 / 16.8 / 23.2
     - -4.9 / 10.2 / 48.4
   * - ff_cold
     - 2 ns
     - -3.7 / 32.6 / 13.5
     - -5.8 / 19.7 / 25.4
     - -7.7 / 5.5 / 36.6
   * - ff_cold
     - 5 ns
     - -3.2 / 32.2 / 12.0
     - -2.9 / 22.2 / 26.2
     - -11.8 / 0.6 / 28.4

.. list-table:: SG13G2, charge into 187.5 fF (fC): PMOS dummies only / all four dummies / no dummies
   :header-rows: 1

   * - Corner
     - Edge
     - Line at 0.6 V
     - Line at 1.65 V
     - Line at 2.7 V
   * - tt
     - 1 ns
     - -9.8 / 29.3 / 0.9
     - -6.7 / 11.7 / 21.3
     - -3.3 / 5.7 / 49.1
   * - tt
     - 2 ns
     - -7.4 / 31.1 / 3.1
     - -5.9 / 12.2 / 20.8
     - -8.6 / 0.0 / 41.5
   * - tt
     - 5 ns
     - -5.4 / 32.4 / 4.5
     - -6.2 / 11.7 / 18.8
     - -14.7 / -7.3 / 33.7
   * - ss_hot
     - 1 ns
     - -11.0 / 20.3 / -2.1
     - -5.2 / 7.3 / 22.1
     - 3.8 / 10.8 / 47.1
   * - ss_hot
     - 2 ns
     - -8.1 / 22.8 / 1.0
     - -4.9 / 7.4 / 21.3
     - -2.9 / 3.8 / 38.9
   * - ss_hot
     - 5 ns
     - -5.6 / 24.8 / 3.5
     - -5.6 / 6.4 / 18.7
     - -9.8 / -4.2 / 30.2
   * - ff_cold
     - 1 ns
     - -9.0 / 38.7 / 2.8
     - -8.2 / 17.0 / 20.7
     - -6.5 / 1.7 / 62.7
   * - ff_cold
     - 2 ns
     - -7.0 / 40.0 / 4.1
     - -6.9 / 17.9 / 21.1
     - -12.4 / -3.1 / 50.3
   * - ff_cold
     - 5 ns
     - -6.2 / 39.1 / 2.1
     - -6.9 / 17.7 / 19.3
     - -19.4 / -10.2 / 37.4

.. list-table:: Largest charge over the 27 runs of each kit (fC)
   :header-rows: 1

   * - Dummies clocked
     - SKY130
     - SG13G2
   * - PMOS only (the cells)
     - -11.8 (ff_cold, 5 ns, 2.7 V)
     - -19.4 (ff_cold, 5 ns, 2.7 V)
   * - all four
     - 32.6 (ff_cold, 2 ns, 0.6 V)
     - 40.0 (ff_cold, 2 ns, 0.6 V)
   * - NMOS only
     - 46.4 (ff_cold, 2 ns, 0.6 V)
     - 43.7 (ff_cold, 2 ns, 0.6 V)
   * - none (no dummies)
     - 48.4 (ff_cold, 1 ns, 2.7 V)
     - 62.7 (ff_cold, 1 ns, 2.7 V)

Clocking only the PMOS dummies keeps the charge under 12 fC on SKY130 and 20 fC on SG13G2 in every run, against 33 fC and 40 fC with all four dummies and 48 fC and 63 fC without dummies. All four dummies do better only with the line at 2.7 V and an edge of 2 ns or 5 ns, where the PMOS dummies alone overcompensate by up to 12 fC on SKY130 and 19 fC on SG13G2. The remaining charge is negative in almost every run, and at 2.7 V it grows with a slower edge, because more of the PMOS channel drains to the line before it pinches off while its dummy still fills from B.

The hand check uses a 1 ps edge, a 10 pF capacitor and the line at 0.6 V, where only the NMOS conducts and its channel charge splits evenly between A and B (``signoff sim signoff/study_sky130.toml switch_charge --schematic --corner tt --at vline=0.6 --at tedge=1p --at cunit=10p``, commit fbd68f0). Without dummies it reads -24.1 fC, 0.68 of the hand value of -35.4 fC, which is half the channel charge, W L Cox (VGS - Vt), with the NMOS overlap taking PHI's fall and the PMOS overlap taking PHI_B's rise on B. With the dummies it reads -68.2 fC, 0.89 of the hand value of -76.4 fC, in which the PMOS dummies cancel the PMOS overlap and the NMOS charge stays. ``tests/test_switch.py`` holds both ratios between 0.5 and 1.0. Note that an edge this fast is the one case where clocked NMOS dummies would help (all four cancelled it to 0.014 fC at commit fb5a8af), and neither the cell's inverter nor a phase generator on the 3.3 V devices makes such an edge.

The bench also runs a second ``switch_line`` onto its own capacitor and prints the difference of the two charges as ``charge_diff_fc``. Over 20 mismatch samples at tt its sigma is 0.119 fC on SKY130 and 0.040 fC on SG13G2 (the ``switch_charge_mismatch`` row, same command and commit as the charge table above). The residual budget allows 0.8 mV sigma of charge-injection mismatch. At N = 2 the signal charge lands on C_INT and the reference charge on C_INT/2, so a charge difference sigma of 1.5 fC would use the whole budget, and at N = 8 the same holds for 0.43 fC. These rows only print, because a unit capacitor is not the virtual ground that the line switch opens onto in the integrator, where the split of the charge between A and B differs. The systematic part of the charge, (N - 1) Q/C_INT, is judged by ``cds_offset`` on the column.


Poly resistor string
--------------------

``poly_resistor`` is the resistor string of the 4-bit calibration DAC. Sixteen equal poly units run in series from VREFN to VREFP, and the 15 nodes between them are brought out as the taps T1 to T15, which the transmission-gate tree of the DAC selects. The units are res_xhigh_po (sky130_fd_pr__res_xhigh_po_0p69) on SKY130 and rhigh on SG13G2. One generator, ``roic.cells.resistor.poly_resistor``, draws both, and the unit width and length come from the ``resistor`` section of ``specs/column.yaml``. The same ``Device`` objects give the netlist and the layout.

Design
~~~~~~

Each unit is about 25 kOhm, so the string is about 400 kOhm. Across the 0.2 V between VREFP (1.75 V) and VREFN (1.55 V) it draws 0.5 uA, and 2.5 uA if you run it across 1 V. This current comes from the reference pins, which the datasheet reports apart from the column's 20 uA supply budget. The largest tap resistance seen by the tree is 100 kOhm at T8, which charges the tens of femtofarads of the tree in a few nanoseconds.

The units are drawn side by side on one pitch, all the same size and the same way up, and the string is folded in first metal. Units k and k + 1 are joined at their top heads when k is odd and at their bottom heads when k is even, so VREFN and VREFP land on the bottom heads of the first and the last unit. Each tap leaves on a second-metal line through the guard ring, the odd taps at the top edge and VREFN, the even taps and VREFP at the bottom edge, so no wire runs over a resistor body.

A dummy unit of the same size stands at each end of the row, so the first and the last unit see the same neighbours in etch and implant as the inner ones. Both heads of each dummy are tied to the guard ring, so its body and both ends sit on VSSA. A dummy on VSSA carries no current and puts neither capacitance nor leakage on the reference pins, which a dummy tied to the nearest end would. The LVS of both kits drops a dummy whose terminals are all on one net, so only the 16 units are compared.

The string sits in a closed p-tap guard ring tied to VSSA, which is also the body terminal of every unit. Implants and markers are drawn as one rectangle over the whole row rather than unit by unit, so no implant edge lies between two units.

The body of each unit is drawn in the kit's resistor marker (``LAYERS["resistor"]``), which the own guard-ring rule reads:

- SKY130: poly with the poly-resistor marker (66/13) over the body between the contact slots, URPM (79/20), PSDM and NPC over the row. Each head is a 0.19 um by 2 um licon slot with local interconnect and first metal over it. The model's L is the length between the slots, which Magic extracts as the marker's length.
- SG13G2: the body on PolyRes (128/0) with SalBlock (28/0) over it, gate poly heads, and pSD (14/0), nSD (7/0) and EXTBlock (111/0) over the row. Magic does not write EXTBlock and nSD for rhigh itself, so they are drawn here. Each head holds square contacts 0.2 um from the SalBlock edge (Rhi.d), with no contact bar, so CntB.h1 never applies.

.. list-table:: Sizes
   :header-rows: 1

   * - Figure
     - SKY130
     - SG13G2
   * - unit device
     - sky130_fd_pr__res_xhigh_po_0p69
     - rhigh, b = 0
   * - unit W x L (um)
     - 0.69 x 7.9
     - 0.5 x 7.6
   * - sheet resistance (ohm/sq)
     - 2000
     - 1360
   * - pitch (um)
     - 1.2
     - 1.0
   * - cell width x height, bounding box of the GDS (um)
     - 23.56 x 14.53
     - 20.10 x 11.06

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Edge
     - Description
   * - VREFN
     - bottom
     - low end of the string, 1.55 V
   * - T1 to T15
     - top (odd), bottom (even)
     - taps, Tk at VREFN + k/16 of VREFP - VREFN
   * - VREFP
     - bottom
     - high end of the string, 1.75 V
   * - VSSA
     - left side of the ring
     - ground, guard ring, dummies and the body of every unit

Results
~~~~~~~

The ``dac_string`` bench holds VREFN and VREFP at 1.55 V and 1.75 V with the taps unloaded, and prints the total resistance ``total_kohm``, the string current ``string_ua`` and the largest tap error ``tap_error_lsb`` against k/16 of the span. The row ``dac_tap_error`` holds it to 0.1 LSB at every corner on the extracted netlist. A 4-bit DAC keeps every code in place with up to 0.5 LSB of error, so the string takes a fifth of that and leaves the rest to the switches and the buffer. The stretch row ``dac_tap_mismatch`` holds the largest tap error of each of 40 mismatch samples at tt to 0.25 LSB, half of the 0.5 LSB that keeps every code in place.

Every figure below was made at commit 98b7046 from the project's root after ``make build KIT=KIT``. The post-layout figures come from ``signoff sim signoff/column_KIT.toml dac_string -j 2`` on the netlists that signoff extracted, and the pre-layout ones from the same command with ``--schematic``. The mismatch figures are the 40 samples that the same command runs at tt for the stretch row. The area is signoff's ``poly_resistor.area_um2`` from ``signoff run signoff/column_KIT.toml --only drc,lvs,pex``, which passed drc, lvs and pex for the cell on both kits. ``PYTHONPATH=src .venv/bin/python -m roic.lvs ihp-sg13g2 build/ihp-sg13g2/n2`` matched it with 16 devices, the two dummies dropped.

.. list-table:: poly_resistor, post-layout
   :header-rows: 1

   * - Figure
     - SKY130
     - SG13G2
   * - total_kohm, tt
     - 398.35
     - 398.87
   * - total_kohm, ss_hot
     - 457.79
     - 434.48
   * - total_kohm, ff_cold
     - 338.60
     - 349.57
   * - string_ua, tt, 0.2 V across
     - 0.502
     - 0.501
   * - tap_error_lsb, worst corner (at most 0.1)
     - 0.00021
     - 0.0000013
   * - tap_error_lsb over 40 samples at tt, sigma
     - 0.023
     - 0.030
   * - tap_error_lsb over 40 samples at tt, largest sample (stretch, at most 0.25)
     - 0.139
     - 0.155
   * - total_kohm over 40 samples at tt, range
     - 392.97 to 404.02
     - 400.76 to 412.28
   * - area (um2)
     - 342.33
     - 222.31

The schematic gives the same nominal figures to the digits shown. Its mismatch samples draw other random numbers for the same units, and give a sigma of 0.021 LSB on SKY130 and 0.033 LSB on SG13G2.

The nominal tap error comes from the voltage and body coefficients of the units, which differ slightly along the string, and is far below the limit. Wire resistance is not in the extracted netlist, because the cell is extracted with capacitance only. The heads are joined by short first-metal bars, whose few ohms against 25 kOhm a unit would move a tap by about 0.0001 LSB.

Note that every rhigh mismatch sample of SG13G2 lies above the nominal total, by 2.5 percent on average. The shift comes from the kit's mismatch models and is common to all units, so it moves no tap.

``tests/test_dac_string.py`` compares the extracted total at tt with the hand value of 16 units of sheet resistance times squares plus two heads each, using the effective width and length of each kit's model. The hand values are 398.70 kOhm on SKY130 and 398.87 kOhm on SG13G2, and the test allows 2 percent, where one unit fewer would be 6 percent off. The same file runs the bench on strings of ideal resistors to check the worst-tap pick in both orders and a case just past the 0.1 LSB limit.


Own layout rules
----------------

Two rules of the project's own guard what extraction cannot see: the guard ring rule and the arrays rule. Both read the GDS alone, with the layer table of the kit in ``src/roic/kits``, and neither reads the netlist or the generator's data. A file that is missing or cannot be read, and an unknown kit, fail. Each rule prints one line for each cell it checks and exits with 1 on any problem.

Guard ring rule
~~~~~~~~~~~~~~~

Every device of each top cell, flattened, must lie inside a closed tap ring of its type. The rule builds these regions from the kit's layers:

.. list-table:: Regions of the guard ring rule
   :header-rows: 1

   * - Region
     - SKY130
     - SG13G2
   * - NMOS gate
     - poly over diff, outside nwell
     - GatPoly over Activ, outside NWell
   * - PMOS gate
     - poly over diff, inside nwell
     - GatPoly over Activ, inside NWell
   * - MIM unit
     - one capm polygon
     - one MIM polygon
   * - resistor body
     - one polygon of the kit's resistor marker
     - one polygon of the kit's resistor marker
   * - p-tap ring
     - tap under psdm, outside nwell
     - Activ under pSD, outside NWell
   * - n-tap ring
     - tap under nsdm, inside nwell
     - Activ without pSD, inside NWell

NMOS gates, MIM units and resistor bodies need a p-tap ring, and PMOS gates need an n-tap ring. A resistor is read only when the kit has a ``resistor`` entry in its layer table. On SG13G2 the taps and the source and drain share Activ, so the implant and the well tell them apart: a PMOS diffusion carries pSD inside NWell and an NMOS diffusion has no pSD outside it.

The tap region of each type is merged, and a ring is closed when its merged polygon has a hole. For each device the rule takes the innermost ring polygon of the right type, the smallest whose bounding box holds the device, and the device must lie inside one of its holes. A gap of any size leaves the ring with no hole, so every device in it fails, even when a closed outer ring surrounds the open one. A device may touch the inner edge of its ring, but a device that crosses the edge by one grid step fails. A cell with no devices fails.

Each failing device is named with its kind, its centre in um and the reason, for example::

    guard_ring: build/sky130A/n2/gds/diff_pair.gds diff_pair: 24 of 24 devices fail: NMOS gate at (2.650, 2.215) um
    is not enclosed by a closed p-tap ring (the ring round it is open); ...

The reasons are ``no ring round it``, ``the ring round it is open`` and ``it is not inside the ring's hole``. The first six devices are listed with a count of the rest.

Arrays rule
~~~~~~~~~~~

Every array unit carries a text at its centre on layer 236/0, naming its device or ``dummy``, and every labelled array cell carries one header text on the same layer, ``array NAME1 NAME2 ...``, where ``NAME=empty`` declares a device that the specification leaves empty (``array C1=empty C2`` in ``cint_n1``). Every cell with texts of its own on 236/0 is an array. Its units are the shapes of the cell and of its children, except the children that are labelled arrays of their own, because those are checked on their own. MOS and MIM arrays are checked alike, and an array may hold both.

.. list-table:: What fails an array
   :header-rows: 1

   * - Problem
     - Message
   * - no header, or more than one
     - ``no header text 'array NAME ...'``, ``2 header texts, where one is allowed``
   * - a header entry that is not NAME or NAME=empty, or names a device twice
     - ``header entry 'C1=full' is neither NAME nor NAME=empty``
   * - a unit labelled with a name that the header does not give
     - ``units labelled C3, which the header does not name``
   * - a named device with no units that the header does not declare empty
     - ``C1 has no units and the header does not declare it empty``
   * - a device declared empty that has units
     - ``C1 is declared empty but has 4 units``
   * - a position missing from the full grid of rows (distinct y) times columns (distinct x) of the labels
     - ``missing position of the 6 x 6 grid at (2.900, 9.020) um``
   * - a row or column with devices that does not end in a dummy at both ends
     - ``row at y = 9.020 um has no dummy at its left end``
   * - named devices whose centroids differ by more than one grid step (5 nm on both kits), in x or in y
     - ``centroids of A and B differ by 7.5 nm, over the 5 nm grid step``, for the worst pair only
   * - a MIM unit or resistor body that holds no label, or more than one
     - ``MIM unit at (8.000, 8.000) um has no label``
   * - a MOS gate that no label claims
     - ``unit with no label: gate at (1.550, 0.500) um``
   * - a label that sits on no unit
     - ``label A at (10.005, 8.000) um sits on no unit``
   * - MIM units outside every labelled array
     - ``4 MIM units lie outside every labelled array``

A MIM unit is one polygon of the MIM dielectric layer, and a label sits on it when it lies inside the polygon or on its edge.

A MOS unit is defined from the gates, which are the polygons of poly over the device diffusion. Each gate is claimed by the nearest label, in x, that lies on the same diffusion polygon, provided that this label is closer in x than the gate pitch (the distance from the gate to the next gate on that diffusion). A unit is a label with the gates it claims. The MOS arrays place a unit's label on the shared drain between its two gates, half a gate pitch from each, and an end dummy's label on its gate, so every gate is claimed with a margin of half a gate pitch. A missing unit label leaves both of its gates unclaimed, because the next label is at least one gate pitch away. A label that claims no gate and lies in no MIM unit sits on no unit.

A GDS file with no labelled array and no MIM unit has nothing to check, and the rule prints ``no labelled array and no MIM unit`` for it without failing. A cell whose units carry no labels, such as a resistor string, is such a case.

Running the rules
~~~~~~~~~~~~~~~~~

Both rules take a kit name and any number of GDS files::

    .venv/bin/python -m roic.rules.guard_ring sky130A build/sky130A/n2/gds/*.gds
    .venv/bin/python -m roic.rules.arrays ihp-sg13g2 build/ihp-sg13g2/n*/gds/*.gds

The tests are in ``tests/test_rules_guard_ring.py`` and ``tests/test_arrays.py``. They draw small cells with ``klayout.db`` into a temporary folder, with a case just past each limit: a ring gap of one grid step, a gate one grid step into its ring, centroids one grid step apart and 7.5 nm apart, a label on a unit's edge and one grid step off it, and a label at the gate pitch and one grid step inside it. They also run both rules on every GDS of both kits at N = 1, 2, 4 and 8, and compare the guard ring rule's device count of each built cell with a count from ``specs/column.yaml``.

Planted faults
~~~~~~~~~~~~~~

.. list-table:: Faults of the own rules, in both signoff configurations
   :header-rows: 1

   * - Fault
     - Patch
     - Command after ``make build KIT=KIT N=2``
     - Must print
   * - guard_ring_gap
     - ``tests/faults/guard_ring_gap.patch``: the guard ring of ``diff_pair`` loses the tap diffusion and metal of its right side (``src/roic/layout/shapes.py``)
     - ``python -m roic.rules.guard_ring KIT build/KIT/n2/gds/*.gds``
     - ``not enclosed by a closed p-tap ring (the ring round it is open)``
   * - missing_dummy
     - ``tests/faults/missing_dummy.patch``: the first device row of every MOS array loses its left dummy finger (``src/roic/layout/mos.py``)
     - ``python -m roic.rules.arrays KIT build/KIT/n2/gds/*.gds``
     - ``has no dummy at its left end``

The gap is caught in ``diff_pair.gds`` and also in ``amp.gds``, where the open ring of ``diff_pair`` lies inside the closed ring of ``amp``. The missing dummy patch is also the case of ``test_missing_dummy_fault_fails``, so the test and the fault share one file.

Results
~~~~~~~

Both rules were run at commit 741b1ba on every cell built with ``make build KIT=KIT N=N`` for N = 1, 2, 4 and 8, with ``python -m roic.rules.guard_ring KIT build/KIT/n*/gds/*.gds`` and ``python -m roic.rules.arrays KIT build/KIT/n*/gds/*.gds``. Every cell passed both rules on both kits at every N. Only ``amp`` changes with N, and its device count is the same at every N, because a section of the Miller capacitor that loses units gives them to the other.

.. list-table:: Own rules on every built cell, both kits, N = 1, 2, 4 and 8
   :header-rows: 1

   * - GDS
     - Guard ring rule
     - Arrays rule
   * - ``current_mirror.gds``
     - 60 gates, pass
     - ``current_mirror`` pass
   * - ``diff_pair.gds``
     - 24 gates, pass
     - ``diff_pair`` pass
   * - ``amp.gds``
     - 156 gates and 36 MIM units, pass
     - ``current_mirror``, ``diff_pair``, ``load_mirror``, ``output_stage`` and ``amp_miller`` pass
   * - ``cint_n1.gds`` to ``cint_n8.gds``, ``chold.gds``
     - 40 MIM units each, pass
     - each cell's own array passes
   * - ``switch_line.gds``, ``switch_reset.gds``, ``switch_sample.gds``
     - 96 gates each, pass
     - the NMOS and PMOS arrays of each cell pass
   * - ``poly_resistor.gds``
     - 18 resistor bodies, pass
     - not an array, so nothing is checked (the rule prints ``no labelled array and no MIM unit``)

``signoff run signoff/column_sky130.toml`` and ``signoff run signoff/column_sg13g2.toml`` in CI at commit 741b1ba caught both faults on both kits (faults 2 of 2 on each). Each command exited with 1 and printed its message. The test ``test_missing_mim_dummy_case_fails`` applies ``tests/cases/missing_mim_dummy.patch``, which leaves out one dummy unit of every MIM array, and the arrays rule reports the missing position and the row without its left dummy on both kits.
