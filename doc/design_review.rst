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
     - The read bench (xschem/tb_read.sch) reads two columns of 16 cells, and ``signoff run`` on commit 616d99b ran it at all seven corners with 16 samples on the extracted cell. At 1.00/0.50 the extracted bitline load left read_swing_tt at 89.8 mV at mean minus 3 sigma of a 200-sample run, so the read stack is now 1.00/0.80, which gave 121.9 mV in the sign-off and 111.2 mV at mean minus 4.2 sigma of 200 samples (doc/reports/read.rst). The same run reported read_stack_shrunk caught, 5 of 5 planted faults. The patch narrows MRG alone to 0.42 um in the schematic and the layout, and its tree passes drc and lvs. tests/test_read.py holds the bench's hand calculation, the swapped cases and the refused runs.
   * - R2
     - With 0.42/0.15 access devices a sweep of WBL to 0 V left Q high at fs_cold and fs_hot, and at tt 9 of 48 cells flipped only below 0 V.
     - blocker
     - Access devices 1.50/0.30 and pull-up 0.42/0.25 as the starting sizes. The write bench sweeps WBL to -0.3 V so that a weak sample prints a negative margin.
     - The write bench at tt, ss_cold, fs_cold and fs_hot with 16 samples, on the schematic and extracted, with no voided sample.
     - The write bench (xschem/tb_write.sch) sweeps WBL and then WBLB to -0.3 V and prints the worse side as wtm_mv, negative where a sample flips only below 0 V. ``signoff run`` runs it at all seven corners with 16 samples on the extracted cell, and doc/reports/write.rst gives the schematic and extracted figures with no voided sample. tests/test_write.py checks the worse-side pick in both orders, the trip against a transient write 10 mV either side of it, and the sweep end at -0.3 V. The row is missed at fs_hot and fs_cold and stays open as crave8t:spec:write_margin until the sizing study.
   * - R3
     - With 0.42/0.30 pull-ups, 16 samples at sf_cold gave a hold SNM of -3 to -19 mV at mean minus 3 sigma, with one monostable sample.
     - major
     - Pull-up 0.42/0.25, with the write strength taken from the access devices.
     - The hold bench at sf_cold and fs_hot with 16 samples, schematic and extracted, and crave's 200-sample sizing run at mean minus 4.2 sigma.
     - The hold bench runs at all seven corners with 16 samples on the extracted cell in ``signoff run``, and doc/reports/hold_snm.rst gives the schematic and extracted figures. tests/test_snm.py checks the SNM extraction against hand cases and a square search, and its asymmetric-cell test catches the planted faults snm_max_lobe and snm_unrotated. doc/reports/hold_snm.rst gives crave's 200-sample runs at sf_cold and fs_hot against mean minus 4.2 sigma, and doc/reports/sizing.rst the 200-sample runs of crave search at all seven corners.
   * - R4
     - Two cells set with .ic to opposite states both settled at the metastable point in an operating point and drew 25 times the real leakage.
     - major
     - The DC and operating-point benches set their state with .nodeset, print Q and QB, and fail a run that did not settle in the intended full-rail state.
     - tests/test_leak.py. ``test_ic_only_is_refused`` runs the case tests/cases/leak_ic_only.sed, which sets both cells with .ic alone, and expects the state check to void the run. ``test_bench_matches_hand_sum`` compares both state currents at tt with a sum of single-device off-currents.
     - Built for the leak bench and the write bench. tests/test_write.py runs tests/cases/write_wrong_state.sed, which starts the first sweep with Q low, and tests/cases/write_ic_only.sed, which sets the cell with .ic alone, and expects the write state check to refuse both.
   * - R5
     - A retention-voltage grid from 0.10 V to 0.40 V did not bracket the DRV at tt or at sf_cold.
     - major
     - Supplies from 0.02 V to 0.60 V, refined to 5 mV around the crossing, and a post script that exits non-zero when no crossing is bracketed.
     - Unit cases of the post script for a series that never crosses, crosses at either end or crosses twice, and the drv bench at tt and sf_cold.
     - The drv bench (xschem/tb_drv.sch) sweeps from 0.02 V to 0.60 V and refines to 5 mV inside the bracket of the last rise of the signed SNM through zero, which the post script writes back to the bench. ``signoff run`` on commit 1b3a6ae printed 16 figures at each of the seven corners on the extracted cell, doc/reports/drv.rst gives them, and the row is met. tests/test_drv.py holds the unit cases of the post script (never crosses, crosses at the first or the last step, crosses twice, crossing not refined, a cell that opens alone two coarse steps below its last rise, missing and garbled files) and the transient check of the figure at tt.
   * - R6
     - At ss_cold the read stack moved RBL by 3 to 18 mV in 200 ns and a write took 57 to 193 us, so both pattern rows failed with a cycle sized for tt.
     - major
     - The pattern bench sets its write pulse from the slowest write time with a factor of 2 in hand and keeps the 200 ns strobe.
     - The pattern bench at ss_cold with state_errors of 0, the write and read times in doc/reports, and the attempts in doc/attempts.
     - The read half is built. ``signoff run`` on commit 616d99b gave a read swing at ss_cold of mean 9.5 mV and 3.0 mV at mean minus 3 sigma, and doc/attempts/read_swing.rst holds the analysis and three attempts for the cold corners, which pattern_read at ss_cold shares. The pattern bench, the write pulse from the slowest write and state_errors at ss_cold are not built, and stay open as crave8t:spec:pattern_state and crave8t:spec:pattern_read.
   * - R7
     - About 500 ngspice runs at 4 to 6 s of model loading each, with a 16x4 array over 32 cycles, needed at least 38 minutes for the spec stage alone.
     - blocker
     - CI runs a 16x2 slice over 8 cycles, crave's Monte Carlo puts many instances in one deck, and the stage times are measured on two cores.
     - ``taskset -c 0,1 make check`` timed by stage in doc/reports/ci_budget.rst.
     - Measured for the stages built so far in doc/reports/ci_budget.rst, 24 minutes for the whole of .ci/run on two cores, 15 of them in the spec stage. The spec stage grows with each bench, and the trimmed array is not built yet.
   * - R8
     - A 16-sample mean minus 3 sigma has a standard error of 0.6 sigma, and every layout edit redraws the samples.
     - major
     - Every mismatch row is sized for mean minus 4.2 sigma with crave's 200-sample run, and make yield-long compares only the 1% quantile with its interval.
     - Each mismatch row rerun on the extracted netlist with the instance order permuted, and the yield-long report.
     - doc/reports/yield.rst holds the yield-long comparison of the 1% quantile with its interval. doc/reports/sizing.rst holds crave search's 200-sample runs of hold, drv and write at all seven corners, judged at mean plus or minus 4.2 sigma, on the committed cell and the shortlisted candidates. doc/reports/permuted.rst reruns hold_snm, drv, write_margin, read_swing and leakage on the extracted cell with its devices in a permuted order, beside the extracted order, with 16 samples at each corner, on commit 6bf144a. hold_snm and leakage stay met in both orders, write_margin misses fs_cold and fs_hot in both, and read_swing misses ss_cold, sf_cold and fs_cold in both, as they do in the sign-off. drv is met in both orders at six corners. At ss_cold the permuted order gives 211.3 mV at mean plus 3 sigma, met, while the batched deck of the extracted order found the first point of its Q sweep at 80 mV only by ngspice's transient fallback, so its 16 samples have no figure. The drv bench, which runs one cell a run, gave a figure for all 16 extracted samples at ss_cold in ``signoff run`` on the sources of commit 0f851c3 (doc/reports/drv.rst). R8's rerun of drv stays open under crave:cases:drv_batch_fallback.

