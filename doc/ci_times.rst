CI stage times
==============

CI must end within 60 minutes, also on a 2-core machine. The table gives the time of each stage of ``.ci/run`` as the script prints it. Both runs were made at commit fbe1f2a on a clean clone with an empty HOME, one on all 8 cores of the machine and one pinned to 2 cores with ``taskset -c 0,1``.

.. list-table:: Stage times in seconds
   :header-rows: 1

   * - Stage
     - 8 cores
     - 2 cores
   * - system packages
     - 0
     - 0
   * - python environment (venv and pip install)
     - 32
     - 38
   * - build sky130A at N = 1, 2, 4 and 8
     - 31
     - 26
   * - own arrays rule
     - 0
     - 1
   * - tests (make test)
     - 93
     - 101
   * - signoff column_sky130
     - 12
     - 16
   * - whole run
     - 168
     - 182

The signoff stage holds DRC, LVS and extraction of three cells and six simulations (amp_dc and amp_swing at three corners). Each SKY130 simulation spends about 6.5 s loading models, so signoff time will grow with the column's benches and Monte Carlo samples, which are budgeted by run count in the plan.
