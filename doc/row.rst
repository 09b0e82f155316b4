Row
===

A row of the column is one integrator with its input unit, its hold cell and the four bolometer lines. The reference count integrates the blind bolometer R_CDS on C2 for T_INT/N, the signal count integrates the active bolometer R_S on C1 + C2 for T_INT, and each count ends when the top-plate switch of its hold capacitor opens, with the lines still on the summing node. V_SIG - V_REF is then free of every error that is common to both counts, as far as the two counts see the same charge and the same gain. This document describes the cells that complete the row, the ``row`` testbench that holds the row to its charge budget, its gain balance and its memory, and the design changes that the testbench led to.

Cells
-----

``input_unit`` steers each of the four lines either onto the summing node SUM or onto VCOM, break-before-make, with a gap that the cell makes itself from each control. LINE_S follows PHI_SIG, LINE_CDS follows PHI_REF, and LINE_B and LINE_C follow PHI_BC. The two switches that join LINE_S and LINE_CDS to SUM are one ``switch_pair`` cell, both transmission gates in one common-centroid array of each device type, so the signal and the reference line reach SUM through matched switches. The other six switches are ``switch_line`` cells. The input unit document gives its design, its gap at every corner and its sign-off.

.. list-table:: input_unit ports, in netlist order
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDDA, VSSA
     - supply
     - 3.3 V analog supply and ground
   * - VCOM
     - input
     - parking node of every line that is off the summing node
   * - SUM
     - analog
     - summing node of the integrator
   * - LINE_S, LINE_CDS, LINE_B, LINE_C
     - analog
     - bolometer lines
   * - PHI_SIG, PHI_REF, PHI_BC
     - input
     - LINE_S, LINE_CDS, and LINE_B with LINE_C on the summing node while high

``hold`` holds C_RS and C_SS with their top-plate switches to VCOM and their bottom-plate switches to the integrator output. Each capacitor is also cleared: while its top-plate control is high and its bottom-plate control is still low, an NMOS joins its bottom plate to VCOM, so the capacitor is emptied before it meets the output. The hold document gives its design, its tracking time constant and the clear.

.. list-table:: hold ports, in netlist order
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDDA, VSSA
     - supply
     - 3.3 V analog supply and ground
   * - VCOM
     - input
     - level of a top plate while it tracks, and of a bottom plate while it is cleared
   * - OUT
     - input
     - integrator output, followed by a bottom plate while it tracks
   * - RS_TOP, RS_BOT, SS_TOP, SS_BOT
     - analog
     - top and bottom plates of C_RS and C_SS
   * - PHI_TR, PHI_SR
     - input
     - top-plate and bottom-plate switch of C_RS; PHI_TR falling ends the reference count
   * - PHI_TS, PHI_SS
     - input
     - top-plate and bottom-plate switch of C_SS; PHI_TS falling ends the signal count

Edges
-----

The testbench drives one row with the edges below and repeats it. A row starts in the reset before the reference, which lasts a = 3 us at every N, and the reset before the signal lasts 1 us. Every edge takes 2 ns. The architecture's timing asks for at least 1 us, or 3 us - T_INT/N where that is longer, and lets the reset before the reference grow where a row leaves a trace in the next. It must grow here (see Memory), so a row lasts 16.1 us at N = 2 and 13.1 us at N = 8.

.. list-table:: Edges of one row as the row testbench drives them
   :header-rows: 1

   * - Time
     - Edge
   * - 0
     - PHI_RST rises (PHI_MIL is already high)
   * - 20 ns
     - PHI_TR rises, so C_RS is cleared to VCOM
   * - 40 ns
     - PHI_SIG falls, LINE_S leaves SUM and, after the input unit's gap, is parked on VCOM
   * - 80 ns
     - PHI_REF rises, LINE_CDS leaves VCOM and, after the gap, joins SUM
   * - 120 ns
     - PHI_SR rises, C_RS joins the output
   * - 140 ns
     - PHI_C1 falls, C1 is parked
   * - a
     - PHI_RST and PHI_MIL fall, the reference count starts
   * - a + T_INT/N
     - PHI_TR falls, the reference count ends
   * - a + T_INT/N + 20 ns
     - PHI_SR falls
   * - b = a + T_INT/N + 40 ns
     - PHI_RST and PHI_MIL rise
   * - b + 20 ns
     - PHI_TS rises, C_SS is cleared
   * - b + 40 ns, b + 80 ns
     - PHI_REF falls, PHI_SIG rises
   * - b + 120 ns
     - PHI_SS rises, C_SS joins the output
   * - b + 140 ns
     - PHI_C1 rises
   * - c = b + 1 us
     - PHI_RST falls, the signal count starts
   * - c + T_INT
     - PHI_TS falls, the signal count ends
   * - c + T_INT + 20 ns
     - PHI_SS falls
   * - c + T_INT + 40 ns
     - the next row starts

