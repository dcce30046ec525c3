Data-retention voltage
======================

This report gives the data-retention voltage (DRV) of crave8t at the seven locked corners, on the extracted layout and on the schematic, with 16 mismatch samples each. The figure is drv_mv of the drv bench, the supply above which the signed SNM of the smaller lobe of the hold butterfly stays positive, interpolated between two supplies 5 mV apart. It is the worse of the two write-bitline levels (VDD and VSS).

The extracted figures come from ``signoff run signoff/crave8t.toml`` on the sources of commit 0f851c3, run before they were committed. The schematic figures come from ``signoff sim signoff/crave8t.toml drv --schematic --corner tt,ss_cold,ff_hot,sf_cold,sf_hot,fs_cold,fs_hot --samples 16`` on commit 0f851c3.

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
     - 79.3
     - 13.7
     - 120.5
     - 88.3
     - 12.2
     - 124.8
     - 137.0
   * - ss_cold
     - 150.9
     - 20.1
     - 211.3
     - 164.1
     - 14.7
     - 208.3
     - 235.5
   * - ff_hot
     - 116.2
     - 12.4
     - 153.4
     - 117.9
     - 15.5
     - 164.5
     - 168.2
   * - sf_cold
     - 253.7
     - 21.3
     - 317.6
     - 266.1
     - 15.6
     - 312.8
     - 343.2
   * - sf_hot
     - 152.0
     - 20.3
     - 212.8
     - 166.7
     - 14.9
     - 211.5
     - 237.2
   * - fs_cold
     - 117.0
     - 14.9
     - 161.7
     - 120.9
     - 18.6
     - 176.6
     - 179.6
   * - fs_hot
     - 227.0
     - 13.2
     - 266.6
     - 226.3
     - 17.4
     - 278.5
     - 282.4

On commit 38f74d0 one schematic sample at sf_cold (sample 9) turned bistable at 235 mV with the bitlines at VDD, lost its second state at 240 and 245 mV, and turned bistable again at 250 mV. On commit 0f851c3 its coarse signed SNM stays at or below zero up to 240 mV, and the refinement inside 240 to 260 mV gives 245.3 mV with one rise. Its VSS level sets its drv_mv of 267.0 mV. No sample of either netlist rises more than once on commit 0f851c3.

Against the run on commit 38f74d0, the mean at ss_cold moved from 153.4 to 150.9 mV with a sigma of 20.1 mV against 20.0 mV, and the means of the other corners moved by at most 1.0 mV. The bench since refines inside the last rise of the signed SNM and reloads the circuit before each supply (Convergence).

sf_cold sets the row, where the slow pfet at -40 C must hold the high node against the fast nfet's leakage. At mean plus 4.2 sigma it stands 7 mV under the limit on the extracted cell, so the sizing study cannot trade much retention for write margin at this corner.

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
     - 145.3
     - 150.9
     - 16
   * - ff_hot
     - 116.2
     - 112.8
     - 3
   * - sf_cold
     - 237.3
     - 253.7
     - 16
   * - sf_hot
     - 130.4
     - 152.0
     - 16
   * - fs_cold
     - 116.8
     - 116.3
     - 3
   * - fs_hot
     - 227.0
     - 226.6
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

Convergence
-----------

Near the DRV the cell's currents are femtoamperes, and ngspice needs help at two places. Both the bench and crave's batched retention deck take the same two measures.

.. list-table::
   :header-rows: 1

   * - Measure
     - What it cures
   * - ``.option rshunt=1e18``, 1e-18 S from every node to ground
     - Newton failing at the first point of a sweep whose free node a sub-threshold pull-up holds near VDD
   * - ``reset`` before each supply
     - State that one analysis leaves to the next, which spoiled later sweeps of the same run

