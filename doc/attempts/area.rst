Area of crave8t
===============

The area row asks for a bounding box of at most 12 um2. This record lists the layouts drawn against it and what each one showed. The row stays open, unmet with its best figure.

Attempt 1: regular floorplan
----------------------------

Four single-finger columns with wide gaps, all diffusion 0.135 um inside the top and bottom edges, and every word-line poly contact in a margin of its own. ``signoff run`` gave 16.47 um2 (8.195 um by 2.010 um). drc, lvs and pex passed. The read column, two 0.50 um gates in series with both contacts, set the height.

Attempt 2: compact floorplan
----------------------------

The same column order with the gaps cut to what their poly contacts and taps need, the n-tap beside the pull-ups, the p-tap in the notch beside MNR, and the bitline, RBL and VSS diffusions reaching the edges. ``signoff run`` on commit bc788ba gave 14.80 um2 (7.15 um by 2.07 um), with drc, lvs and pex passing. The GDS box was 0.25 um taller than the drawn cell, because Magic extends the implants past a diffusion that reaches the edge.

Attempt 3: read stack on its side
---------------------------------

Attempt 2 with all diffusion 0.135 um inside the top and bottom edges gave 14.55 um2, because the drawn cell grew nearly as much as the implant overhang shrank. Turning the read stack on its side, with vertical gates and the Q gate line running up the read gap into MRG, removed the column that set the height, and dropping MNL below MPL took the height to 1.75 um. This is the committed layout. ``signoff run`` on commit 3e2194e gave 13.27 um2 (7.58 um by 1.75 um), with drc, lvs and pex passing and the hold and leakage rows met. An n-tap butted to the pull-up VDD source, which would have narrowed the left gap by 0.1 um, broke the butted-tap rules and was dropped.

Attempt 4: one floorplan for every size of the sizing grid
----------------------------------------------------------

The sizing study draws every candidate with layout/crave8t.tcl, so the script was reworked to draw any pull-up length from 0.25 to 0.40 um, pull-down from 0.42/0.15 to 0.84/0.50 and access device from 0.70/0.30 to 2.00/0.50. The QB line now reaches MPL as a 0.15 um poly wire, MPR and MNR join through a riser that gives the Q contact its own enclosure, the word-line contacts sit at the device ends, and the right column aligns on its right edge. Where the access device is less than 0.58 um wider than its pull-down, the notch beside MNR has no room for the p-tap, and the tap moves to the VSS end of the read stack at a cost of 0.305 um of width. A tap butted to the side of MNR breaks the butted-junction rules, so the notch cannot be made narrower.

A run of Magic's full DRC, the kit's KLayout deck and netgen LVS over the 1920 candidates of the grid found no error. That run's scripts are not committed. At the committed sizes the drawn cell is unchanged, and ``signoff run`` on commit 166d48b gave 13.265 um2 (7.58 um by 1.75 um) with drc, lvs and pex passing. The GDS box equals the drawn cell for every candidate, because all diffusion stays 0.135 um inside the top and bottom edges.

The smallest candidate of the grid, access 0.70/0.30 with pull-down 0.42/0.15 and pull-up 0.42/0.25, draws 6.435 um by 1.750 um, 11.26 um2, under the row. Its access device is far too weak for the write row, and it was not among the candidates of the sizing run (doc/reports/sizing.rst). The sizes that come nearest the write row, pull-up 0.42/0.275, pull-down 0.84/0.20 and access 2.00/0.40, draw 8.58 um by 1.75 um, 15.015 um2 (doc/attempts/write_margin.rst).

Floorplans that were only sketched showed these limits.

- A plan with the n-tap in a bulge of the n-well into the notch of the left column fails, because the bulge would be under the n-well's 0.84 um minimum width.
- Word-line poly contacts in the gaps beside the pull-ups clash with the pull-up gate end caps unless the cell grows to about 1.95 um.
- Folding the access devices into parallel fingers of 0.5 um lets both share their word-line gates, but its poly contact needs 0.55 um between the two diffusion strips, which sets the height to about 2.02 um. Fingers narrower than the schematic's single finger also behave differently below threshold, so the schematic would change with them.
- A diffusion that reaches the cell edge makes Magic extend the implants 0.125 um past the edge, so sharing a drain with the mirrored neighbour does not shrink the bounding box.

Bounds from the rules
---------------------

These bounds are arithmetic from the rule values, not drawn layouts.

- Four upright columns: the margins, the two n-well gaps and the read gap leave a width of at least 6.2 um at a height of about 2.0 um, at least 12.4 um2.
- All four nfets of one side in one column: the stack is 2.93 um tall and at least 4.23 um wide, at least 12.4 um2.
- The attempt 3 floorplan: devices and minimum gaps need 6.91 um of width at 1.75 um, 12.09 um2, before the n-tap, the two write word-line contacts and the Q and QB poly contacts get any room. Today those take 0.44 um of the left gap and 0.23 um of the right gap.

What is left
------------

The two access columns set most of the width, and the write row needs them at least as strong as today's 1.50/0.30. At that width the devices and minimum gaps alone need 12.09 um2, so with single-finger access devices the area row is out of reach, and the sizing study shows that the write row asks for wider access devices still. The row stays open with its best figure of 13.265 um2 at the committed sizes. Folding the access devices into fingers is the remaining floorplan lever, and it changes the schematic, because narrow fingers behave differently below threshold.

The read stack then grew from 1.00/0.50 to 1.00/0.80, because the extracted bitline load left read_swing_tt at 89.8 mV with the shorter stack (doc/reports/read.rst). Both read gates lie along the cell's width, so the cell grew by 0.60 um to 8.18 um, and ``signoff run`` on commit 616d99b gave 14.315 um2. The bound of attempt 3 grows by the same 0.60 um to 13.14 um2, and even the smallest candidate of the sizing grid now draws 7.035 um by 1.75 um, 12.31 um2. The area row's best figure is 14.315 um2.