PHI_BC stays high. The bottom-plate control rises 100 ns after the top-plate control, which is the time the clear needs, so C_RS and C_SS join the output after the lines have been swapped. That changes the order of the architecture's edge list, in which the hold capacitor joins before the lines move, but it keeps every edge inside the reset and every count unchanged.

Testbench
---------

``benches/row.sp`` runs integrator_n2 and ``benches/row_n8.sp`` integrator_n8, each closed by joining OUT and FB, with its input unit, its hold cell, the bolometers (R_B from the detector rail VDET to LINE_B, R_C from VCOM to LINE_C, R_S and R_CDS to ground) and 2 pF on LINE_S and LINE_CDS. Both include ``benches/row_parts.sp``. VDET is a rail of its own at 2·VCOM (3.3 V), never VDDA, because each count integrates (VDET - 2·VCOM)/R_B beside the pixel current and the hardwired code of the reference count cannot cancel it (see Equations in the integrator document). Five rows run one after another with R_S = R_CDS of 150, 140, 150, 160 and 150 kOhm, each set while its line is parked. V_REF and V_SIG are read across their capacitors 15 ns after the bottom-plate switch opens, before the output moves again. The testbench prints, for each N:

.. list-table:: Figures of the row testbench
   :header-rows: 1

   * - Figure
     - Meaning
   * - offset_nN_mv
     - V_SIG - V_REF of the first row, with no input current
   * - gain_error_nN_mv
     - the larger change of V_SIG - V_REF from the first row in the rows at 140 kOhm and 160 kOhm, which end near 2.7 V and near 0.6 V
   * - memory_nN_mv
     - the difference of V_SIG - V_REF in the zero-current rows after the 140 kOhm row and after the 160 kOhm row
   * - ideal_offset_nN_mv
     - the first row's difference of the output at the instants the counts end, the ideal sample
   * - end_high_nN_v, end_low_nN_v
     - V_REF held in the 140 kOhm and the 160 kOhm rows

The rows ``row_offset`` (within 6 mV of zero), ``row_gain_match`` (at most 3.5 mV, 0.35 percent of a 1 V swing) and ``row_memory`` (at most 1 mV) hold the N = 2 figures at tt, ss_hot and ff_cold after extraction, and ``row_offset_n8``, ``row_gain_match_n8`` and ``row_memory_n8`` print the N = 8 figures as stretch rows. Each N has its own deck, because the edges of both rows would make the time steps of both: on the SKY130 schematic at tt, with stand-in cells, N = 2 and N = 8 in one deck took 81 s of ngspice time against 21 s and 24 s apart.

The testbench writes no waveform. Each row is one run of ngspice at each corner, with KLU, a print step of 20 ns, and the PWL corners as breakpoints.

Charge budget
-------------

With no input current, V_SIG - V_REF is set by the charge that lands at the start of each count. A charge q on the summing node or inside the amplifier is divided by C2 in the reference count and by C1 + C2 in the signal count, so it adds (N - 1) q/C_INT to V_REF - V_SIG. The contributors were found with zero-current runs of the first row testbench, which drew the input unit and the hold capacitors from ``switch_line``, ``switch_sample`` and ``chold`` cells before those cells existed, on the extracted integrator_n2 of SKY130 at tt with the amplifier of that time (V_REF read 50 ns after the count ends).

