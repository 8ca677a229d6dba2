v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 -120 60 -100 60 {}
L 4 100 -40 120 -40 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=IMP dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=VCON dir=in}
B 5 117.5 -42.5 122.5 -37.5 {name=SH dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -122.5 37.5 -117.5 42.5 {name=NBIAS dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=PBIAS dir=in}
T {@symname} -60 -10 0 0 0.25 0.25 {}
T {@name} 60 -110 0 0 0.2 0.2 {}
T {IMP} -95 -47 0 0 0.2 0.2 {}
T {VCON} -95 -7 0 0 0.2 0.2 {}
T {NBIAS} -95 33 0 0 0.2 0.2 {}
T {PBIAS} -95 53 0 0 0.2 0.2 {}
T {SH} 70 -47 0 0 0.2 0.2 {}
T {VDD} 5 -77 0 0 0.2 0.2 {}
T {VSS} 5 60 0 0 0.2 0.2 {}
