v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {crave8t leakage testbench} -120 -520 0 0 0.6 0.6 {}
T {xdut0 holds 0 and xdut1 holds 1, and each cell has its own sources. WWL and RWL are low, and WBL, WBLB and RBL sit at VDD.} -120 -460 0 0 0.3 0.3 {}
C {xschem/crave8t.sym} 200 0 0 0 {name=xdut0}
N 120 -40 80 -40 {lab=WWL0}
C {devices/lab_pin.sym} 80 -40 0 0 {name=lwwl0 sig_type=std_logic lab=WWL0}
N 120 40 80 40 {lab=RWL0}
C {devices/lab_pin.sym} 80 40 0 0 {name=lrwl0 sig_type=std_logic lab=RWL0}
N 160 -100 160 -140 {lab=WBL0}
C {devices/lab_pin.sym} 160 -140 3 0 {name=lwbl0 sig_type=std_logic lab=WBL0}
N 200 -100 200 -140 {lab=WBLB0}
C {devices/lab_pin.sym} 200 -140 3 0 {name=lwblb0 sig_type=std_logic lab=WBLB0}
N 240 -100 240 -140 {lab=RBL0}
C {devices/lab_pin.sym} 240 -140 3 0 {name=lrbl0 sig_type=std_logic lab=RBL0}
N 280 -40 320 -40 {lab=VDD0}
C {devices/lab_pin.sym} 320 -40 2 0 {name=lvdd0 sig_type=std_logic lab=VDD0}
N 280 40 320 40 {lab=VSS0}
C {devices/lab_pin.sym} 320 40 2 0 {name=lvss0 sig_type=std_logic lab=VSS0}
C {devices/vsource.sym} -100 250 0 0 {name=vsup0 value="\{vdd\}" savecurrent=false}
N -100 220 -100 200 {lab=VDD0}
C {devices/lab_pin.sym} -100 200 3 0 {name=lvsup0p sig_type=std_logic lab=VDD0}
N -100 280 -100 300 {lab=0}
C {devices/lab_pin.sym} -100 300 1 0 {name=lvsup0m sig_type=std_logic lab=0}
C {devices/vsource.sym} 0 250 0 0 {name=vwbl0 value="\{vdd\}" savecurrent=false}
N 0 220 0 200 {lab=WBL0}
C {devices/lab_pin.sym} 0 200 3 0 {name=lvwbl0p sig_type=std_logic lab=WBL0}
N 0 280 0 300 {lab=0}
C {devices/lab_pin.sym} 0 300 1 0 {name=lvwbl0m sig_type=std_logic lab=0}
C {devices/vsource.sym} 100 250 0 0 {name=vwblb0 value="\{vdd\}" savecurrent=false}
N 100 220 100 200 {lab=WBLB0}
C {devices/lab_pin.sym} 100 200 3 0 {name=lvwblb0p sig_type=std_logic lab=WBLB0}
N 100 280 100 300 {lab=0}
C {devices/lab_pin.sym} 100 300 1 0 {name=lvwblb0m sig_type=std_logic lab=0}
C {devices/vsource.sym} 200 250 0 0 {name=vrbl0 value="\{vdd\}" savecurrent=false}
N 200 220 200 200 {lab=RBL0}
C {devices/lab_pin.sym} 200 200 3 0 {name=lvrbl0p sig_type=std_logic lab=RBL0}
N 200 280 200 300 {lab=0}
C {devices/lab_pin.sym} 200 300 1 0 {name=lvrbl0m sig_type=std_logic lab=0}
C {devices/vsource.sym} 300 250 0 0 {name=vwwl0 value="0" savecurrent=false}
N 300 220 300 200 {lab=WWL0}
C {devices/lab_pin.sym} 300 200 3 0 {name=lvwwl0p sig_type=std_logic lab=WWL0}
N 300 280 300 300 {lab=0}
C {devices/lab_pin.sym} 300 300 1 0 {name=lvwwl0m sig_type=std_logic lab=0}
C {devices/vsource.sym} 400 250 0 0 {name=vrwl0 value="0" savecurrent=false}
N 400 220 400 200 {lab=RWL0}
C {devices/lab_pin.sym} 400 200 3 0 {name=lvrwl0p sig_type=std_logic lab=RWL0}
N 400 280 400 300 {lab=0}
C {devices/lab_pin.sym} 400 300 1 0 {name=lvrwl0m sig_type=std_logic lab=0}
C {devices/vsource.sym} 500 250 0 0 {name=vgnd0 value="0" savecurrent=false}
N 500 220 500 200 {lab=VSS0}
C {devices/lab_pin.sym} 500 200 3 0 {name=lvgnd0p sig_type=std_logic lab=VSS0}
N 500 280 500 300 {lab=0}
C {devices/lab_pin.sym} 500 300 1 0 {name=lvgnd0m sig_type=std_logic lab=0}
C {xschem/crave8t.sym} 1100 0 0 0 {name=xdut1}
N 1020 -40 980 -40 {lab=WWL1}
C {devices/lab_pin.sym} 980 -40 0 0 {name=lwwl1 sig_type=std_logic lab=WWL1}
N 1020 40 980 40 {lab=RWL1}
C {devices/lab_pin.sym} 980 40 0 0 {name=lrwl1 sig_type=std_logic lab=RWL1}
N 1060 -100 1060 -140 {lab=WBL1}
C {devices/lab_pin.sym} 1060 -140 3 0 {name=lwbl1 sig_type=std_logic lab=WBL1}
N 1100 -100 1100 -140 {lab=WBLB1}
C {devices/lab_pin.sym} 1100 -140 3 0 {name=lwblb1 sig_type=std_logic lab=WBLB1}
N 1140 -100 1140 -140 {lab=RBL1}
C {devices/lab_pin.sym} 1140 -140 3 0 {name=lrbl1 sig_type=std_logic lab=RBL1}
N 1180 -40 1220 -40 {lab=VDD1}
C {devices/lab_pin.sym} 1220 -40 2 0 {name=lvdd1 sig_type=std_logic lab=VDD1}
N 1180 40 1220 40 {lab=VSS1}
C {devices/lab_pin.sym} 1220 40 2 0 {name=lvss1 sig_type=std_logic lab=VSS1}
C {devices/vsource.sym} 800 250 0 0 {name=vsup1 value="\{vdd\}" savecurrent=false}
N 800 220 800 200 {lab=VDD1}
C {devices/lab_pin.sym} 800 200 3 0 {name=lvsup1p sig_type=std_logic lab=VDD1}
N 800 280 800 300 {lab=0}
C {devices/lab_pin.sym} 800 300 1 0 {name=lvsup1m sig_type=std_logic lab=0}
C {devices/vsource.sym} 900 250 0 0 {name=vwbl1 value="\{vdd\}" savecurrent=false}
N 900 220 900 200 {lab=WBL1}
C {devices/lab_pin.sym} 900 200 3 0 {name=lvwbl1p sig_type=std_logic lab=WBL1}
N 900 280 900 300 {lab=0}
C {devices/lab_pin.sym} 900 300 1 0 {name=lvwbl1m sig_type=std_logic lab=0}
C {devices/vsource.sym} 1000 250 0 0 {name=vwblb1 value="\{vdd\}" savecurrent=false}
N 1000 220 1000 200 {lab=WBLB1}
C {devices/lab_pin.sym} 1000 200 3 0 {name=lvwblb1p sig_type=std_logic lab=WBLB1}
N 1000 280 1000 300 {lab=0}
C {devices/lab_pin.sym} 1000 300 1 0 {name=lvwblb1m sig_type=std_logic lab=0}
C {devices/vsource.sym} 1100 250 0 0 {name=vrbl1 value="\{vdd\}" savecurrent=false}
N 1100 220 1100 200 {lab=RBL1}
C {devices/lab_pin.sym} 1100 200 3 0 {name=lvrbl1p sig_type=std_logic lab=RBL1}
N 1100 280 1100 300 {lab=0}
C {devices/lab_pin.sym} 1100 300 1 0 {name=lvrbl1m sig_type=std_logic lab=0}
C {devices/vsource.sym} 1200 250 0 0 {name=vwwl1 value="0" savecurrent=false}
N 1200 220 1200 200 {lab=WWL1}
C {devices/lab_pin.sym} 1200 200 3 0 {name=lvwwl1p sig_type=std_logic lab=WWL1}
N 1200 280 1200 300 {lab=0}
C {devices/lab_pin.sym} 1200 300 1 0 {name=lvwwl1m sig_type=std_logic lab=0}
C {devices/vsource.sym} 1300 250 0 0 {name=vrwl1 value="0" savecurrent=false}
N 1300 220 1300 200 {lab=RWL1}
C {devices/lab_pin.sym} 1300 200 3 0 {name=lvrwl1p sig_type=std_logic lab=RWL1}
N 1300 280 1300 300 {lab=0}
C {devices/lab_pin.sym} 1300 300 1 0 {name=lvrwl1m sig_type=std_logic lab=0}
C {devices/vsource.sym} 1400 250 0 0 {name=vgnd1 value="0" savecurrent=false}
N 1400 220 1400 200 {lab=VSS1}
C {devices/lab_pin.sym} 1400 200 3 0 {name=lvgnd1p sig_type=std_logic lab=VSS1}
N 1400 280 1400 300 {lab=0}
C {devices/lab_pin.sym} 1400 300 1 0 {name=lvgnd1m sig_type=std_logic lab=0}
C {devices/code_shown.sym} -120 450 0 0 {name=control only_toplevel=true
value=".param vdd=0.35

* Set the states with .nodeset, because .ic does not act in .op
.nodeset v(xdut0.q)=0 v(xdut0.qb)=\{vdd\}
.nodeset v(xdut1.q)=\{vdd\} v(xdut1.qb)=0

.control
op

* Print the stored states
let q0_v = v(xdut0.q)
let qb0_v = v(xdut0.qb)
let q1_v = v(xdut1.q)
let qb1_v = v(xdut1.qb)
print q0_v qb0_v q1_v qb1_v

* Sum the current each cell draws from its sources at VDD
let i0_pa = -1e12 * (i(vsup0) + i(vwbl0) + i(vwblb0) + i(vrbl0))
let i1_pa = -1e12 * (i(vsup1) + i(vwbl1) + i(vwblb1) + i(vrbl1))
print i0_pa i1_pa

* Accept only opposite states within 10% of the rails
let held0 = (q0_v lt 0.1 * v(vdd0)) and (qb0_v gt 0.9 * v(vdd0))
let held1 = (q1_v gt 0.9 * v(vdd1)) and (qb1_v lt 0.1 * v(vdd1))
if held0 and held1
  let leak_pa = i0_pa
  if i1_pa gt i0_pa
    let leak_pa = i1_pa
  end
  print leak_pa
else
  echo Error: leak state check failed because the cells are not in opposite full-rail states
  quit 1
end
.endc
"}
