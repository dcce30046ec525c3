Joint sizing of crave8t
=======================

This report was written by crave search. It chooses one set of latch sizes for crave8t that meets hold_snm, drv, write_margin and area together at the seven locked corners, with the mismatch margin of design review R8, and shows the trade between the write at fs_hot and the hold at sf_cold.

The search ran on commit dda389c with ``crave search --candidates studies/sizing_candidates.csv --reuse build/search_fifth/search.json --samples 200 --best 1 --workers 5 --out build/search``, and this report was written from its saved table on commit d16127f with ``crave search --from build/search/search.json --report doc/reports/sizing.rst``. Its steps took 112 minutes of wall time in all, those of the saved searches it reused included. It took the figures of candidates already in the saved search named by --reuse from there rather than run them again, where they held the same number of samples.

How the search works
--------------------

You give crave search a list of candidates, or it takes the study's grid. For each candidate it runs these steps, and each step keeps fewer candidates.

1. It draws the cell with layout/crave8t.tcl at the candidate's sizes and reads the bounding box of the written GDS, implants included, as the sign-off reads it. A candidate that the script refuses is dropped.
2. It runs the 200-sample Monte Carlo of the committed cell at every corner. Its sigma of each row, scaled by Pelgrom's law to the candidate's smallest latch gate, gives the room for mismatch, 4.2 sigma.
3. It takes the nominal hold SNM at 0.4 V from crave's model with DIBL, and the nominal write trip at 0.5 V from the batched write bench. It keeps the candidates that meet area, hold and write with room.
4. It runs the batched retention bench and the batched hold bench, nominal, on the kept candidates. Where fewer than 12 are kept, it adds the nearest misses up to 12, first the smallest that meet hold and write with room and then the others by the sigmas that clear hold and write. It ranks the candidates that meet every row with room by the sigmas that clear their limits.
5. It runs the 200-sample Monte Carlo on the best few of the ranking, and judges each row at mean minus 4.2 sigma for hold and write and mean plus 4.2 sigma for drv. Where the ranking is short, the best few come from the candidates that keep the rows the committed cell meets. Those that meet every mismatch row with room come first, the smallest first, and the others follow by the sigmas that clear the mismatch rows.

Every figure is on the schematic, without parasitics. The batched benches hold many cells in one deck. The write batch sweeps Q and lets a high-gain source set each cell's WBL, because a shared WBL sweep flips every cell where the first one flips. Its trip is the curve's turning point, which lies within 1 mV of the write bench at tt and fs_hot (tests/test_batch.py).

Rows
----

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Judged here at
   * - hold_snm
     - hold SNM at 0.4 V
     - at least 25 mV
     - mean minus 4.2 sigma
   * - drv
     - retention voltage
     - at most 350 mV
     - mean plus 4.2 sigma
   * - write_margin
     - write trip at 0.5 V
     - at least 50 mV
     - mean minus 4.2 sigma
   * - area
     - bounding box
     - at most 12 um2
     - drawn cell

Candidates
----------

The grid has 882 candidates: pull-up W 0.42 um and L 0.25 to 0.40 um in steps of 0.025 um, pull-down W 0.42 to 0.84 um and L 0.15 to 0.50 um, and access W 0.70 to 2.00 um and L 0.30 to 0.50 um. The read devices stay at 1.00/0.50. Every candidate's area and nominal figures by corner are in sizing_candidates.csv, beside this report.

.. list-table::
   :header-rows: 1

   * - Step
     - Candidates
   * - In the grid
     - 882
   * - Drawn by the layout script
     - 882
   * - Drawn within 12 um2
     - 28
   * - Meet area, hold and write nominally with room
     - 0
   * - Given the retention and hold benches
     - 21
   * - Meet every row nominally with room
     - 0
   * - Given the Monte Carlo, the committed cell included
     - 2

The trade
---------

.. image:: sizing_trade.png

Each dot is a drawn candidate, its nominal hold at sf_cold against its nominal write at fs_hot. The dashed lines are the row limits. A candidate needs room beyond both lines for mismatch, about 39 mV of hold at sf_cold and 38 mV of write at fs_hot for the committed cell's gates, and more for smaller gates.

Nominal figures
---------------

No candidate meets every row nominally with room. These are the nearest, by the sigmas that clear their limits.
Each figure is the worst corner's, named beside it.

