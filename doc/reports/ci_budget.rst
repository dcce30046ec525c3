CI budget
=========

This report gives the time of each stage of ``make check`` on two cores, against the plan's budget. The stages were run one after the other in a fresh clone of commit 1685f4e with a copy of the shared folder beside it and an empty HOME, each under ``taskset -c 0,1``.

.. list-table::
   :header-rows: 1

   * - Stage
     - Command
     - Measured
     - Budget
   * - Build
     - ``make all``: two xschem netlists, two benches, the Magic layout
     - 0.5 s
     - 2 min
   * - pytest
     - ``python3 -m pytest -q tests``, 132 tests, with the short sizing table at tt and the 40-sample tail fit
     - 124 s
     - 5 min
   * - drc, lvs, pex
     - inside ``signoff run signoff/crave8t.toml``
     - 6 s
     - 5 min
   * - spec
     - inside the same run, leak at tt and 85 C and hold at seven corners, 16 samples each (144 ngspice runs)
     - 68 s
     - 25 min
   * - faults
     - inside the same run, four planted faults
     - 19 s
     - 8 min
   * - Total
     -
     - about 3.5 min, and 88 s of it in ``signoff run``
     - 45 min

The spec stage is far under the plan's estimate of 4 s of model loading per run, because signoff loads the kit's continuous model files. It grows with each bench that lands, and the pattern bench on the trimmed array is expected to take most of it.

The pip install that .ci/run does first is not in this table.
