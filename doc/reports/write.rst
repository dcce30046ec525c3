Write margin and write time at 0.5 V
====================================

This report gives the write trip margin, the lift of the low node and the write time of crave8t at the seven locked corners, on the extracted layout and on the schematic, with 16 mismatch samples each. The figures come from the write bench, xschem/tb_write.sch. Every corner uses the same seeds, so sample k of one corner draws the same mismatch numbers as sample k of another. You run the bench with ``signoff sim signoff/crave8t.toml write``, and ``signoff run`` judges its wtm_mv against the row write_margin.

How the bench works
-------------------

The bench holds WWL at VDD and starts the cell with Q high, set with .nodeset because .ic does not act in a DC sweep. It sweeps WBL from VDD down to -0.3 V with WBLB at VDD, and the left trip is the WBL voltage at which Q falls through VDD/2. It then restarts the same cell with QB high and sweeps WBLB for the right trip. wtm_mv is the lower of the two, so a sample that flips only below 0 V prints a negative margin and still counts.

Before the sweeps, the bench finds the cell's own trip at the start bias, with WWL and both bitlines at VDD, and it refuses a sweep whose first point does not hold the data against that trip. It prints the low node's rise above VSS at the first point as a figure of its own. Two transients then write the cell in each direction, and the bench prints the slower write time.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - Meaning
   * - wtm_mv
     - mV
     - write trip margin, the lower of wtm_left_mv and wtm_right_mv
   * - lift_mv
     - mV
     - the larger of lift_left_mv (QB at the first point of the WBL sweep) and lift_right_mv (Q at the first point of the WBLB sweep)
   * - twrite_ns
     - ns
     - write time, the slower of twrite_zero_ns and twrite_one_ns
   * - equilibria
     - count
     - zeros of the forcing current of Q at the start bias
   * - trip_left_q_v, trip_left_qb_v, trip_right_q_v, trip_right_qb_v
     - V
     - Q and QB at the trip against which each sweep's start is judged

The start state
---------------

At the start bias a bistable cell has three equilibria, the two stored states and the metastable point between them, which is the cell's trip. The bench finds them by forcing Q through 100 Ohm from a source that sweeps from -10 mV to VDD + 10 mV, with QB free. Each zero of the forcing current is an equilibrium. It repeats the sweep with QB forced and Q free, because each sweep gives its own node at a zero exactly, while the other node would have to be interpolated across a steep part of the curve. A parameter switches each forcing resistor between 100 Ohm and 1e18 Ohm, and alterparam with reset keeps the mismatch sample, as in the hold bench. The forcing resistor is 100 Ohm rather than 1 mOhm, because a 1 mOhm branch resolves its current only to about 1e-13 A, and at sf_cold the cell's currents between its states are smaller than that.

The trip of a side is the equilibrium next to its held state. For the WBL sweep, which holds Q high, it is the second highest zero of Q and the second lowest zero of QB. For the WBLB sweep it is the mirror. With three equilibria both sides take the middle one. The first point of a sweep holds its data where the high node lies above the trip and the low node below it, each by more than 0.5 mV. The tolerance is twice the 0.25 mV within which ngspice's reltol of 1e-3 takes a node near VDD/2 as settled, and it is not a share of VDD.

The bench refuses a run, with its reason, in these cases.

.. list-table::
   :header-rows: 1

   * - Case
     - Why it is refused
   * - the first point lies on the stored side by 0.5 mV or less on either node, as at the metastable point
     - the cell may fall either way, so the sweep does not start from the stored data
   * - the first point lies on the other side of the trip
     - the cell has already flipped, so the trip would be that of the other side
   * - one zero of the forcing current
     - the cell is monostable at the start bias and cannot hold data
   * - an even number of zeros, or different numbers for Q and QB
     - a zero lies outside the sweep or is only touched, so the trip is not known

Do not use the switching point of the inverter that the low node drives as the trip on its own. In an asymmetric cell with high gain the metastable point itself can lie below that switching point and would pass.

