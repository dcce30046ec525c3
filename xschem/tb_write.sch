v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {crave8t write testbench} -120 -520 0 0 0.6 0.6 {}
T {WWL sits at VDD in the DC sweeps. Q and then QB, forced through a resistor, find the trip at the start bias.
WBL falls from VDD to -0.3 V with Q high, then WBLB with QB high, and two transients write Q low
at WBL = 0 V and Q high at WBLB = 0 V as WWL rises at 10 ns.} -120 -460 0 0 0.3 0.3 {}
C {xschem/crave8t.sym} 200 0 0 0 {name=xdut}
N 120 -40 80 -40 {lab=WWL}
C {devices/lab_pin.sym} 80 -40 0 0 {name=lwwl sig_type=std_logic lab=WWL}
N 120 40 80 40 {lab=RWL}
C {devices/lab_pin.sym} 80 40 0 0 {name=lrwl sig_type=std_logic lab=RWL}
N 160 -100 160 -140 {lab=WBL}
C {devices/lab_pin.sym} 160 -140 3 0 {name=lwbl sig_type=std_logic lab=WBL}
N 200 -100 200 -140 {lab=WBLB}
C {devices/lab_pin.sym} 200 -140 3 0 {name=lwblb sig_type=std_logic lab=WBLB}
N 240 -100 240 -140 {lab=RBL}
C {devices/lab_pin.sym} 240 -140 3 0 {name=lrbl sig_type=std_logic lab=RBL}
N 280 -40 320 -40 {lab=VDD}
C {devices/lab_pin.sym} 320 -40 2 0 {name=lvdd sig_type=std_logic lab=VDD}
N 280 40 320 40 {lab=VSS}
C {devices/lab_pin.sym} 320 40 2 0 {name=lvss sig_type=std_logic lab=VSS}
C {devices/vsource.sym} -100 250 0 0 {name=vsupply value="\{vdd\}" savecurrent=false}
N -100 220 -100 200 {lab=VDD}
C {devices/lab_pin.sym} -100 200 3 0 {name=lvsupplyp sig_type=std_logic lab=VDD}
N -100 280 -100 300 {lab=0}
C {devices/lab_pin.sym} -100 300 1 0 {name=lvsupplym sig_type=std_logic lab=0}
C {devices/vsource.sym} 0 250 0 0 {name=vwbl value="\{wbl\}" savecurrent=false}
N 0 220 0 200 {lab=WBL}
C {devices/lab_pin.sym} 0 200 3 0 {name=lvwblp sig_type=std_logic lab=WBL}
N 0 280 0 300 {lab=0}
C {devices/lab_pin.sym} 0 300 1 0 {name=lvwblm sig_type=std_logic lab=0}
C {devices/vsource.sym} 100 250 0 0 {name=vwblb value="\{wblb\}" savecurrent=false}
N 100 220 100 200 {lab=WBLB}
C {devices/lab_pin.sym} 100 200 3 0 {name=lvwblbp sig_type=std_logic lab=WBLB}
N 100 280 100 300 {lab=0}
C {devices/lab_pin.sym} 100 300 1 0 {name=lvwblbm sig_type=std_logic lab=0}
C {devices/vsource.sym} 200 250 0 0 {name=vrbl value="\{vdd\}" savecurrent=false}
N 200 220 200 200 {lab=RBL}
C {devices/lab_pin.sym} 200 200 3 0 {name=lvrblp sig_type=std_logic lab=RBL}
N 200 280 200 300 {lab=0}
C {devices/lab_pin.sym} 200 300 1 0 {name=lvrblm sig_type=std_logic lab=0}
C {devices/vsource.sym} 300 250 0 0 {name=vwwl value="dc \{vdd\} pwl(0 0 10n 0 11n \{vdd\})" savecurrent=false}
N 300 220 300 200 {lab=WWL}
C {devices/lab_pin.sym} 300 200 3 0 {name=lvwwlp sig_type=std_logic lab=WWL}
N 300 280 300 300 {lab=0}
C {devices/lab_pin.sym} 300 300 1 0 {name=lvwwlm sig_type=std_logic lab=0}
C {devices/vsource.sym} 400 250 0 0 {name=vrwl value="0" savecurrent=false}
N 400 220 400 200 {lab=RWL}
C {devices/lab_pin.sym} 400 200 3 0 {name=lvrwlp sig_type=std_logic lab=RWL}
N 400 280 400 300 {lab=0}
C {devices/lab_pin.sym} 400 300 1 0 {name=lvrwlm sig_type=std_logic lab=0}
C {devices/vsource.sym} 500 250 0 0 {name=vground value="0" savecurrent=false}
N 500 220 500 200 {lab=VSS}
C {devices/lab_pin.sym} 500 200 3 0 {name=lvgroundp sig_type=std_logic lab=VSS}
N 500 280 500 300 {lab=0}
C {devices/lab_pin.sym} 500 300 1 0 {name=lvgroundm sig_type=std_logic lab=0}
C {devices/code_shown.sym} -120 450 0 0 {name=control only_toplevel=true
value=".param vdd=0.5 qstart=1 wbl=\{vdd\} wblb=\{vdd\} rtripq=100 rtripqb=1e18
.csparam sweep_top=\{vdd\}
.csparam force_top=\{vdd + 10m\}
.csparam time_stop=20m

* Force Q and QB through resistors that parameters switch between 100 Ohm and 1e18 Ohm
vtripq tripq 0 0
rtripq tripq xdut.q \{rtripq\}
vtripqb tripqb 0 0
rtripqb tripqb xdut.qb \{rtripqb\}

* Set the starting state with .nodeset, because .ic does not act in .dc
.nodeset v(xdut.q)=\{qstart * vdd\} v(xdut.qb)=\{(1 - qstart) * vdd\}

* Allow 500 Newton steps a point
* Past the trip at sf_cold a sweep can land in a third stable state, and where that state
* vanishes further down, Newton needs 127 steps from the last point to the written state.
.option itl1=500 itl2=500

.control
* Drop the transient fallback of the operating point, which can leave a node unsettled
optran 1 1 1 0 10u 0

* Hold the start 0.5 mV clear of the trip
* This is twice the 0.25 mV within which ngspice's reltol of 1e-3 takes a node near VDD/2 as settled.
let tolerance_v = 0.5m

* Find the equilibria at the start bias, forcing Q from -10 mV to VDD + 10 mV
* Force through 100 Ohm, because a 1 mOhm branch resolves its current only to about 1e-13 A.
dc vtripq -10m $&force_top 1m
* Check that the sweep reached its end, where a missing vector leaves the flag at 0
set reached = 0
let force_end_v = v(tripq)[length(v(tripq)) - 1]
if force_end_v gt force_top - 0.5m
  set reached = 1
end
if $reached eq 0
  echo Error: write trip sweep of Q stopped short of VDD + 10 mV because ngspice found no operating point without its transient fallback
  quit 1
end

* Count the zeros of the forcing current where it passes above zero or back, as meas counts crossings
let pushed = i(vtripq)
let points = length(pushed)
let above = pushed gt 0
let flips = above[0,points - 2] ne above[1,points - 1]
let equilibria = floor(mean(flips) * (points - 1) + 0.5)
print equilibria
if equilibria eq 2 * floor(equilibria / 2)
  echo Error: write state check failed because the forcing current of Q has $&equilibria zeros which is an even count so one lies outside the sweep or is touched without a crossing
  quit 1
end
if equilibria lt 3
  echo Error: write state check failed because the cell has one equilibrium with WWL and both bitlines at VDD so it holds no data
  quit 1
end

* Take each side's trip on Q, the zero next to its held state
let upper = equilibria - 1
meas dc trip_left_q_v when i(vtripq)=0 cross=$&upper
meas dc trip_right_q_v when i(vtripq)=0 cross=2
set q_plot = $curplot

* Repeat with QB forced, which gives the trips on QB in the reverse order
alterparam rtripq=1e18
alterparam rtripqb=100
reset
dc vtripqb -10m $&force_top 1m
set reached = 0
let force_end_v = v(tripqb)[length(v(tripqb)) - 1]
if force_end_v gt force_top - 0.5m
  set reached = 1
end
if $reached eq 0
  echo Error: write trip sweep of QB stopped short of VDD + 10 mV because ngspice found no operating point without its transient fallback
  quit 1
end
let pushed = i(vtripqb)
let points = length(pushed)
let above = pushed gt 0
let flips = above[0,points - 2] ne above[1,points - 1]
let found = floor(mean(flips) * (points - 1) + 0.5)
let equilibria = \{$q_plot\}.equilibria
if found ne equilibria
  echo Error: write state check failed because the forcing currents of Q and QB have $&equilibria and $&found zeros
  quit 1
end
let upper = equilibria - 1
meas dc trip_left_qb_v when i(vtripqb)=0 cross=2
meas dc trip_right_qb_v when i(vtripqb)=0 cross=$&upper
set qb_plot = $curplot

* Open the forcing resistors and sweep WBL down with Q high
alterparam rtripqb=1e18
reset
dc vwbl $&sweep_top -0.3 -1m
let vdd_v = v(vdd)[0]
let half_v = vdd_v / 2
set reached = 0
let sweep_end_v = v(wbl)[length(v(wbl)) - 1]
if sweep_end_v lt -0.2995
  set reached = 1
end
if $reached eq 0
  echo Error: WBL sweep stopped short of -0.3 V because ngspice found no operating point without its transient fallback
  quit 1
end
let q_left_v = v(xdut.q)[0]
let qb_left_v = v(xdut.qb)[0]
let lift_left_mv = 1000 * qb_left_v
print q_left_v qb_left_v lift_left_mv

* Check that the first point holds Q high, beyond the trip on both nodes
let trip_q_v = \{$q_plot\}.trip_left_q_v
let trip_qb_v = \{$qb_plot\}.trip_left_qb_v
let held = (q_left_v gt trip_q_v + tolerance_v) and (qb_left_v lt trip_qb_v - tolerance_v)
if not held
  echo Error: write state check failed because the WBL sweep did not start with Q high held as Q is at $&q_left_v V and QB at $&qb_left_v V against a trip at $&trip_q_v V and $&trip_qb_v V
  quit 1
end

* Take the left trip where Q falls through VDD/2
let q_last_v = v(xdut.q)[length(v(xdut.q)) - 1]
if q_last_v ge half_v
  echo Error: write trip not found because Q stayed above VDD/2 with WBL down to -0.3 V
  quit 1
end
meas dc wbl_trip_v when v(xdut.q)=$&half_v fall=1
let wtm_left_mv = 1000 * wbl_trip_v
print wtm_left_mv
set left_plot = $curplot

* Flip the start to QB high and sweep WBLB down
alterparam qstart=0
reset
dc vwblb $&sweep_top -0.3 -1m
let vdd_v = v(vdd)[0]
let half_v = vdd_v / 2
set reached = 0
let sweep_end_v = v(wblb)[length(v(wblb)) - 1]
if sweep_end_v lt -0.2995
  set reached = 1
end
if $reached eq 0
  echo Error: WBLB sweep stopped short of -0.3 V because ngspice found no operating point without its transient fallback
  quit 1
end
let q_right_v = v(xdut.q)[0]
let qb_right_v = v(xdut.qb)[0]
let lift_right_mv = 1000 * q_right_v
print q_right_v qb_right_v lift_right_mv
let trip_q_v = \{$q_plot\}.trip_right_q_v
let trip_qb_v = \{$qb_plot\}.trip_right_qb_v
let held = (qb_right_v gt trip_qb_v + tolerance_v) and (q_right_v lt trip_q_v - tolerance_v)
if not held
  echo Error: write state check failed because the WBLB sweep did not start with QB high held as Q is at $&q_right_v V and QB at $&qb_right_v V against a trip at $&trip_q_v V and $&trip_qb_v V
  quit 1
end

* Take the right trip where QB falls through VDD/2
let qb_last_v = v(xdut.qb)[length(v(xdut.qb)) - 1]
if qb_last_v ge half_v
  echo Error: write trip not found because QB stayed above VDD/2 with WBLB down to -0.3 V
  quit 1
end
meas dc wblb_trip_v when v(xdut.qb)=$&half_v fall=1
let wtm_right_mv = 1000 * wblb_trip_v
print wtm_right_mv

* Take the worse side and the larger lift
let wtm_mv = \{$left_plot\}.wtm_left_mv
if wtm_right_mv lt wtm_mv
  let wtm_mv = wtm_right_mv
end
let lift_mv = \{$left_plot\}.lift_left_mv
if lift_right_mv gt lift_mv
  let lift_mv = lift_right_mv
end
print wtm_mv lift_mv

* Write Q low at WBL = 0 V from Q high
alterparam qstart=1
alterparam wbl=0
reset
* Run 20 ms, ten times the slowest write of 16 extracted samples at sf_cold (1.9 ms)
tran 10u $&time_stop
set reached = 0
let time_end_s = time[length(time) - 1]
if time_end_s gt time_stop * 0.9999
  set reached = 1
end
if $reached eq 0
  echo Error: write of 0 stopped short of its 20 ms because ngspice found no operating point or time step
  quit 1
end
let vdd_v = v(vdd)[0]
let half_v = vdd_v / 2
let high_v = 0.9 * vdd_v
let q_hold_zero_v = v(xdut.q)[0]
let qb_hold_zero_v = v(xdut.qb)[0]
print q_hold_zero_v qb_hold_zero_v
* Allow the low node 10% of VDD, because WWL is low at the start and no access device lifts it
let wrong = (q_hold_zero_v le 0.9 * vdd_v) or (qb_hold_zero_v ge 0.1 * vdd_v)
if wrong
  echo Error: write state check failed because the write of 0 did not start with Q high and QB low
  quit 1
end

* Print no twrite_zero_ns for a cell whose QB does not rise within 10% of VDD, and keep the run
* Measure only what the coarse run reached, so that no measure fails, because a voided run would drop the sample's wtm_mv.
set zero_written = 0
if vecmax(v(xdut.qb)) lt high_v
  echo twrite_zero_ns not measured because QB did not rise to 90% of VDD within 20 ms at WBL of 0 V
else
  * Find the rise on the coarse steps
  meas tran wwl_rise_zero_s when v(wwl)=$&half_v rise=1
  meas tran coarse_zero_s when v(xdut.qb)=$&high_v rise=1

  * Repeat on 200 steps per coarse write time for the figure
  let fine_step = (coarse_zero_s - wwl_rise_zero_s) / 200
  let fine_stop = wwl_rise_zero_s + 4 * (coarse_zero_s - wwl_rise_zero_s)
  tran $&fine_step $&fine_stop 0 $&fine_step
  set reached = 0
  let half_v = v(vdd)[0] / 2
  let high_v = 0.9 * v(vdd)[0]
  if vecmax(v(xdut.qb)) ge high_v
    set reached = 1
  end
  if $reached eq 0
    echo Error: write time check failed because QB did not rise to 90% of VDD in the fine run of the write of 0 though it did in the coarse one
    quit 1
  end
  meas tran wwl_edge_zero_s when v(wwl)=$&half_v rise=1
  meas tran rise_zero_s when v(xdut.qb)=$&high_v rise=1
  let twrite_zero_ns = 1e9 * (rise_zero_s - wwl_edge_zero_s)
  print twrite_zero_ns
  set zero_written = 1

  * Write the fine waveform to the run folder
  set wr_singlescale
  set wr_vecnames
  wrdata write_zero.txt v(wwl) v(xdut.q) v(xdut.qb)
end
set zero_plot = $curplot

* Write Q high at WBLB = 0 V from QB high
alterparam qstart=0
alterparam wbl=$&sweep_top
alterparam wblb=0
reset
tran 10u $&time_stop
set reached = 0
let time_end_s = time[length(time) - 1]
if time_end_s gt time_stop * 0.9999
  set reached = 1
end
if $reached eq 0
  echo Error: write of 1 stopped short of its 20 ms because ngspice found no operating point or time step
  quit 1
end
let vdd_v = v(vdd)[0]
let half_v = vdd_v / 2
let high_v = 0.9 * vdd_v
let q_hold_one_v = v(xdut.q)[0]
let qb_hold_one_v = v(xdut.qb)[0]
print q_hold_one_v qb_hold_one_v
let wrong = (qb_hold_one_v le 0.9 * vdd_v) or (q_hold_one_v ge 0.1 * vdd_v)
if wrong
  echo Error: write state check failed because the write of 1 did not start with QB high and Q low
  quit 1
end

* Print no twrite_one_ns for a cell whose Q does not rise within 10% of VDD, and keep the run
set one_written = 0
if vecmax(v(xdut.q)) lt high_v
  echo twrite_one_ns not measured because Q did not rise to 90% of VDD within 20 ms at WBLB of 0 V
else
  meas tran wwl_rise_one_s when v(wwl)=$&half_v rise=1
  meas tran coarse_one_s when v(xdut.q)=$&high_v rise=1
  let fine_step = (coarse_one_s - wwl_rise_one_s) / 200
  let fine_stop = wwl_rise_one_s + 4 * (coarse_one_s - wwl_rise_one_s)
  tran $&fine_step $&fine_stop 0 $&fine_step
  set reached = 0
  let half_v = v(vdd)[0] / 2
  let high_v = 0.9 * v(vdd)[0]
  if vecmax(v(xdut.q)) ge high_v
    set reached = 1
  end
  if $reached eq 0
    echo Error: write time check failed because Q did not rise to 90% of VDD in the fine run of the write of 1 though it did in the coarse one
    quit 1
  end
  meas tran wwl_edge_one_s when v(wwl)=$&half_v rise=1
  meas tran rise_one_s when v(xdut.q)=$&high_v rise=1
  let twrite_one_ns = 1e9 * (rise_one_s - wwl_edge_one_s)
  print twrite_one_ns
  set one_written = 1
  set wr_singlescale
  set wr_vecnames
  wrdata write_one.txt v(wwl) v(xdut.q) v(xdut.qb)
end

* Take the slower direction where both wrote
if $zero_written eq 1
  if $one_written eq 1
    let twrite_ns = \{$zero_plot\}.twrite_zero_ns
    if twrite_one_ns gt twrite_ns
      let twrite_ns = twrite_one_ns
    end
    print twrite_ns
  else
    echo twrite_ns not measured because the write of 1 gave no time
  end
else
  echo twrite_ns not measured because the write of 0 gave no time
end
.endc
"}
