Write margin of crave8t
=======================

The write_margin row asks for a write trip of at least 50 mV at 0.5 V, at mean minus 3 sigma of 16 samples on the extracted cell, at every corner. Design review R8 asks that the sizing meet it at mean minus 4.2 sigma of crave's 200-sample run. This record lists the attempts made against it. The row stays open, unmet with its best figure.

Attempt 1: the starting sizes
-----------------------------

Pull-ups 0.42/0.25, pull-downs 0.84/0.30 and access devices 1.50/0.30, the sizes of the design review. ``signoff run`` on commit 166d48b gave 7.0 mV at fs_hot (mean 30.8 mV, sigma 7.9 mV) and missed fs_cold as well, with the other five corners met (doc/reports/write.rst gives every corner). crave search's 200-sample run of the schematic gave a mean of 32.5 mV and a sigma of 9.0 mV at fs_hot, so mean minus 4.2 sigma is -5.4 mV (doc/reports/sizing.rst).

Attempt 2: crave search over 882 candidates
-------------------------------------------

``crave search`` ran over the pull-up lengths from 0.25 to 0.40 um in 0.025 um steps, pull-downs from 0.42/0.15 to 0.84/0.50 and access devices from 1.00/0.30 to 2.00/0.50 (doc/reports/sizing.rst names the command and the commit). It showed three limits.

- A longer pull-up buys write at fs for hold at sf_cold, and it raises the nominal retention voltage at sf_cold, by roughly 35 mV per 0.05 um among the candidates given the retention bench. With the room that mismatch needs there, 4.2 sigma of about 17 mV, none of those with pull-ups of 0.30 um or longer kept the drv row.
- A wider access device, or a longer one, helps the write alone. A wider one costs width.
- Between the two nearest candidates, the 0.15 um pull-down gives more write at fs_hot and less hold at sf_cold than the 0.20 um one.

Only two candidates met hold, drv and write nominally with room for mismatch: pull-up 0.42/0.275 with access devices 2.00/0.40 and pull-downs 0.84/0.15 or 0.84/0.20. Both draw 15.02 um2. Their 200-sample runs are in doc/reports/sizing.rst.

Attempt 3: the nearest sizes on the extracted cell
--------------------------------------------------

Both candidates were set in the schematic and the layout script on top of the committed sources, not committed, and ``signoff run`` judged the extracted cell, the first on commit 166d48b and the second on commit e68a186. drc, lvs and pex passed at 15.015 um2 for both.

.. list-table::
   :header-rows: 1

   * - Pull-downs
     - hold_snm, worst corner
     - write at fs_hot, samples with a figure
     - Runs with no figure
   * - 0.84/0.20
     - met, 48.0 mV at fs_hot
     - mean 75.4 mV, sigma 7.9 mV, mean minus 3 sigma 51.7 mV, 15 of 16
     - write 4 of 112, drv 4 of 112
   * - 0.84/0.15
     - missed, 20.7 mV at sf_cold (sigma 13.1 mV)
     - mean 81.2 mV, sigma 6.2 mV, mean minus 3 sigma 62.7 mV, 7 of 16
     - write 22 of 112, drv 20 of 112

With 0.20 um pull-downs, write_margin was met at every corner over the samples that gave a figure. The short 0.15 um pull-down spreads the hold SNM at sf_cold too far, as the design review's third fact of the kit expects, and it gives up the hold_snm row. Neither set was adopted, because signoff reported drv and write_margin as not measured where runs gave no figure.

- The write bench refused the samples whose low node sat above its start window of 20% of VDD with WWL asserted and both bitlines at VDD, at 101 to 153 mV. Below threshold a 2.00/0.40 access device is stronger against a 0.84/0.20 pull-down than 1.50/0.30 is against 0.84/0.30, so it lifts the low node of a half-selected cell further.
- The drv bench gave no figure where its forcing current turned bistable one or two coarse steps below the supply at which the signed SNM turned positive, so that its 5 mV refinement lay below the crossing that the post script takes. In three sf_cold samples of the first set the signed SNM stayed 5 to 12 mV below zero over the whole refinement.

Both benches changed after these attempts. The drv bench and crave's batched retention bench now refine inside the bracket of the last rise of the signed SNM (doc/reports/drv.rst), and the write bench and crave's batched write bench judge the start against the cell's own trip rather than 20% of VDD (doc/reports/write.rst). doc/reports/sizing_resolved.rst gives crave search's 200-sample runs of the 0.84/0.20 candidate on those benches.

What is left
------------

The write at fs_hot needs about 45 mV more mean than the starting sizes give to meet the row at 3 sigma, and about 55 mV more at 4.2 sigma. Attempt 3 shows that the 3 sigma figure is within reach with a stronger access device and a slightly longer pull-up, so the row is not out of reach. On the changed benches, ``make search-resolved`` on the sources of commit 0f851c3, which its report names 1b3a6ae-dirty, ran 200 samples of the 0.84/0.20 candidate at sf_cold, ss_cold, fs_cold and fs_hot. Every write sample gave a figure. Its write at fs_hot is 46.0 mV at mean minus 4.2 sigma, 4.0 mV short, and its drv at sf_cold is 353.7 mV at mean plus 4.2 sigma over the 180 samples with a figure, 3.7 mV over. Two drv decks of 20 samples, one at sf_cold and one at ss_cold, still needed ngspice's transient fallback and count as misses (crave:cases:drv_batch_fallback). The write row against the drv row at the skewed corners is the trade that the next search settles. The row stays open with its best signed-off figure, 7.0 mV at fs_hot at the starting sizes.
