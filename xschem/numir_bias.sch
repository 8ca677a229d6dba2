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
T {numir_bias: Vgs/R reference, the replica gate NBIAS forced across RREF by the loop MN1, MN3, MP3, MP2} -400 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13e-6 w=12e-6 ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {MP1 6 x 2 um at 8 uA/um: 100 uA into MN1} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN1 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l5 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 20 230 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {MN1 replica 1 um at 100 uA/um} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP2 l=0.13e-6 w=12e-6 ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=l10 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 320 30 0 0 {name=l11 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 320 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {MP2 as MP1: wide, so it stays saturated under NBIAS at slow_cold} 340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 200 0 0 {name=RREF w=1e-6 l=30.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 170 0 0 {name=l13 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 320 230 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {RREF about 8 kohm: Vgs of MN1 at 100 uA} 340 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP3 l=0.13e-6 w=6e-6 ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l16 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 620 30 0 0 {name=l17 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 620 0 0 0 {name=l18 sig_type=std_logic lab=VDD}
T {MP3 diode 3 x 2 um, 50 uA} 640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MN3 l=0.13e-6 w=5e-6 ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l19 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 580 200 0 0 {name=l20 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 620 230 0 0 {name=l21 sig_type=std_logic lab=S3}
C {devices/lab_pin.sym} 620 200 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {MN3 5 x 1 um at 10 uA/um: loop inversion} 640 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 330 0 0 {name=RS3 w=0.5e-6 l=7.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 620 300 0 0 {name=l23 sig_type=std_logic lab=S3}
C {devices/lab_pin.sym} 620 360 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {RS3 4 kohm: caps MN3 so PG cannot latch low} 640 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MP5 l=0.13e-6 w=6e-6 ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 0 0 0 {name=l26 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 920 30 0 0 {name=l27 sig_type=std_logic lab=NL}
C {devices/lab_pin.sym} 920 0 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {MP5 as MP3: 50 uA} 940 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MN5 l=0.13e-6 w=5e-6 ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 0 {name=l29 sig_type=std_logic lab=NL}
C {devices/lab_pin.sym} 880 200 0 0 {name=l30 sig_type=std_logic lab=NL}
C {devices/lab_pin.sym} 920 230 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 200 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {MN5 diode 5 x 1 um at 10 uA/um} 940 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MN4 l=0.13e-6 w=10e-6 ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l33 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l34 sig_type=std_logic lab=NL}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {MN4 twice MN5: 100 uA, low density for headroom under MP4} 1240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP4 l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l38 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l39 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {MP4 PMOS diode 2 um at 50 uA/um} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MSU l=5e-6 w=0.15e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l43 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {start-up pull-up, a few uA} 1540 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MSD l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l45 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l46 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {clears ST once NBIAS is up} 1540 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MSK l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l49 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l50 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {kick: pulls PG down while ST is high} 1840 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 200 0 0 {name=CN model=cap_cmim w=18.26e-6 l=18.26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 170 0 0 {name=l53 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 2100 230 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {CN 500 fF: kept small, NBIAS must stay faster than Y} 2120 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 400 0 0 {name=CY model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 370 0 0 {name=l55 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 2100 430 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {CY 4 pF: dominant pole, below the local MP1 path} 2120 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 0 0 0 {name=CP model=cap_cmim w=18.26e-6 l=18.26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l57 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l58 sig_type=std_logic lab=VDD}
T {CP 500 fF to VDD} 2120 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 200 0 0 {name=CWN model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 2400 170 0 0 {name=l59 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 2400 230 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {wire load} 2420 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 200 0 0 {name=CWP model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 2500 170 0 0 {name=l61 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 2500 230 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {wire load} 2520 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 200 0 0 {name=CWY model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2600 170 0 0 {name=l63 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 2600 230 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {wire load} 2620 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2700 200 0 0 {name=CWG model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2700 170 0 0 {name=l65 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 2700 230 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {wire load} 2720 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 0 0 0 {name=CBP model=cparasitic C=13f spiceprefix=X}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {CP bottom plate} 2420 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 0 0 0 {name=MP6 l=0.13e-6 w=36e-6 ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 -30 0 0 {name=l201 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l202 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 2720 30 0 0 {name=l203 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 2720 0 0 0 {name=l204 sig_type=std_logic lab=VDD}
T {three copies of MP2: the consumers decoupling (about 17 pF) stays outside the loop and charges in about 40 ns} 2740 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 200 0 0 {name=MN6 l=0.13e-6 w=3e-6 ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 170 0 0 {name=l205 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 2680 200 0 0 {name=l206 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 2720 230 0 0 {name=l207 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2720 200 0 0 {name=l208 sig_type=std_logic lab=VSS}
T {output replica, three MN1 at the density of MN1} 2740 140 0 0 0.2 0.2 {}
