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

The testbench drives one row with the edges below and repeats it. A row starts in the reset before the reference, which lasts a = 1 us at N = 2 and 2 us at N = 8. Every edge takes 2 ns.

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

``benches/row.sp`` runs integrator_n2 and ``benches/row_n8.sp`` integrator_n8, each closed by joining OUT and FB, with its input unit, its hold cell, the bolometers (R_B from 3.3 V to LINE_B, R_C from VCOM to LINE_C, R_S and R_CDS to ground) and 2 pF on LINE_S and LINE_CDS. Both include ``benches/row_parts.sp``. Five rows run one after another with R_S = R_CDS of 150, 140, 150, 160 and 150 kOhm, each set while its line is parked. V_REF and V_SIG are read across their capacitors 15 ns after the bottom-plate switch opens, before the output moves again. The testbench prints, for each N:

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

The rows ``row_offset`` (within 6 mV of zero), ``row_gain_match`` (at most 3.5 mV, 0.35 percent of a 1 V swing) and ``row_memory`` (at most 1 mV) hold the N = 2 figures at tt, ss_hot and ff_cold after extraction, and ``row_offset_n8``, ``row_gain_match_n8`` and ``row_memory_n8`` print the N = 8 figures as stretch rows. A run of N = 2 and N = 8 in one deck took 1.9 times as long as the two runs apart, because the edges of both rows make the time steps of both, so each N has its own deck.

The testbench writes no waveform. Each row is one run of ngspice at each corner, with KLU, a print step of 20 ns, and the PWL corners as breakpoints.
