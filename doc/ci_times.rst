CI stage times
==============

CI must end within 60 minutes, also on a 2-core machine. The table gives the time of each stage of ``.ci/run`` as the script prints it, from runs on a clean clone with an empty HOME and a copy of the shared folder beside it, pinned to cores 0 and 1 with ``taskset -c 0,1`` while other work ran on the remaining six cores of the same machine. The run at commit 808e3dd was the first with the integrators. Its signoff stage failed on one DRC rule of ``integrator_n8`` (mended at 7943a64), which cost no time, and it ran 59.1 min, too close to the hour. Commit 7943a64 then took the two extracted ``integrate`` runs of each kit out of the column configurations and one pair of schematic loop runs out of the tests. The run at commit c87951a is the current one.

.. list-table:: Stage times in seconds, 2 cores
   :header-rows: 1

   * - Stage
     - 808e3dd
     - c87951a
   * - system packages
     - 0
     - 0
   * - python environment (venv and pip install)
     - 52
     - 32
   * - build sky130A at N = 1, 2, 4 and 8 (one command)
     - 52
     - 27
   * - build ihp-sg13g2 at N = 1, 2, 4 and 8 (one command)
     - 35
     - 21
   * - own arrays rule, sky130A
     - 3
     - 1
   * - own guard ring rule, sky130A
     - 5
     - 3
   * - own arrays rule, ihp-sg13g2
     - 2
     - 1
   * - own guard ring rule, ihp-sg13g2
     - 4
     - 3
   * - KLayout LVS of SG13G2 (21 cells at N = 2, amp at N = 1, 4 and 8)
     - 274
     - 156
   * - tests (make test)
     - 867
     - 651
   * - signoff column_sky130 and column_sg13g2 side by side
     - 2252
     - 1850
   * - whole run
     - 3546
     - 2745

The whole run at commit c87951a took 45.8 min. Inside the side-by-side stage, ``signoff run signoff/column_sky130.toml`` took 1548 s and ``signoff run signoff/column_sg13g2.toml`` took 1850 s, of which DRC, LVS and extraction took about 3 min, the spec rows 928 s and 1073 s, and the faults 619 s and 775 s. Both verdicts were SIGNOFF OPEN, with every failing row on the pending list. Note that the two runs at 808e3dd and c87951a also differ in how busy the other six cores were, which moves the python environment and build stages by tens of seconds.

The signoff configurations hold DRC, LVS and extraction of 16 cells, the four planted faults, and the spec rows: amp_dc, amp_swing, cint_ratio, dac_string, switch_ron, switch_charge and loop at three corners, 40 mismatch samples of switch_ron and of dac_string, and 20 of switch_charge. One ``loop`` run on the extracted netlists takes about 90 s of ngspice time on SKY130 and about 4 min on SG13G2 (``doc/integrator_loop.rst``), and the ``miller_shrunk`` fault runs it at three corners again on a patched copy, so the loop bench is the largest single cost of the stage.

Before the integrators, the 8-core run at commit 741b1ba took 842 s and the 2-core run at commit f962e18 took 1258 s, with 12 cells and two faults in each configuration.

The tests take about 11 min on 2 cores. The builds of both kits at every split ratio are made once in a session and shared by the tests that read them, and one ``roic build --split 1 2 4 8`` of a kit takes about 35 s where four single builds took about 120 s. The ``signoff sim`` runs of the hand checks (the Miller split on the extracted integrators, the loop probe against the step on a patched copy, the integrate swings on the schematic) take most of the rest.

The KLayout LVS stage runs the deck once for each cell, 7 s to 14 s a cell on one core, most of it spent starting KLayout and the kit's script. Only ``amp`` changes with N, so the other cells are checked at N = 2 alone.
