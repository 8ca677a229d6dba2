v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 100 -60 100 60 {}
L 4 100 60 -100 60 {}
L 4 -100 60 -100 -60 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 117.5 -22.5 122.5 -17.5 {name=NBIAS dir=out}
B 5 117.5 17.5 122.5 22.5 {name=PBIAS dir=out}
T {@symname} -60 0 0 0 0.25 0.25 {}
T {@name} 60 -90 0 0 0.2 0.2 {}
T {NBIAS} 50 -27 0 0 0.2 0.2 {}
T {PBIAS} 50 13 0 0 0.2 0.2 {}
T {VDD} 5 -57 0 0 0.2 0.2 {}
T {VSS} 5 40 0 0 0.2 0.2 {}
