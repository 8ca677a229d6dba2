v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 0 -80 0 {}
L 4 80 0 100 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=SH dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=ANT dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=NBIAS dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=PBIAS dir=in}
T {SH} -75 -6 0 0 0.2 0.2 {}
T {ANT} 50 -6 0 0 0.2 0.2 {}
T {VDD} 4 -58 0 0 0.2 0.2 {}
T {VSS} 4 44 0 0 0.2 0.2 {}
T {NBIAS} -75 -46 0 0 0.2 0.2 {}
T {PBIAS} -75 34 0 0 0.2 0.2 {}
T {@symname} -40 -30 0 0 0.25 0.25 {}
T {@name} 30 -80 0 0 0.2 0.2 {}
