Retention sizing
================

This report was written by ``make study``, which runs crave size. It gives the hold SNM of crave8t from the paper's sub-threshold model, from crave's model with DIBL, and from the hold bench on the schematic, nominal with no mismatch, each the worse of the two write-bitline levels. The devices are fitted at each supply from one ngspice run per corner. crave reads each device's channel current at its source and its drain junction current at its body, so the fit sees the channel alone. Each inverter's balance includes its access device, whose leakage the paper's two-device closed form leaves out, and the three junctions on its output node (the pull-up's drain to the n-well, the pull-down's drain and the access device's diffusion to the substrate). Both models carry the same access device and junctions. The balance then has no closed form, so crave brackets the input with the paper's forms and finishes with Newton steps.

The plots of SNM against supply and of the butterflies with their largest squares are written to build/study and are not committed.

It was made on commit 38764f6 with ``crave size --corners tt,ss,ff,sf,fs,ss_cold,ff_hot,sf_cold,sf_hot,fs_cold,fs_hot --supplies 0.3:0.6:0.05 --vdd 0.35 --workers 3 --out build/study --report doc/reports/retention_sizing.rst``. Equations took 34 s and simulations 193 s.

Corners
-------

The process names run at 27 C. The other names are the locked corners of the specification, each at its own temperature.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Temperature (C)
   * - tt
     - tt
     - 27
   * - ss
     - ss
     - 27
   * - ff
     - ff
     - 27
   * - sf
     - sf
     - 27
   * - fs
     - fs
     - 27
   * - ss_cold
     - ss
     - -40
   * - ff_hot
     - ff
     - 85
   * - sf_cold
     - sf
     - -40
   * - sf_hot
     - sf
     - 85
   * - fs_cold
     - fs
     - -40
   * - fs_hot
     - fs
     - 85

Results
-------

