Mismatch rows with the instance order permuted
==============================================

Design review R8 asks that every mismatch row still pass when the devices of the extracted netlist come in another order, because the kit draws each device's mismatch in netlist order and any layout edit renumbers the devices. This report reruns each row on the extracted crave8t in its extracted order and in a permuted order, with 16 samples at each corner, and judges it as the specification does, at mean minus 3 sigma for hold, write and read and mean plus 3 sigma for drv and leakage.

It was made on commit 6bf144a-dirty with ``python3 studies/permuted_order.py --report doc/reports/permuted.rst``, after ``signoff run signoff/crave8t.toml`` had written the extracted netlist. Hold, drv and write ran in crave's batched decks with seed 1, and read_swing and leakage in their benches with seeds 1 to 16.

The permuted order is X5 X0 X6 X4 X1 X7 X2 X3.

Results
-------

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Extracted order mean / sigma (mV or pA)
     - Extracted order judged
     - Extracted order figures of 16
     - Permuted order mean / sigma
     - Permuted order judged
     - Permuted order figures of 16
   * - hold_snm
     - tt
     - 158.8 / 5.2
     - 143.2, met
     - 16
     - 157.0 / 4.2
     - 144.3, met
     - 16
   * - hold_snm
     - ss_cold
     - 144.4 / 7.0
     - 123.3, met
     - 16
     - 144.6 / 10.4
     - 113.4, met
     - 16
   * - hold_snm
     - ff_hot
     - 144.9 / 6.6
     - 125.2, met
     - 16
     - 143.5 / 6.8
     - 123.0, met
     - 16
   * - hold_snm
     - sf_cold
     - 77.8 / 7.8
     - 54.3, met
     - 16
     - 78.8 / 12.3
     - 41.8, met
     - 16
   * - hold_snm
     - sf_hot
     - 128.3 / 6.5
     - 108.7, met
     - 16
     - 128.3 / 9.8
     - 99.0, met
     - 16
   * - hold_snm
     - fs_cold
     - 139.9 / 8.3
     - 115.0, met
     - 16
     - 137.2 / 11.4
     - 103.0, met
     - 16
   * - hold_snm
     - fs_hot
     - 92.9 / 8.4
     - 67.6, met
     - 16
     - 91.7 / 11.7
     - 56.7, met
     - 16
   * - drv
     - tt
     - 79.7 / 13.9
     - 121.2, met
     - 16
     - 82.6 / 13.3
     - 122.6, met
     - 16
   * - drv
     - ss_cold
     - nan / nan
     - nan, unmet
     - 0
     - 152.1 / 19.7
     - 211.3, met
     - 16
   * - drv
     - ff_hot
     - 112.9 / 16.1
     - 161.2, met
     - 16
     - 118.1 / 19.2
     - 175.6, met
     - 16
   * - drv
     - sf_cold
     - 257.8 / 18.0
     - 311.8, met
     - 16
     - 255.3 / 22.8
     - 323.7, met
     - 16
   * - drv
     - sf_hot
     - 155.7 / 16.8
     - 206.3, met
     - 16
     - 154.6 / 21.2
     - 218.3, met
     - 16
   * - drv
     - fs_cold
     - 113.5 / 17.7
     - 166.5, met
     - 16
     - 120.8 / 23.8
     - 192.1, met
     - 16
   * - drv
     - fs_hot
     - 223.6 / 17.4
     - 275.7, met
     - 16
     - 227.7 / 23.4
     - 298.0, met
     - 16
   * - write_margin
     - tt
     - 122.4 / 10.9
     - 89.6, met
     - 16
     - 117.1 / 8.9
     - 90.5, met
     - 16
   * - write_margin
     - ss_cold
     - 136.6 / 12.5
     - 99.2, met
     - 16
     - 130.1 / 9.7
     - 101.0, met
     - 16
   * - write_margin
     - ff_hot
     - 109.2 / 10.8
     - 76.9, met
     - 16
     - 104.0 / 8.8
     - 77.6, met
     - 16
   * - write_margin
     - sf_cold
     - 222.9 / 14.2
     - 180.4, met
     - 16
     - 215.1 / 11.0
     - 182.2, met
     - 16
   * - write_margin
     - sf_hot
     - 190.4 / 11.6
     - 155.4, met
     - 16
     - 184.5 / 9.4
     - 156.4, met
     - 16
   * - write_margin
     - fs_cold
     - 57.8 / 10.5
     - 26.2, unmet
     - 16
     - 52.8 / 8.6
     - 27.1, unmet
     - 16
   * - write_margin
     - fs_hot
     - 33.8 / 11.2
     - 0.1, unmet
     - 16
     - 28.4 / 9.1
     - 1.3, unmet
     - 16
   * - read_swing
     - tt
     - 188.0 / 22.0
     - 121.9, met
     - 16
     - 189.0 / 21.0
     - 126.2, met
     - 16
   * - read_swing
     - ss_cold
     - 9.5 / 2.2
     - 3.0, unmet
     - 16
     - 9.4 / 1.9
     - 3.7, unmet
     - 16
   * - read_swing
     - ff_hot
     - 506.7 / 0.9
     - 504.1, met
     - 16
     - 506.8 / 0.5
     - 505.3, met
     - 16
   * - read_swing
     - sf_cold
     - 98.1 / 14.6
     - 54.4, unmet
     - 16
     - 99.1 / 14.2
     - 56.6, unmet
     - 16
   * - read_swing
     - sf_hot
     - 506.7 / 0.2
     - 506.2, met
     - 16
     - 506.8 / 0.2
     - 506.3, met
     - 16
   * - read_swing
     - fs_cold
     - 4.0 / 1.2
     - 0.4, unmet
     - 16
     - 3.8 / 1.0
     - 0.8, unmet
     - 16
   * - read_swing
     - fs_hot
     - 226.2 / 22.8
     - 157.8, met
     - 16
     - 226.4 / 21.2
     - 162.8, met
     - 16
   * - leakage
     - tt
     - 0.2 / 0.0
     - 0.4, met
     - 16
     - 0.2 / 0.0
     - 0.4, met
     - 16

These samples gave no figure, and each counts as a miss of its row.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Order
     - Samples without a figure
     - First reasons
   * - drv
     - ss_cold
     - extracted
     - 16
     - deck failed: ngspice found an operating point in build/permuted/extracted/drv/run_6oi7vofy only by its transient fallback ("Transient op started"), so a node may float or be unsettled

Verdict
-------

These rows change their verdict with the order: drv at ss_cold.