The old check refused a first point whose high node lay at or below 90% of VDD or whose low node lay at or above 20% of VDD. A strong access device lifts the low node by 100 to 150 mV without losing the data, so that window refused good samples. The bench now accepts them. The transients still judge their starts against the rails, 90% and 10% of VDD, because WWL is low at their start and no access device lifts the low node.

crave's batched write bench judges its starts the same way, so that crave search and the bench agree. Its feedback sweep of the held node cannot follow the curve past its turning point, because there it loses hold of the node and drives the bitline up to tens of volts. The batch therefore forces Q and then QB of every cell through 100 Ohm at the start bias before its write sweeps, takes the same zeros, and judges the point where each side's curve first comes down to a bitline at VDD with the same trip and the same 0.5 mV. That start is interpolated between two points of the curve. The batch keeps each cell's lift, the larger of the two sides, on its figures for crave search. At tt and fs_hot its lift lies within 0.1 mV of the bench's lift_mv (tests/test_batch.py).

The operating point
-------------------

The bench must find every point from .nodeset without ngspice's transient fallback, which can leave a node unsettled. In 112 runs of the extracted cell, 16 samples at each corner, the first point of each write sweep and the operating point of each transient converge by direct Newton iteration from .nodeset, even with gmin stepping and source stepping switched off (``optran 1 0 0 0 10u 0`` in a copy of each run's deck). The fallback that ``signoff run`` reported appeared instead at a later point of a sweep.

At sf_cold, with WWL at VDD, the cell has a third stable state with both nodes between the rails. In sample 11 of the extracted cell at sf_cold it lies at Q = 0.245 V and QB = 0.201 V with both bitlines at VDD. The WBLB sweep of that sample falls through the trip at 223 mV into that state, with Q at 0.26 V and QB at 0.18 V, and stays there down to 163 mV. There the state vanishes, and from the last point Newton needs 127 iterations to reach the written state, with Q at 0.50 V. ngspice allows 50 iterations for a point of a DC sweep (itl2) and 100 for its retry (itl1). Gmin stepping and source stepping also failed from there, so only the transient fallback gave the point. Where the cell's currents are about 0.2 pA, Newton creeps past the vanished state by about 0.05 mV of Q an iteration before it leaves it.

The bench sets ``.option itl1=500 itl2=500``, as the batched write bench does, and deselects the transient fallback with ``optran 1 1 1 0 10u 0``. A run that would still need it fails. The bench checks that each DC sweep and each transient reached its end. Where an analysis stopped short, it prints the reason and exits with 1, even where the failed analysis left no vectors. crave's own runs refuse any log that holds "Transient op started", so a batch cannot take a fallback point either.

The write time
--------------

A write of 0 starts with Q high and WBL at 0 V, and a write of 1 starts with QB high and WBLB at 0 V. WWL rises at 10 ns. The write time runs from WWL crossing VDD/2 until the rising node is within 10% of VDD, that is until QB reaches 90% of VDD in a write of 0 and Q in a write of 1. The bench prints twrite_zero_ns and twrite_one_ns, and twrite_ns as the slower of the two.

Each direction first runs 20 ms on steps of up to 10 us, ten times the slowest write of the 16 extracted samples at sf_cold. It measures only where the rising node reached 90% of VDD in that run. It then repeats the run on 200 steps per coarse write time, up to four coarse write times, and times the write there. It writes both fine waveforms to the run folder as write_zero.txt and write_one.txt. A direction whose rising node does not reach 90% of VDD in 20 ms prints no time, says why, and leaves twrite_ns out, and the run is kept, so that the sample's wtm_mv still counts.

Results of this bench
---------------------

The extracted figures below come from ``signoff run signoff/crave8t.toml`` on commit 1b3a6ae, 16 samples at each of the seven corners. None of the 112 runs needed the transient fallback, failed, or left a direction without a write time. Their wtm_mv gives the same mean minus 3 sigma as the older bench's runs in the next section, to 0.1 mV at every corner.