Cases of the second review
--------------------------

The second review found three cases by reading the plan and the specification. Each held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 6 28 28 22 16

   * - Case
     - Failing case
     - Rule
     - Run or test
     - Status
   * - S1
     - The hold and drv benches keep WBL and WBLB at VDD, but a sensor node powers down its write drivers in sleep and the bitlines fall to VSS. The access device then leaks beside the off pull-down, and the pull-up of the slow pfet at sf must hold off more current.
     - The hold and drv benches run with the write bitlines at VDD and again at VSS, and print the worse figure. The README states both levels as allowed in retention.
     - ``python3 studies/sleep_bitlines.py`` on the schematic, nominal, no mismatch. The nominal retention voltage rose from 229.1 to 245.5 mV at sf_cold and from 125.0 to 146.4 mV at sf_hot with the bitlines at VSS, and moved by less than 6 mV at the other five corners.
     - Fixed in the hold bench, which sweeps both bitline levels and reports the worse (``test_post_script_takes_either_level`` in tests/test_snm.py), and in the drv bench, which prints drv_bitlines_vdd_mv and drv_bitlines_vss_mv and takes the worse as drv_mv (``test_worse_level_in_both_orders`` in tests/test_drv.py). doc/reports/drv.rst gives which level sets the figure at each corner.
   * - S2
     - The behavioural Verilog and ``crave duty`` judge a whole array by the mean plus 3 sigma retention voltage of one cell. At that voltage about 0.135% of cells fail, so roughly 29% of 256-bit arrays lose a bit while the model keeps every bit.
     - The array retention voltage comes from the cell's retention-voltage distribution at a stated array yield and the array's number of cells, and both the Verilog threshold and the margin of ``crave duty`` use it.
     - None yet. Nothing was simulated, since neither view exists.
     - Not built. Open under crave:unbuilt:view/verilog and crave:unbuilt:report/duty_cycle.
   * - S3
     - The Verilog model turns bits to X only below the retention voltage, so a write or a read at 0.35 V succeeds in the model while the cell is specified for access only at 0.5 V, where 150 mV less supply cuts the current about 60 times.
     - The model has a minimum access supply of 500 mV. Below it a write turns the addressed word to X and a read returns X, and an Icarus test shows both.
     - None yet. Nothing was simulated, since the view does not exist.
     - Not built. Open under crave:unbuilt:view/verilog.

