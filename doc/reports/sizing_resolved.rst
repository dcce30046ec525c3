Joint sizing of crave8t
=======================

This report was written by crave search. It chooses one set of latch sizes for crave8t that meets hold_snm, drv, write_margin and area together at the corners sf_cold, ss_cold, fs_cold and fs_hot, with the mismatch margin of design review R8, and shows the trade between the write at fs_hot and the hold at sf_cold.

The search ran on commit 1b3a6ae-dirty with ``crave search --candidates studies/write_capable.csv --corners sf_cold,ss_cold,fs_cold,fs_hot --samples 200 --best 1 --workers 6 --out build/search-resolved --report doc/reports/sizing.rst``, and this report was written from its saved table on commit 8517975-dirty with ``crave search --from build/search-resolved/search.json --report doc/reports/sizing_resolved.rst``. Its steps took 40 minutes of wall time in all, those of the saved searches it reused included.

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

The search was given 2 candidates, the committed cell among them, with pull-up W 0.42 um and L 0.25 to 0.275 um, pull-down W 0.84 um and L 0.20 to 0.30 um, access W 1.50 to 2.00 um and L 0.30 to 0.40 um. The read devices stay at 1.00/0.80. Every candidate's area and nominal figures by corner are in sizing_resolved_candidates.csv, beside this report.

.. list-table::
   :header-rows: 1

   * - Step
     - Candidates
   * - Given to the search
     - 2
   * - Drawn by the layout script
     - 2
   * - Drawn within 12 um2
     - 0
   * - Meet area, hold and write nominally with room
     - 0
   * - Given the retention and hold benches
     - 2
   * - Meet every row nominally with room
     - 0
   * - Given the Monte Carlo, the committed cell included
     - 2

The trade
---------

.. image:: sizing_resolved_trade.png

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
   * - pull-up 0.42/0.275, pull-down 0.84/0.20, access 2.00/0.40
     - 16.06
     - 86.3 (sf_cold)
     - 275.0 (sf_cold)
     - 87.9 (fs_hot)
     - 4.41
   * - pull-up 0.42/0.25, pull-down 0.84/0.30, access 1.50/0.30
     - 14.31
     - 82.6 (sf_cold)
     - 236.5 (sf_cold)
     - 37.4 (fs_hot)
     - -1.39

Equations against the hold bench
--------------------------------

On the 2 candidates given the hold bench, crave's model with DIBL meets the bench within 15 mV at 8 of 8 points. The largest miss is -5.9 mV, for pull-up 0.42/0.275, pull-down 0.84/0.20, access 2.00/0.40 at fs_hot.

Monte Carlo
-----------

Each row is 200 samples at one corner, judged at mean minus 4.2 sigma for hold and write and mean plus 4.2 sigma for drv. A sample that gave no figure fails its row.

pull-up 0.42/0.25, pull-down 0.84/0.30, access 1.50/0.30, the committed cell, area 14.31 um2

.. list-table::
   :header-rows: 1

   * - Corner
     - Hold mean / sigma / judged (mV)
     - DRV mean / sigma / judged (mV)
     - Write mean / sigma / judged (mV)
   * - sf_cold
     - 77.5 / 9.3 / 38.4
     - 257.7 / 17.1 / 329.5
     - 220.4 / 11.3 / 173.1
   * - ss_cold
     - 143.8 / 8.4 / 108.6
     - 155.3 / 15.8 / 221.6
     - 134.8 / 9.9 / 93.2
   * - fs_cold
     - 139.2 / 8.1 / 105.3
     - 116.0 / 17.1 / 187.9
     - 56.8 / 8.5 / 20.9
   * - fs_hot
     - 92.9 / 8.2 / 58.7
     - 224.1 / 17.0 / 295.4
     - 32.5 / 9.0 / -5.4

It misses write_margin at fs_hot by 55.4 mV, area by 2.31 um2. Its mean lies -1.94 sigma inside the limit at its worst mismatch row and corner, where 4.2 sigma meets the row.

Every sample gave a figure.

pull-up 0.42/0.275, pull-down 0.84/0.20, access 2.00/0.40, a candidate, area 16.06 um2

.. list-table::
   :header-rows: 1

   * - Corner
     - Hold mean / sigma / judged (mV)
     - DRV mean / sigma / judged (mV)
     - Write mean / sigma / judged (mV)
   * - sf_cold
     - 79.5 / 10.4 / 36.0
     - 288.2 / 15.6 / -, 20 failed
     - 257.6 / 12.5 / 205.0
   * - ss_cold
     - 147.2 / 8.3 / 112.1
     - 198.9 / 14.4 / -, 20 failed
     - 181.5 / 11.6 / 132.8
   * - fs_cold
     - 126.2 / 9.8 / 85.2
     - 145.1 / 20.2 / 229.8
     - 105.1 / 8.8 / 68.2
   * - fs_hot
     - 84.8 / 10.0 / 42.8
     - 236.9 / 20.0 / 321.1
     - 82.8 / 8.8 / 46.0

It misses drv, where 40 samples gave no figure, write_margin at fs_hot by 4.0 mV, area by 4.06 um2.

These samples gave no figure, and each counts as a miss of its row.

.. list-table::
   :header-rows: 1

   * - Corner
     - Row
     - Samples without a figure
     - First reasons
   * - sf_cold
     - drv
     - 20
     - deck failed: ngspice found an operating point in build/search-resolved/monte/pu0.42x0.275_pd0.84x0.2_ac2x0.4/drv/run_dsl8h2pe only by its transient fallback ("Transient op started"), so a node may float or be unsettled
   * - ss_cold
     - drv
     - 20
     - deck failed: ngspice found an operating point in build/search-resolved/monte/pu0.42x0.275_pd0.84x0.2_ac2x0.4/drv/run_5s2gqeyq only by its transient fallback ("Transient op started"), so a node may float or be unsettled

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
     - 1.00/0.80

No candidate of the Monte Carlo meets every row at mean plus or minus 4.2 sigma. The committed cell meets hold_snm and drv, and a met row must stay met. No candidate of the Monte Carlo keeps them with a smaller miss, so the committed sizes stay.

What was not run
----------------

The figures are on the schematic. The extracted cell at the chosen sizes is judged by signoff run with 16 samples at mean plus or minus 3 sigma. The room for mismatch of the screen is an estimate from Pelgrom's law, and only the Monte Carlo judges a candidate.
