v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
numir_driver.sch   antenna driver
------------------------------------------------------------} -300 -760 0 0 0.3 0.3 {}
T {SH -C1- stage 1 (self-biased, RF1) -C2- stage 2 -C3- stage 3 -C4- stage 4 -C7- stage 5 -CN/CP- output inverter MN/MP -C6- ANT
Stages 1-3 run from VDDF, a local rail filtered by RRAIL and CRAIL.
Stages 2-5 and MN draw their current from NBIAS. MP follows through the slow divider RFO/RFG.
PBIAS is not used by this cut.
bench/stability.tcl breaks the loops at XRF1 and XRFO by these names, at their first pin.} -300 -640 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -460 0 0 {name=p1 lab=SH}
C {devices/opin.sym} -300 -420 0 0 {name=p2 lab=ANT}
C {devices/iopin.sym} -300 -380 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -300 -340 0 0 {name=p4 lab=VSS}
C {devices/ipin.sym} -300 -300 0 0 {name=p5 lab=NBIAS}
C {devices/ipin.sym} -300 -260 0 0 {name=p6 lab=PBIAS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=30.00e-6 l=30.00e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=SH}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=g1}
T {C1 cap_cmim 30.00 um square, 1.35 pF, top plate on SH: input coupling, 25 times stage 1's gate; bottom plate on g1 keeps it out of Cin} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 120 0 0 0 {name=CBC1 model=cparasitic C=9.7f spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l3 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 120 30 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {CBC1 9.7 fF: bottom plate of C1} 80 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 120 0 0 {name=M1 l=0.13u w=19.81u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 90 0 0 {name=l5 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 280 120 0 0 {name=l6 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 320 150 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 120 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {M1 19.81u/0.13u, 7 fingers: sets Cin at SH (limit 60 fF)} 260 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 -200 0 0 {name=RL1 w=3.000e-06 l=3.0000e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l9 sig_type=std_logic lab=VDDF}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l10 sig_type=std_logic lab=d1}
T {RL1 rppd 3.00 x 3.00 um, 283 ohm: load; self-biased drain (= gate) near 0.75 V} 280 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 0 0 0 {name=RF1 w=5.000e-07 l=1.7331e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l11 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 640 30 0 0 {name=l12 sig_type=std_logic lab=g1}
T {RF1 rppd 0.50 x 17.33 um, 9.15 kohm: shunt feedback and self-bias of stage 1} 600 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 400 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 300 370 0 0 {name=l13 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 300 430 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {CW1 5 fF: wire load} 260 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 450 400 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 450 370 0 0 {name=l15 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 450 430 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {CW2 5 fF: wire load} 410 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C2 model=cap_cmim w=14.24e-6 l=14.24e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l17 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l18 sig_type=std_logic lab=g2}
T {C2 cap_cmim 14.24 um square, 304 fF, top plate on d1: coupling, 12 times the gate's area; bottom plate on g2} 1160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1320 0 0 0 {name=CBC2 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l19 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {CBC2 3 fF: bottom plate of C2} 1280 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 120 0 0 {name=M2 l=0.13u w=16.44u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 90 0 0 {name=l21 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1480 120 0 0 {name=l22 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 1520 150 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 120 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {M2 16.44u/0.13u, 6 fingers: current set by NBIAS, about 100 uA/um} 1460 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1520 -200 0 0 {name=RL2 w=3.000e-06 l=3.0000e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1520 -230 0 0 {name=l25 sig_type=std_logic lab=VDDF}
C {devices/lab_pin.sym} 1520 -170 0 0 {name=l26 sig_type=std_logic lab=d2}
T {RL2 rppd 3.00 x 3.00 um, 283 ohm: load: gain gm RL and the d2 pole} 1480 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 -200 0 0 {name=RB2 w=5.000e-07 l=4.1000e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 -230 0 0 {name=l27 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 1800 -170 0 0 {name=l28 sig_type=std_logic lab=b2}
T {RB2 rppd 0.50 x 4.10 um, 2.27 kohm: from the shared NBIAS line, at least 2 kohm} 1760 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 120 0 0 {name=CD2 model=cap_cmim w=36.51e-6 l=36.51e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 90 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1800 150 0 0 {name=l30 sig_type=std_logic lab=b2}
T {CD2 cap_cmim 36.51 um square, 2.00 pF, top plate on VSS: local decoupling of b2} 1760 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1920 120 0 0 {name=CBCD2 model=cparasitic C=13.5f spiceprefix=X}
C {devices/lab_pin.sym} 1920 90 0 0 {name=l31 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1920 150 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {CBCD2 13.5 fF: bottom plate of CD2} 1880 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=RG2 w=5.000e-07 l=1.3707e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l33 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l34 sig_type=std_logic lab=g2}
T {RG2 rppd 0.50 x 13.71 um, 7.27 kohm: gate bias; with C2 a high-pass near 64 MHz, under the band} 2060 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 400 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1500 370 0 0 {name=l35 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 1500 430 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {CW3 5 fF: wire load} 1460 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1650 400 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1650 370 0 0 {name=l37 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1650 430 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {CW4 5 fF: wire load} 1610 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 0 0 0 {name=C3 model=cap_cmim w=14.46e-6 l=14.46e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l39 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l40 sig_type=std_logic lab=g3}
T {C3 cap_cmim 14.46 um square, 314 fF, top plate on d2: coupling, 10 times the gate's area; bottom plate on g3} 2360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2520 0 0 0 {name=CBC3 model=cparasitic C=3.1f spiceprefix=X}
C {devices/lab_pin.sym} 2520 -30 0 0 {name=l41 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 2520 30 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {CBC3 3.1 fF: bottom plate of C3} 2480 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 120 0 0 {name=M3 l=0.13u w=19.58u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 90 0 0 {name=l43 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 2680 120 0 0 {name=l44 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 2720 150 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2720 120 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {M3 19.58u/0.13u, 7 fingers: current set by NBIAS, about 100 uA/um} 2660 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2720 -200 0 0 {name=RL3 w=3.000e-06 l=3.0000e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2720 -230 0 0 {name=l47 sig_type=std_logic lab=VDDF}
C {devices/lab_pin.sym} 2720 -170 0 0 {name=l48 sig_type=std_logic lab=d3}
T {RL3 rppd 3.00 x 3.00 um, 283 ohm: load: gain gm RL and the d3 pole} 2680 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 -200 0 0 {name=RB3 w=5.000e-07 l=4.1000e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3000 -230 0 0 {name=l49 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 3000 -170 0 0 {name=l50 sig_type=std_logic lab=b3}
T {RB3 rppd 0.50 x 4.10 um, 2.27 kohm: from the shared NBIAS line, at least 2 kohm} 2960 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 120 0 0 {name=CD3 model=cap_cmim w=36.51e-6 l=36.51e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 90 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3000 150 0 0 {name=l52 sig_type=std_logic lab=b3}
T {CD3 cap_cmim 36.51 um square, 2.00 pF, top plate on VSS: local decoupling of b3} 2960 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3120 120 0 0 {name=CBCD3 model=cparasitic C=13.5f spiceprefix=X}
C {devices/lab_pin.sym} 3120 90 0 0 {name=l53 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 3120 150 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {CBCD3 13.5 fF: bottom plate of CD3} 3080 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3300 0 0 0 {name=RG3 w=5.000e-07 l=6.2520e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3300 -30 0 0 {name=l55 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 3300 30 0 0 {name=l56 sig_type=std_logic lab=g3}
T {RG3 rppd 0.50 x 6.25 um, 3.39 kohm: gate bias; with C3 a high-pass near 130 MHz, under the band} 3260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2700 400 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2700 370 0 0 {name=l57 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 2700 430 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {CW5 5 fF: wire load} 2660 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2850 400 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2850 370 0 0 {name=l59 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 2850 430 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {CW6 5 fF: wire load} 2810 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 0 0 0 {name=C4 model=cap_cmim w=8.65e-6 l=8.65e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 -30 0 0 {name=l61 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 3600 30 0 0 {name=l62 sig_type=std_logic lab=g4}
T {C4 cap_cmim 8.65 um square, 112 fF, top plate on d3: coupling, 3 times the gate's area; bottom plate on g4} 3560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3720 0 0 0 {name=CBC4 model=cparasitic C=1.5f spiceprefix=X}
C {devices/lab_pin.sym} 3720 -30 0 0 {name=l63 sig_type=std_logic lab=g4}
C {devices/lab_pin.sym} 3720 30 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {CBC4 1.5 fF: bottom plate of C4} 3680 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 120 0 0 {name=M4 l=0.13u w=21.56u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3920 90 0 0 {name=l65 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 3880 120 0 0 {name=l66 sig_type=std_logic lab=g4}
C {devices/lab_pin.sym} 3920 150 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3920 120 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {M4 21.56u/0.13u, 7 fingers: current set by NBIAS, about 100 uA/um} 3860 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3920 -200 0 0 {name=RL4 w=3.000e-06 l=3.0000e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3920 -230 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3920 -170 0 0 {name=l70 sig_type=std_logic lab=d4}
T {RL4 rppd 3.00 x 3.00 um, 283 ohm: load: gain gm RL and the d4 pole} 3880 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4200 -200 0 0 {name=RB4 w=5.000e-07 l=4.1000e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4200 -230 0 0 {name=l71 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 4200 -170 0 0 {name=l72 sig_type=std_logic lab=b4}
T {RB4 rppd 0.50 x 4.10 um, 2.27 kohm: from the shared NBIAS line, at least 2 kohm} 4160 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4200 120 0 0 {name=CD4 model=cap_cmim w=36.51e-6 l=36.51e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4200 90 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4200 150 0 0 {name=l74 sig_type=std_logic lab=b4}
T {CD4 cap_cmim 36.51 um square, 2.00 pF, top plate on VSS: local decoupling of b4} 4160 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4320 120 0 0 {name=CBCD4 model=cparasitic C=13.5f spiceprefix=X}
C {devices/lab_pin.sym} 4320 90 0 0 {name=l75 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 4320 150 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {CBCD4 13.5 fF: bottom plate of CD4} 4280 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4500 0 0 0 {name=RG4 w=5.000e-07 l=5.000e-07 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4500 -30 0 0 {name=l77 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 4500 30 0 0 {name=l78 sig_type=std_logic lab=g4}
T {RG4 rppd 0.50 x 0.50 um, 400 ohm, one square: gate bias; with C4 and the gate a high-pass near 2.5 GHz against the chain's excess at 2-3 GHz} 4460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3900 400 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 3900 370 0 0 {name=l79 sig_type=std_logic lab=g4}
C {devices/lab_pin.sym} 3900 430 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {CW7 5 fF: wire load} 3860 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4050 400 0 0 {name=CW8 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 4050 370 0 0 {name=l81 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 4050 430 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {CW8 5 fF: wire load} 4010 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4800 0 0 0 {name=CN model=cap_cmim w=12.04e-6 l=12.04e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4800 -30 0 0 {name=l83 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} 4800 30 0 0 {name=l84 sig_type=std_logic lab=gn}
T {CN cap_cmim 12.04 um square, 218 fF, top plate on d5: couples the signal to the NMOS gate} 4760 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4920 0 0 0 {name=CBCN model=cparasitic C=2.4f spiceprefix=X}
C {devices/lab_pin.sym} 4920 -30 0 0 {name=l85 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 4920 30 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {CBCN 2.4 fF: bottom plate of CN} 4880 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4800 400 0 0 {name=CP model=cap_cmim w=15.36e-6 l=15.36e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4800 370 0 0 {name=l87 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} 4800 430 0 0 {name=l88 sig_type=std_logic lab=gp}
T {CP cap_cmim 15.36 um square, 354 fF, top plate on d5: couples the signal to the PMOS gate} 4760 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4920 400 0 0 {name=CBCP model=cparasitic C=3.4f spiceprefix=X}
C {devices/lab_pin.sym} 4920 370 0 0 {name=l89 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 4920 430 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {CBCP 3.4 fF: bottom plate of CP} 4880 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5100 -400 0 0 {name=RB5 w=5.000e-07 l=4.1000e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 5100 -430 0 0 {name=l91 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 5100 -370 0 0 {name=l92 sig_type=std_logic lab=b5}
T {RB5 rppd 0.50 x 4.10 um, 2.27 kohm: from the shared NBIAS line, at least 2 kohm} 5060 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5100 -200 0 0 {name=CD5 model=cap_cmim w=36.51e-6 l=36.51e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 5100 -230 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5100 -170 0 0 {name=l94 sig_type=std_logic lab=b5}
T {CD5 cap_cmim 36.51 um square, 2.00 pF, top plate on VSS: local decoupling of b5} 5060 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5220 -200 0 0 {name=CBCD5 model=cparasitic C=13.5f spiceprefix=X}
C {devices/lab_pin.sym} 5220 -230 0 0 {name=l95 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 5220 -170 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {CBCD5 13.5 fF: bottom plate of CD5} 5180 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5400 -200 0 0 {name=RG5 w=5.000e-07 l=5.000e-07 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 5400 -230 0 0 {name=l97 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 5400 -170 0 0 {name=l98 sig_type=std_logic lab=gn}
T {RG5 rppd 0.50 x 0.50 um, 400 ohm, one square: gate bias of MN; with CN and the gate a high-pass near 1.4 GHz} 5360 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 200 0 0 {name=MN l=0.13u w=39.29u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5720 170 0 0 {name=l99 sig_type=std_logic lab=go}
C {devices/lab_pin.sym} 5680 200 0 0 {name=l100 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 5720 230 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5720 200 0 0 {name=l102 sig_type=std_logic lab=VSS}
T {MN 39.29u/0.13u, 14 fingers: current set by NBIAS} 5660 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 -100 0 0 {name=MP l=0.13u w=81.00u ng=27 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5720 -130 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5680 -100 0 0 {name=l104 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 5720 -70 0 0 {name=l105 sig_type=std_logic lab=go}
C {devices/lab_pin.sym} 5720 -100 0 0 {name=l106 sig_type=std_logic lab=VDD}
T {MP 81.00u/0.13u, 27 fingers: takes MN's current at the Vsg the divider gives} 5660 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 6000 0 0 0 {name=RFO w=5.000e-07 l=3.8192e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 6000 -30 0 0 {name=l107 sig_type=std_logic lab=go}
C {devices/lab_pin.sym} 6000 30 0 0 {name=l108 sig_type=std_logic lab=gp}
T {RFO rppd 0.50 x 38.19 um, 20.00 kohm: slow feedback, go to gp} 5960 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 6000 300 0 0 {name=RFG w=5.000e-07 l=5.7423e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 6000 270 0 0 {name=l109 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 6000 330 0 0 {name=l110 sig_type=std_logic lab=VSS}
T {RFG rppd 0.50 x 57.42 um, 30.00 kohm: with RFO a divider of 0.60: go sits at (VDD - Vsg)/0.60} 5960 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5100 700 0 0 {name=CW9 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 5100 670 0 0 {name=l111 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 5100 730 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {CW9 5 fF: wire load} 5060 750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5250 700 0 0 {name=CW10 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 5250 670 0 0 {name=l113 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 5250 730 0 0 {name=l114 sig_type=std_logic lab=VSS}
T {CW10 5 fF: wire load} 5210 750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5400 700 0 0 {name=CW11 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 5400 670 0 0 {name=l115 sig_type=std_logic lab=go}
C {devices/lab_pin.sym} 5400 730 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {CW11 10 fF: wire load of the wide output devices and C6's feed} 5360 750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6400 0 0 0 {name=C6 model=cap_cmim w=63.25e-6 l=63.25e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 6400 -30 0 0 {name=l117 sig_type=std_logic lab=ANT}
C {devices/lab_pin.sym} 6400 30 0 0 {name=l118 sig_type=std_logic lab=go}
T {C6 cap_cmim 63.25 um square, 6.00 pF, top plate on ANT: 6 pF series coupling to the port} 6360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 6520 0 0 0 {name=CBC6 model=cparasitic C=35.5f spiceprefix=X}
C {devices/lab_pin.sym} 6520 -30 0 0 {name=l119 sig_type=std_logic lab=go}
C {devices/lab_pin.sym} 6520 30 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {CBC6 35.5 fF: bottom plate of C6} 6480 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4200 1000 0 0 {name=C7 model=cap_cmim w=14.14e-6 l=14.14e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4200 970 0 0 {name=l121 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 4200 1030 0 0 {name=l122 sig_type=std_logic lab=g5}
T {C7 cap_cmim 14.14 um square, 300 fF, top plate on d4: coupling into stage 5, 8 times the gate's area} 4160 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4320 1000 0 0 {name=CBC7 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 4320 970 0 0 {name=l123 sig_type=std_logic lab=g5}
C {devices/lab_pin.sym} 4320 1030 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {CBC7 3 fF: bottom plate of C7} 4280 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 1100 0 0 {name=M5 l=0.13u w=28.44u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4520 1070 0 0 {name=l125 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} 4480 1100 0 0 {name=l126 sig_type=std_logic lab=g5}
C {devices/lab_pin.sym} 4520 1130 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4520 1100 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {M5 28.44u/0.13u, 9 fingers: current set by NBIAS; drives CN and CP into the output inverter} 4460 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4520 800 0 0 {name=RL5 w=3.000e-06 l=3.9057e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4520 770 0 0 {name=l129 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4520 830 0 0 {name=l130 sig_type=std_logic lab=d5}
T {RL5 rppd 3.00 x 3.91 um, 362 ohm: load; on VDD so that d5, gp and MP's source move together} 4480 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4800 800 0 0 {name=RB6 w=5.000e-07 l=4.1000e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4800 770 0 0 {name=l131 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 4800 830 0 0 {name=l132 sig_type=std_logic lab=b6}
T {RB6 rppd 0.50 x 4.10 um, 2.27 kohm: from the shared NBIAS line, at least 2 kohm} 4760 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4800 1100 0 0 {name=CD6 model=cap_cmim w=36.51e-6 l=36.51e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4800 1070 0 0 {name=l133 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4800 1130 0 0 {name=l134 sig_type=std_logic lab=b6}
T {CD6 cap_cmim 36.51 um square, 2.00 pF, top plate on VSS: local decoupling of b6} 4760 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4920 1100 0 0 {name=CBCD6 model=cparasitic C=13.5f spiceprefix=X}
C {devices/lab_pin.sym} 4920 1070 0 0 {name=l135 sig_type=std_logic lab=b6}
C {devices/lab_pin.sym} 4920 1130 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {CBCD6 13.5 fF: bottom plate of CD6} 4880 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5100 1000 0 0 {name=RG6 w=5.000e-07 l=5.000e-07 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 5100 970 0 0 {name=l137 sig_type=std_logic lab=b6}
C {devices/lab_pin.sym} 5100 1030 0 0 {name=l138 sig_type=std_logic lab=g5}
T {RG6 rppd 0.50 x 0.50 um, 400 ohm, one square: gate bias; with C7 and the gate a high-pass near 1.2 GHz} 5060 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5300 1000 0 0 {name=CW12 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 5300 970 0 0 {name=l139 sig_type=std_logic lab=g5}
C {devices/lab_pin.sym} 5300 1030 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {CW12 5 fF: wire load} 5260 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5450 1000 0 0 {name=CW13 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 5450 970 0 0 {name=l141 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} 5450 1030 0 0 {name=l142 sig_type=std_logic lab=VSS}
T {CW13 5 fF: wire load} 5410 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 300 1000 0 0 {name=RRAIL w=10e-6 l=21.43e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 970 0 0 {name=l143 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 1030 0 0 {name=l144 sig_type=std_logic lab=VDDF}
T {RRAIL rsil 10 x 21.43 um, about 15 ohm: with CRAIL a 0.5 GHz low-pass on the rail of stages 1-3.
The chip rail rings near 1 GHz after each pulse; through the resistor loads the stages would amplify it into ANT.} 260 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1000 0 0 {name=CRAIL model=cap_cmim w=115.47e-6 l=115.47e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 970 0 0 {name=l145 sig_type=std_logic lab=VDDF}
C {devices/lab_pin.sym} 600 1030 0 0 {name=l146 sig_type=std_logic lab=VSS}
T {CRAIL cap_cmim 115.47 um square, 20 pF, top plate on VDDF; bottom plate on VSS} 560 1050 0 0 0.2 0.2 {}
