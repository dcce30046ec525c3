# crave

crave (Cell Retention And Voltage Estimator) sizes sub-threshold SRAM cells for sensor nodes whose memory sleeps at a retention supply between short active bursts. It is proved on crave8t, a decoupled-read 8T cell drawn, laid out and signed off on SKY130 with nfet_01v8 and pfet_01v8 under ordinary logic rules.

## The cell

crave8t is a 6T latch with a differential write port and a two-transistor read buffer whose gate sits on Q. RBL discharges when Q is 1 and RWL is asserted, so a read never disturbs the latch.

| Port | Direction | Function |
|---|---|---|
| WWL | input | write word line, active high |
| WBL, WBLB | inout | differential write bitlines |
| RWL | input | read word line, active high |
| RBL | output | single-ended read bitline, precharged high, falls when Q is 1 |
| VDD | supply | cell supply, 0.35 V in retention and 0.5 V when active |
| VSS | supply | ground and p-substrate tie |

In retention you hold WWL and RWL low. You may leave WBL and WBLB at VDD or let them fall to VSS when the write drivers power down. The hold SNM row is measured with the write bitlines at both levels and reports the worse, because at the sf corners a low write bitline raises the nominal retention voltage by about 20 mV (see the design review table, case S1). The retention-voltage bench does the same.

| Device | Type | W/L (um) | Role |
|---|---|---|---|
| MPL, MPR | pfet_01v8 | 0.42/0.25 | pull-up |
| MNL, MNR | nfet_01v8 | 0.84/0.30 | pull-down |
| MAL, MAR | nfet_01v8 | 1.50/0.30 | write access |
| MRG, MRA | nfet_01v8 | 1.00/0.80 | read buffer and read access |

The latch has the sizes of the design review. crave search kept them, because no candidate of its runs met every row while keeping hold_snm and drv. The nearest write-capable sizes fall 4.0 mV short of write_margin at fs_hot and 3.7 mV over drv at sf_cold at 4.2 sigma (doc/reports/sizing_resolved.rst, doc/attempts/write_margin.rst). The read stack is 0.80 um long, not the review's 0.50 um, because at 0.50 um the extracted bitline load left read_swing_tt at 89.8 mV (doc/reports/read.rst).

The schematic is xschem/crave8t.sch and its symbol xschem/crave8t.sym. The layout is painted by the Magic script layout/crave8t.tcl into build/mag/crave8t.mag and build/gds/crave8t.gds. It holds its own n-tap and p-tap, carries VDD on a met1 rail along the bottom edge and VSS along the top edge, the bitlines on vertical met2 and the word lines on horizontal met3. Cells mirror about their top and bottom edges in an array. The cell is 8.18 um by 1.75 um, and its bounding box of 14.315 um2 is over the specification's 12 um2 (doc/reports/layout.rst).

## Set-up

You need Python 3.11, GNU make, and these tools on your PATH with a SKY130 PDK under `$PDK_ROOT` (sky130A): xschem, Magic, Netgen, ngspice, KLayout, and `signoff`, the sign-off command that judges the design. Only a run of `signoff` whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every failing item is listed in signoff/pending.

Install crave and its Python packages once from the repository root.

```
python3 -m pip install -e ".[test]"
```

Then two commands do the work.

| Command | What it does |
|---|---|
| `crave size` | crave's main job on the signed-off cell: the hold SNM from the equations and from the hold bench, side by side from 0.3 V to 0.6 V at tt, ss, ff, sf and fs, with a CSV table and plots in build/size |
| `make check` | builds every netlist and layout from source, runs the tests with pytest, runs `signoff run signoff/crave8t.toml` whole and prints signoff/pending |

`make signoff` builds the cell and signs it off without the tests.

The CI script .ci/run installs what it needs and then calls `make check`, so it passes on a fresh machine with an empty HOME.

## Repository

| Folder | Contents |
|---|---|
| xschem/ | the cell schematic, its symbol and the testbenches |
| layout/ | Magic Tcl scripts that paint the layouts |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| crave/ | the Python package |
| tests/ | pytest tests, own cases in tests/cases, outside files in tests/fixtures, planted faults in tests/faults |
| studies/ | short studies that run outside CI, such as the sleep bitline probe of the design review |
| doc/ | the design review table, reports and recorded attempts |

