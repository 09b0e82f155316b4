Input unit
==========

``input_unit`` steers the four bolometer lines of the column between the summing node SUM of the integrator and the common-mode reference VCOM. Each line has two transmission gates, one to SUM and one to VCOM, and a line that is not on SUM is parked on VCOM. Each pair of gates is break-before-make, with a gap that the cell makes from its own control, so no line ever joins SUM and VCOM together. The generator is ``roic.cells.input_unit``, and every build writes ``input_unit`` and its child cell ``switch_pair`` on both kits.

Design
------

Every transmission gate has the ``switch_line`` size of ``switches`` in ``specs/column.yaml`` (32 um NMOS and 64 um PMOS on each kit), with its own PHI_B inverter and half-size dummies on both sides. The gates of LINE_S and LINE_CDS to SUM carry the signal and reference currents, so they are a matched pair. They form one cell, ``switch_pair``, whose NMOS and PMOS halves are each one common-centroid array. Each array holds both gates (A1 to B on PHI1 and A2 to B on PHI2), their half-size dummies and their inverters, every device point-symmetric about the array's centre, with end dummies and dummy rows as in ``switch_line``. The own arrays rule therefore sees all of them share one centroid. The B trunk lies between the A1 and A2 trunks, with PHI1 and PHI2 one trunk further out on either side. The gates of LINE_B and LINE_C to SUM and all four gates to VCOM are plain ``switch_line`` cells.

.. list-table:: Transmission gates
   :header-rows: 1

   * - Line
     - To SUM
     - To VCOM
     - Control
   * - LINE_S
     - ``switch_pair`` A1, gate JOIN_S
     - ``switch_line``, gate PARK_S
     - PHI_SIG
   * - LINE_CDS
     - ``switch_pair`` A2, gate JOIN_CDS
     - ``switch_line``, gate PARK_CDS
     - PHI_REF
   * - LINE_B
     - ``switch_line``, gate JOIN_BC
     - ``switch_line``, gate PARK_BC
     - PHI_BC
   * - LINE_C
     - ``switch_line``, gate JOIN_BC
     - ``switch_line``, gate PARK_BC
     - PHI_BC

Three gap generators, one for each control, drive the gates. LINE_B and LINE_C share the generator of PHI_BC, because both follow it. A generator delays its control PHI through four inverters: a fast one (PHI_B), two slow ones (LATE and LATE_B) and a fast one again (LATER). Two NOR gates then give JOIN = NOR(PHI_B, LATE_B), which is PHI and its delayed copy, and PARK = NOR(PHI, LATER), which is neither. When PHI rises, PARK falls at once and JOIN rises only after the delay. When PHI falls, JOIN falls at once and PARK rises after the delay. Each edge passes one slow NMOS stage and one slow PMOS stage, so the gaps of the two edges stay close to each other, and the slow NMOS is made longer than the slow PMOS to balance them. The PHI_BC generator drives two gates of each kind, so each device of its NOR gates has two units, and its gap stays within 13 percent of the others. Both outputs rise through the two series PMOS of a NOR and fall through one NMOS, so a gate opens faster than the other closes, which adds to the gap.

.. list-table:: Gap generator devices, one two-finger unit each and two for the NOR gates of PHI_BC (finger width x length in um)
   :header-rows: 1

   * - Devices
     - SKY130
     - SG13G2
   * - PHI_B and LATER inverters, NOR gates, NMOS
     - 1.0 x 0.5
     - 1.0 x 0.55
   * - PHI_B and LATER inverters, NOR gates, PMOS
     - 1.0 x 0.5
     - 1.0 x 0.55
   * - LATE and LATE_B inverters, NMOS
     - 1.0 x 9.0
     - 1.0 x 7.8
   * - LATE and LATE_B inverters, PMOS
     - 1.0 x 4.0
     - 1.0 x 3.6

The sizes are in the ``input_unit`` section of ``specs/column.yaml``. The logic needs no matching, so its arrays have no dummies (``Array`` with ``dummies=False``) and carry no unit labels, and the own arrays rule does not look at them. Each generator is one block of four such arrays side by side, NMOS logic, NMOS delay, PMOS delay and PMOS logic, each in its own tap ring, with every net of the generator on a trunk above them. The delay nets stay inside the block, because their wiring is a large part of the load of the slow inverters.

