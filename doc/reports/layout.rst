crave8t layout
==============

This report describes the layout that layout/crave8t.tcl paints and gives its sign-off results. The script names the width and length of every device and the rule values at its top, and derives every coordinate from them.

Floorplan
---------

All gates run horizontally, so every device width lies along x. Four diffusion columns sit side by side, with a vertical n-well stripe for the pull-ups.

.. list-table::
   :header-rows: 1

   * - Column
     - Devices, bottom to top
     - Notes
   * - Left
     - MNL (0.84/0.30), MAL (1.50/0.30)
     - MNL and MAL share the Q contact. WBL sits at the top edge.
   * - Pull-up
     - MPL, MPR (0.42/0.25)
     - In the n-well stripe, sharing the VDD contact. The n-tap sits beside them in the left gap.
   * - Right
     - MAR (1.50/0.30), MNR (0.84/0.30)
     - MAR and MNR share the QB contact. WBLB sits at the bottom edge. The p-tap sits in the notch beside MNR.
   * - Read
     - MRA (1.00/0.50), MRG (1.00/0.50)
     - RBL sits at the bottom edge. A diffusion bridge ties the MRG source to the MNR source.

The QB gate line runs from MNL into MPL, and the Q gate line from MPR through MNR into MRG, so the cross-coupling needs no poly jog. Q runs on local interconnect and QB on metal1.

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

Cells mirror about their top and bottom edges in an array. The bitline, RBL and VSS diffusions reach the edge, so that a mirrored neighbour merges with them, and their contacts stay half a contact space inside the edge. Q and QB carry plain labels on local interconnect for the benches.

Results
-------

``signoff run signoff/crave8t.toml`` on commit bc788ba gave these results for the cell.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - drc
     - pass, no violation in the kit's KLayout deck or Magic's full rules
   * - lvs
     - pass, 8 devices and 7 ports match, in the configured port order
   * - pex
     - pass, 7.49 fF and 46 resistors of wiring
   * - area
     - 14.80 um2, over the limit of 12 um2

The extracted devices have the schematic's sizes: pull-ups 0.42/0.25, pull-downs 0.84/0.30, access devices 1.50/0.30 and read devices 1.00/0.50.

The drawn cell is 7.15 um wide and 1.82 um tall, 13.01 um2. The area figure is the bounding box of the GDS, which is 2.07 um tall, because Magic extends the n+ and p+ implants 0.125 um past each edge that a diffusion reaches.

Area
----

The area row stays open. With four single-finger columns at the starting sizes, 12 um2 at this height needs a cell about 5.8 um wide. The two floorplans drawn so far are recorded in doc/attempts/area.rst.

What was not checked
--------------------

Antenna and density rules are not run by signoff. Arrays are not built yet. A 2x2 arrangement, one cell with its mirror about the top edge and both repeated in x, had no error in Magic's full rules in a scratch script that is not part of the repository.
