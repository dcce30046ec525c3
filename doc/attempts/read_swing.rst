Read swing of crave8t
=====================

The read_swing row asks for at least 100 mV between the two read bitlines 200 ns after RWL, at mean minus 3 sigma of 16 samples on the extracted cell, at every corner. read_swing_tt asks the same at tt alone. With the read stack at 1.00/0.80, ``signoff run`` on commit 616d99b met read_swing_tt with 121.9 mV and read_swing at tt, ff_hot, sf_hot and fs_hot, and missed it at ss_cold, sf_cold and fs_cold (doc/reports/read.rst). This record gives the analysis of the cold corners and the attempts made against them. The row stays open, unmet with its best figure.

Analysis
--------

The selected cell discharges RBL with the current of its read stack, MRG and MRA in series with both gates at VDD. While RBL stays above about 0.4 V the current hardly depends on RBL, so the swing is close to

.. math::

   \Delta V = \frac{I_{read} \, t}{16 \, (C_{wire} + c_{dev} W)}

where t is 200 ns, C_wire is the wiring of one cell's RBL, c_dev the junction and overlap capacitance of MRA's drain per micron of width, and W the stack's width. ``python3 studies/read_stack.py build/read_stack_l080`` on the tree of commit 616d99b measured each term at the seven corners. It ran one deck of two-device stacks a corner for the current, read the wiring from the extracted netlist of ``signoff extract``, and took the device capacitance from a small-signal run of one off MRA with the extracted drain at 0.45 V.

Read current per micron of width at RBL = VDD, W = 1.00 um, in nA/um:

.. list-table::
   :header-rows: 1

   * - Corner
     - L = 0.15 um
     - L = 0.50 um
     - L = 0.80 um
     - L = 1.00 um
     - L = 2.00 um
   * - tt
     - 7.46
     - 15.4
     - 18.7
     - 18.3
     - 13.4
   * - ss_cold
     - 0.129
     - 0.958
     - 1.30
     - 1.33
     - 1.01
   * - ff_hot
     - 64.0
     - 75.0
     - 84.8
     - 80.7
     - 59.1
   * - sf_cold
     - 4.61
     - 6.82
     - 8.47
     - 8.17
     - 5.53
   * - sf_hot
     - 114
     - 100
     - 110
     - 104
     - 73.6
   * - fs_cold
     - 0.067
     - 0.550
     - 0.783
     - 0.814
     - 0.641
   * - fs_hot
     - 8.11
     - 21.9
     - 26.2
     - 25.7
     - 20.4

The current peaks between 0.8 and 1.0 um at every corner, because a longer nfet_01v8 is stronger below threshold up to there, as design review R1 found. At L = 0.80 um it is 14 times smaller at ss_cold than at tt, and 24 times smaller at fs_cold. At RBL = VDD minus 0.1 V it is 1 to 5% lower. The current per micron is not independent of width. At L = 0.50 um, W = 2.00 um gives 16% less per micron than W = 1.00 um at sf_cold and 22% more at fs_hot.

RBL capacitance of one cell at L = 0.80 um, in fF:

.. list-table::
   :header-rows: 1

   * - Corner
     - Wiring
     - MRA drain per um of width
     - Whole cell
   * - tt
     - 0.463
     - 0.747
     - 1.229
   * - ss_cold
     - 0.463
     - 0.800
     - 1.286
   * - ff_hot
     - 0.463
     - 0.681
     - 1.161
   * - sf_cold
     - 0.463
     - 0.624
     - 1.102
   * - sf_hot
     - 0.463
     - 0.639
     - 1.116
   * - fs_cold
     - 0.463
     - 0.842
     - 1.328
   * - fs_hot
     - 0.463
     - 0.865
     - 1.351

A wider stack adds current and drain capacitance alike, so the swing can never beat the ratio of current per micron to drain capacitance per micron, however wide the stack. With the committed length the estimates give:

.. list-table::
   :header-rows: 1

   * - Corner
     - Estimate at W = 1.00 um (mV)
     - Extracted bench, nominal (mV)
     - Limit as W grows (mV)
     - Strobe for 100 mV at W = 1.00 um (ns)
   * - tt
     - 190.4
     - 186.1
     - 313
     - 106
   * - ss_cold
     - 12.7
     - 9.2
     - 20.3
     - 1590
   * - sf_cold
     - 96.1
     -
     - 170
     - 210
   * - fs_cold
     - 7.4
     -
     - 11.6
     - 2730
   * - fs_hot
     - 242
     -
     - 378
     - 83

At tt the estimate lies 2.3% above the extracted bench. At ss_cold it lies 3.5 mV above, because the rising RWL kicks RX, the node between MRG and MRA, up to 86 mV, and at ss_cold MRG takes about 70 ns to pull it back, so that little charge leaves RBL in that time. That run was made at L = 0.50 um only.

