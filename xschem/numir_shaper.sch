v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=IMP}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=VCON}
C {devices/opin.sym} -360 -320 0 0 {name=p3 lab=SH}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=VSS}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=NBIAS}
C {devices/ipin.sym} -400 -160 0 0 {name=p7 lab=PBIAS}
T {numir_shaper: five RC differentiators between four CS amplifiers, loads steered by VCON} -400 -560 0 0 0.2 0.2 {}
T {VCON_HIGH 1.1 V: the tail MT adds to the load current, the loads reach triode, low drain resistance: every section differentiates} -400 -535 0 0 0.2 0.2 {}
T {VCON_LOW 0.2 V: base current MT0 only, loads and amplifiers saturated, drain poles fall: one order less} -400 -510 0 0 0.2 0.2 {}
T {Gates at NBIAS through 2.2 kohm per stage: each amplifier at the replica density. PBIAS is not used.} -400 -485 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 600 0 0 {name=RBT w=0.5e-6 l=4.23e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -400 570 0 0 {name=l1 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} -400 630 0 0 {name=l2 sig_type=std_logic lab=BT}
T {tail gate fed from the replica through 2.2 kohm} -380 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -250 600 0 0 {name=CBT model=cap_cmim w=18.26e-6 l=18.26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -250 570 0 0 {name=l3 sig_type=std_logic lab=BT}
C {devices/lab_pin.sym} -250 630 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {tail gate decoupling 500 fF} -230 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 600 0 0 {name=MT0 l=0.13e-6 w=2.3e-6 ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -80 570 0 0 {name=l5 sig_type=std_logic lab=PX}
C {devices/lab_pin.sym} -80 630 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -120 600 0 0 {name=l7 sig_type=std_logic lab=BT}
C {devices/lab_pin.sym} -80 600 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {base current 2.3 um at the replica density} -60 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MT l=0.13e-6 w=1.107e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 0 {name=l9 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 220 630 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 600 0 0 {name=l11 sig_type=std_logic lab=BT}
C {devices/lab_pin.sym} 220 600 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {steered tail 1.1 um at the replica density} 240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=MV l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 370 0 0 {name=l13 sig_type=std_logic lab=PX}
C {devices/lab_pin.sym} 520 430 0 0 {name=l14 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 480 400 0 0 {name=l15 sig_type=std_logic lab=VCON}
C {devices/lab_pin.sym} 520 400 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {steering pair 2 um: Vgs near 0.7 V keeps ST low for PX} 540 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MR l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 430 0 0 {name=l18 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 780 400 0 0 {name=l19 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 820 400 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {matched half on VREF, dumps the tail at V_CON low} 840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 400 0 0 {name=RV1 w=0.5e-6 l=48.08e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 370 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1100 430 0 0 {name=l22 sig_type=std_logic lab=VREF}
T {VREF divider 25k / 15k: 0.375 VDD} 1120 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 600 0 0 {name=RV2 w=0.5e-6 l=28.85e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 570 0 0 {name=l23 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1100 630 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1250 600 0 0 {name=CVR model=cap_cmim w=14.14e-6 l=14.14e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1250 570 0 0 {name=l25 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1250 630 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {VREF decoupling 300 fF} 1270 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=MPX l=0.13e-6 w=10e-6 ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l28 sig_type=std_logic lab=PX}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l29 sig_type=std_logic lab=PX}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l30 sig_type=std_logic lab=VDD}
T {diode 10 um at low density: PX high enough for the pair} 1540 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=MPY l=0.13e-6 w=10e-6 ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l32 sig_type=std_logic lab=NX}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l33 sig_type=std_logic lab=PX}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l34 sig_type=std_logic lab=VDD}
T {mirror of MPX into MND} 1840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 700 0 0 {name=MND l=1.0e-6 w=30e-6 ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 670 0 0 {name=l35 sig_type=std_logic lab=NXD}
C {devices/lab_pin.sym} 1820 730 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 700 0 0 {name=l37 sig_type=std_logic lab=NX}
C {devices/lab_pin.sym} 1820 700 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {diode 30 um, L 1.0 um} 1840 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1950 550 0 0 {name=RND w=0.5e-6 l=1.54e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1950 520 0 0 {name=l39 sig_type=std_logic lab=NX}
C {devices/lab_pin.sym} 1950 580 0 0 {name=l40 sig_type=std_logic lab=NXD}
T {800 ohm: lowers the Vds of MND to that of MNS (PG)} 1970 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 700 0 0 {name=MNS l=1.0e-6 w=30e-6 ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 670 0 0 {name=l41 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 2120 730 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2080 700 0 0 {name=l43 sig_type=std_logic lab=NX}
C {devices/lab_pin.sym} 2120 700 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {sink of the load diode, L 1.0 um: its Vds (PG) is far under that of MND} 2140 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2250 700 0 0 {name=CNX model=cap_cmim w=14.14e-6 l=14.14e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2250 670 0 0 {name=l45 sig_type=std_logic lab=NX}
C {devices/lab_pin.sym} 2250 730 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {NX decoupling 300 fF} 2270 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 400 0 0 {name=MPD l=0.13e-6 w=2e-6 ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 370 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2420 430 0 0 {name=l48 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l49 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 2420 400 0 0 {name=l50 sig_type=std_logic lab=VDD}
T {load mirror diode 2 um} 2440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C1 model=cap_cmim w=3.94e-6 l=3.94e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l51 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 300 30 0 0 {name=l52 sig_type=std_logic lab=IMP}
T {C1 23 fF section capacitor, bottom plate on IMP} 320 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 150 0 0 {name=CBP1 model=cparasitic C=0.62f spiceprefix=X}
C {devices/lab_pin.sym} 300 120 0 0 {name=l53 sig_type=std_logic lab=IMP}
C {devices/lab_pin.sym} 300 180 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {bottom-plate estimate of C1} 320 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 450 100 0 0 {name=R1 w=1e-6 l=1.41e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 450 70 0 0 {name=l55 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 450 130 0 0 {name=l56 sig_type=std_logic lab=B1}
T {R1 436 ohm to B1} 470 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 250 0 0 {name=RB1 w=0.5e-6 l=4.23e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 220 0 0 {name=l57 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 600 280 0 0 {name=l58 sig_type=std_logic lab=B1}
T {gate bias from the replica through 2.2 kohm} 620 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 750 250 0 0 {name=CB1 model=cap_cmim w=36.51e-6 l=36.51e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 750 220 0 0 {name=l59 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 750 280 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {2000 fF: B1 at AC ground} 770 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 250 0 0 {name=CWG1 model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 900 220 0 0 {name=l61 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 900 280 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {wire estimate} 920 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 300 0 0 {name=MA1 l=0.13e-6 w=16e-6 ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1070 270 0 0 {name=l63 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1070 330 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1030 300 0 0 {name=l65 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 1070 300 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {A1 16 um, L 0.13: replica density} 1090 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 50 0 0 {name=MP1 l=0.13e-6 w=20e-6 ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1070 20 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1070 80 0 0 {name=l68 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1030 50 0 0 {name=l69 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 1070 50 0 0 {name=l70 sig_type=std_logic lab=VDD}
T {load 20 um, mirror of MPD} 1090 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1250 -150 0 0 {name=RPG1 w=0.5e-6 l=4.23e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1250 -180 0 0 {name=l71 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1250 -120 0 0 {name=l72 sig_type=std_logic lab=P1}
T {load gate fed from PG through 2.2 kohm: isolates the stages} 1270 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1250 50 0 0 {name=CPG1 model=cap_cmim w=25.82e-6 l=25.82e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1250 20 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1250 80 0 0 {name=l74 sig_type=std_logic lab=P1}
T {1000 fF: load gate decoupled at stage 1} 1270 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 50 0 0 {name=RDA1 w=0.5e-6 l=5.56e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 20 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1400 80 0 0 {name=l76 sig_type=std_logic lab=D1}
T {drain divider 3030 / 1490: 0.40 V, 1.0 kohm} 1420 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 250 0 0 {name=RDB1 w=0.5e-6 l=2.60e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 220 0 0 {name=l77 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1400 280 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 250 0 0 {name=CWD1 model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 1500 220 0 0 {name=l79 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1500 280 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {wire estimate} 1520 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C2 model=cap_cmim w=4.27e-6 l=4.27e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l81 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l82 sig_type=std_logic lab=D1}
T {C2 27 fF section capacitor, bottom plate on D1} 1620 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 150 0 0 {name=CBP2 model=cparasitic C=0.73f spiceprefix=X}
C {devices/lab_pin.sym} 1600 120 0 0 {name=l83 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1600 180 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {bottom-plate estimate of C2} 1620 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1750 100 0 0 {name=R2 w=1e-6 l=1.33e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1750 70 0 0 {name=l85 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 1750 130 0 0 {name=l86 sig_type=std_logic lab=B2}
T {R2 417 ohm to B2} 1770 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1900 250 0 0 {name=RB2 w=0.5e-6 l=4.23e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1900 220 0 0 {name=l87 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 1900 280 0 0 {name=l88 sig_type=std_logic lab=B2}
T {gate bias from the replica through 2.2 kohm} 1920 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2050 250 0 0 {name=CB2 model=cap_cmim w=36.51e-6 l=36.51e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2050 220 0 0 {name=l89 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 2050 280 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {2000 fF: B2 at AC ground} 2070 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2200 250 0 0 {name=CWG2 model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 2200 220 0 0 {name=l91 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 2200 280 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {wire estimate} 2220 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2350 300 0 0 {name=MA2 l=0.13e-6 w=16e-6 ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2370 270 0 0 {name=l93 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 2370 330 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2330 300 0 0 {name=l95 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 2370 300 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {A2 16 um, L 0.13: replica density} 2390 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2350 50 0 0 {name=MP2 l=0.13e-6 w=20e-6 ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2370 20 0 0 {name=l97 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2370 80 0 0 {name=l98 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 2330 50 0 0 {name=l99 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 2370 50 0 0 {name=l100 sig_type=std_logic lab=VDD}
T {load 20 um, mirror of MPD} 2390 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2550 -150 0 0 {name=RPG2 w=0.5e-6 l=4.23e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2550 -180 0 0 {name=l101 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 2550 -120 0 0 {name=l102 sig_type=std_logic lab=P2}
T {load gate fed from PG through 2.2 kohm: isolates the stages} 2570 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2550 50 0 0 {name=CPG2 model=cap_cmim w=25.82e-6 l=25.82e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2550 20 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2550 80 0 0 {name=l104 sig_type=std_logic lab=P2}
T {1000 fF: load gate decoupled at stage 2} 2570 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2700 50 0 0 {name=RDA2 w=0.5e-6 l=5.56e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2700 20 0 0 {name=l105 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2700 80 0 0 {name=l106 sig_type=std_logic lab=D2}
T {drain divider 3030 / 1490: 0.40 V, 1.0 kohm} 2720 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2700 250 0 0 {name=RDB2 w=0.5e-6 l=2.60e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2700 220 0 0 {name=l107 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 2700 280 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2800 250 0 0 {name=CWD2 model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 2800 220 0 0 {name=l109 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 2800 280 0 0 {name=l110 sig_type=std_logic lab=VSS}
T {wire estimate} 2820 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2900 0 0 0 {name=C3 model=cap_cmim w=4.66e-6 l=4.66e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2900 -30 0 0 {name=l111 sig_type=std_logic lab=G3}
C {devices/lab_pin.sym} 2900 30 0 0 {name=l112 sig_type=std_logic lab=D2}
T {C3 33 fF section capacitor, bottom plate on D2} 2920 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2900 150 0 0 {name=CBP3 model=cparasitic C=0.87f spiceprefix=X}
C {devices/lab_pin.sym} 2900 120 0 0 {name=l113 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 2900 180 0 0 {name=l114 sig_type=std_logic lab=VSS}
T {bottom-plate estimate of C3} 2920 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3050 100 0 0 {name=R3 w=1e-6 l=1.22e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3050 70 0 0 {name=l115 sig_type=std_logic lab=G3}
C {devices/lab_pin.sym} 3050 130 0 0 {name=l116 sig_type=std_logic lab=B3}
T {R3 388 ohm to B3} 3070 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3200 250 0 0 {name=RB3 w=0.5e-6 l=4.23e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3200 220 0 0 {name=l117 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 3200 280 0 0 {name=l118 sig_type=std_logic lab=B3}
T {gate bias from the replica through 2.2 kohm} 3220 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3350 250 0 0 {name=CB3 model=cap_cmim w=36.51e-6 l=36.51e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3350 220 0 0 {name=l119 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 3350 280 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {2000 fF: B3 at AC ground} 3370 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3500 250 0 0 {name=CWG3 model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 3500 220 0 0 {name=l121 sig_type=std_logic lab=G3}
C {devices/lab_pin.sym} 3500 280 0 0 {name=l122 sig_type=std_logic lab=VSS}
T {wire estimate} 3520 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3650 300 0 0 {name=MA3 l=0.13e-6 w=16e-6 ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3670 270 0 0 {name=l123 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 3670 330 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3630 300 0 0 {name=l125 sig_type=std_logic lab=G3}
C {devices/lab_pin.sym} 3670 300 0 0 {name=l126 sig_type=std_logic lab=VSS}
T {A3 16 um, L 0.13: replica density} 3690 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3650 50 0 0 {name=MP3 l=0.13e-6 w=20e-6 ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3670 20 0 0 {name=l127 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3670 80 0 0 {name=l128 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 3630 50 0 0 {name=l129 sig_type=std_logic lab=P3}
C {devices/lab_pin.sym} 3670 50 0 0 {name=l130 sig_type=std_logic lab=VDD}
T {load 20 um, mirror of MPD} 3690 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3850 -150 0 0 {name=RPG3 w=0.5e-6 l=4.23e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3850 -180 0 0 {name=l131 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 3850 -120 0 0 {name=l132 sig_type=std_logic lab=P3}
T {load gate fed from PG through 2.2 kohm: isolates the stages} 3870 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3850 50 0 0 {name=CPG3 model=cap_cmim w=25.82e-6 l=25.82e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3850 20 0 0 {name=l133 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3850 80 0 0 {name=l134 sig_type=std_logic lab=P3}
T {1000 fF: load gate decoupled at stage 3} 3870 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4000 50 0 0 {name=RDA3 w=0.5e-6 l=5.56e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4000 20 0 0 {name=l135 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4000 80 0 0 {name=l136 sig_type=std_logic lab=D3}
T {drain divider 3030 / 1490: 0.40 V, 1.0 kohm} 4020 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4000 250 0 0 {name=RDB3 w=0.5e-6 l=2.60e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4000 220 0 0 {name=l137 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 4000 280 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4100 250 0 0 {name=CWD3 model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 4100 220 0 0 {name=l139 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 4100 280 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {wire estimate} 4120 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4200 0 0 0 {name=C4 model=cap_cmim w=6.29e-6 l=6.29e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4200 -30 0 0 {name=l141 sig_type=std_logic lab=G4}
C {devices/lab_pin.sym} 4200 30 0 0 {name=l142 sig_type=std_logic lab=D3}
T {C4 59 fF section capacitor, bottom plate on D3} 4220 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4200 150 0 0 {name=CBP4 model=cparasitic C=1.58f spiceprefix=X}
C {devices/lab_pin.sym} 4200 120 0 0 {name=l143 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 4200 180 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {bottom-plate estimate of C4} 4220 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4350 100 0 0 {name=R4 w=1e-6 l=1.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4350 70 0 0 {name=l145 sig_type=std_logic lab=G4}
C {devices/lab_pin.sym} 4350 130 0 0 {name=l146 sig_type=std_logic lab=B4}
T {R4 330 ohm to B4, one square} 4370 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4500 250 0 0 {name=RB4 w=0.5e-6 l=4.23e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4500 220 0 0 {name=l147 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 4500 280 0 0 {name=l148 sig_type=std_logic lab=B4}
T {gate bias from the replica through 2.2 kohm} 4520 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4650 250 0 0 {name=CB4 model=cap_cmim w=36.51e-6 l=36.51e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4650 220 0 0 {name=l149 sig_type=std_logic lab=B4}
C {devices/lab_pin.sym} 4650 280 0 0 {name=l150 sig_type=std_logic lab=VSS}
T {2000 fF: B4 at AC ground} 4670 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4800 250 0 0 {name=CWG4 model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 4800 220 0 0 {name=l151 sig_type=std_logic lab=G4}
C {devices/lab_pin.sym} 4800 280 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {wire estimate} 4820 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4950 300 0 0 {name=MA4 l=0.13e-6 w=20e-6 ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4970 270 0 0 {name=l153 sig_type=std_logic lab=D4}
C {devices/lab_pin.sym} 4970 330 0 0 {name=l154 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4930 300 0 0 {name=l155 sig_type=std_logic lab=G4}
C {devices/lab_pin.sym} 4970 300 0 0 {name=l156 sig_type=std_logic lab=VSS}
T {A4 20 um, L 0.13: replica density} 4990 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4950 50 0 0 {name=MP4 l=0.13e-6 w=24e-6 ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4970 20 0 0 {name=l157 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4970 80 0 0 {name=l158 sig_type=std_logic lab=D4}
C {devices/lab_pin.sym} 4930 50 0 0 {name=l159 sig_type=std_logic lab=P4}
C {devices/lab_pin.sym} 4970 50 0 0 {name=l160 sig_type=std_logic lab=VDD}
T {load 24 um, mirror of MPD} 4990 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5150 -150 0 0 {name=RPG4 w=0.5e-6 l=4.23e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 5150 -180 0 0 {name=l161 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 5150 -120 0 0 {name=l162 sig_type=std_logic lab=P4}
T {load gate fed from PG through 2.2 kohm: isolates the stages} 5170 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5150 50 0 0 {name=CPG4 model=cap_cmim w=25.82e-6 l=25.82e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 5150 20 0 0 {name=l163 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5150 80 0 0 {name=l164 sig_type=std_logic lab=P4}
T {1000 fF: load gate decoupled at stage 4} 5170 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5300 50 0 0 {name=RDA4 w=0.5e-6 l=5.56e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 5300 20 0 0 {name=l165 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5300 80 0 0 {name=l166 sig_type=std_logic lab=D4}
T {drain divider 3030 / 1490: 0.40 V, 1.0 kohm} 5320 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5300 250 0 0 {name=RDB4 w=0.5e-6 l=2.60e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 5300 220 0 0 {name=l167 sig_type=std_logic lab=D4}
C {devices/lab_pin.sym} 5300 280 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 5400 250 0 0 {name=CWD4 model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 5400 220 0 0 {name=l169 sig_type=std_logic lab=D4}
C {devices/lab_pin.sym} 5400 280 0 0 {name=l170 sig_type=std_logic lab=VSS}
T {wire estimate} 5420 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5500 0 0 0 {name=C5 model=cap_cmim w=6.83e-6 l=6.83e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 5500 -30 0 0 {name=l171 sig_type=std_logic lab=SH}
C {devices/lab_pin.sym} 5500 30 0 0 {name=l172 sig_type=std_logic lab=D4}
T {C5 70 fF section capacitor, bottom plate on D4: more signal into the driver} 5520 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5500 150 0 0 {name=CBP5 model=cparasitic C=1.87f spiceprefix=X}
C {devices/lab_pin.sym} 5500 120 0 0 {name=l173 sig_type=std_logic lab=D4}
C {devices/lab_pin.sym} 5500 180 0 0 {name=l174 sig_type=std_logic lab=VSS}
T {bottom-plate estimate of C5} 5520 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5650 100 0 0 {name=R5 w=1e-6 l=6.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 5650 70 0 0 {name=l175 sig_type=std_logic lab=SH}
C {devices/lab_pin.sym} 5650 130 0 0 {name=l176 sig_type=std_logic lab=VSS}
T {R5 1.74 kohm to VSS} 5670 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5800 100 0 0 {name=R5a w=1e-6 l=6.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 5800 70 0 0 {name=l177 sig_type=std_logic lab=SH}
C {devices/lab_pin.sym} 5800 130 0 0 {name=l178 sig_type=std_logic lab=VSS}
T {in parallel with R5: 870 ohm, which raises SH by a third on the extracted core; the last corner falls to about 1.5 GHz with the driver input} 5820 40 0 0 0.2 0.2 {}
