Write margin at 0.5 V
=====================

This report gives the write trip margin of crave8t at the seven locked corners, on the extracted layout and on the schematic, with 16 mismatch samples each. The figure is wtm_mv of the write bench, the lower of the two trip voltages. The left trip is the WBL voltage at which Q falls through VDD/2 with WWL at 0.5 V and WBLB at VDD, and the right trip is the mirror case on WBLB. A sample that flips only below 0 V prints a negative margin.

The extracted figures come from ``signoff run signoff/crave8t.toml`` on commit 38f74d0. The schematic figures come from ``signoff sim signoff/crave8t.toml write --corner CORNER --schematic --samples 16`` on commit 243d73c, whose write bench is the same. Every corner uses the same seeds, so sample k of one corner draws the same mismatch numbers as sample k of another.

Results
-------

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

Write time
----------

The bench also writes Q low at WBL = 0 V in a transient and prints twrite_ns, the time from WWL crossing VDD/2 to Q and QB crossing. The pattern bench will set its write pulse from the slowest corner.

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

With today's sizes fs_cold, not ss_cold, is the slowest write, at up to 5.0 us. The design review's probe gave 57 to 193 us at ss_cold (R6), and today ss_cold writes in 2.3 us at most.

How the figures were checked
----------------------------

tests/test_write.py runs the bench on the schematic at tt. A transient write with WBL held 10 mV below the DC trip flips the cell on either side, and one held 10 mV above it does not. twrite_ns agrees with the crossing read from the written waveform and with a run on fixed 0.1 ns steps to 2%. The worse-side pick is checked with either access device narrowed, in both orders. A run that starts in the wrong state, or whose state is set with .ic alone, is refused.

What was not run
----------------

The write bench runs at 0.5 V only. Bitline resistance and capacitance of an array column, and the write driver, are not in it.
