# numir_driver: antenna driver

## 1 Design

The driver is the leaf cell `xschem/numir_driver.sch` (ports SH ANT VDD VSS NBIAS PBIAS). SH is AC-coupled through
C1 into stage 1, a self-biased NMOS shunt-feedback stage (M1, RL1, RF1). Four NMOS common-source stages follow (M2-M5 with rppd loads RL2-RL5). Each gate is AC-coupled and biased from NBIAS through RBk (2.27 kohm), a local
2 pF decoupling capacitor CDk and RGk, so each stage's current is set by numir_bias at about 100 uA/um. The output is a CMOS inverter (MN, MP) with both gates AC-coupled from d5 (CN, CP). MN takes its current from NBIAS in the same
way. MP's gate is held by the slow divider RFO/RFG from go, so go sits at (VDD - Vsg)/0.6, near mid-supply. The
output reaches ANT through the 6 pF capacitor C6. PBIAS is not used by this cut.

Stages 1-3 take their supply from VDDF, a local rail fed from VDD through RRAIL (rsil, about 15 ohm) and held by
CRAIL (20 pF to VSS), a low-pass near 0.5 GHz. Each pulse leaves the chip rail ringing near 1 GHz through the bond
wires. Through the resistor loads the early stages amplified that ring into ANT, where it raised a lobe at 1-2.5 GHz
that set f_low and made the tx measurement refuse the slot (its ends differed from the baseline by 1.3% of the peak).
RL4 and RL5 stay on VDD, so that d5, gp and the source of MP move together.

Every wire load is a named cparasitic (5 fF on each internal net, 10 fF on go). Every cap_cmim has a named
estimate of its bottom plate, taken from the kit's Magic extraction rules for Metal5 over substrate
(7.136 aF/um2 and 27.5 aF/um of perimeter).

## 2 Devices

The sizes are listed in the following table. The reason for each is given beside the device in the schematic.

| Device | Size | Reason |
|---|---|---|
| C1 | 30 um square, 1.35 pF | 25 times stage 1's gate; bottom plate on g1, out of Cin |
| M1 | 19.81/0.13 um, 7 fingers | sets Cin at SH under 60 fF |
| RL1, RL2, RL3, RL4 | rppd 3 x 3 um, 283 ohm | one square, the lowest single rppd; RL1-RL3 on VDDF |
| RL5 | rppd 3 x 3.91 um, 362 ohm | load of stage 5 |
| RF1 | rppd 0.5 x 17.33 um, 9.15 kohm | self-bias and shunt feedback of stage 1 |
| C2, C3 | 304 fF, 314 fF | 10-12 times the next gate |
| C4 | 112 fF | with RG4 a high-pass near 2.5 GHz |
| C7 | 300 fF | couples d4 into stage 5 |
| M2, M3, M4, M5 | 16.44, 19.58, 21.56, 28.44 um | current from NBIAS, 1.6-2.9 mA each |
| RB2-RB6 | rppd 0.5 x 4.1 um, 2.27 kohm | the NBIAS line is reached only through 2 kohm or more |
| CD2-CD6 | 36.5 um square, 2 pF | local decoupling of each stage's bias |
| RG2, RG3 | 7.27, 3.39 kohm | gate bias, high-pass under 150 MHz |
| RG4, RG5, RG6 | 400 ohm (one square at w 0.5 um) | gate bias, high-passes at 1.2-2.5 GHz against the excess at 2-3 GHz |
| CN, CP | 218 fF, 354 fF | couple d5 to MN and MP |
| MN, MP | 39.29 um NMOS, 81 um PMOS | output inverter, larger for gain into the port |
| RFO, RFG | 20 kohm, 30 kohm | slow divider holding go near mid-supply |
| C6 | 63.25 um square, 6 pF | series coupling to the port |
| RRAIL | rsil 10 x 21.43 um, about 15 ohm | rail filter of stages 1-3 |
| CRAIL | 115.47 um square, 20 pF | rail filter of stages 1-3 |

The second cut's sizes came from a bounded random search on a parameterised copy of this circuit (scratch decks run through
`signoff sim` at tt, 30 points a step, fixed seeds), maximising the 3-8 GHz minimum gain with the fall from 3 to
8 GHz penalised above a bound. The MP width and the divider ratio were then chosen on a grid at tt and slow_hot to
centre go. The present cut was then sized with the shaper by a bounded search on a parameterised copy of both blocks
in the whole analog chain at tt (fixed seeds), which added stage 5, the rail filter, larger CN, CP, MN and MP, and
one-square gate resistors RG4-RG6.

## 3 Figures (schematic)