.. list-table:: Lift of the low node at the first point of the write sweeps, lift_mv
   :header-rows: 1

   * - Corner
     - Mean of 16 (mV)
     - Largest of 16 (mV)
   * - tt
     - 36.2
     - 45.6
   * - ss_cold
     - 31.4
     - 41.3
   * - ff_hot
     - 40.8
     - 49.7
   * - sf_cold
     - 25.9
     - 34.8
   * - sf_hot
     - 39.5
     - 48.0
   * - fs_cold
     - 34.6
     - 44.8
   * - fs_hot
     - 46.1
     - 55.8

No extracted sample comes near its trip. The largest lift, 55.8 mV at fs_hot, lies above 10% of VDD but below the 20% that the old window allowed.

.. list-table:: Write time to 90% of VDD, twrite_zero_ns and twrite_one_ns, in us
   :header-rows: 1

   * - Corner
     - Write of 0, mean of 16
     - Write of 0, slowest of 16
     - Write of 1, mean of 16
     - Write of 1, slowest of 16
   * - tt
     - 0.994
     - 1.44
     - 1.54
     - 2.69
   * - ss_cold
     - 96.4
     - 173
     - 158
     - 372
   * - ff_hot
     - 0.0775
     - 0.101
     - 0.112
     - 0.171
   * - sf_cold
     - 376
     - 754
     - 694
     - 1930
   * - sf_hot
     - 0.314
     - 0.433
     - 0.539
     - 0.888
   * - fs_cold
     - 10.9
     - 16.1
     - 14.5
     - 26.2
   * - fs_hot
     - 0.135
     - 0.181
     - 0.139
     - 0.228

The write of 1 is the slower in 9 to 16 of the 16 samples at each corner, because Q carries the gate of the read device MRG. sf_cold is the slowest corner, where a write of 1 takes up to 1.93 ms. There the slow pfet at -40 C lifts the rising node, and 15 of the 16 samples have five equilibria at the start bias, the third stable state of the previous section and the two trips beside it. The pattern bench's write pulse at a corner is twice that corner's slowest write (T4, T5).

Results of the older bench
--------------------------

The two tables in this section came from the older write bench, which judged the start against fixed shares of VDD, ran one transient, a write of 0, and timed it only to the crossing of Q and QB. They are kept as they were.

The extracted figures come from ``signoff run signoff/crave8t.toml`` on commit 38f74d0. The schematic figures come from ``signoff sim signoff/crave8t.toml write --corner CORNER --schematic --samples 16`` on commit 243d73c, whose write bench is the same.

The row write_margin asks for at least 50 mV at mean minus 3 sigma. It is met at five corners and missed at fs_hot and fs_cold, on both netlists.

.. list-table::
   :header-rows: 1

   * - Corner
     - Extracted mean (mV)
     - Extracted sigma (mV)
     - Extracted mean minus 3 sigma (mV)
     - Schematic mean (mV)
     - Schematic sigma (mV)
     - Schematic mean minus 3 sigma (mV)
   * - tt
     - 119.3
     - 7.7
     - 96.2
     - 118.3
     - 14.5
     - 74.7
   * - ss_cold
     - 133.0
     - 9.1
     - 105.6
     - 131.5
     - 16.0
     - 83.5
   * - ff_hot
     - 106.3
     - 7.5
     - 83.8
     - 105.0
     - 14.4
     - 61.7
   * - sf_cold
     - 218.3
     - 10.9
     - 185.6
     - 216.4
     - 17.8
     - 162.9
   * - sf_hot
     - 187.0
     - 8.4
     - 161.9
     - 185.8
     - 15.4
     - 139.6
   * - fs_cold
     - 55.0
     - 7.4
     - 32.9
     - 53.9
     - 13.9
     - 12.1
   * - fs_hot
     - 30.8
     - 7.9
     - 7.0
     - 29.4
     - 14.9
     - -15.4