.. list-table:: Contributors to the zero-current V_SIG - V_REF, SKY130, integrator_n2, extracted, tt
   :header-rows: 1

   * - Contributor
     - Run
     - Share
   * - all
     - the testbench as it stands
     - -33.9 mV
   * - PHI_MIL: the Miller switch and the PHI_MIL wiring beside XM and X1
     - PHI_MIL held high (parameter mil = 1), -0.7 mV left
     - -33.2 mV
   * - of which the layout
     - the schematic gives -10.4 mV and -0.3 mV with PHI_MIL held high; the extracted cell has 9.9 fF from PHI_MIL to XM and 12.5 fF to X1, and a capacitor from PHI_MIL to XM moves V_SIG - V_REF by -2.06 mV/fF (10 fF and 30 fF added in the testbench)
     - about -23 mV
   * - the reset switch and the PHI_RST wiring beside SUM (10.3 fF)
     - what is left with PHI_MIL held high
     - within -0.7 mV
   * - the hold switches
     - the held value against the ideal sample
     - +0.3 mV

On SG13G2 the same testbench gave -32.7 mV, and -1.1 mV with PHI_MIL held high. Nearly all of the fixed charge is therefore the PHI_MIL edge at the start of the reference count, and two thirds of it is the wiring of the Miller switch, whose PHI_MIL riser and trunk run beside XM and X1.