So no width of the stack gives 100 mV in 200 ns at ss_cold or fs_cold, even before mismatch takes its share. A read there needs about 1.6 us at ss_cold and 2.7 us at fs_cold, plus the 70 ns of the RX kick. At sf_cold the nominal swing is 96 mV at W = 1.00 um, and the 16 samples spread with a sigma of 15% of the mean. Mismatch shrinks as the square root of the gate area. Taking the swing as 170 W / (W + 0.77) mV, which gives 96 mV at 1.00 um and the limit of the table as W grows, and the sigma as 15% of the mean over the square root of W in um, mean minus 3 sigma reaches 100 mV at about W = 3 um. The current per micron also falls with width at sf_cold, so the real width is larger still. The read stack's 1.00 um width lies along the 1.75 um height of the cell, so a 3 um stack needs a new floorplan.

Attempt 1: a longer read stack
------------------------------

The read stack was set to 1.00/L in the schematic and the layout script on top of the tree of commit b16e82b, with the read bench of commit 616d99b, and ``signoff sim signoff/crave8t.toml read --corner CORNER --samples 16`` judged the extracted cell. drc, lvs and pex were not run on these copies. The committed layout script draws every length of the table, and L = 0.80 um is the committed cell of the sign-off.

Mean minus 3 sigma of 16 samples, in mV:

.. list-table::
   :header-rows: 1

   * - Corner
     - L = 0.50 um, 13.265 um2
     - L = 0.65 um, 13.79 um2
     - L = 0.80 um, 14.315 um2
     - L = 1.00 um, 15.015 um2
   * - tt
     - 79.0
     - 120.0
     - 121.9
     - 139.0
   * - ss_cold
     - 0.5
     - 3.2
     - 3.0
     - 4.6
   * - ff_hot
     - 480.8
     - 504.7
     - 504.1
     - 505.8
   * - sf_cold
     - 29.6
     - 54.3
     - 54.4
     - 65.2
   * - sf_hot
     - 504.4
     - 505.2
     - 506.2
     - 507.2
   * - fs_cold
     - -0.5
     - 0.5
     - 0.4
     - 1.1
   * - fs_hot
     - 110.5
     - 157.3
     - 157.8
     - 176.4

A longer stack gains about 20% of current from 0.50 to 0.80 um and less beyond, so it cannot close a gap of ten times at ss_cold and fs_cold. At sf_cold the best length leaves 35 mV to find. The 200-sample runs at tt that set the committed length are in doc/reports/read.rst.

Attempt 2: a shared RBL drain with the mirrored neighbour
---------------------------------------------------------

The plan shares the RBL drain of MRA with the mirrored cell above or below, which halves the drain's junction on RBL. The committed cell has its read stack on its side, with the RBL drain at the right end of the cell and not on a mirrored edge, so sharing the drain needs a new floorplan. Before drawing one, ``python3 studies/read_bounds.py`` measured what it could give at most, first on commit 616d99b and again on commit 65542a2, which repeated the first figures to the 0.1 mV they were recorded to. It halved the area and perimeter of MRA's RBL diffusion in the extracted netlist of the sign-off and ran the read bench with seeds 1 to 16, the seeds of the sign-off. The gate overlap of MRA stays, because each cell keeps its own gate.

Attempt 3: a lighter RBL route
------------------------------

The RBL of the committed cell runs on met2 across the full cell height, under the RWL and WWL lines on met3 and across the VDD and VSS rails on met1, with WBL and WBLB beside it on met2. No route can carry less than no wiring at all, so the same study dropped all 17 wiring capacitors of the RBL pieces from the extracted netlist, alone and together with the shared drain. Both variants are bounds, not layouts.

Mean minus 3 sigma of 16 samples with the read stack at 1.00/0.80, in mV, as the study prints it:

.. list-table::
   :header-rows: 1

   * - Corner
     - Extracted
     - Shared drain
     - No RBL wiring
     - Both
   * - tt
     - 121.91
     - 144.00
     - 193.36
     - 256.47
   * - sf_cold
     - 54.38
     - 62.43
     - 93.75
     - 120.58
   * - ss_cold
     - 3.05
     - 3.65
     - 4.77
     - 6.45
   * - fs_cold
     - 0.39
     - 0.47
     - 0.58
     - 0.80

The extracted column repeats the sign-off's figures, which give 3.045 mV at ss_cold. Even the bound with no wiring and a shared drain leaves ss_cold and fs_cold below 7 mV. At sf_cold only that bound reaches the row, and a real route keeps most of its 0.46 fF, so no route was drawn.

Where the row stands
--------------------

read_swing stays open in signoff/pending with its best figure, 0.4 mV at fs_cold at the committed sizes, and misses at ss_cold and sf_cold. The cold corners need a strobe of microseconds, a read device with a lower threshold than nfet_01v8, or a higher RWL level, and each lies outside the specification. pattern_read shares this analysis at ss_cold, because its strobe also sits 200 ns after RWL (design review R6).
