Area of crave8t
===============

The area row asks for a bounding box of at most 12 um2. This record lists the layouts drawn against it and what each one showed. The row is not declared out of reach.

Attempt 1: regular floorplan
----------------------------

Four single-finger columns with wide gaps, all diffusion 0.135 um inside the top and bottom edges, and every word-line poly contact in a margin of its own. ``signoff run`` gave 16.47 um2 (8.195 um by 2.010 um). drc, lvs and pex passed. The read column, two 0.50 um gates in series with both contacts, set the height.

Attempt 2: compact floorplan
----------------------------

The same column order with the gaps cut to what their poly contacts and taps need, the n-tap beside the pull-ups, the p-tap in the notch beside MNR, and the bitline, RBL and VSS diffusions reaching the edges. This is the committed layout. ``signoff run`` on commit bc788ba gave 14.80 um2, with drc, lvs and pex passing.

Floorplans that were only sketched showed these limits.

- A plan with the n-tap in a bulge of the n-well into the notch of the left column fails, because the bulge would be under the n-well's 0.84 um minimum width.
- Word-line poly contacts in the gaps beside the pull-ups clash with the pull-up gate end caps unless the cell grows to about 1.95 um.
- Folding the access devices into parallel fingers of 0.5 um lets both share their word-line gates, but its poly contact needs 0.55 um between the two diffusion strips, which sets the height to about 2.02 um. Fingers narrower than the schematic's single finger also behave differently below threshold, so the schematic would change with them.
- A diffusion that reaches the cell edge makes Magic extend the implants 0.125 um past the edge, so sharing a drain with the mirrored neighbour does not shrink the bounding box.

What is left
------------

The sizing study settles the device sizes before the layout is frozen, and the access and read devices are the widest. Smaller devices there, or a floorplan that is not four side-by-side columns, are the next things to try.