The charge is cancelled in the integrator. ``comp_nN`` is a PMOS with source and drain on XM and its gate on the PHI_B of the Miller switch (``switch_miller``, the reset switch's size with its PHI_B on a port), so it turns off on the edge that opens the switch and gives XM back a charge of the opposite sign. A MOS channel follows the switch over the corners: an ideal capacitor from the complement of PHI_MIL to XM, sized for tt, left +1.2, +2.7 and -6.6 mV at tt, ss_hot and ff_cold, where a 22 um PMOS driven the same way left -1.9, +0.3 and -5.1 mV. A MIM capacitor would also move by about 15 percent with the capacitor corner. Its width is set from row testbench runs for N = 2 and N = 8 on each kit (``miller_comp`` in ``specs/column.yaml``), and N = 4, which no row holds, lies between them.

Gain balance
------------

The two counts have equal gains when the reference count keeps k times the C_F w_u of the signal count, k = (G + N C_S/T_INT)/(G + C_S/T_INT), where C_S is everything on the summing node but the feedback capacitor. The charge C_S v_x that leaves the node as the ramp starts goes to C2 in one count and to C1 + C2 in the other, and a smaller lag in the reference count makes up for it. The Miller capacitor was trimmed for the 2 pF line alone. The ``sum_node`` study testbench measures C_S on the extracted integrator with its input unit and lines, in the signal count with the amplifier unbiased, from the currents into SUM and out of FB at 100 kHz:

.. list-table:: Summing-node capacitance C_S with LINE_S (2 pF) joined, extracted
   :header-rows: 1

   * - Kit
     - tt
     - ss_hot
     - ff_cold
   * - SKY130
     - 5.28 pF
     - 5.43 pF
     - 5.13 pF
   * - SG13G2
     - 5.59 pF
     - 5.68 pF
     - 5.50 pF

These are from ``signoff sim signoff/study_KIT.toml sum_node --corner tt,ss_hot,ff_cold`` on the build of commit 4434ea7 with the switches of that time. The 3.3 to 3.6 pF beside the line are the input unit's switches and wiring, the idle lines' parking switches, and the integrator's own node. The unbiased amplifier leaves out the channel part of the input pair's gate capacitance, a few tens of fF. ``summing_node`` in ``specs/column.yaml`` holds the tt value less the line, and the trim is now set for C_S: N k - 1 is 1.064, 3.383 and 8.789 on SKY130 and 1.068, 3.405 and 8.891 on SG13G2 at N = 2, 4 and 8, against 1.025, 2.074 and 7.691 for the line alone. The stray allowances were measured again with the ``miller_split`` testbenches, and the effective ratio at tt is within 0.7 percent of the target on both kits.

Three runs of the first row testbench (the stand-in cells, V_REF read 50 ns after the count ends) on the extracted SKY130 integrator_n2 at tt, with the trim for the line alone, located the gain mismatch. The table gives the change of V_SIG - V_REF from the zero-current row, read across the capacitors and as the ideal sample.

.. list-table:: Change of V_SIG - V_REF from the zero-current row, first row testbench, SKY130, tt
   :header-rows: 1

   * - Run
     - 140 kOhm, held (ideal)
     - 160 kOhm, held (ideal)
     - memory
   * - as driven
     - +21.4 mV (+17.8 mV)
     - -18.8 mV (-15.8 mV)
     - 17.7 mV
   * - PHI_MIL held high
     - +367 mV
     - -310 mV
     - 37.2 mV
   * - reset before the signal 3 us
     - +18.6 mV (+15.1 mV)
     - -20.0 mV (-17.0 mV)
     - 3.7 mV
   * - both resets 3 us
     - +18.6 mV (+15.0 mV)
     - -19.9 mV (-17.0 mV)
     - 0.004 mV

PHI_MIL held high undoes the Miller split, and the reference count then loses twice the signal count's share to the lag. The mismatch is 1.4 to 2 percent, with V_SIG larger, and a longer reset does not remove it, so it is not memory. The held values differ from the ideal sample by about 3.3 mV per volt of swing, the hold capacitor's lag and the charge of its bottom-plate switch. The waveforms put the rest on the node charge: the summing node lags by 18.1 mV in the reference count and 18.3 mV in the signal count, where the trim for 5.3 pF asks for 2 percent less lag in the reference count, and the reset before the signal has not settled when the signal count starts (the summing node is 5 mV off after a 140 kOhm row). The trim for C_S alone took the gain figure of the row testbench with the cells from 18.6 to 10.3 mV at tt and from 31.8 to 22.6 mV at ff_cold on SKY130 (builds of commit cc38f8e without and with the trim change).

The effective Miller ratio is held at tt only. The stray allowance is built of MIM units, which move with the capacitor corner while the strays on X and XM do not, so the ratio is 2.3 percent high at ss_hot and 2.8 percent low at ff_cold at N = 2 (see the Miller trim in the integrator document). Each percent costs about 0.43 percent of gain balance, which is most of what is left at ff_cold.

Memory
------

Every reset starts from the output's last value, up to 1.05 V from VCOM, and must leave no trace of it. The output stage sinks only the 5 uA of M7, and in reset the output carries the summing node's C_S of more than 5 pF, the hold capacitor and the feedback capacitor's charge, so a reset that starts near 2.7 V slews for most of its microsecond and then rings. In the first row testbench (SKY130, tt) the memory was 17.7 mV. It fell to 3.7 mV with the reset before the signal lengthened to 3 us and to 0.004 mV with both resets at 3 us, so the memory is settling alone. The reset before the signal also carries C_SS with the previous row's V_SIG, which has nothing to do with the output's value at that moment.

The hold cell now clears each capacitor to VCOM before it joins the output: the top-plate switch closes 20 ns into the reset, a 20 um NMOS joins the bottom plate to VCOM until the bottom-plate switch closes 100 ns later, and the capacitor meets the output empty (see the hold document). This takes away the previous row's V_SIG from the reset before the signal, which otherwise has to settle from it in its one microsecond. It does not take away the output's own start from the last held value in the reset before the reference, and with that reset at 1 us the memory was still 18 to 55 mV on SKY130 and 10 to 87 mV on SG13G2. The reset before the reference therefore lasts 3 us, and the memory is under 0.1 mV at every corner on both kits (see Results). With 1.5 us and 1.75 us the SKY130 memory was 7.1 and 0.10 mV at tt, 4.0 and 0.70 mV at ss_hot, and 0.47 and 3.0 mV at ff_cold, where the output still rings, so the reset was not cut any closer (runs of the hold cell's branch before the other changes of this document, ``signoff sim ... row --at tref=...``).

Amplifier offset
----------------

The amplifier's offset moves the summing node, and the 20 uS of bolometers turn it into a current common to both counts, about 30 V of swing for each volt of offset. Both counts cancel that swing only as far as their gains match, so the offset is held to about 4 mV sigma, about 0.12 V of swing sigma. The SKY130 amplifier was resized for it (see the Offset section of the Miller amplifier document), with a longer and wider input pair and a long load mirror in strong inversion.

.. list-table:: Input offset of amp_n2 as a follower, 40 mismatch samples, extracted, tt
   :header-rows: 1

   * - Kit
     - Sigma
     - Swing sigma for 20 uS
   * - SKY130, before the resize
     - 11.0 mV
     - 0.33 V
   * - SKY130
     - 3.15 mV
     - 0.095 V
   * - SG13G2
     - 3.26 mV
     - 0.098 V

The figures are from ``signoff sim signoff/study_KIT.toml amp_n2_offset --samples 40 --corner tt`` at commit d6f5959 (SKY130) and be47d3e (SG13G2, whose amplifier was not changed). The resize moved the second pole, and the SKY130 nulling resistor was lengthened from 5.5 um to 8.5 um to keep loop_pm with the hold capacitor joined in reset (see the integrator loop margins document).

Results
-------

.. list-table:: Row figures at N = 2 after extraction (mV, and V for the range ends)
   :header-rows: 1

   * - Kit, corner
     - row_offset (within 6)
     - ideal sample
     - row_gain_match (at most 3.5)
     - row_memory (at most 1)
     - end after 140 kOhm, 160 kOhm
   * - SKY130, tt
     - 4.47
     - 3.92
     - 7.07
     - 0.005
     - 2.71 V, 0.77 V
   * - SKY130, ss_hot
     - 3.92
     - 3.52
     - 3.98
     - 0.081
     - 2.51 V, 0.94 V
   * - SKY130, ff_cold
     - -0.82
     - -1.83
     - 17.3
     - 0.008
     - 3.00 V, 0.53 V
   * - SG13G2, tt
     - -2.21
     - -2.20
     - 8.50
     - 0.085
     - 2.62 V, 0.81 V
   * - SG13G2, ss_hot
     - 1.76
     - 1.52
     - 2.69
     - 0.008
     - 2.48 V, 0.93 V
   * - SG13G2, ff_cold
     - -0.93
     - -0.06
     - 12.2
     - 0.006
     - 2.79 V, 0.67 V

The figures are from ``signoff sim signoff/column_KIT.toml row --at tref=3u -j 3`` on the build of commit 4774d82, which is the testbench as it stands now. row_offset and row_memory are met at every corner on both kits. row_gain_match is met only at ss_hot on SG13G2, and stands in ``signoff/pending`` with these figures. At ss_hot the 140 kOhm and 160 kOhm rows end inside the range (2.5 V and 0.9 V), because the amplifier keeps less of equation (2) there.

Attempts
--------

.. list-table:: Changes made for the three rows, in order, with what each did to the figures
   :header-rows: 1

   * - Change
     - Effect
   * - Miller compensation device ``comp_nN`` on XM
     - row_offset from between -27.6 and -41.4 mV (SKY130) and about -33 mV at tt (SG13G2) to within 6 mV at every corner
   * - Miller trim for the whole summing-node capacitance C_S
     - row_gain_match on SKY130 from 18.6 to 10.3 mV at tt and from 31.8 to 22.6 mV at ff_cold
   * - clear of each hold capacitor to VCOM before it joins the output
     - row_memory not brought down (SKY130 tt 25.8 mV before, 42.9 mV after, with other changes of the same commit)
   * - longer resets, testbench parameters only
     - both resets at 3 us bring the memory to 0.004 mV (first row testbench, SKY130, tt), the reset before the signal at 3 us alone to 3.7 mV
   * - the reset before the reference at 3 us, with the clear
     - row_memory met at every corner on both kits, under 0.1 mV

What is left for the gain balance is the Miller ratio's spread over the corners, which the stray allowance of MIM units causes (a non-MIM allowance or fewer strays on X and XM would hold it), the reset before the signal, which does not settle from the range ends within its microsecond, and the hold capacitor's lag of 3 mV per volt of swing. It stays open.

Cost
----

One extracted run of ``row`` (five rows at N = 2 with the 3 us reset) took 154 to 166 s of ngspice time on SKY130 and 245 to 266 s on SG13G2 (``signoff sim signoff/column_KIT.toml row --at tref=3u -j 3`` at commit 4774d82, with other runs on the machine beside them). That is 32 s and 51 s a row, against the 30 s that the column's runs may average. The switches lost their end dummies and dummy rows before these runs, which took the extracted input unit from 816 to 544 devices, the hold cell from 384 to 224 devices with its clear, and integrator_n2 from 764 to 500 devices with its compensation device, on SKY130.
