CI budget
=========

This report gives the time of each stage of CI on two cores, against the plan's budget. ``.ci/run`` ran whole in a fresh clone of commit 939e29a with a copy of the shared folder beside it and an empty HOME, under ``taskset -c 0,1``. It passed in 1455 s (24 min 15 s), the pip install and the build included.

.. list-table::
   :header-rows: 1

   * - Stage
     - Command
     - Measured
     - Budget
   * - Build
     - ``make all``: two xschem netlists, four benches, the Magic layout
     - a few seconds, not timed apart
     - 2 min
   * - pytest
     - ``python3 -m pytest -q tests``, 189 tests
     - 494 s
     - 5 min
   * - drc, lvs, pex
     - inside ``signoff run signoff/crave8t.toml``
     - 14 s
     - 5 min
   * - spec
     - inside the same run, leak at tt and 85 C, and hold, drv and write at seven corners, 16 samples each (368 ngspice runs)
     - 911 s
     - 25 min
   * - faults
     - inside the same run, four planted faults
     - 37 s
     - 8 min
   * - Total
     -
     - 1455 s
     - 45 min

signoff runs two ngspice runs at a time on the two cores. Summed over the runs of each bench, from the time each run's deck was written to the time its post script finished, the spec stage spent its time as follows.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Mean per run (s)
     - Sum (s)
   * - hold
     - 112
     - 3.3
     - 375
   * - leak
     - 32
     - 0.4
     - 11
   * - drv
     - 112
     - 10.0
     - 1115
   * - write
     - 112
     - 2.5
     - 283

The drv bench takes most of the spec stage. Each of its runs sweeps 30 coarse supplies and 6 refined ones at both bitline levels, and ngspice needs several times more Newton iterations on each point of a DC sweep in the HSPICE compatibility mode that signoff sets (2338 against 505 for one 201-point sweep of a drv run deck, counted with rusage). The coarse grid is the part to trim if the read and pattern benches need the time.

pytest is over its budget of 5 minutes. The slowest modules are the write cases, the drv bench with its transient checks, and the sizing tests at sf_cold and tt.

The spec stage grows with each bench that lands, and the read bench and the pattern bench on the trimmed array are still to come.
