Mismatch rows with the instance order permuted
==============================================

Design review R8 asks that every mismatch row still pass when the devices of the extracted netlist come in another order, because the kit draws each device's mismatch in netlist order and any layout edit renumbers the devices. This report reruns each row on the extracted crave8t in its extracted order and in a permuted order, with 16 samples at each corner, and judges it as the specification does, at mean minus 3 sigma for hold, write and read and mean plus 3 sigma for drv and leakage.

It was made on commit cba49a8 with ``python3 studies/permuted_order.py --report doc/reports/permuted.rst``, after ``signoff run signoff/crave8t.toml`` had written the extracted netlist. Hold, drv and write ran in crave's batched decks with seed 1, and read_swing and leakage in their benches with seeds 1 to 16.

The permuted order is X5 X0 X6 X4 X1 X7 X2 X3.

Results
-------

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Extracted order mean / sigma (mV or pA)
     - Extracted order judged
     - Permuted order mean / sigma
     - Permuted order judged
   * - hold_snm
     - tt
     - 158.8 / 5.2
     - 143.2, met
     - 157.0 / 4.2
     - 144.3, met
   * - hold_snm
     - ss_cold
     - 144.4 / 7.0
     - 123.3, met
     - 144.6 / 10.4
     - 113.4, met
   * - hold_snm
     - ff_hot
     - 144.9 / 6.6
     - 125.2, met
     - 143.5 / 6.8
     - 123.0, met
   * - hold_snm
     - sf_cold
     - 77.8 / 7.8
     - 54.3, met
     - 78.8 / 12.3
     - 41.8, met
   * - hold_snm
     - sf_hot
     - 128.3 / 6.5
     - 108.7, met
     - 128.3 / 9.8
     - 99.0, met
   * - hold_snm
     - fs_cold
     - 139.9 / 8.3
     - 115.0, met
     - 137.2 / 11.4
     - 103.0, met
   * - hold_snm
     - fs_hot
     - 92.9 / 8.4
     - 67.6, met
     - 91.7 / 11.7
     - 56.7, met
   * - drv
     - tt
     - 79.6 / 13.8
     - 121.2, met
     - 82.6 / 13.3
     - 122.5, met
   * - drv
     - ss_cold
     - nan / nan
     - nan, unmet
     - nan / nan
     - nan, unmet
   * - drv
     - ff_hot
     - 112.9 / 16.1
     - 161.1, met
     - 118.1 / 19.1
     - 175.3, met
   * - drv
     - sf_cold
     - 258.2 / 17.9
     - 311.8, met
     - 256.0 / 22.7
     - 324.1, met
   * - drv
     - sf_hot
     - 155.8 / 16.9
     - 206.4, met
     - 154.6 / 21.1
     - 218.1, met
   * - drv
     - fs_cold
     - 113.6 / 17.7
     - 166.6, met
     - 120.8 / 23.8
     - 192.2, met
   * - drv
     - fs_hot
     - 224.3 / 17.0
     - 275.3, met
     - 228.3 / 23.3
     - 298.3, met
   * - write_margin
     - tt
     - 122.4 / 10.9
     - 89.6, met
     - 117.1 / 8.9
     - 90.5, met
   * - write_margin
     - ss_cold
     - 136.6 / 12.5
     - 99.2, met
     - 130.1 / 9.7
     - 101.0, met
   * - write_margin
     - ff_hot
     - 109.2 / 10.8
     - 76.9, met
     - 104.0 / 8.8
     - 77.6, met
   * - write_margin
     - sf_cold
     - 222.9 / 14.2
     - 180.4, met
     - 215.1 / 11.0
     - 182.2, met
   * - write_margin
     - sf_hot
     - 190.4 / 11.6
     - 155.4, met
     - 184.5 / 9.4
     - 156.4, met
   * - write_margin
     - fs_cold
     - 57.8 / 10.5
     - 26.2, unmet
     - 52.8 / 8.6
     - 27.1, unmet
   * - write_margin
     - fs_hot
     - 33.8 / 11.2
     - 0.1, unmet
     - 28.4 / 9.1
     - 1.3, unmet
   * - read_swing
     - tt
     - 188.0 / 22.0
     - 121.9, met
     - 189.0 / 21.0
     - 126.2, met
   * - read_swing
     - ss_cold
     - 9.5 / 2.2
     - 3.0, unmet
     - 9.4 / 1.9
     - 3.7, unmet
   * - read_swing
     - ff_hot
     - 506.7 / 0.9
     - 504.1, met
     - 506.8 / 0.5
     - 505.3, met
   * - read_swing
     - sf_cold
     - 98.1 / 14.6
     - 54.4, unmet
     - 99.1 / 14.2
     - 56.6, unmet
   * - read_swing
     - sf_hot
     - 506.7 / 0.2
     - 506.2, met
     - 506.8 / 0.2
     - 506.3, met
   * - read_swing
     - fs_cold
     - 4.0 / 1.2
     - 0.4, unmet
     - 3.8 / 1.0
     - 0.8, unmet
   * - read_swing
     - fs_hot
     - 226.2 / 22.8
     - 157.8, met
     - 226.4 / 21.2
     - 162.8, met
   * - leakage
     - tt
     - 0.2 / 0.0
     - 0.4, met
     - 0.2 / 0.0
     - 0.4, met

Verdict
-------

No row changes its verdict with the order.