With the present cut at tt (`signoff sim signoff/numir.toml driver --corner tt` and `... stability --corner tt`,
one run each) the driver draws 14.59 mA. Its gain is 16.73 dB at 3 GHz, 12.51 dB at 6.3 GHz and 9.46 dB at 8 GHz
(minimum 9.70 dB over 3-8 GHz, fall -7.27 dB), Cin at SH is 50.9 fF and Rin 1.80 kohm. For 109 mVpp on SH it gives
357 mVpp at ANT. The phase margin is 88.5 deg (output loop) and the gain margin 22.7 dB (stage 1's loop). The table
below was taken with the second cut and has not been run again at the other corners.

The figures below come from `signoff sim build/dev/driver.toml driver --corner C` and `... stability --corner C`,
one run each, on the schematic netlist with numir_bias as it stood in the working tree. Both benches power the
chip through the package model (for these runs 1 nH and 0.2 ohm on each rail and 40 pF of decoupling; the benches now use bench/package.spice and numir_decap). SH comes through a 300 ohm
rppd and is taken against the chip's VSS. ANT drives 50 ohm parallel 200 fF on the board's ground.

| Figure | tt | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|
| driver_current_ma | 11.19 | 9.4 | 8.24 | 13.06 | 13.25 |
| driver_gain_min_db | 10.61 | 4.599 | 9.396 | 15.02 | 8.918 |
| driver_gain_3g_db | 17.2 | 12.17 | 17.44 | 20.65 | 14.03 |
| driver_gain_6g3_db | 13.02 | 7.271 | 12.17 | 17.19 | 10.96 |
| driver_gain_8g_db | 10.41 | 4.379 | 9.168 | 14.84 | 8.745 |
| driver_tilt_db | -6.795 | -7.794 | -8.271 | -5.811 | -5.286 |
| driver_ripple_db | 6.556 | 7.52 | 7.981 | 5.607 | 5.1 |
| driver_cin_ff | 51.99 | 49.98 | 51.89 | 54.45 | 52.03 |
| driver_rin_ohm | 1713 | 2011 | 1800 | 1480 | 1680 |
| sh_vpp_mv | 108.2 | 107.8 | 106 | 108.6 | 110.9 |
| ant_vpp_mv | 365.7 | 223.2 | 358.6 | 499.2 | 307.2 |
| sh_big_vpp_mv | 217.7 | 216.8 | 213.4 | 218.8 | 223 |
| ant_big_vpp_mv | 473.4 | 338.7 | 472 | 600.3 | 427.7 |
| v_g1 | 0.7544 | 0.7559 | 0.7854 | 0.7562 | 0.727 |
| v_d2 | 0.6703 | 0.6402 | 0.7109 | 0.7114 | 0.7031 |
| v_d3 | 0.5843 | 0.5586 | 0.6378 | 0.6217 | 0.6141 |
| v_d4 | 0.527 | 0.5042 | 0.5868 | 0.5618 | 0.5563 |
| v_gn | 0.8177 | 0.84 | 0.8401 | 0.8008 | 0.7704 |
| v_gp | 0.3782 | 0.2993 | 0.3062 | 0.4626 | 0.4809 |
| v_go | 0.6287 | 0.4975 | 0.5092 | 0.7694 | 0.7997 |
| v_go_over_vdd | 0.526 | 0.4379 | 0.448 | 0.6133 | 0.6374 |
| pm_stage1_deg | 117.7 | 121.2 | 118 | 115.4 | 118.3 |
| gm_stage1_db | 32.94 | 23.11 | 34.8 | 25.32 | 40.61 |
| pm_out_deg | 83.33 | 81.75 | 75.93 | 86.12 | 94.89 |
| gm_out_db | 29.55 | 28.52 | 28.79 | 30.84 | 30.34 |
| phase_margin_deg | 83.33 | 81.75 | 75.93 | 86.12 | 94.89 |
| gain_margin_db | 29.55 | 23.11 | 28.79 | 25.32 | 30.34 |

The stability bench sweeps to 30 GHz. Stage 1's loop reaches 180 deg at 5.1-7.0 GHz at four corners. At slow_hot
and for the output loop at every corner the phase does not reach 180 deg below 30 GHz, and the gain margin is
minus the largest loop gain from where |T| stops falling up to 30 GHz (the deck's log names the frequency).

## 4 Met and not met

With the present cut at tt, Cin (50.9 fF), the phase margin and the gain margin are met. The current (14.59 mA)
is over the 12 mA budget of the block, and the total of the transmitter is 26.0 mA (31.2 mW in bench tx). The
3-8 GHz minimum gain is 9.7 dB and the fall is 7.3 dB. The rest of this section refers to the second cut.


Met at every corner: Cin at SH (50.0-54.5 fF, limit 60 fF), the phase margin (75.9 deg worst, limit 45 deg), the
gain margin (23.1 dB worst, limit 10 dB), ANT under 1.2 Vpp at fast_cold (600 mVpp for 219 mVpp on SH). The current
is 11.19 mA at tt (limit 12 mA).

Not met: the 3-8 GHz minimum gain is 10.6 dB at tt, 4.6 dB at slow_hot and 9.4 dB at slow_cold (limit 12 dB);
only fast_cold meets it. The fall from 3 to 8 GHz is 5.3-8.3 dB (limit 4 dB) at every corner.

Each stage is a single pole set by its load and the next gate, so its gain-bandwidth product is fixed by its
current. Within 12 mA the chain's 8 GHz gain and its flatness trade nearly one for one: scratch runs at tt gave
(minimum gain, fall) of (11.4, 8.8), (8.5, 6.0) and (6.2, 5.0) dB. The slow_hot shortfall follows the devices'
gm at 85 C (the reference gives 90 uA/um there against 103 uA/um at tt).