## Retention sizing

`crave size` fits the sub-threshold channel-current model of each device (I0 and n, and DIBL as crave's extension) and its drain junction from ngspice sweeps of its exact W and L, solves each inverter's current balance for the butterfly, and takes the SNM with the Seevinck rotation. It runs the hold bench at the same points on the schematic and prints both side by side, with their differences and the SNM at your retention supply. It reports its progress and the time spent on the equations and on the simulations.

| Option | Default | Meaning |
|---|---|---|
| `--vdd` | 0.35 | retention supply in V |
| `--corners` | tt,ss,ff,sf,fs | process names at 27 C, or the locked corner names such as sf_cold |
| `--temp` | 27 | temperature in C for process names |
| `--supplies` | 0.3:0.6:0.05 | supply range START:STOP:STEP in V |
| `--pull-up`, `--pull-down`, `--access`, `--read` | the schematic's | W/L in um of MPL and MPR, MNL and MNR, MAL and MAR, MRG and MRA |
| `--workers` | 3 | parallel ngspice runs |
| `--out` | build/size | folder for the CSV table, the plots and the list of misses |

For example, `crave size --corners sf_cold,fs_hot --access 1.8/0.3` sizes the access devices up at the two skewed corners. crave rewrites W and L of the named devices in a copy of the xschem netlist, so the schematic stays the one source of the topology. A point where a model misses the simulation by more than 15 mV is written to agreement.txt in the form of a signoff/pending row. `make study` runs the table at tt, ss, ff, sf and fs at 27 C and at the other six locked corners (ss_cold, ff_hot, sf_cold, sf_hot, fs_cold and fs_hot, each at its own temperature) from 0.3 V to 0.6 V, and writes doc/reports/retention_sizing.rst.

crave reads each device's channel current at its source and its drain junction current at its body, and never the drain current, which carries both. At the cold corners the drain junction carries mostly the 1e-15 S gmin that ngspice puts across every junction, which is as large as the whole channel of a long pull-up at sf_cold. At the hot corners the kit's diode adds a few tenths of a picoampere, as much as the channel of an off nfet at fs_hot. crave fits the junction as a diode and a conductance, and the channel fit meets no floor, even for a long pull-up at sf_cold.

The paper's closed-form VTC covers the pull-up and the pull-down. crave adds the access device's leakage and the three junctions on each output node (the pull-up's drain to the n-well at VDD, and the pull-down's drain and the access device's diffusion to the substrate), because the hold bench carries them too. Both models carry these terms, and the balance then has no closed form, so crave brackets the input with the paper's forms and finishes with Newton steps.

Where a device's fit or the equations fail at one corner and supply, crave prints why, naming the device, the corner and the supply, and goes on with the other points. The table shows a dash for the missing figure with the reason below it, the CSV gives the reason in its note column, and agreement.txt and the report list the point as a row crave:agreement:MODEL/CORNER/VDD. A point where the hold bench finds only one stable state is marked no hold, because the cell keeps no data there. Its misses count the SNM as 0 mV, so the equations agree with it when they find no second state either.

## Joint sizing

`crave search` chooses the latch sizes that meet hold_snm, drv, write_margin and area together at the seven locked corners. It judges each mismatch row at mean minus 4.2 sigma (hold and write) or mean plus 4.2 sigma (drv) of a 200-sample Monte Carlo, the margin of design review R8, and the area on the bounding box that the layout script draws at the candidate's sizes.

By default it searches the study's grid, pull-up 0.42 um wide and 0.25 to 0.40 um long in steps of 0.025 um, pull-down 0.42 to 0.84 um wide and 0.15 to 0.50 um long, and access device 0.70 to 2.00 um wide and 0.30 to 0.50 um long. It works in these steps, each on fewer candidates.

| Step | Figures | Source |
|---|---|---|
| 1 | area | layout/crave8t.tcl run in Magic at the candidate's sizes, GDS bounding box read with KLayout |
| 2 | sigma of every mismatch row at every corner | 200-sample Monte Carlo of the committed cell |
| 3 | nominal hold SNM at 0.4 V, nominal write trip at 0.5 V | crave's model with DIBL, batched write bench |
| 4 | nominal retention voltage, nominal hold SNM | batched drv and hold benches |
| 5 | mean and sigma of every mismatch row at every corner | 200-sample Monte Carlo of the best few |

Step 3 keeps a candidate that meets area, hold and write nominally with room for mismatch, 4.2 times the committed cell's sigma scaled by Pelgrom's law to the candidate's smallest latch gate. Step 4 ranks the candidates that meet every row with room by the least number of sigmas by which they clear their limits. The chosen sizes are the first of the Monte Carlo ranking.

Where no candidate meets every row, crave keeps only the candidates that meet the rows the committed cell meets, because a met row must stay met. Of those, the smallest that meets every mismatch row comes first, and then the others by the sigmas that clear the mismatch rows. The shortlist of step 5 and the choice follow the same order.

| Option | Default | Meaning |
|---|---|---|
| `--candidates` | the grid | CSV with columns pull_up_w, pull_up_l, pull_down_w, pull_down_l, access_w and access_l in um |
| `--corners` | all seven | locked corner names |
| `--samples` | 200 | Monte Carlo samples a corner |
| `--best` | 3 | candidates given the Monte Carlo, besides the committed cell |
| `--reuse` | none | take the figures of a saved search for the same candidates, so that only missing figures are run |
| `--seed` | 1 | seed of the first deck |
| `--workers` | cores less one, at most 7 | parallel ngspice and Magic runs |
| `--out` | build/search | folder for the saved search, search.json |
| `--report` | none | also write the report, its trade plot and its table of candidates |
| `--from` | none | write the report of a saved search without running one |

crave refuses a candidate with a size that is not a number, is under the kit's minimum of 0.42 um width or 0.15 um length, or lies off the 0.005 um grid, and names the pair and the reason. The search drops a candidate that the layout script refuses to draw. The script draws every candidate of the grid. Where the access device is less than 0.58 um wider than its pull-down, the notch beside MNR has no room for the p-tap, which then moves to the end of the read stack at a cost of 0.305 um of width.

`make search` runs the sizing run of doc/reports/sizing.rst. Its candidates, written by studies/sizing_candidates.py, are the grid's candidates whose access device is at least 0.58 um wider than the pull-down, the ones that the layout script drew when the run began. It gives the Monte Carlo to the best two. `make search-resolved` runs the committed cell and the write-capable sizes of studies/write_capable.csv with 200 samples at sf_cold, ss_cold, fs_cold and fs_hot, and writes doc/reports/sizing_resolved.rst, which lists every sample that gave no figure.

A batched deck that ngspice or one of crave's checks refuses gives no figure for any of its cells, and each counts as a failed sample with the reason, so that a long search goes on and the row of that candidate fails.

The batched benches put 20 cells in one deck, each on sources of its own. The batched retention deck scales each cell's forcing sources by its own supply, so that each cell refines inside the bracket of its own signed SNM's last rise as the drv bench does. It runs the coarse grid and the refinement as two ngspice runs with the same seed, and fails the deck where a cell's signed SNM at 600 mV differs between them by more than 5 mV, which would mean that the two runs drew different mismatch. The same draw gives signed SNMs up to 2.5 mV apart in the two runs, and two different draws of a 20-cell deck move nearly every cell by more. The batched write deck cannot share one WBL sweep, because where the first cell flips, ngspice loses convergence and its recovery flips the other cells with it. It sweeps Q instead, and a source of gain 100 sets each cell's WBL to the level that holds its Q there. The trip is the turning point of that curve, or the bitline level at which Q passes VDD/2 if the curve has no turn above it. Before the write sweeps it forces Q and then QB of every cell through 100 Ohm, as the write bench does, and judges each start against the cell's own trip in the same way. tests/test_batch.py holds each batch within 1 mV of its bench at tt and fs_hot, and holds the first cell of a deck with seed 2 within 1 mV of the bench run with seed 2.

## Yield

`crave yield` runs a short fixed-seed Monte Carlo of the hold butterfly, fits the source paper's tail model to the SNM-high samples, and predicts low quantiles and yield. The model takes the SNM as the smaller of two like lobes, so F_SNM(x) = 1 - (1 - F_high(x))^2 with F_high normal (Calhoun and Chandrakasan, "Analyzing Static Noise Margin for Sub-threshold SRAM in 65nm CMOS", section "Modeling PDF for Mismatch"). crave puts 20 cells in each deck, each on its own forcing resistors, because every ngspice run spends seconds loading the kit's models.

| Option | Default | Meaning |
|---|---|---|
| `--vdd` | 0.4 | supply in V |
| `--corner` | tt | a process name at 27 C or a locked corner name |
| `--runs` | 40 | samples of the short run |
| `--seed` | 1 | seed of the first deck, the next decks count up from it |
| `--limit` | 25 | SNM limit in mV for the failure probability |
| `--cells` | 256 | cells in the array for the yield |
| `--long` | 0 | also run this many samples and compare the predicted quantiles with their order-statistic intervals |

It prints the fit, the 1% and 0.1% quantiles of the tail model and of a plain normal fit to the SNM samples, the cell failure probability and the array yield, and writes a histogram with both fitted densities. `make yield-long` compares the 40-run prediction with 1000 samples and `make yield-deep` with 10,000. Their results are in doc/reports/yield.rst.

## Benches

| Bench | Deck | Figures |
|---|---|---|
| leak | xschem/tb_leak.sch, netlisted to build/benches/leak.spice | leak_pa, the larger standby current of one cell over its two data states, in pA |
| hold | xschem/tb_hold.sch, netlisted to build/benches/hold.spice | snm_mv, snm_high_mv and snm_low_mv, the hold SNM and its two lobes, each the worse of the two write-bitline levels, in mV |
| drv | xschem/tb_drv.sch, netlisted to build/benches/drv.spice | drv_mv, the data-retention voltage, the worse of drv_bitlines_vdd_mv and drv_bitlines_vss_mv, in mV |
| write | xschem/tb_write.sch, netlisted to build/benches/write.spice | wtm_mv, the write trip margin of the worse side, with wtm_left_mv and wtm_right_mv, in mV, lift_mv, the larger rise of the low node at the start of the two sweeps, in mV, and twrite_ns, the slower of a write of 0 and a write of 1, in ns |
| read | xschem/tb_read.sch, written by xschem/tb_read.py and netlisted to build/benches/read.spice | swing_mv, V(RBLB) minus V(RBLA) 200 ns after RWL, with droop_a_mv and droop_b_mv, the fall of each column's RBL from VDD, in mV |

The leak bench sets its two cells with .nodeset and refuses a run whose cells did not settle in opposite full-rail states, because .ic does not act in an operating point. The hold bench keeps the latch closed and forces Q, then QB, through resistors that switch between 1 mOhm and 1e18 Ohm, once with WBL and WBLB at VDD and once at VSS. Its post script, `python3 -m crave.post hold`, reads the four curves from the run folder and prints the figures. It fails with the reason when a curve is missing, empty, garbled or not monotonic.

The drv bench repeats the hold butterfly at supplies from 0.02 V to 0.60 V in 20 mV steps, at each write-bitline level. It forces the nodes through 100 Ohm rather than 1 mOhm, because at 1 mOhm the forcing current cannot resolve the femtoampere currents of the sf_cold corner. After the coarse grid of each level it runs `python3 -m crave.post refine`, which takes the signed SNM at every coarse supply and writes back the bracket of its last rise through zero, from the highest coarse supply at which the signed SNM is at or below zero to the next. The bench reads the bracket with ngspice's load command and sweeps again in 5 mV steps inside it. The forcing current at the cold corners is a few femtoamperes, too close to ngspice's abstol to say where the cell turns bistable, so the bench no longer refines where that current turns. Its post script, `python3 -m crave.post drv`, takes the signed SNM of the smaller lobe at every supply and prints the supply above which it stays positive, interpolated between the two supplies that bracket it. A cell may turn bistable more than once, and it loses its data in between, so the last rise is the retention voltage. The post script prints how often each level rose as drv_rises_vdd and drv_rises_vss. The bench ties every node to ground through 1e18 Ohm, reloads the circuit with reset before each supply and deselects ngspice's transient fallback. Without the shunts Newton failed at the first point of some sweeps at sf_cold, and without the resets a stalled point spoiled the later sweeps of the same run (doc/reports/drv.rst, Convergence). The batched retention deck does the same.

The post script refuses a run, with the reason, in these cases.

| Case | Reason printed |
|---|---|
| bistable at 20 mV | no crossing is bracketed |
| monostable at 600 mV | no crossing is bracketed |
| the last rise lies between two supplies more than 5 mV apart | the crossing was not refined |
| a coarse supply, a curve or the run folder is missing, or a curve is garbled or stops short of its supply | the file and what is wrong with it |

The coarse sweeps take 25 points and the refined ones 100, so that a run takes a few seconds. At 16 samples each of tt, ff_hot, fs_hot and sf_cold on the extracted cell, the earlier bench, which refined below the forcing current's rise, gave drv_mv within 0.34 mV of a grid of 200 points everywhere with 45 mV of refinement in 63 of the 64 samples, and 1.73 mV lower in the last (doc/reports/drv.rst).

The write bench holds WWL at VDD and sets the cell with .nodeset, because .ic does not act in a DC sweep. It sweeps WBL from VDD down to -0.3 V with Q high, then restarts the same cell with QB high and sweeps WBLB. Each trip is the bitline voltage at which the high node falls through VDD/2, and wtm_mv is the lower of the two, so a cell that flips only below 0 V prints a negative margin. The bench refuses a run whose sweep did not start with its data held, or whose cell did not flip by -0.3 V. It judges the start against the cell's own trip rather than a share of VDD, because a strong access device lifts the low node by 100 to 150 mV without losing the data. Before the write sweeps it forces Q and then QB through 100 Ohm with WWL and both bitlines at VDD, and the zeros of the forcing current are the cell's equilibria there. The start holds its data where the high node lies above the next equilibrium and the low node below it, each by more than 0.5 mV, and the bench prints the low node's lift as lift_mv. The bench turns off ngspice's transient fallback of the operating point with `optran 1 1 1 0 10u 0`, and a sweep that cannot reach its end without it fails with that reason. Two transients then write Q low at WBL = 0 V and Q high at WBLB = 0 V. Each write time runs from WWL crossing VDD/2 until the rising node is within 10% of VDD, and twrite_ns is the slower of twrite_zero_ns and twrite_one_ns. A direction that does not get there within 20 ms prints no time and keeps its run. doc/reports/write.rst gives the criterion and the figures.

The read bench holds two columns of 16 cells. In column A the selected cell holds 1 and the other 15 hold 0, and in column B the selected cell holds 0 and the other 15 hold 1, so that RBLB carries the leakage of 15 read buffers whose gates are high. Each RBL carries the wiring of its 16 extracted cells and no added capacitor. Switches precharge both RBLs to VDD and open at 10 ns, and the selected RWL rises at 20 ns in 1 ns, driven by an ideal source. The read figures hold only for an RWL that reaches VDD about that fast. Below threshold the read current follows the RWL level exponentially, so a driver that approaches VDD slowly costs far more swing than its delay to VDD/2. The bench sets each cell's data with .ic, which acts through the transient's operating point because the transient runs without uic. It strobes both bitlines 200 ns after RWL crosses VDD/2. A reference-based sense amplifier sees swing_mv. You can change the data of the selected cells with the parameters sel_a and sel_b, and that of the unselected cells with rest_a and rest_b.

The read bench refuses a run, with the reason, in these cases.

| Case | Reason printed |
|---|---|
| a cell's Q or QB strays more than 10% of VDD from its data at any time of the run | read state check failed, naming the cell |
| an RBL sits more than 1% of VDD off VDD as RWL starts to rise | read precharge check failed |

xschem/tb_read.py types out the bench's 32 cells, their labels and the checks, and you run it again after you change the bench. `make benches` then netlists the schematic as it does the others.

Every ngspice run uses `gmin=1e-15` and `abstol=1e-15`, because the cell currents are picoamperes and the default gmin of 1e-12 S would hide them.

## Open items

signoff/pending lists every row of the specification, cell, fault and view that is not met or not built yet. `make pending` prints it. No release is cut while it holds a row.