The cell places its parts in columns with ``place_columns`` of ``roic.layout.route``, each column with a channel of m3 risers at its left and every part's port trunks carried to its risers, and joins the risers in m4 trunks above the columns. The three generator blocks form the first column. The gates to VCOM follow in two columns, then ``switch_pair`` and the column of the LINE_B and LINE_C gates to SUM, so the SUM trunk spans only the last two columns. The trunks are ordered from the bottom up as the controls, the PARK and JOIN nets, VDDA, VSSA, the four lines, VCOM and SUM, so SUM lies on top with only VCOM beside it, and both supplies lie between it and every clock trunk. In each channel a gate's SUM or VCOM riser is the one nearest the gate, next to its line riser. A closed p-tap ring tied to VSSA surrounds the cell, as in the integrator.

Ports
-----

.. list-table:: Ports, in netlist order
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDDA, VSSA
     - supply
     - 3.3 V analog supply and ground, also the substrate tie of the guard rings
   * - VCOM
     - input
     - 1.65 V reference, the parking node of every line that is not on SUM
   * - SUM
     - analog
     - summing node of the integrator
   * - LINE_S
     - analog
     - active bolometer line, on SUM while PHI_SIG is high
   * - LINE_CDS
     - analog
     - blind bolometer line of the reference, on SUM while PHI_REF is high
   * - LINE_B, LINE_C
     - analog
     - blind bolometer lines R_B and R_C, on SUM while PHI_BC is high
   * - PHI_SIG, PHI_REF, PHI_BC
     - input
     - controls, VSSA to VDDA, each line on VCOM while its control is low

Non-overlap gap
---------------

The gap of a line is measured on the gate nets of its two switches. As the control rises it runs from PARK falling through mid-supply to JOIN rising through it, and as the control falls from JOIN falling to PARK rising. The ``input_gap`` testbench (``benches/input_gap.sp``) drives PHI_BC, PHI_REF and PHI_SIG with 2 ns edges in the order of a row, with PHI_REF falling as PHI_SIG rises. It loads each line with 2 pF and a 150 kOhm bolometer to ground (R_B to the 3.3 V detector rail) and SUM with 0.2 pF. It prints the six gaps, the shortest as ``gap_ns`` and the longest as ``longest_ns``. The rows ``input_gap`` (at least 5 ns) and ``input_gap_longest`` (at most 30 ns, which keeps the float of the line short) are in both column configurations.

.. list-table:: Gaps (ns), shortest and longest of the six, commit 6ce42d9
   :header-rows: 1

   * - Corner
     - SKY130 shortest
     - SKY130 longest
     - SG13G2 shortest
     - SG13G2 longest
   * - tt
     - 14.23
     - 17.92
     - 11.31
     - 14.90
   * - ss_hot
     - 20.91
     - 25.25
     - 16.57
     - 22.20
   * - ff_cold
     - 8.93
     - 11.79
     - 7.45
     - 10.25
   * - ff_cold, schematic
     - 5.27
     - 6.19
     - 5.30
     - 7.37

The figures after extraction come from ``signoff sim signoff/column_KIT.toml input_gap -j 2`` on the build of commit 6ce42d9, and those of the schematic from the same command with ``--schematic``. The shortest gap is always LINE_S as PHI_SIG falls, and the longest is LINE_B and LINE_C as PHI_BC rises. The gap of a falling control is 1.8 to 3.9 ns shorter than that of a rising one. The testbench runs with a 0.5 ns step, which reads the gaps up to 0.06 ns shorter than a 0.1 ns step. One extracted run at ff_cold, run again with ngspice from its run folder, took 16 s on SKY130 and 30 s on SG13G2, against 50 s and 111 s with the 0.1 ns step.

The wiring of the delay nets is a large part of the load of the slow inverters, so the extracted gaps are 1.7 times those of the schematic on SKY130 and 1.4 times on SG13G2. The delay devices are sized so that the schematic keeps 5 ns at ff_cold as well, which puts the longest extracted gap at 25.2 ns on SKY130. A change to the layout of the generator blocks must therefore be followed by the testbench after extraction. The controls drive the NOR gates of PARK directly, so a control must have edges of a few ns, as in the testbench.

The crossings of the specification's ranges were run once, outside CI, with ``signoff sim signoff/crossings_KIT.toml input_gap -j 2`` on the same build.