At fs_hot the extracted mean lies 2.4 sigma below the limit, where it must lie 3 sigma above it, and at fs_cold 0.7 sigma above it. The nominal trip at fs_hot is 37.5 mV on both netlists, as the plan's nominal scan found (37.1 mV). The fast pfet holds Q up against the slow access device, so the row stays open until the sizing study chooses a longer pull-up, a shorter pull-down or a wider access device.

The right trip is the worse side in 9 or 10 of the 16 extracted samples at every corner, and its mean lies 4.4 to 6.3 mV below the left one's. Every corner draws the same mismatch numbers, so the same samples tend to set the side at every corner, and 16 samples cannot tell this from a lean of the layout. No sample was voided. The lowest extracted sample is 13.6 mV at fs_hot. On the schematic, one sample at fs_hot flips only at -0.44 mV and prints no write time.

The extracted sigma is about half the schematic sigma at every corner with these 16 seeds. A 64-sample run at tt (``signoff sim signoff/crave8t.toml write --corner tt --samples 64``, with and without ``--schematic``) gave a sigma of 11.1 mV on the schematic and 10.3 mV extracted, so the difference at 16 samples is sampling spread (design review R8) and not a property of the layout.

The older bench's write time ran from WWL crossing VDD/2 to Q and QB crossing, in a write of 0 only.

.. list-table::
   :header-rows: 1

   * - Corner
     - Extracted mean (ns)
     - Extracted slowest of 16 (ns)
   * - tt
     - 84.6
     - 111.6
   * - ss_cold
     - 1555
     - 2268
   * - ff_hot
     - 17.0
     - 21.3
   * - sf_cold
     - 202.6
     - 288.9
   * - sf_hot
     - 11.4
     - 14.0
   * - fs_cold
     - 3271
     - 4956
   * - fs_hot
     - 87.7
     - 125.0

The crossing comes long before the rising node settles. At sf_cold it came after at most 0.29 us, while the rising node now takes up to 1.93 ms to reach 90% of VDD.

How the figures were checked
----------------------------

tests/test_write.py runs the bench on the schematic at tt, 27 C and 0.5 V.

* A first point just past the 0.5 mV tolerance on the low node is refused on either side, and one just inside it is accepted. So are the transients' starts just past and just inside 90% and 10% of VDD.
* A sweep that starts with the cell already written is refused, and so are the metastable point, reached by .ic alone and by forcing both nodes there, and a cell that is monostable at 0.08 V.
* A low node forced to 150 mV is accepted with lift_mv 150.00, and so is a cell whose access devices of 8.0/0.15 lift its low node by 104.9 mV on their own.
* A node tied to Q through a capacitor alone, which only the transient fallback could solve, fails the run with the bench's reason, and the log shows no transient fallback.
* A transient with WBL held 10 mV below the DC trip flips the cell on either side, and one held 10 mV above it does not.
* Each write time agrees with the time read from its written waveform and with a run on fixed 0.5 ns steps to 2%. At tt these give 790.0 and 790.3 ns for a write of 0, and 1245.6 and 1245.6 ns for a write of 1.
* The worse-side pick is checked with either access device narrowed, and the slower-write pick with either pull-up lengthened to 1.0 um, each in both orders.
* A trip 5 mV inside the end of the sweep prints a negative margin and no time for the direction that cannot write, and one 5 mV past it is refused.

tests/test_batch.py checks the batch's zeros, starts and tolerance on hand-made curves, its worse side and larger lift in both orders, and missing or garbled files. tests/test_spice.py checks that crave's runs refuse the transient fallback.

What was not run
----------------

The bench runs at 0.5 V only. Bitline resistance and capacitance of an array column, and the write driver, are not in it. The schematic was not run at every corner with this bench. The batched write deck was run at the seven corners with two nominal cells and with 20 mismatch samples (seed 1) on the schematic, and every cell gave a figure, but no 200-sample batch has been run with it.
