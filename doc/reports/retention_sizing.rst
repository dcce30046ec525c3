Retention sizing
================

This report was written by ``make study``, which runs crave size. It gives the hold SNM of crave8t from the paper's sub-threshold model, from crave's model with DIBL, and from the hold bench on the schematic, nominal with no mismatch, each the worse of the two write-bitline levels. The devices are fitted at each supply from one ngspice run per corner. Each inverter's balance includes its access device, whose leakage the paper's two-device closed form leaves out, so crave brackets the input with the paper's forms and finishes with Newton steps.

The plots of SNM against supply and of the butterflies with their largest squares are written to build/study and are not committed.

It was made on commit f62eeac with ``crave size --corners tt,ss,ff,sf,fs --supplies 0.3:0.6:0.05 --vdd 0.35 --out build/study --report doc/reports/retention_sizing.rst``. Equations took 18 s and simulations 29 s.

Results
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD (V)
     - Paper model (mV)
     - With DIBL (mV)
     - Simulated (mV)
     - Paper minus simulated (mV)
     - DIBL minus simulated (mV)
   * - tt
     - 0.30
     - 118.8
     - 114.7
     - 116.3
     - +2.4
     - -1.6
   * - tt
     - 0.35
     - 143.5
     - 138.9
     - 140.6
     - +2.9
     - -1.7
   * - tt
     - 0.40
     - 167.9
     - 163.0
     - 164.8
     - +3.2
     - -1.7
   * - tt
     - 0.45
     - 192.1
     - 187.1
     - 188.8
     - +3.3
     - -1.7
   * - tt
     - 0.50
     - 215.9
     - 211.0
     - 212.6
     - +3.3
     - -1.6
   * - tt
     - 0.55
     - 239.2
     - 234.5
     - 236.1
     - +3.1
     - -1.5
   * - tt
     - 0.60
     - 262.0
     - 257.7
     - 259.1
     - +2.9
     - -1.4
   * - ss
     - 0.30
     - 117.6
     - 113.9
     - 115.6
     - +2.1
     - -1.6
   * - ss
     - 0.35
     - 142.3
     - 138.1
     - 140.1
     - +2.3
     - -2.0
   * - ss
     - 0.40
     - 166.7
     - 162.0
     - 164.3
     - +2.3
     - -2.3
   * - ss
     - 0.45
     - 190.6
     - 185.9
     - 188.4
     - +2.2
     - -2.6
   * - ss
     - 0.50
     - 214.2
     - 209.6
     - 212.3
     - +1.9
     - -2.7
   * - ss
     - 0.55
     - 237.3
     - 233.1
     - 235.8
     - +1.5
     - -2.7
   * - ss
     - 0.60
     - 260.0
     - 256.3
     - 258.9
     - +1.1
     - -2.6
   * - ff
     - 0.30
     - 117.1
     - 112.8
     - 114.4
     - +2.7
     - -1.6
   * - ff
     - 0.35
     - 142.4
     - 137.5
     - 139.0
     - +3.4
     - -1.5
   * - ff
     - 0.40
     - 167.5
     - 162.3
     - 163.5
     - +4.0
     - -1.2
   * - ff
     - 0.45
     - 192.2
     - 186.8
     - 187.8
     - +4.4
     - -1.0
   * - ff
     - 0.50
     - 216.5
     - 211.1
     - 211.9
     - +4.6
     - -0.8
   * - ff
     - 0.55
     - 240.2
     - 234.8
     - 235.6
     - +4.6
     - -0.8
   * - ff
     - 0.60
     - 263.3
     - 258.0
     - 258.7
     - +4.6
     - -0.7
   * - sf
     - 0.30
     - 65.2
     - 62.7
     - 63.9
     - +1.3
     - -1.2
   * - sf
     - 0.35
     - 90.8
     - 87.3
     - 89.5
     - +1.3
     - -2.2
   * - sf
     - 0.40
     - 114.9
     - 110.2
     - 113.9
     - +1.0
     - -3.7
   * - sf
     - 0.45
     - 137.9
     - 132.0
     - 137.7
     - +0.3
     - -5.7
   * - sf
     - 0.50
     - 160.0
     - 152.9
     - 160.7
     - -0.7
     - -7.8
   * - sf
     - 0.55
     - 181.5
     - 173.3
     - 183.1
     - -1.6
     - -9.8
   * - sf
     - 0.60
     - 201.9
     - 193.2
     - 204.7
     - -2.8
     - -11.4
   * - fs
     - 0.30
     - 66.3
     - 61.3
     - 67.3
     - -0.9
     - -5.9
   * - fs
     - 0.35
     - 93.9
     - 87.8
     - 93.0
     - +1.0
     - -5.2
   * - fs
     - 0.40
     - 122.4
     - 115.2
     - 119.2
     - +3.2
     - -4.0
   * - fs
     - 0.45
     - 151.4
     - 143.5
     - 146.0
     - +5.4
     - -2.5
   * - fs
     - 0.50
     - 180.8
     - 172.3
     - 173.4
     - +7.4
     - -1.1
   * - fs
     - 0.55
     - 210.4
     - 201.3
     - 201.5
     - +8.8
     - -0.2
   * - fs
     - 0.60
     - 239.8
     - 230.3
     - 230.2
     - +9.6
     - +0.1

At the retention supply of 0.35 V the worst corner is sf, where the hold bench gives 89.5 mV.

Agreement
---------

The equations aim at 15 mV of the simulation. None of the 70 model points misses by more, so signoff/pending lists no agreement row.

- tt, paper model: largest miss +3.3 mV at 0.45 V.
- tt, model with DIBL: largest miss -1.7 mV at 0.40 V.
- ss, paper model: largest miss +2.3 mV at 0.40 V.
- ss, model with DIBL: largest miss -2.7 mV at 0.55 V.
- ff, paper model: largest miss +4.6 mV at 0.50 V.
- ff, model with DIBL: largest miss -1.6 mV at 0.30 V.
- sf, paper model: largest miss -2.8 mV at 0.60 V.
- sf, model with DIBL: largest miss -11.4 mV at 0.60 V.
- fs, paper model: largest miss +9.6 mV at 0.60 V.
- fs, model with DIBL: largest miss -5.9 mV at 0.30 V.

What was not run
----------------

The table is nominal. Mismatch, the extracted layout and the corners' own temperatures are not in it, except where a locked corner name was asked for.
