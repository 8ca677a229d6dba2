v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=DQ}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=VN}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=VP}
C {devices/opin.sym} -360 -240 0 0 {name=p5 lab=IMP}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 -160 0 0 {name=p7 lab=VSS}
T {numir_impgen: CLK buffer (2 inverters), delay line of one inverter and one transmission gate (VN, VP),} -420 -520 0 0 0.2 0.2 {}
T {AND3 = NAND3 + output inverter of CLK buffered, CLK delayed inverted and DQ. Impulse width = line delay. Every device on VDDI.} -420 -500 0 0 0.2 0.2 {}
T {Every finger 2 um wide, l = 0.13 um (speed). Wire loads: cparasitic 2 fF on every internal net. Trim: VN in [VN_MIN, VDD], VP = VDD - VN.} -420 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MB1P l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l1 sig_type=std_logic lab=VDDI}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 sig_type=std_logic lab=CLKR}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l3 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l4 sig_type=std_logic lab=VDDI}
T {B1 12u: 18 um of gate behind RCK (about 27 fF); its charge returns through the bond wires and bounced the chip 27 mV at 36 um} 60 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MB1N l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l5 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 sig_type=std_logic lab=CLKR}
C {devices/lab_pin.sym} 20 130 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 100 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {B1 6u: fan-out 15 into B2; a slow CKN edge only delays both ends of the impulse alike} 60 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=MB2P l=0.13u w=176u ng=88 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -130 0 0 {name=l9 sig_type=std_logic lab=VDDI}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l10 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} 920 -70 0 0 {name=l11 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 920 -100 0 0 {name=l12 sig_type=std_logic lab=VDDI}
T {B2 176u: drives L1 and the NAND ck input (340 um of gate, about 480 fF)} 960 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MB2N l=0.13u w=88u ng=44 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 0 {name=l13 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 880 100 0 0 {name=l14 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} 920 130 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 100 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {B2 88u: half the PMOS width, for about equal rise and fall at the NAND ck input} 960 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -100 0 0 {name=ML1P l=0.13u w=144u ng=72 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -130 0 0 {name=l17 sig_type=std_logic lab=VDDI}
C {devices/lab_pin.sym} 1780 -100 0 0 {name=l18 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 1820 -70 0 0 {name=l19 sig_type=std_logic lab=DL1}
C {devices/lab_pin.sym} 1820 -100 0 0 {name=l20 sig_type=std_logic lab=VDDI}
T {L1 144u: drives the TG and, through it, the NAND ckdn input (224 um of gate, about 320 fF); 2.4 times the first cut, which narrows the narrowest impulse} 1860 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=ML1N l=0.13u w=72u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 70 0 0 {name=l21 sig_type=std_logic lab=DL1}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l22 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 1820 130 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 100 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {L1 72u: half the PMOS width, so DL1 rises and falls in about equal time and the trim acts on both edges alike} 1860 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 100 0 0 {name=MTN l=0.13u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 70 0 0 {name=l25 sig_type=std_logic lab=DL1}
C {devices/lab_pin.sym} 2680 100 0 0 {name=l26 sig_type=std_logic lab=VNL}
C {devices/lab_pin.sym} 2720 130 0 0 {name=l27 sig_type=std_logic lab=CKDN}
C {devices/lab_pin.sym} 2720 100 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {TG NMOS 48u: passes the width-setting falling edge; R(VN) x C(CKDN) sets the width; off below VN = 0.5 V at every corner} 2760 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -100 0 0 {name=MTP l=0.13u w=48u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 -130 0 0 {name=l29 sig_type=std_logic lab=DL1}
C {devices/lab_pin.sym} 2680 -100 0 0 {name=l30 sig_type=std_logic lab=VPL}
C {devices/lab_pin.sym} 2720 -70 0 0 {name=l31 sig_type=std_logic lab=CKDN}
C {devices/lab_pin.sym} 2720 -100 0 0 {name=l32 sig_type=std_logic lab=VDDI}
T {TG PMOS 48u: gate VP = VDD - VN; equal to the NMOS so both halves trim alike} 2760 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 100 0 0 {name=MA1 l=0.13u w=120u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 70 0 0 {name=l33 sig_type=std_logic lab=ND}
C {devices/lab_pin.sym} 3580 100 0 0 {name=l34 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 3620 130 0 0 {name=l35 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 3620 100 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {NAND ck 120u: top of the stack, the latest input next to ND for the fastest start of the impulse} 3660 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 300 0 0 {name=MA2 l=0.13u w=120u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 270 0 0 {name=l37 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 3580 300 0 0 {name=l38 sig_type=std_logic lab=CKDN}
C {devices/lab_pin.sym} 3620 330 0 0 {name=l39 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 3620 300 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {NAND ckdn 120u: middle; stack of 3 about a 41 um NMOS} 3660 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 500 0 0 {name=MA3 l=0.13u w=132u ng=66 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 470 0 0 {name=l41 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 3580 500 0 0 {name=l42 sig_type=std_logic lab=DQ}
C {devices/lab_pin.sym} 3620 530 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3620 500 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {NAND DQ 132u: bottom, static input (steady 1 ns around each rising CLK edge), widest} 3660 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 -300 0 0 {name=MA4 l=0.13u w=104u ng=52 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4520 -330 0 0 {name=l45 sig_type=std_logic lab=VDDI}
C {devices/lab_pin.sym} 4480 -300 0 0 {name=l46 sig_type=std_logic lab=CKDN}
C {devices/lab_pin.sym} 4520 -270 0 0 {name=l47 sig_type=std_logic lab=ND}
C {devices/lab_pin.sym} 4520 -300 0 0 {name=l48 sig_type=std_logic lab=VDDI}
T {NAND ckdn PMOS 104u: ends the impulse by pulling ND up} 4560 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 -100 0 0 {name=MA5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4520 -130 0 0 {name=l49 sig_type=std_logic lab=VDDI}
C {devices/lab_pin.sym} 4480 -100 0 0 {name=l50 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 4520 -70 0 0 {name=l51 sig_type=std_logic lab=ND}
C {devices/lab_pin.sym} 4520 -100 0 0 {name=l52 sig_type=std_logic lab=VDDI}
T {NAND ck PMOS 4u: acts only on the falling CLK edge} 4560 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 100 0 0 {name=MA6 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4520 70 0 0 {name=l53 sig_type=std_logic lab=VDDI}
C {devices/lab_pin.sym} 4480 100 0 0 {name=l54 sig_type=std_logic lab=DQ}
C {devices/lab_pin.sym} 4520 130 0 0 {name=l55 sig_type=std_logic lab=ND}
C {devices/lab_pin.sym} 4520 100 0 0 {name=l56 sig_type=std_logic lab=VDDI}
T {NAND DQ PMOS 4u: holds ND high while DQ is low} 4560 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 -100 0 0 {name=MOP l=0.13u w=84u ng=42 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5420 -130 0 0 {name=l57 sig_type=std_logic lab=VDDI}
C {devices/lab_pin.sym} 5380 -100 0 0 {name=l58 sig_type=std_logic lab=ND}
C {devices/lab_pin.sym} 5420 -70 0 0 {name=l59 sig_type=std_logic lab=IMP}
C {devices/lab_pin.sym} 5420 -100 0 0 {name=l60 sig_type=std_logic lab=VDDI}
T {OUT PMOS 84u: drives the shaper input (100 fF to 300 ohm || 30 fF); 1.75 times the first cut, so the narrowest impulse still peaks above 0.8 VDD at slow_cold} 5460 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 100 0 0 {name=MON l=0.13u w=76u ng=38 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5420 70 0 0 {name=l61 sig_type=std_logic lab=IMP}
C {devices/lab_pin.sym} 5380 100 0 0 {name=l62 sig_type=std_logic lab=ND}
C {devices/lab_pin.sym} 5420 130 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5420 100 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {OUT NMOS 76u: skewed strong (p/n 1.1), fast trailing edge for the narrowest width} 5460 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 120 700 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 120 670 0 0 {name=l65 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} 120 730 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {wire load on CKN: 2 fF estimate} 150 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1020 700 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1020 670 0 0 {name=l67 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 1020 730 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {wire load on CKB: 2 fF estimate} 1050 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1920 700 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1920 670 0 0 {name=l69 sig_type=std_logic lab=DL1}
C {devices/lab_pin.sym} 1920 730 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {wire load on DL1: 2 fF estimate} 1950 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2820 700 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2820 670 0 0 {name=l71 sig_type=std_logic lab=CKDN}
C {devices/lab_pin.sym} 2820 730 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {wire load on CKDN: 2 fF estimate} 2850 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3720 700 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 3720 670 0 0 {name=l73 sig_type=std_logic lab=ND}
C {devices/lab_pin.sym} 3720 730 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {wire load on ND: 2 fF estimate} 3750 690 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 1000 0 0 {name=RF w=2e-6 l=14.2e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 970 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l76 sig_type=std_logic lab=VDDI}
T {RF about 50 ohm: with CF a 1 ns filter, so the edge charge of the buffers comes from CF and not through the bond wires (25 ohm left 10.9 mV at ANT at fast_cold); about 30 mV drop at 0.6 mA} 40 980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 1000 0 0 {name=CF model=cap_cmim w=115.5e-6 l=115.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 970 0 0 {name=l77 sig_type=std_logic lab=VDDI}
C {devices/lab_pin.sym} 900 1030 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {CF 20 pF: supplies the edge charge beside the buffers, returned to VSS there} 940 980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 1000 0 0 {name=RTN w=0.5e-6 l=19.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 970 0 0 {name=l79 sig_type=std_logic lab=VN}
C {devices/lab_pin.sym} 1800 1030 0 0 {name=l80 sig_type=std_logic lab=VNL}
T {RTN 10 kohm: VN is static; the gate's coupling current stays on chip in CTN} 1840 980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 1000 0 0 {name=CTN model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 970 0 0 {name=l81 sig_type=std_logic lab=VNL}
C {devices/lab_pin.sym} 2700 1030 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {CTN 2 pF: about 30 times the TG's gate, so an edge moves VNL little and the same every period} 2740 980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3600 1000 0 0 {name=RTP w=0.5e-6 l=19.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3600 970 0 0 {name=l83 sig_type=std_logic lab=VP}
C {devices/lab_pin.sym} 3600 1030 0 0 {name=l84 sig_type=std_logic lab=VPL}
T {RTP 10 kohm: as RTN} 3640 980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4500 1000 0 0 {name=CTP model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4500 970 0 0 {name=l85 sig_type=std_logic lab=VPL}
C {devices/lab_pin.sym} 4500 1030 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {CTP 2 pF: as CTN} 4540 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 400 0 0 {name=MFN l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 370 0 0 {name=l87 sig_type=std_logic lab=DL1}
C {devices/lab_pin.sym} 2680 400 0 0 {name=l88 sig_type=std_logic lab=VDDI}
C {devices/lab_pin.sym} 2720 430 0 0 {name=l89 sig_type=std_logic lab=CKDN}
C {devices/lab_pin.sym} 2720 400 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {MFN 8u, always on: sets the widest impulse (about 120 ps at tt) in strong inversion; the TG alone spread it 89-221 ps over the corners near threshold} 2760 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -400 0 0 {name=MFP l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 -430 0 0 {name=l91 sig_type=std_logic lab=DL1}
C {devices/lab_pin.sym} 2680 -400 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2720 -370 0 0 {name=l93 sig_type=std_logic lab=CKDN}
C {devices/lab_pin.sym} 2720 -400 0 0 {name=l94 sig_type=std_logic lab=VDDI}
T {MFP 8u, always on: with MFN passes both edges, so CKDN still reaches VDDI with the TG off} 2760 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5400 1000 0 0 {name=RCK w=0.5e-6 l=9.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 5400 970 0 0 {name=l95 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 5400 1030 0 0 {name=l96 sig_type=std_logic lab=CLKR}
T {RCK 5 kohm: with B1's gate a 135 ps input filter, so the CLK pin current spreads out and bounces the chip less (ANT background 10.2 to 5.0 mV at tt)} 5440 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 300 0 0 {name=MA7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4520 270 0 0 {name=l97 sig_type=std_logic lab=VDDI}
C {devices/lab_pin.sym} 4480 300 0 0 {name=l98 sig_type=std_logic lab=DQ}
C {devices/lab_pin.sym} 4520 330 0 0 {name=l99 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 4520 300 0 0 {name=l100 sig_type=std_logic lab=VDDI}
T {S2 PMOS 2u: charges S2 while DQ is low; after a one, S2 was left at VSS and the next edge shared it with ND (a 42 mVpp blip at IMP, 9.5 mVpp of background at ANT at slow_cold)} 4560 280 0 0 0.2 0.2 {}