With the write-capable candidate of the sizing study (pull-ups 0.42/0.275, pull-downs 0.84/0.20, access devices 2.00/0.40), four of the ten batched decks at sf_cold in the first run of ``make search-resolved`` found the first point of one sweep only by ngspice's transient fallback. In the deck of draw 5 this was the QB sweep at 340 mV, where QB is forced to 0 V and Q is free near VDD. Gmin stepping reached 1e-15 S on every node and failed where it took that last step away. Newton with itl1 and itl2 at 1000, KLU or a tighter vntol failed as well. The shunts cure it. 1e-18 S is a thousandth of the gmin that SPICE already puts across every junction, and 1e19 Ohm did not cure the two steps of draw 5 at 320 and 340 mV. The shunts moved the signed SNM of the 20 cells of draw 5 by at most 0.02 mV at 300 mV with the bitlines at VSS and at 460 mV with them at VDD, and the nominal bench's drv_mv from 236.04 to 236.31 mV at sf_cold. tests/test_batch.py runs the two steps of draw 5 with and without the shunts, and crave refuses the run without them.

A run also carries state from one analysis to the next. In the deck of draw 5 the sweeps from the QB sweep at 440 mV on gave curves 94 to 100 mV away from the same steps run alone, while the deck without its 340 mV step gave the lone curves to the last digit. The bench showed the same without any fallback. At ss_cold, extracted sample 6 with the bitlines at VSS gave a signed SNM of -2.8 mV at 160 mV in the full run and +18.4 mV with the 160 mV step run alone. With Q forced to 0 V its QB stood at 77 mV in the full run and at 150 mV alone. Extracted sample 2 at ss_cold gave 177.8 mV with the bitlines at VDD in one run and 226.4 mV in another that differed only by the shunts. With ``reset`` before each supply, samples 2, 6 and 7 at ss_cold give the same figure at each bitline level with and without the shunts to 0.12 mV. The one exception is sample 7 at VDD without the shunts, whose 155 mV sweep jumped to a false point after source stepping. The full coarse deck of draw 5 then gives curves at 460 mV and 300 mV within 0.32 mV of those steps run alone without shunts. The resets cost about a quarter more run time in the batched deck, 67 s against 53 s, and 5.1 s against 4.9 s in the bench.

The bench deselects the transient fallback with ``optran 1 1 1 0 10u 0``, so a sweep that would need it stops short of its supply and the post script fails the run. In ``signoff sim signoff/crave8t.toml drv --samples 16`` on the extracted cell with both measures, no run needed the fallback, and gmin or source stepping appeared only at ss_cold, in 4 of its 16 runs. crave's batched deck, which solves 16 or 20 cells in one matrix, still met the fallback at the first point of one sweep in three decks, two of the write-capable candidate in crave search and one of the extracted cell at ss_cold in the permuted rerun. Those samples count as misses and are listed under crave:cases:drv_batch_fallback. On the sf_cold deck of the candidate, itl1 up to 5000, tighter reltol, vntol or abstol, other pivot tolerances, the spice3 gmin and source ladders, nodesets on the free node and a descending sweep all still needed the fallback. Shunts of 1e17 Ohm cured both candidate decks, and forcing through 1 MOhm instead of 100 Ohm cured those two but not the deck of the extracted cell.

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

The bench is a DC bench. It finds where the cell stops being bistable, and it does not model how long the nodes take to drift, or the wake-up from the retention supply. SPICE puts the gmin of 1e-15 S across every junction. At 0.25 V that is 0.25 fA, and near the DRV at sf_cold the currents with which the cell pushes against the forcing source are 0.1 to 1 fA, so the DRV at that corner carries the simulator's floor too. At ss_cold, extracted sample 6 with the bitlines at VSS, the 160 mV step run alone gave a signed SNM of 18.4 mV with gmin and abstol at 1e-15, and 37.0 mV with both at 1e-18 or at 1e-21. The DRV at the cold corners is therefore pessimistic by the simulator's floor. The bench without its shunts at 1e-18 stopped short in its 100 mV sweeps even with itl1 and itl2 at 500, so the bench keeps the project's 1e-15.