A dash marks a figure that could not be made, for the reason given under Agreement. A point where the hold bench finds no second stable state is marked no hold, and its misses count the SNM as 0 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD (V)
     - Paper model (mV)
     - With DIBL (mV)
     - Simulated (mV)
     - Paper minus simulated (mV)
     - DIBL minus simulated (mV)
     - Note
   * - tt
     - 0.30
     - 118.7
     - 114.7
     - 116.3
     - +2.4
     - -1.6
     -
   * - tt
     - 0.35
     - 143.5
     - 138.9
     - 140.6
     - +2.9
     - -1.7
     -
   * - tt
     - 0.40
     - 167.9
     - 163.0
     - 164.8
     - +3.2
     - -1.7
     -
   * - tt
     - 0.45
     - 192.1
     - 187.1
     - 188.8
     - +3.3
     - -1.7
     -
   * - tt
     - 0.50
     - 215.9
     - 211.0
     - 212.6
     - +3.3
     - -1.6
     -
   * - tt
     - 0.55
     - 239.2
     - 234.5
     - 236.1
     - +3.1
     - -1.5
     -
   * - tt
     - 0.60
     - 262.0
     - 257.7
     - 259.1
     - +2.9
     - -1.4
     -
   * - ss
     - 0.30
     - 117.6
     - 113.9
     - 115.6
     - +2.1
     - -1.7
     -
   * - ss
     - 0.35
     - 142.3
     - 138.1
     - 140.1
     - +2.3
     - -2.0
     -
   * - ss
     - 0.40
     - 166.7
     - 162.0
     - 164.3
     - +2.3
     - -2.3
     -
   * - ss
     - 0.45
     - 190.6
     - 185.9
     - 188.4
     - +2.2
     - -2.5
     -
   * - ss
     - 0.50
     - 214.2
     - 209.6
     - 212.3
     - +1.9
     - -2.7
     -
   * - ss
     - 0.55
     - 237.3
     - 233.1
     - 235.8
     - +1.5
     - -2.7
     -
   * - ss
     - 0.60
     - 260.0
     - 256.4
     - 258.9
     - +1.1
     - -2.6
     -
   * - ff
     - 0.30
     - 117.1
     - 112.8
     - 114.4
     - +2.7
     - -1.6
     -
   * - ff
     - 0.35
     - 142.4
     - 137.5
     - 139.0
     - +3.4
     - -1.5
     -
   * - ff
     - 0.40
     - 167.5
     - 162.3
     - 163.5
     - +4.0
     - -1.2
     -
   * - ff
     - 0.45
     - 192.2
     - 186.8
     - 187.8
     - +4.4
     - -1.0
     -
   * - ff
     - 0.50
     - 216.5
     - 211.1
     - 211.9
     - +4.6
     - -0.8
     -
   * - ff
     - 0.55
     - 240.2
     - 234.8
     - 235.6
     - +4.6
     - -0.8
     -
   * - ff
     - 0.60
     - 263.3
     - 258.0
     - 258.7
     - +4.6
     - -0.7
     -
   * - sf
     - 0.30
     - 65.1
     - 62.7
     - 63.9
     - +1.2
     - -1.2
     -
   * - sf
     - 0.35
     - 90.8
     - 87.2
     - 89.5
     - +1.3
     - -2.2
     -
   * - sf
     - 0.40
     - 114.9
     - 110.2
     - 113.9
     - +0.9
     - -3.7
     -
   * - sf
     - 0.45
     - 137.9
     - 132.0
     - 137.7
     - +0.2
     - -5.7
     -
   * - sf
     - 0.50
     - 160.0
     - 152.9
     - 160.7
     - -0.8
     - -7.8
     -
   * - sf
     - 0.55
     - 181.4
     - 173.3
     - 183.1
     - -1.6
     - -9.8
     -
   * - sf
     - 0.60
     - 201.9
     - 193.2
     - 204.7
     - -2.8
     - -11.4
     -
   * - fs
     - 0.30
     - 66.4
     - 61.4
     - 67.3
     - -0.9
     - -5.9
     -
   * - fs
     - 0.35
     - 93.9
     - 87.8
     - 93.0
     - +1.0
     - -5.2
     -
   * - fs
     - 0.40
     - 122.4
     - 115.2
     - 119.2
     - +3.2
     - -4.0
     -
   * - fs
     - 0.45
     - 151.4
     - 143.5
     - 146.0
     - +5.4
     - -2.5
     -
   * - fs
     - 0.50
     - 180.8
     - 172.3
     - 173.4
     - +7.4
     - -1.1
     -
   * - fs
     - 0.55
     - 210.4
     - 201.3
     - 201.5
     - +8.8
     - -0.2
     -
   * - fs
     - 0.60
     - 239.8
     - 230.3
     - 230.2
     - +9.6
     - +0.1
     -
   * - ss_cold
     - 0.30
     - 99.4
     - 96.1
     - 96.6
     - +2.8
     - -0.5
     -
   * - ss_cold
     - 0.35
     - 127.0
     - 123.1
     - 124.3
     - +2.7
     - -1.2
     -
   * - ss_cold
     - 0.40
     - 152.9
     - 148.2
     - 150.5
     - +2.4
     - -2.3
     -
   * - ss_cold
     - 0.45
     - 177.4
     - 172.0
     - 175.8
     - +1.6
     - -3.8
     -
   * - ss_cold
     - 0.50
     - 201.0
     - 195.1
     - 200.6
     - +0.4
     - -5.5
     -
   * - ss_cold
     - 0.55
     - 223.5
     - 218.0
     - 224.9
     - -1.4
     - -7.0
     -
   * - ss_cold
     - 0.60
     - 245.5
     - 240.5
     - 248.7
     - -3.2
     - -8.2
     -
   * - ff_hot
     - 0.30
     - 100.6
     - 96.2
     - 99.2
     - +1.4
     - -3.0
     -
   * - ff_hot
     - 0.35
     - 127.6
     - 122.3
     - 125.0
     - +2.6
     - -2.6
     -
   * - ff_hot
     - 0.40
     - 154.5
     - 148.6
     - 150.8
     - +3.6
     - -2.2
     -
   * - ff_hot
     - 0.45
     - 181.2
     - 174.9
     - 176.7
     - +4.5
     - -1.8
     -
   * - ff_hot
     - 0.50
     - 207.5
     - 200.9
     - 202.4
     - +5.1
     - -1.5
     -
   * - ff_hot
     - 0.55
     - 233.4
     - 226.6
     - 227.9
     - +5.5
     - -1.3
     -
   * - ff_hot
     - 0.60
     - 258.7
     - 251.7
     - 252.8
     - +5.9
     - -1.1
     -
   * - sf_cold
     - 0.30
     - 30.7
     - 30.6
     - 30.8
     - -0.1
     - -0.2
     -
   * - sf_cold
     - 0.35
     - 58.8
     - 57.5
     - 58.0
     - +0.8
     - -0.5
     -
   * - sf_cold
     - 0.40
     - 85.0
     - 82.6
     - 83.8
     - +1.2
     - -1.3
     -
   * - sf_cold
     - 0.45
     - 109.9
     - 105.9
     - 108.8
     - +1.0
     - -2.9
     -
   * - sf_cold
     - 0.50
     - 133.2
     - 127.6
     - 133.3
     - -0.1
     - -5.6
     -
   * - sf_cold
     - 0.55
     - 156.1
     - 147.8
     - 157.2
     - -1.1
     - -9.4
     -
   * - sf_cold
     - 0.60
     - 177.2
     - 166.9
     - 180.6
     - -3.4
     - -13.8
     -
   * - sf_hot
     - 0.30
     - 85.9
     - 82.3
     - 85.5
     - +0.4
     - -3.2
     -
   * - sf_hot
     - 0.35
     - 110.5
     - 106.1
     - 110.2
     - +0.3
     - -4.1
     -
   * - sf_hot
     - 0.40
     - 133.9
     - 128.8
     - 133.8
     - +0.1
     - -5.0
     -
   * - sf_hot
     - 0.45
     - 156.4
     - 150.7
     - 156.7
     - -0.2
     - -5.9
     -
   * - sf_hot
     - 0.50
     - 178.2
     - 172.2
     - 178.8
     - -0.6
     - -6.6
     -
   * - sf_hot
     - 0.55
     - 199.5
     - 193.1
     - 200.2
     - -0.7
     - -7.1
     -
   * - sf_hot
     - 0.60
     - 220.5
     - 213.7
     - 221.0
     - -0.5
     - -7.2
     -
   * - fs_cold
     - 0.30
     - 98.1
     - 93.8
     - 96.0
     - +2.1
     - -2.2
     -
   * - fs_cold
     - 0.35
     - 124.1
     - 118.4
     - 120.8
     - +3.3
     - -2.4
     -
   * - fs_cold
     - 0.40
     - 150.9
     - 143.8
     - 145.7
     - +5.1
     - -1.9
     -
   * - fs_cold
     - 0.45
     - 178.2
     - 170.2
     - 170.9
     - +7.3
     - -0.8
     -
   * - fs_cold
     - 0.50
     - 206.3
     - 197.4
     - 196.6
     - +9.6
     - +0.8
     -
   * - fs_cold
     - 0.55
     - 234.5
     - 225.2
     - 222.8
     - +11.7
     - +2.4
     -
   * - fs_cold
     - 0.60
     - 262.8
     - 253.1
     - 249.7
     - +13.1
     - +3.4
     -
   * - fs_hot
     - 0.30
     - 42.0
     - 38.1
     - 44.8
     - -2.8
     - -6.7
     -
   * - fs_hot
     - 0.35
     - 71.1
     - 66.2
     - 71.5
     - -0.4
     - -5.4
     -
   * - fs_hot
     - 0.40
     - 100.7
     - 95.0
     - 99.0
     - +1.8
     - -3.9
     -
   * - fs_hot
     - 0.45
     - 130.7
     - 124.4
     - 127.0
     - +3.7
     - -2.6
     -
   * - fs_hot
     - 0.50
     - 160.7
     - 153.7
     - 155.6
     - +5.1
     - -1.8
     -
   * - fs_hot
     - 0.55
     - 190.5
     - 183.0
     - 184.5
     - +5.9
     - -1.5
     -
   * - fs_hot
     - 0.60
     - 220.1
     - 212.0
     - 213.9
     - +6.1
     - -2.0
     -

