Data-retention voltage
======================

This report gives the data-retention voltage (DRV) of crave8t at the seven locked corners, on the extracted layout and on the schematic, with 16 mismatch samples each. The figure is drv_mv of the drv bench, the supply above which the signed SNM of the smaller lobe of the hold butterfly stays positive, interpolated between two supplies 5 mV apart. It is the worse of the two write-bitline levels (VDD and VSS).

The extracted figures come from ``signoff run signoff/crave8t.toml`` on commit 38f74d0. The schematic figures come from ``signoff sim signoff/crave8t.toml drv --corner CORNER --schematic --samples 16`` on the same commit.

Results
-------

The row drv asks for at most 350 mV at mean plus 3 sigma. It is met at every corner on both netlists. The plan sizes every mismatch row for mean plus or minus 4.2 sigma (design review R8), and the last column gives that figure for the extracted cell.

.. list-table::
   :header-rows: 1

   * - Corner
     - Extracted mean (mV)
     - Extracted sigma (mV)
     - Extracted mean plus 3 sigma (mV)
     - Schematic mean (mV)
     - Schematic sigma (mV)
     - Schematic mean plus 3 sigma (mV)
     - Extracted mean plus 4.2 sigma (mV)
   * - tt
     - 79.2
     - 13.7
     - 120.3
     - 88.3
     - 12.2
     - 124.7
     - 136.7
   * - ss_cold
     - 153.4
     - 20.0
     - 213.3
     - 164.1
     - 14.7
     - 208.3
     - 237.2
   * - ff_hot
     - 116.3
     - 12.3
     - 153.2
     - 117.9
     - 15.5
     - 164.5
     - 168.0
   * - sf_cold
     - 254.1
     - 21.3
     - 318.1
     - 266.5
     - 15.5
     - 313.0
     - 343.7
   * - sf_hot
     - 152.0
     - 20.2
     - 212.4
     - 166.9
     - 14.7
     - 211.0
     - 236.6
   * - fs_cold
     - 117.1
     - 14.9
     - 161.9
     - 120.9
     - 18.7
     - 176.9
     - 179.8
   * - fs_hot
     - 228.0
     - 13.3
     - 267.9
     - 226.8
     - 17.0
     - 277.9
     - 283.8

One schematic sample at sf_cold (sample 9) turns bistable at 235 mV with the bitlines at VDD, loses its second state at 240 and 245 mV, and turns bistable again at 250 mV. Its figure at that level is the last rise, 245.2 mV, and its VSS level sets its drv_mv of 267.0 mV. No extracted sample rises more than once.

sf_cold sets the row, where the slow pfet at -40 C must hold the high node against the fast nfet's leakage. At mean plus 4.2 sigma it stands 6 mV under the limit on the extracted cell, so the sizing study cannot trade much retention for write margin at this corner.

Bitline level
-------------

Each sample prints the DRV with the write bitlines at VDD and at VSS, and drv_mv is the worse. The table gives the mean of each level over the 16 extracted samples and how many samples the VSS level set.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bitlines at VDD, mean (mV)
     - Bitlines at VSS, mean (mV)
     - Samples set by VSS
   * - tt
     - 75.4
     - 77.3
     - 10
   * - ss_cold
     - 147.9
     - 153.2
     - 15
   * - ff_hot
     - 116.2
     - 112.8
     - 3
   * - sf_cold
     - 237.6
     - 254.1
     - 16
   * - sf_hot
     - 130.4
     - 152.0
     - 16
   * - fs_cold
     - 117.0
     - 116.4
     - 2
   * - fs_hot
     - 228.0
     - 227.6
     - 0

At the sf corners a low write bitline raises the DRV by 16 to 22 mV in the mean, as the second review's case S1 found on the nominal schematic. At the fs corners the two levels lie within 1 mV.

Grid of the bench
-----------------

The bench sweeps the hold butterfly at every coarse supply from 20 mV to 600 mV in 20 mV steps, 25 points per curve. It then runs the post script with ``python3 -m crave.post refine``, which takes the signed SNM of every coarse supply from the written curves and writes back the bracket of its last rise through zero. The bracket runs from the highest coarse supply at which the signed SNM is at or below zero to the next coarse supply. The bench reads the bracket with ngspice's load command and sweeps the three supplies 5 mV apart inside it, 100 points per curve. The post script then takes the crossing from the same files, so the bench and the post script always agree on the bracket. crave's batched retention bench refines the same way, with each cell inside its own bracket.

Earlier the bench refined below the last coarse supply at which the current of the forcing source turned bistable. At the cold corners that current is a few femtoamperes, near ngspice's abstol of 1e-15 A, and it turned bistable one or two coarse steps below the rise of the signed SNM. The refinement then lay below the crossing, and the post script had no 5 mV bracket. The batched deck of the permuted rerun on commit cba49a8 lost all 16 samples at ss_cold this way. With the bracket from the signed SNM, ``signoff sim signoff/crave8t.toml drv --corner ss_cold --samples 16`` gave a figure for all 16 extracted samples.

The coarse curves have 25 points and the refined ones 100. Near zero the two resolutions can differ in sign. At sf_cold, nominal, with the bitlines at VSS, the signed SNM at 240 mV is +0.013 mV on 25 points and -0.002 mV on 100 points, and at 260 mV it is 8.78 mV against 8.14 mV. Because the bracket and the crossing come from the same coarse files, such a difference moves the figure by at most one 5 mV step and never leaves a sample without a bracket.

The bench once swept 25 points per butterfly on the coarse grid and 100 on a refinement below the forcing current's rise. ``python3 studies/drv_resolution.py`` reran the 16 extracted samples of four corners on 200 points everywhere with a refinement 45 mV deep, each after ``signoff sim signoff/crave8t.toml drv --corner CORNER --samples 16`` on the benches of commit 243d73c.

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest difference, bench minus finer grid (mV)
   * - tt
     - +0.01
   * - ff_hot
     - +0.02
   * - fs_hot
     - -1.73, and at most -0.34 in the other 15 samples
   * - sf_cold
     - -0.19

The bench reads slightly low at fs_hot and sf_cold, by far less than the 32 mV of margin at sf_cold.

Transient check
---------------

tests/test_drv.py holds the nominal tt cell on the schematic at each supply in 5 mV steps and looks at its nodes. The bench gives 55.0 mV there.

.. list-table::
   :header-rows: 1

   * - Hold
     - Lowest supply that keeps both states, both bitline levels (mV)
     - Against the bench
   * - 100 ms, nodes read at the end of the hold, at least a tenth of the supply apart
     - 60
     - within 10 mV, as the test requires
   * - 1 ms, then back to 0.5 V
     - 20 or lower, the bottom of the scan
     - missed, listed as crave:cases:drv_transient_1ms

After 1 ms the nodes have not settled. At a 20 mV supply the QB node of the cell storing 0 still stands at 30.6 mV, above the supply, because the cell's currents there are femtoamperes. Held 100 ms, the cells at 55 mV and below settle at the metastable point, and from 60 mV up they keep their states apart. In the same test every cell that kept its states apart read back right after a 1 ms return to 0.5 V.

What was not run
----------------

The bench is a DC bench. It finds where the cell stops being bistable, and it does not model how long the nodes take to drift, or the wake-up from the retention supply. SPICE puts the gmin of 1e-15 S across every junction. At 0.25 V that is 0.25 fA, and near the DRV at sf_cold the currents with which the cell pushes against the forcing source are 0.1 to 1 fA, so the DRV at that corner carries the simulator's floor too.
