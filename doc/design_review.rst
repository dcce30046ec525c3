Design review table
===================

This table tracks each finding of the design review of the crave plan, and each case of the second review, to the test or run that covers it. A finding whose test is not built yet names the row of signoff/pending that keeps it open.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 24 24 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - A 1.00/0.15 read stack at tt gave a mean minus 3 sigma read swing between -150 and +16 mV against 100 mV, so the fault read_stack_shrunk could never turn a passing row into a failing one.
     - blocker
     - The read stack is 1.00/0.50, because a longer nfet_01v8 is stronger below threshold. The fault narrows MRG alone.
     - The read bench at tt with 16 samples on the extracted cell, and the faults check reporting read_stack_shrunk caught.
     - Not built. Open as crave8t:spec:read_swing_tt and crave:unbuilt:fault/read_stack_shrunk.
   * - R2
     - With 0.42/0.15 access devices a sweep of WBL to 0 V left Q high at fs_cold and fs_hot, and at tt 9 of 48 cells flipped only below 0 V.
     - blocker
     - Access devices 1.50/0.30 and pull-up 0.42/0.25 as the starting sizes. The write bench sweeps WBL to -0.3 V so that a weak sample prints a negative margin.
     - The write bench at tt, ss_cold, fs_cold and fs_hot with 16 samples, on the schematic and extracted, with no voided sample.
     - Not built. Open as crave8t:spec:write_margin.
   * - R3
     - With 0.42/0.30 pull-ups, 16 samples at sf_cold gave a hold SNM of -3 to -19 mV at mean minus 3 sigma, with one monostable sample.
     - major
     - Pull-up 0.42/0.25, with the write strength taken from the access devices.
     - The hold bench at sf_cold and fs_hot with 16 samples, schematic and extracted, and crave's 200-sample sizing run at mean minus 4.2 sigma.
     - Not built. Open as crave8t:spec:hold_snm.
   * - R4
     - Two cells set with .ic to opposite states both settled at the metastable point in an operating point and drew 25 times the real leakage.
     - major
     - The DC and operating-point benches set their state with .nodeset, print Q and QB, and fail a run that did not settle in the intended full-rail state.
     - LEAK_TESTS
     - Built for the leak bench. The write bench follows the same rule when it lands.
   * - R5
     - A retention-voltage grid from 0.10 V to 0.40 V did not bracket the DRV at tt or at sf_cold.
     - major
     - Supplies from 0.02 V to 0.60 V, refined to 5 mV around the crossing, and a post script that exits non-zero when no crossing is bracketed.
     - Unit cases of the post script for a series that never crosses, crosses at either end or crosses twice, and the drv bench at tt and sf_cold.
     - Not built. Open as crave8t:spec:drv.
   * - R6
     - At ss_cold the read stack moved RBL by 3 to 18 mV in 200 ns and a write took 57 to 193 us, so both pattern rows failed with a cycle sized for tt.
     - major
     - The pattern bench sets its write pulse from the slowest write time with a factor of 2 in hand and keeps the 200 ns strobe.
     - The pattern bench at ss_cold with state_errors of 0, the write and read times in doc/reports, and the attempts in doc/attempts.
     - Not built. Open as crave8t:spec:pattern_state and crave8t:spec:pattern_read.
   * - R7
     - About 500 ngspice runs at 4 to 6 s of model loading each, with a 16x4 array over 32 cycles, needed at least 38 minutes for the spec stage alone.
     - blocker
     - CI runs a 16x2 slice over 8 cycles, crave's Monte Carlo puts many instances in one deck, and the stage times are measured on two cores.
     - ``taskset -c 0,1 make check`` timed by stage in doc/reports/ci_budget.rst.
     - Measured for the stages built so far. The spec stage grows with each bench.
   * - R8
     - A 16-sample mean minus 3 sigma has a standard error of 0.6 sigma, and every layout edit redraws the samples.
     - major
     - Every mismatch row is sized for mean minus 4.2 sigma with crave's 200-sample run, and make yield-long compares only the 1% quantile with its interval.
     - Each mismatch row rerun on the extracted netlist with the instance order permuted, and the yield-long report.
     - Not built. Open as crave:unbuilt:study/tail_model.

Cases of the second review
--------------------------

CASES_TABLE