.. list-table:: Gaps after extraction at the crossings (ns), commit 6ce42d9
   :header-rows: 1

   * - Corner
     - SKY130 shortest
     - SKY130 longest
     - SG13G2 shortest
     - SG13G2 longest
   * - ss_cold
     - 14.42
     - 18.90
     - 11.20
     - 14.92
   * - ff_hot_low
     - 17.56
     - 21.42
     - 14.00
     - 19.12
   * - ss_low_rc
     - 20.91
     - 25.25
     - 16.57
     - 22.20
   * - ff_high_rc
     - 8.93
     - 11.79
     - 7.45
     - 10.25

Every crossing lies inside the range of the three corners. The cell has no resistor or capacitor device, so the passive corners give the figures of ss_hot and ff_cold.

Devices and size
----------------

Every extracted device is simulated in every column run, so the cell holds only what its function and matching need.

.. list-table:: Devices of input_unit (fingers, each one extracted device)
   :header-rows: 1

   * - Part
     - Devices
     - Half-size dummies
     - End and row dummies
   * - ``switch_pair``
     - 144
     - 32
     - 64
   * - six ``switch_line``
     - 576
     - 96
     - 336
   * - three gap generators
     - 112
     - 0
     - 0
   * - ``input_unit``
     - 832
     - 128
     - 400

The end and row dummies have drain, gate and source on one net. ``switch_pair`` holds 48 fewer of them than two ``switch_line`` cells.

.. list-table:: Cell sizes (um), commit c5a1134
   :header-rows: 1

   * - Cell
     - SKY130
     - SG13G2
   * - ``switch_pair``
     - 33.28 x 152.03
     - 35.02 x 155.80
   * - ``input_unit``
     - 268.54 x 222.52
     - 276.96 x 226.84

Sign-off
--------

.. list-table:: Sign-off of the build of commit c5a1134, whose layouts and netlists 6ce42d9 keeps
   :header-rows: 1

   * - Check
     - Command
     - SKY130
     - SG13G2
   * - DRC, LVS and extraction of every cell of the library
     - ``signoff run signoff/column_KIT.toml --only drc,lvs,pex -j 2``
     - 18 of 18 pass
     - 18 of 18 pass
   * - KLayout LVS of the kit
     - ``python -m roic.lvs ihp-sg13g2 build/ihp-sg13g2/n2 switch_pair input_unit``
     - not used
     - both match
   * - guard ring rule
     - ``python -m roic.rules.guard_ring KIT build/KIT/n2/gds/*.gds``
     - pass, 832 devices of ``input_unit`` inside their rings
     - pass, 832 devices
   * - arrays rule
     - ``python -m roic.rules.arrays KIT build/KIT/n2/gds/*.gds``
     - pass, ``switch_pair`` arrays on one centroid
     - pass
   * - ``input_gap`` and ``input_gap_longest``, commit 6ce42d9
     - ``signoff sim signoff/column_KIT.toml input_gap -j 2``
     - met at every corner
     - met at every corner

The full ``signoff run`` (every row and the faults) was not run for this cell. ``tests/test_input_unit.py`` checks the ports and their order, the nets of every gate, that each JOIN and PARK is driven by its gap generator and that both are low while an edge is in the delay, that the delay inverters are the long devices, that the cell is built and ringed on both kits, and that ``switch_pair`` shares one centroid. It also runs the testbench on a stand-in whose gaps are set by ideal delays, with the shortest gap on different lines and edges and 0.1 ns on either side of 5 ns, and with one JOIN that never rises, which must leave the deck without a figure.

Known limits
------------

- The coupling of B to the two controls differs inside ``switch_pair``: 5.2 fF to PHI1 and 6.3 fF to PHI2 on SKY130 (3.9 and 4.9 fF on SG13G2), from the order of the tracks in the arrays. Both edges fall inside a reset, which clears the charge.
- The JOIN_S and JOIN_CDS trunks run side by side and couple by 45 fF (SKY130) and 51 fF (SG13G2). The extracted gaps include it.
- The wiring of SUM inside the cell holds 287 fF on SKY130 and 273 fF on SG13G2 after extraction, about 160 fF of it to the four lines and most of it inside the switch cells. The Miller trim of the integrator counts the charge of everything on the summing node, so the column must take C_S from the extracted node with this cell in place.
- The schematic underestimates the gap by 30 to 40 percent, as described above.
