CI stage times
==============

CI must end within 60 minutes, also on a 2-core machine. The table gives the time of each stage of ``.ci/run`` as the script prints it. Both runs were made at commit 05c84d1 on a clean clone with an empty HOME, one on all 8 cores of the machine and one pinned to 2 cores with ``taskset -c 0,1``.

.. list-table:: Stage times in seconds
   :header-rows: 1

   * - Stage
     - 8 cores
     - 2 cores
   * - system packages
     - 0
     - 0
   * - python environment (venv and pip install)
     - 33
     - 33
   * - build sky130A at N = 1, 2, 4 and 8
     - 29
     - 29
   * - build ihp-sg13g2 at N = 1, 2, 4 and 8
     - 24
     - 23
   * - own arrays rule, sky130A
     - 0
     - 1
   * - own arrays rule, ihp-sg13g2
     - 1
     - 0
   * - KLayout LVS of 12 SG13G2 cells (3 cells at 4 split ratios)
     - 103
     - 88
   * - tests (make test)
     - 180
     - 170
   * - signoff column_sky130 and column_sg13g2 side by side
     - 20
     - 46
   * - whole run
     - 390
     - 390

Inside the side-by-side stage, ``signoff run signoff/column_sky130.toml`` took 16 s on 8 cores and 30 s on 2, and ``signoff run signoff/column_sg13g2.toml`` took 20 s and 46 s. Each holds DRC, LVS and extraction of three cells and six simulations (amp_dc and amp_swing at three corners).

One simulation run of ``amp_dc`` at tt on the schematic, ``signoff sim signoff/column_KIT.toml amp_dc --schematic --corner tt`` on one core at commit 05c84d1, took 1.6 s on either kit, and 3.4 s on SKY130 and 5.5 s on SG13G2 on the extracted netlist, where the time includes signoff's extraction. The column benches will dominate the time once they exist, and they are budgeted by run count in the plan.

The KLayout LVS stage runs the deck once for each cell, 6 s to 9 s a cell on one core, most of it spent starting KLayout and the kit's script. The cells are the same at every split ratio until the integrator is built. Nothing but the two signoff runs works in parallel yet, so 8 cores gain nothing over 2, and the two runs differ by machine load alone.