Findings of the third review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Finding
     - Failing case
     - Severity
     - Covered by
     - Status
   * - T1
     - The write-capable latch, pull-ups 0.42/0.275, pull-downs 0.84/0.20 and access devices 2.00/0.40, meets write_margin at 3 sigma but gives 42.2 mV at 4.2 sigma at fs_hot, and its DRV at sf_cold had no full 200-sample run.
     - blocker
     - The 200-sample runs of the adopted and rejected candidates in doc/reports/sizing.rst and doc/reports/sizing_resolved.rst, and the signed-off rows on the extracted cell.
     - Open. doc/reports/sizing_resolved.rst holds the 200-sample run of the candidate from ``make search-resolved`` on the sources of commit 0f851c3, which its report names 1b3a6ae-dirty. It gives 46.0 mV of write at fs_hot at mean minus 4.2 sigma and 353.7 mV of drv at sf_cold at mean plus 4.2 sigma over the samples with a figure. No latch is adopted yet, and crave8t:spec:write_margin stays open.
   * - T2
     - crave search judged candidates on the samples that gave a figure, 242 write and 71 drv samples of one candidate having none.
     - blocker
     - A 200-sample run at sf_cold and fs_hot with every sample resolved, and unit cases of a sample that opens below its last rise.
     - Built. The drv bench and crave's batched retention deck refine inside the last rise of the signed SNM, shunt every node through 1e18 Ohm and reload the circuit before each supply, and the write bench and batch judge the start against the cell's own trip. A sample with no figure counts as a miss of its row, and doc/reports/sizing_resolved.rst lists each one by corner and row. tests/test_drv.py and tests/test_batch.py hold the unit cases. ``make search-resolved`` on the sources of commit 0f851c3, which its report names 1b3a6ae-dirty, ran 200 samples of the committed cell and of the candidate at sf_cold, ss_cold, fs_cold and fs_hot. Every sample of the committed cell gave a figure, and every write sample of the candidate. Two drv decks of the candidate, 40 samples at sf_cold and ss_cold, still needed the transient fallback and count as misses under crave:cases:drv_batch_fallback.
   * - T3
     - The asymmetric read buffer does not fit floorplan 5 and does not reach sf_cold there.
     - major
     - The fourth read attempt, drawn, with its figures on the extracted cell or column.
     - Open. Floorplan 5 is not drawn, and crave8t:spec:read_swing stays open.
   * - T4
     - The write bench timed only Q falling, 2.3 us at ss_cold, while a complete write there took 57 to 193 us, and the wake bench's stop time came from the 0.5 V read current.
     - major
     - The write bench's two-direction times against a transient waveform, and the wake bench at ss_cold giving a figure.
     - Half built. The write bench times a write of 0 and a write of 1 from WWL at VDD/2 until the rising node is within 10% of VDD, and prints the slower as twrite_ns. ``signoff run`` on commit 1b3a6ae gave a slowest write of 372 us at ss_cold and 1.93 ms at sf_cold over 16 extracted samples (doc/reports/write.rst). tests/test_write.py checks both write times at tt against the bench's own waveform and a second transient on fixed steps. The wake bench is not built, and the stretch row wakeup stays not measured.
   * - T5
     - A pattern slice with a write pulse sized for a complete write at ss_cold takes hours on two cores.
     - major
     - The CI budget report with the pattern and wake stages timed on two cores.
     - Open. The arrays and the pattern bench are not built, under crave8t:spec:pattern_state and crave8t:spec:pattern_read.
