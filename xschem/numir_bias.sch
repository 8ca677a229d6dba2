v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} -360 -320 0 0 {name=p3 lab=NBIAS}
C {devices/opin.sym} -360 -280 0 0 {name=p4 lab=PBIAS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RN w=1e-6 l=7.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=NBIAS}
T {about 2 kohm: 200 uA into MN at tt} 20 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l3 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} -20 200 0 0 {name=l4 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 20 230 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 200 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {replica diode, 100 uA/um} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MNP l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 0 {name=l7 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 280 200 0 0 {name=l8 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 320 230 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 200 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {half of MN: 100 uA} 340 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPP l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=l12 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 320 30 0 0 {name=l13 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 320 0 0 0 {name=l14 sig_type=std_logic lab=VDD}
T {PMOS diode, 50 uA/um} 340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=CN model=cap_cmim w=18.26e-6 l=18.26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 170 0 0 {name=l15 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 600 230 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {500 fF decoupling} 620 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CP model=cap_cmim w=18.26e-6 l=18.26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 30 0 0 {name=l18 sig_type=std_logic lab=PBIAS}
T {500 fF decoupling} 620 -60 0 0 0.2 0.2 {}