At the retention supply of 0.35 V the worst corner is sf_cold, where the hold bench gives 58.0 mV.

Agreement
---------

The equations aim at 15 mV of the simulation. None of the 154 compared model points misses by more. Every model point has a comparison.

crave size lists no point for signoff/pending.

- tt, paper model: largest miss +3.3 mV at 0.45 V.
- tt, model with DIBL: largest miss -1.7 mV at 0.40 V.
- ss, paper model: largest miss +2.3 mV at 0.40 V.
- ss, model with DIBL: largest miss -2.7 mV at 0.55 V.
- ff, paper model: largest miss +4.6 mV at 0.60 V.
- ff, model with DIBL: largest miss -1.6 mV at 0.30 V.
- sf, paper model: largest miss -2.8 mV at 0.60 V.
- sf, model with DIBL: largest miss -11.4 mV at 0.60 V.
- fs, paper model: largest miss +9.6 mV at 0.60 V.
- fs, model with DIBL: largest miss -5.9 mV at 0.30 V.
- ss_cold, paper model: largest miss -3.2 mV at 0.60 V.
- ss_cold, model with DIBL: largest miss -8.2 mV at 0.60 V.
- ff_hot, paper model: largest miss +5.9 mV at 0.60 V.
- ff_hot, model with DIBL: largest miss -3.0 mV at 0.30 V.
- sf_cold, paper model: largest miss -3.4 mV at 0.60 V.
- sf_cold, model with DIBL: largest miss -13.8 mV at 0.60 V.
- sf_hot, paper model: largest miss -0.7 mV at 0.55 V.
- sf_hot, model with DIBL: largest miss -7.2 mV at 0.60 V.
- fs_cold, paper model: largest miss +13.1 mV at 0.60 V.
- fs_cold, model with DIBL: largest miss +3.4 mV at 0.60 V.
- fs_hot, paper model: largest miss +6.1 mV at 0.60 V.
- fs_hot, model with DIBL: largest miss -6.7 mV at 0.30 V.

Points without a hold
---------------------

The hold bench finds two stable states at every point of the table.

What was not run
----------------

The table is nominal. Mismatch and the extracted layout are not in it.
