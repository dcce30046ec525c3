v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {crave8t write testbench} -120 -520 0 0 0.6 0.6 {}
T {WWL sits at VDD in the two DC sweeps. WBL falls from VDD to -0.3 V with Q high, then WBLB with QB high,
and a transient writes Q low at WBL = 0 V as WWL rises at 10 ns.} -120 -460 0 0 0.3 0.3 {}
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
C {devices/vsource.sym} 100 250 0 0 {name=vwblb value="\{vdd\}" savecurrent=false}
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
value=".param vdd=0.5 qstart=1 wbl=\{vdd\}
.csparam sweep_top=\{vdd\}

* Set the starting state with .nodeset, because .ic does not act in .dc
.nodeset v(xdut.q)=\{qstart * vdd\} v(xdut.qb)=\{(1 - qstart) * vdd\}

.control
* Sweep WBL down with Q high
dc vwbl $&sweep_top -0.3 -1m
let vdd_v = v(vdd)[0]
let half_v = vdd_v / 2
let q_left_v = v(xdut.q)[0]
let qb_left_v = v(xdut.qb)[0]
print q_left_v qb_left_v

* Check the state at the first point
* Allow the low node 20% of VDD, because the open access device lifts it to 58 mV in a 16-sample run at fs_hot
let wrong = (q_left_v le 0.9 * vdd_v) or (qb_left_v ge 0.2 * vdd_v)
if wrong
  echo Error: write state check failed because the WBL sweep did not start with Q high and QB low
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
let q_right_v = v(xdut.q)[0]
let qb_right_v = v(xdut.qb)[0]
print q_right_v qb_right_v
let wrong = (qb_right_v le 0.9 * vdd_v) or (q_right_v ge 0.2 * vdd_v)
if wrong
  echo Error: write state check failed because the WBLB sweep did not start with QB high and Q low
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

* Take the worse side
let wtm_mv = \{$left_plot\}.wtm_left_mv
if wtm_right_mv lt wtm_mv
  let wtm_mv = wtm_right_mv
end
print wtm_mv

* Write Q low at WBL = 0 V from Q high
alterparam qstart=1
alterparam wbl=0
reset
* Run 2 ms, ten times the slowest write of the design review at ss_cold (193 us)
tran 1u 2m
let vdd_v = v(vdd)[0]
let half_v = vdd_v / 2
let q_hold_v = v(xdut.q)[0]
let qb_hold_v = v(xdut.qb)[0]
print q_hold_v qb_hold_v
let wrong = (q_hold_v le 0.9 * vdd_v) or (qb_hold_v ge 0.1 * vdd_v)
if wrong
  echo Error: write state check failed because the transient did not start with Q high and QB low
  quit 1
end

* Print no twrite_ns for a cell that does not write at 0 V, and keep the run
* Measure only after Q and QB crossed, so that no measure fails, because a voided run would drop the sample's negative wtm_mv.
let gap = v(xdut.q) - v(xdut.qb)
if vecmin(gap) ge 0
  echo twrite_ns not measured because Q and QB did not cross within 2 ms at WBL of 0 V
else
  * Find the crossing on the coarse steps
  meas tran wwl_rise_s when v(wwl)=$&half_v rise=1
  meas tran coarse_cross_s when gap=0 fall=1

  * Repeat on 200 steps per coarse write time for the figure
  let fine_step = (coarse_cross_s - wwl_rise_s) / 200
  let fine_stop = wwl_rise_s + 4 * (coarse_cross_s - wwl_rise_s)
  tran $&fine_step $&fine_stop 0 $&fine_step
  let half_v = v(vdd)[0] / 2
  let gap = v(xdut.q) - v(xdut.qb)
  if vecmin(gap) ge 0
    echo Error: write time check failed because the fine transient did not write where the coarse one did
    quit 1
  end
  meas tran wwl_edge_s when v(wwl)=$&half_v rise=1
  meas tran cross_s when gap=0 fall=1
  let twrite_ns = 1e9 * (cross_s - wwl_edge_s)
  print twrite_ns

  * Write the fine waveform to the run folder
  set wr_singlescale
  set wr_vecnames
  wrdata write.txt v(wwl) v(xdut.q) v(xdut.qb)
end
.endc
"}
