v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 40 -60 40 {}
L 4 -40 -100 -40 -80 {}
L 4 0 -100 0 -80 {}
L 4 40 -100 40 -80 {}
L 4 60 -40 80 -40 {}
L 4 60 40 80 40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=WWL dir=in}
B 5 -42.5 -102.5 -37.5 -97.5 {name=WBL dir=inout}
B 5 -2.5 -102.5 2.5 -97.5 {name=WBLB dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=RWL dir=in}
B 5 37.5 -102.5 42.5 -97.5 {name=RBL dir=out}
B 5 77.5 -42.5 82.5 -37.5 {name=VDD dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=VSS dir=inout}
T {WWL} -55 -45 0 0 0.2 0.2 {}
T {RWL} -55 35 0 0 0.2 0.2 {}
T {WBL} -47.5 -75 0 0 0.2 0.2 {}
T {WBLB} -12.5 -75 0 0 0.2 0.2 {}
T {RBL} 30 -75 0 0 0.2 0.2 {}
T {VDD} 55 -45 0 1 0.2 0.2 {}
T {VSS} 55 35 0 1 0.2 0.2 {}
T {@symname} 0 -10 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 15 0 0 0.2 0.2 {hcenter=true}