.. list-table::
   :header-rows: 1

   * - Sizes (W/L um)
     - Area (um2)
     - Hold (mV)
     - DRV (mV)
     - Write (mV)
     - Clears by (sigma)
   * - pull-up 0.42/0.275, pull-down 0.84/0.15, access 2.00/0.40
     - 15.02
     - 71.1 (sf_cold)
     - 275.0 (sf_cold)
     - 95.5 (fs_hot)
     - 4.64
   * - pull-up 0.42/0.275, pull-down 0.84/0.20, access 2.00/0.40
     - 15.02
     - 86.3 (sf_cold)
     - 275.0 (sf_cold)
     - 87.9 (fs_hot)
     - 4.41
   * - pull-up 0.42/0.275, pull-down 0.63/0.20, access 2.00/0.40
     - 15.02
     - 68.3 (sf_cold)
     - 275.0 (sf_cold)
     - 87.5 (fs_hot)
     - 4.35
   * - pull-up 0.42/0.30, pull-down 0.84/0.20, access 2.00/0.30
     - 15.19
     - 75.9 (sf_cold)
     - 285.0 (sf_cold)
     - 87.5 (fs_hot)
     - 4.20
   * - pull-up 0.42/0.30, pull-down 0.84/0.15, access 2.00/0.30
     - 15.19
     - 61.1 (sf_cold)
     - 290.0 (sf_cold)
     - 95.1 (fs_hot)
     - 3.88
   * - pull-up 0.42/0.30, pull-down 0.84/0.15, access 1.50/0.40
     - 13.42
     - 60.8 (sf_cold)
     - 295.0 (sf_cold)
     - 89.5 (fs_hot)
     - 3.55
   * - pull-up 0.42/0.30, pull-down 0.84/0.20, access 2.00/0.40
     - 15.19
     - 74.4 (sf_cold)
     - 295.0 (sf_cold)
     - 99.0 (fs_hot)
     - 3.55
   * - pull-up 0.42/0.30, pull-down 0.84/0.25, access 2.00/0.40
     - 15.23
     - 66.6 (sf_cold)
     - 295.0 (sf_cold)
     - 95.0 (fs_hot)
     - 3.55
   * - pull-up 0.42/0.325, pull-down 0.84/0.20, access 2.00/0.30
     - 15.62
     - 65.3 (sf_cold)
     - 305.0 (sf_cold)
     - 97.7 (fs_hot)
     - 3.03
   * - pull-up 0.42/0.35, pull-down 0.84/0.20, access 1.50/0.30
     - 14.17
     - 58.2 (sf_cold)
     - 310.0 (sf_cold)
     - 88.6 (fs_hot)
     - 2.79
   * - pull-up 0.42/0.325, pull-down 0.84/0.20, access 1.50/0.40
     - 13.80
     - 64.5 (sf_cold)
     - 310.0 (sf_cold)
     - 91.9 (fs_hot)
     - 2.69
   * - pull-up 0.42/0.325, pull-down 0.84/0.20, access 1.50/0.50
     - 14.02
     - 64.0 (sf_cold)
     - 310.0 (sf_cold)
     - 91.6 (fs_hot)
     - 2.69

Equations against the hold bench
--------------------------------

On the 21 candidates given the hold bench, crave's model with DIBL meets the bench within 15 mV at 147 of 147 points. The largest miss is -8.6 mV, for pull-up 0.42/0.25, pull-down 0.42/0.20, access 1.00/0.40 at fs_hot.

Monte Carlo
-----------

Each row is 200 samples at one corner, judged at mean minus 4.2 sigma for hold and write and mean plus 4.2 sigma for drv. A sample that gave no figure fails its row.

pull-up 0.42/0.25, pull-down 0.84/0.30, access 1.50/0.30, the committed cell, area 13.27 um2

