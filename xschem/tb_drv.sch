v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {crave8t data-retention voltage} -120 -520 0 0 0.6 0.6 {}
T {The hold butterfly at supplies from 0.02 V to 0.60 V in 20 mV steps, then at 5 mV steps inside the last rise of the signed SNM through zero,
with the write bitlines first at VDD and then at VSS. Q and then QB are forced through resistors that switch between 100 Ohm and 1e18 Ohm.} -120 -460 0 0 0.3 0.3 {}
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
C {devices/vsource.sym} -100 250 0 0 {name=vsupply value="\{supply\}" savecurrent=false}
N -100 220 -100 200 {lab=VDD}
C {devices/lab_pin.sym} -100 200 3 0 {name=lvsupplyp sig_type=std_logic lab=VDD}
N -100 280 -100 300 {lab=0}
C {devices/lab_pin.sym} -100 300 1 0 {name=lvsupplym sig_type=std_logic lab=0}
C {devices/vsource.sym} 0 250 0 0 {name=vwbl value="\{vbl\}" savecurrent=false}
N 0 220 0 200 {lab=WBL}
C {devices/lab_pin.sym} 0 200 3 0 {name=lvwblp sig_type=std_logic lab=WBL}
N 0 280 0 300 {lab=0}
C {devices/lab_pin.sym} 0 300 1 0 {name=lvwblm sig_type=std_logic lab=0}
C {devices/vsource.sym} 100 250 0 0 {name=vwblb value="\{vbl\}" savecurrent=false}
N 100 220 100 200 {lab=WBLB}
C {devices/lab_pin.sym} 100 200 3 0 {name=lvwblbp sig_type=std_logic lab=WBLB}
N 100 280 100 300 {lab=0}
C {devices/lab_pin.sym} 100 300 1 0 {name=lvwblbm sig_type=std_logic lab=0}
C {devices/vsource.sym} 200 250 0 0 {name=vrbl value="\{supply\}" savecurrent=false}
N 200 220 200 200 {lab=RBL}
C {devices/lab_pin.sym} 200 200 3 0 {name=lvrblp sig_type=std_logic lab=RBL}
N 200 280 200 300 {lab=0}
C {devices/lab_pin.sym} 200 300 1 0 {name=lvrblm sig_type=std_logic lab=0}
C {devices/vsource.sym} 300 250 0 0 {name=vwwl value="0" savecurrent=false}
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
value=".param vdd=0.5 supply=0.4 vbl=\{supply\} rq=100 rqb=1e18

* Force Q, then QB
vforceq forceq 0 0
rforceq forceq xdut.q \{rq\}
vforceqb forceqb 0 0
rforceqb forceqb xdut.qb \{rqb\}

* Tie every node to ground through 1e18 Ohm
* Without it, Newton can fail at the first point of a sweep whose free node a sub-threshold
* pull-up holds near VDD, at sf_cold. 1e-18 S is a thousandth of the gmin on each junction.
.option rshunt=1e18

.control
* Lay out the coarse grid and the refinement inside the last rise of the signed SNM
let lowest = 0.02
let coarse = 0.02
let fine = 0.005
let coarse_count = 30
let fine_count = 3
let coarse_points = 25
let fine_points = 100

* Declare the loop vectors before the first analysis, so that every plot sees them
let step = 0
let run = 1
let supply = 0
let points = 0
let millivolts = 0
let sweep_step = 0
let bitline = 0
let below = 0

* Hold the write bitlines at VDD, then at VSS
let low = 0
foreach level vdd vss
  let step = 0
  while step < coarse_count + fine_count

    * Ask the post script for the last rise of the signed SNM once the coarse grid is written
    * Read it back as a raw file, because ngspice has no other way to take a number from a script
    if step eq coarse_count
      shell PYTHONPATH=$ROOT python3 -m crave.post refine . --level $level
      load refine_\{$level\}.raw
      let below = below_mv
      echo drv_bracket_\{$level\}_mv = $&below
    end

    * Take the coarse supplies, then 5 mV steps inside the bracket
    let run = 1
    if step < coarse_count
      let supply = lowest + coarse * step
      let points = coarse_points
    else
      let supply = below / 1000 + fine * (step - coarse_count + 1)
      let points = fine_points
      if below < 1
        let run = 0
      end
    end

    if run
      * Reload the circuit before each supply
      * A run carries state from one analysis to the next. After a stalled point of an earlier
      * sweep, later sweeps at sf_cold and ss_cold came out tens of mV off the same supply run alone.
      reset

      * Drop the transient fallback of the operating point
      * A fallback can leave a node unsettled. A sweep that stops short then ends below its supply,
      * and the post script fails the run.
      optran 1 1 1 0 10u 0
      let millivolts = floor(supply * 1000 + 0.5)
      let sweep_step = supply / points
      let bitline = supply * (1 - low)
      alter vsupply dc = $&supply
      alter vrbl dc = $&supply
      alter vwbl dc = $&bitline
      alter vwblb dc = $&bitline

      * Sweep Q, then QB
      alter rforceq resistance = 100
      alter rforceqb resistance = 1e18
      dc vforceq 0 $&supply $&sweep_step
      wrdata forward_\{$level\}_\{$&millivolts\}.txt v(xdut.qb)
      alter rforceq resistance = 1e18
      alter rforceqb resistance = 100
      dc vforceqb 0 $&supply $&sweep_step
      wrdata backward_\{$level\}_\{$&millivolts\}.txt v(xdut.q)
    end
    let step = step + 1
  end
  let low = 1
end
.endc
"}
