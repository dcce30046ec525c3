crave8t layout
==============

This report describes the layout that layout/crave8t.tcl paints and gives its sign-off results. The script names the width and length of every device and the rule values at its top, and derives every coordinate from them.

Floorplan
---------

The write and storage devices have horizontal gates, so their widths lie along x. Three diffusion columns sit side by side, with a vertical n-well stripe for the pull-ups, and the read stack lies on its side at the right with vertical gates.

.. list-table::
   :header-rows: 1

   * - Column
     - Devices, bottom to top
     - Notes
   * - Left
     - MNL (0.84/0.30), MAL (1.50/0.30)
     - MNL and MAL share the Q contact. MNL sits in the bottom row, below MPL, and the QB gate line steps up to MPL in the left gap.
   * - Pull-up
     - MPL, MPR (0.42/0.25)
     - In the n-well stripe, sharing the VDD contact. The n-tap sits beside them in the left gap.
   * - Right
     - MAR (1.50/0.30), MNR (0.84/0.30)
     - MAR and MNR share the QB contact. The p-tap sits in the notch beside MNR.
   * - Read
     - MRG and MRA side by side (1.00/0.80)
     - Gates run vertically and the 1.00 um width lies along y. The RWL contact sits above MRA, and the MRG source has its own contact strapped to the VSS rail.

The QB gate line runs from MNL into MPL, and the Q gate line from MPR through MNR, up the read gap and over the read diffusion into MRG. Q runs on local interconnect and QB on metal1.

The script draws every size of the sizing grid, pull-up lengths from 0.25 to 0.40 um, pull-downs from 0.42/0.15 to 0.84/0.50 and access devices from 0.70/0.30 to 2.00/0.50, so that crave search can read the area of any candidate (doc/attempts/area.rst, attempt 4). Where the access device is less than 0.58 um wider than its pull-down, the p-tap moves from the notch beside MNR to the VSS end of the read stack, which costs 0.305 um of width.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Run
   * - WWL, RWL
     - met3
     - horizontal, full width
   * - WBL, WBLB, RBL
     - met2
     - vertical, full height
   * - VDD
     - met1
     - rail along the bottom edge
   * - VSS
     - met1
     - rail along the top edge

Cells mirror about their top and bottom edges in an array. All diffusion stays half a diffusion space, 0.135 um, inside the top and bottom edges, so that the implants that Magic draws around it stay inside the cell. Q and QB carry plain labels on local interconnect for the benches.

Results
-------

``signoff run signoff/crave8t.toml`` on commit 616d99b gave these results for the cell.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - drc
     - pass, no violation in the kit's KLayout deck or Magic's full rules
   * - lvs
     - pass, 8 devices and 7 ports match, in the configured port order
   * - pex
     - pass, 8.11 fF and 42 resistors of wiring
   * - area
     - 14.315 um2, over the limit of 12 um2

The extracted devices have the schematic's sizes: pull-ups 0.42/0.25, pull-downs 0.84/0.30, access devices 1.50/0.30 and read devices 1.00/0.80. The cell is 8.18 um wide and 1.75 um tall, and the GDS bounding box equals the drawn one.

Area
----

The area row stays open. The floorplans drawn so far, and the bounds that the rules set on them, are recorded in doc/attempts/area.rst. The read stack grew from 0.50 um to 0.80 um long for the read_swing_tt row, which widened the cell by 0.60 um from 7.58 um (doc/reports/read.rst).

What was not checked
--------------------

Antenna and density rules are not run by signoff. Arrays are not built yet. A 2x2 arrangement, one cell with its mirror about the top edge and both repeated in x, had no error in Magic's full rules, hierarchical and flattened, in a scratch script that is not part of the repository.
