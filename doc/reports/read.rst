Read swing at 0.5 V
===================

This report gives the read swing of crave8t at the seven locked corners, on the extracted layout and on the schematic, with 16 mismatch samples each. The figure is swing_mv of the read bench, V(RBLB) minus V(RBLA) 200 ns after the selected RWL crosses VDD/2. In column A the selected cell holds 1 and the 15 unselected cells hold 0. In column B the selected cell holds 0 and the 15 unselected cells hold 1, so that RBLB carries their leakage. Each RBL carries its 16 cells and nothing else, so on the extracted netlist it carries the wiring of 16 extracted cells. The selected RWL rises in 1 ns from an ideal source. The figures hold only for an RWL that reaches VDD about that fast, because below threshold the read current follows the RWL level exponentially.

The extracted figures come from ``signoff run signoff/crave8t.toml`` on commit 616d99b, with the read stack at 1.00/0.80. The schematic figures come from ``signoff sim signoff/crave8t.toml read --corner CORNER --schematic --samples 16`` on the same commit. Both use the seeds 1 to 16.

Results
-------

The row read_swing asks for at least 100 mV at mean minus 3 sigma at every corner, and read_swing_tt the same at tt alone. read_swing_tt is met with 121.9 mV on the extracted cell. read_swing is met at tt, ff_hot, sf_hot and fs_hot and missed at ss_cold, sf_cold and fs_cold, on both netlists.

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
     - 188.0
     - 22.0
     - 121.9
     - 274.7
     - 28.6
     - 188.8
   * - ss_cold
     - 9.5
     - 2.2
     - 3.0
     - 13.1
     - 2.8
     - 4.9
   * - ff_hot
     - 506.7
     - 0.9
     - 504.1
     - 498.4
     - 0.3
     - 497.3
   * - sf_cold
     - 98.1
     - 14.6
     - 54.4
     - 154.4
     - 21.2
     - 90.7
   * - sf_hot
     - 506.7
     - 0.2
     - 506.2
     - 497.4
     - 0.4
     - 496.3
   * - fs_cold
     - 4.0
     - 1.2
     - 0.4
     - 5.4
     - 1.5
     - 1.0
   * - fs_hot
     - 226.2
     - 22.8
     - 157.8
     - 312.7
     - 27.2
     - 231.0

The wiring of the extracted cell adds 0.46 fF to each cell's RBL, beside about 0.75 fF of MRA's drain, so the extracted swing is about two thirds of the schematic's. At ff_hot and sf_hot RBLA falls all the way to VSS within 200 ns, and the swing exceeds VDD by the few millivolts that the rising RWL couples onto RBLB. The mean droop of RBLB was between -12.0 and -6.5 mV at every corner, a rise of RBL rather than a fall. The RWL edge couples it up through the selected cell's MRA, and the 15 unselected cells leak too little to pull it back in 200 ns. The same coupling lifts RBLA, and the swing cancels it.

The cold corners miss by a factor of ten or more. doc/attempts/read_swing.rst gives the analysis, read current per micron against RBL capacitance per micron, and the three attempts made.

Sizing the read stack
---------------------

The design review's stack of 1.00/0.50 missed read_swing_tt on the extracted cell. Design review R8 asks that a mismatch row be sized for mean minus 4.2 sigma of a 200-sample run. ``signoff sim signoff/crave8t.toml read --corner tt --samples 200`` ran the extracted cell at four lengths, each set in the schematic and the layout script on the tree of commit b16e82b with the read bench of commit 616d99b.

.. list-table::
   :header-rows: 1

   * - Read stack
     - Cell area (um2)
     - Mean (mV)
     - Sigma (mV)
     - Mean minus 3 sigma (mV)
     - Mean minus 4.2 sigma (mV)
   * - 1.00/0.50
     - 13.265
     - 147.3
     - 19.2
     - 89.8
     - 66.9
   * - 1.00/0.65
     - 13.790
     - 176.6
     - 17.2
     - 124.9
     - 104.2
   * - 1.00/0.80
     - 14.315
     - 186.2
     - 17.9
     - 132.7
     - 111.2
   * - 1.00/1.00
     - 15.015
     - 183.3
     - 13.6
     - 142.5
     - 126.2

The 0.65 um stack meets mean minus 4.2 sigma by 4.2 mV, which is about the standard error of that estimate from 200 samples. The committed 0.80 um stack meets it by 11.2 mV for another 0.525 um2. Each 0.15 um of length widens the cell by 0.30 um, because the stack lies on its side with both gates along the cell's width.

Checks of the bench
-------------------

tests/test_read.py runs the bench on the schematic at tt and checks these points.

.. list-table::
   :header-rows: 1

   * - Check
     - Result at tt
   * - The swing against a hand calculation, with 100 fF added to each RBL, read current times 200 ns over 100 fF
     - 26.14 mV against 30.88 mV from a read current of 15.44 nA. The hand figure leaves out the drain capacitance of the 16 cells, about 12 fF at 0.75 fF each, and with it would give 27.6 mV.
   * - The swing read again from the bench's waveform at the RWL edge plus 200 ns
     - 224.015 mV, the bench's figure, with the edge at 20.500 ns
   * - The selected cell of column A holding 0
     - -0.012 mV, negative as RBLB alone carries the leakage of cells holding 1
   * - Both selected cells swapped
     - -224.04 mV against 224.02 mV
   * - A cell started at mid-rail, and a cell with no .ic
     - both refused, naming the cell
   * - A storage node pulled 1 mV inside and 1 mV past its window of 10% of VDD
     - run inside, refused past, for Q and QB of a cell holding 1 and of one holding 0
   * - RBLA held 1 mV inside and 1 mV past the precharge window of 1% of VDD
     - run inside, refused past

On the extracted cell, the analysis of doc/attempts/read_swing.rst estimates the nominal swing from the read current and the measured RBL capacitance at 190.4 mV at tt, against 186.1 mV from the bench.

The planted fault
-----------------

tests/faults/read_stack_shrunk.patch narrows MRG alone from 1.00 um to 0.42 um in the schematic and in the layout script, and moves MRA 0.075 um to keep the diffusion jog legal. ``signoff run signoff/crave8t.toml --only drc,lvs`` on commit 616d99b with the patch applied passed both, so the patched layout is legal and matches the patched schematic. ``signoff sim signoff/crave8t.toml read --corner tt --samples 16`` on the same tree gave 56.2 mV at mean minus 3 sigma, and ``signoff run`` on commit 616d99b reported the fault caught, with 5 of 5 planted faults caught.