.. list-table::
   :header-rows: 1

   * - Corner
     - Hold mean / sigma / judged (mV)
     - DRV mean / sigma / judged (mV)
     - Write mean / sigma / judged (mV)
   * - tt
     - 158.1 / 4.8 / 137.8
     - 81.1 / 11.9 / 130.9
     - 121.1 / 8.8 / 84.1
   * - ss_cold
     - 143.8 / 8.4 / 108.6
     - 155.3 / 15.8 / 221.6
     - 134.8 / 9.9 / 93.2
   * - ff_hot
     - 144.6 / 5.7 / 120.8
     - 114.4 / 14.7 / 176.0
     - 108.0 / 8.7 / 71.4
   * - sf_cold
     - 77.5 / 9.3 / 38.4
     - 258.5 / 17.0 / 329.7
     - 220.4 / 11.3 / 173.1
   * - sf_hot
     - 127.7 / 7.8 / 95.1
     - 159.0 / 15.8 / 225.3
     - 188.9 / 9.4 / 149.5
   * - fs_cold
     - 139.2 / 8.1 / 105.3
     - 116.0 / 17.1 / 188.0
     - 56.8 / 8.5 / 20.9
   * - fs_hot
     - 92.9 / 8.2 / 58.7
     - 224.9 / 16.7 / 295.1
     - 32.5 / 9.0 / -5.4

It misses write_margin at fs_hot by 55.4 mV, area by 1.27 um2. Its mean lies -1.94 sigma inside the limit at its worst mismatch row and corner, where 4.2 sigma meets the row.

pull-up 0.42/0.275, pull-down 0.84/0.15, access 2.00/0.40, a candidate, area 15.02 um2

.. list-table::
   :header-rows: 1

   * - Corner
     - Hold mean / sigma / judged (mV)
     - DRV mean / sigma / judged (mV)
     - Write mean / sigma / judged (mV)
   * - tt
     - 149.0 / 7.0 / 119.7
     - 110.4 / 14.0 / 169.3
     - 165.2 / 10.0 / -, 10 failed
   * - ss_cold
     - 144.5 / 8.8 / 107.4
     - 201.5 / 14.3 / -, 36 failed
     - 188.7 / 12.8 / -, 34 failed
   * - ff_hot
     - 137.1 / 7.1 / 107.2
     - 107.9 / 17.0 / 179.1
     - 149.2 / 9.1 / -, 5 failed
   * - sf_cold
     - 63.5 / 11.6 / 14.6
     - 294.3 / 16.9 / -, 9 failed
     - 260.3 / 14.0 / -, 2 failed
   * - sf_hot
     - 110.9 / 11.2 / 63.8
     - 198.9 / 16.2 / 267.1
     - 223.9 / 10.7 / -, 1 failed
   * - fs_cold
     - 127.3 / 11.1 / 80.8
     - 132.6 / 21.3 / -, 26 failed
     - 106.8 / 8.1 / -, 72 failed
   * - fs_hot
     - 79.1 / 11.7 / 30.0
     - 239.7 / 24.3 / 341.6
     - 85.4 / 7.4 / -, 118 failed

It misses hold_snm at sf_cold by 10.4 mV, drv, where 71 samples gave no figure, write_margin, where 242 samples gave no figure, area by 3.02 um2.

The first reasons a sample gave no figure:

- cell 0, bitlines at VSS: the crossing between 220 and 235 mV was not refined to 5 mV steps; cell 1, bitlines at VSS: the crossing between 200 and 215 mV was not refined to 5 mV steps
- cell 18, bitlines at VSS: the crossing between 280 and 295 mV was not refined to 5 mV steps; cell 15, bitlines at VSS: the crossing between 260 and 275 mV was not refined to 5 mV steps
- cell 2, bitlines at VSS: the crossing between 120 and 140 mV was not refined to 5 mV steps; cell 4, bitlines at VSS: the crossing between 120 and 135 mV was not refined to 5 mV steps
- left side did not start in the intended state (high node 496.6 mV, low node 100.1 mV with its bitline at VDD)

Chosen sizes
------------

.. list-table::
   :header-rows: 1

   * - Devices
     - W/L (um)
   * - MPL, MPR
     - 0.42/0.25
   * - MNL, MNR
     - 0.84/0.30
   * - MAL, MAR
     - 1.50/0.30
   * - MRG, MRA
     - 1.00/0.50

No candidate of the Monte Carlo meets every row at mean plus or minus 4.2 sigma. The committed cell meets hold_snm and drv, and a met row must stay met. No candidate of the Monte Carlo keeps them with a smaller miss, so the committed sizes stay.

What was not run
----------------

The figures are on the schematic. The extracted cell at the chosen sizes is judged by signoff run with 16 samples at mean plus or minus 3 sigma. The room for mismatch of the screen is an estimate from Pelgrom's law, and only the Monte Carlo judges a candidate.
