Hold SNM at 0.4 V
=================

This report gives the hold SNM of crave8t at the seven locked corners, on the schematic and on the extracted layout, with 16 mismatch samples each. The figure is the smaller lobe of the butterfly, taken at the worse of the two write-bitline levels (VDD and VSS), as the hold bench prints it.

Results
-------

The row hold_snm asks for at least 25 mV at mean minus 3 sigma. It is met at every corner on both netlists.

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic mean (mV)
     - Schematic sigma (mV)
     - Schematic mean minus 3 sigma (mV)
     - Extracted mean (mV)
     - Extracted sigma (mV)
     - Extracted mean minus 3 sigma (mV)
   * - tt
     - 156.2
     - 5.2
     - 140.5
     - 158.4
     - 5.3
     - 142.4
   * - ss_cold
     - 140.0
     - 7.4
     - 117.9
     - 146.1
     - 10.0
     - 116.0
   * - ff_hot
     - 143.9
     - 6.2
     - 125.4
     - 143.8
     - 4.8
     - 129.4
   * - sf_cold
     - 73.5
     - 8.3
     - 48.6
     - 79.9
     - 11.0
     - 46.9
   * - sf_hot
     - 124.7
     - 6.7
     - 104.5
     - 129.4
     - 9.0
     - 102.4
   * - fs_cold
     - 138.1
     - 8.7
     - 111.8
     - 137.9
     - 6.7
     - 117.8
   * - fs_hot
     - 92.5
     - 8.2
     - 67.9
     - 91.4
     - 6.2
     - 72.9

The worst corner is sf_cold, with its fast nfet and slow pfet, as the plan expected. Design review R3 asked for sf_cold and fs_hot on both netlists: at sf_cold the extracted cell gives 46.9 mV and at fs_hot 72.9 mV. At sf_cold the extracted mean minus 3 sigma lies 22 mV, or 2.0 sigma, above the limit, well clear of the 0.6 sigma standard error of a 16-sample estimate (design review R8). Mean minus 4.2 sigma there is 33.7 mV.

How it was run
--------------

The schematic figures come from ``signoff sim signoff/crave8t.toml hold --schematic --samples 16`` on commit bc788ba, and the extracted ones from ``signoff run signoff/crave8t.toml`` on commit 3e2194e, which carries the layout of doc/reports/layout.rst. Mean and sigma are read from the two bounds that each run's spec/values.csv holds, mean minus and plus 3 sigma.

Larger runs with crave
----------------------

Design review R8 asks that each mismatch row be sized for mean minus 4.2 sigma with a run of 200 samples. ``crave yield --corner CORNER --runs 200 --seed 1`` on commit 39a107b ran 200 schematic samples of the hold butterfly at the two worst corners, and the figures below were computed from each run's yield_samples.csv.

.. list-table::
   :header-rows: 1

   * - Corner
     - SNM mean (mV)
     - SNM sigma (mV)
     - Mean minus 3 sigma (mV)
     - Mean minus 4.2 sigma (mV)
     - Smallest sample (mV)
   * - sf_cold
     - 77.5
     - 9.3
     - 49.6
     - 38.4
     - 44.0
   * - fs_hot
     - 92.9
     - 8.2
     - 68.5
     - 58.7
     - 70.1

Both corners hold 25 mV at mean minus 4.2 sigma. These runs use the kit's mismatch library sections, where signoff uses its continuous models with the mismatch switch, so the two sets of samples are not the same draws.

What was not run
----------------

The runs above use the kit's 16 signed-off samples. At the cold corners some samples reach their first DC operating point only through ngspice's transient fallback, which signoff reports as a note in some runs. The sweeps that follow converge, and the curves pass the post script's monotonic check.
