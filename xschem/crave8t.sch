v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N 120 -430 120 -450 {lab=VDD}
C {devices/lab_pin.sym} 120 -450 3 0 {name=lMPLS sig_type=std_logic lab=VDD}
N 40 -400 80 -400 {lab=QB}
C {devices/lab_pin.sym} 40 -400 0 0 {name=lMPLG sig_type=std_logic lab=QB}
N 120 -370 120 -350 {lab=Q}
C {devices/lab_pin.sym} 120 -350 1 0 {name=lMPLD sig_type=std_logic lab=Q}
N 120 -400 160 -400 {lab=VDD}
C {devices/lab_pin.sym} 160 -400 2 0 {name=lMPLB sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 -400 0 0 {name=MPL
W=0.42
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 120 -230 120 -250 {lab=Q}
C {devices/lab_pin.sym} 120 -250 3 0 {name=lMNLD sig_type=std_logic lab=Q}
N 40 -200 80 -200 {lab=QB}
C {devices/lab_pin.sym} 40 -200 0 0 {name=lMNLG sig_type=std_logic lab=QB}
N 120 -170 120 -150 {lab=VSS}
C {devices/lab_pin.sym} 120 -150 1 0 {name=lMNLS sig_type=std_logic lab=VSS}
N 120 -200 160 -200 {lab=VSS}
C {devices/lab_pin.sym} 160 -200 2 0 {name=lMNLB sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 -200 0 0 {name=MNL
W=0.84
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 420 -430 420 -450 {lab=VDD}
C {devices/lab_pin.sym} 420 -450 3 0 {name=lMPRS sig_type=std_logic lab=VDD}
N 340 -400 380 -400 {lab=Q}
C {devices/lab_pin.sym} 340 -400 0 0 {name=lMPRG sig_type=std_logic lab=Q}
N 420 -370 420 -350 {lab=QB}
C {devices/lab_pin.sym} 420 -350 1 0 {name=lMPRD sig_type=std_logic lab=QB}
N 420 -400 460 -400 {lab=VDD}
C {devices/lab_pin.sym} 460 -400 2 0 {name=lMPRB sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MPR
W=0.42
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 420 -230 420 -250 {lab=QB}
C {devices/lab_pin.sym} 420 -250 3 0 {name=lMNRD sig_type=std_logic lab=QB}
N 340 -200 380 -200 {lab=Q}
C {devices/lab_pin.sym} 340 -200 0 0 {name=lMNRG sig_type=std_logic lab=Q}
N 420 -170 420 -150 {lab=VSS}
C {devices/lab_pin.sym} 420 -150 1 0 {name=lMNRS sig_type=std_logic lab=VSS}
N 420 -200 460 -200 {lab=VSS}
C {devices/lab_pin.sym} 460 -200 2 0 {name=lMNRB sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=MNR
W=0.84
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N -130 -330 -130 -350 {lab=WBL}
C {devices/lab_pin.sym} -130 -350 3 0 {name=lMALD sig_type=std_logic lab=WBL}
N -210 -300 -170 -300 {lab=WWL}
C {devices/lab_pin.sym} -210 -300 0 0 {name=lMALG sig_type=std_logic lab=WWL}
N -130 -270 -130 -250 {lab=Q}
C {devices/lab_pin.sym} -130 -250 1 0 {name=lMALS sig_type=std_logic lab=Q}
N -130 -300 -90 -300 {lab=VSS}
C {devices/lab_pin.sym} -90 -300 2 0 {name=lMALB sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -150 -300 0 0 {name=MAL
W=1.5
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 670 -330 670 -350 {lab=WBLB}
C {devices/lab_pin.sym} 670 -350 3 0 {name=lMARD sig_type=std_logic lab=WBLB}
N 590 -300 630 -300 {lab=WWL}
C {devices/lab_pin.sym} 590 -300 0 0 {name=lMARG sig_type=std_logic lab=WWL}
N 670 -270 670 -250 {lab=QB}
C {devices/lab_pin.sym} 670 -250 1 0 {name=lMARS sig_type=std_logic lab=QB}
N 670 -300 710 -300 {lab=VSS}
C {devices/lab_pin.sym} 710 -300 2 0 {name=lMARB sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 650 -300 0 0 {name=MAR
W=1.5
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 920 -230 920 -250 {lab=RX}
C {devices/lab_pin.sym} 920 -250 3 0 {name=lMRGD sig_type=std_logic lab=RX}
N 840 -200 880 -200 {lab=Q}
C {devices/lab_pin.sym} 840 -200 0 0 {name=lMRGG sig_type=std_logic lab=Q}
N 920 -170 920 -150 {lab=VSS}
C {devices/lab_pin.sym} 920 -150 1 0 {name=lMRGS sig_type=std_logic lab=VSS}
N 920 -200 960 -200 {lab=VSS}
C {devices/lab_pin.sym} 960 -200 2 0 {name=lMRGB sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 -200 0 0 {name=MRG
W=1.0
L=0.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 920 -430 920 -450 {lab=RBL}
C {devices/lab_pin.sym} 920 -450 3 0 {name=lMRAD sig_type=std_logic lab=RBL}
N 840 -400 880 -400 {lab=RWL}
C {devices/lab_pin.sym} 840 -400 0 0 {name=lMRAG sig_type=std_logic lab=RWL}
N 920 -370 920 -350 {lab=RX}
C {devices/lab_pin.sym} 920 -350 1 0 {name=lMRAS sig_type=std_logic lab=RX}
N 920 -400 960 -400 {lab=VSS}
C {devices/lab_pin.sym} 960 -400 2 0 {name=lMRAB sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 -400 0 0 {name=MRA
W=1.0
L=0.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/ipin.sym} -400 -500 0 0 {name=p1 lab=WWL}
C {devices/iopin.sym} -400 -460 0 0 {name=p2 lab=WBL}
C {devices/iopin.sym} -400 -420 0 0 {name=p3 lab=WBLB}
C {devices/ipin.sym} -400 -380 0 0 {name=p4 lab=RWL}
C {devices/opin.sym} -400 -340 0 0 {name=p5 lab=RBL}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 -260 0 0 {name=p7 lab=VSS}
