v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {crave8t hold butterfly} -120 -520 0 0 0.6 0.6 {}
T {The latch stays closed. Q and then QB are forced through resistors that switch between 1 mOhm and 1e18 Ohm,
with the write bitlines first at VDD and then at VSS.} -120 -460 0 0 0.3 0.3 {}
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
C {devices/vsource.sym} 200 250 0 0 {name=vrbl value="\{vdd\}" savecurrent=false}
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
value=".param vdd=0.4 vbl=\{vdd\} rq=1m rqb=1e18
.csparam sweep_top=\{vdd\}

* Force Q, then QB
vforceq forceq 0 0
rforceq forceq xdut.q \{rq\}
vforceqb forceqb 0 0
rforceqb forceqb xdut.qb \{rqb\}

.control
* Sweep both sides with the write bitlines at VDD
dc vforceq 0 $&sweep_top 1m
wrdata forward_vdd.txt v(xdut.qb)
alterparam rq=1e18
alterparam rqb=1m
reset
dc vforceqb 0 $&sweep_top 1m
wrdata backward_vdd.txt v(xdut.q)

* Repeat with the write bitlines at VSS
alterparam vbl=0
alterparam rq=1m
alterparam rqb=1e18
reset
dc vforceq 0 $&sweep_top 1m
wrdata forward_vss.txt v(xdut.qb)
alterparam rq=1e18
alterparam rqb=1m
reset
dc vforceqb 0 $&sweep_top 1m
wrdata backward_vss.txt v(xdut.q)
.endc
"}
