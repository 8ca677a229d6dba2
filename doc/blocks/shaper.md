# numir_shaper: the pulse shaper

## 1. Design

The shaper is a chain of five RC differentiators separated by four common-source NMOS amplifiers (A1 to A4),
after "Compact CMOS IR-UWB transmitter using variable-order Gaussian pulse generator". Each section is a series
cap_cmim C_k and a shunt rppd R_k. R1 to R4 return to a gate bias node B_k. R5 (two 1.74 kohm resistors in
parallel) returns to VSS, so SH sits at 0 V DC and the driver couples through its own input capacitor. Each
amplifier load is a PMOS mirror output MP_k, and an rppd divider (RDA_k, RDB_k) defines each drain.

The schematic is `xschem/numir_shaper.sch` and the symbol `xschem/numir_shaper.sym`. The ports are listed in the
table below.

| Port | Direction | Function |
|---|---|---|
| IMP | in | impulse from numir_impgen |
| VCON | in | order select: VCON_HIGH = 1.1 V, VCON_LOW = 0.2 V, the same DC values at every corner |
| SH | out | shaped pulse into numir_driver |
| VDD, VSS | supply | 1.2 V nominal |
| NBIAS | in | gate of the NMOS replica of numir_bias (about 100 uA/um at L = 0.13 um) |
| PBIAS | in | not used by this cut |

### 1.1 Gate bias

Each B_k is fed from NBIAS through a 2.2 kohm rppd and held at AC ground by a 2 pF cap_cmim. Every amplifier
therefore runs at the replica's current density, and its gm follows the reference. No DC current is drawn from
NBIAS, and each stage has its own decoupled branch.

### 1.2 Load current and V_CON

The load current is a chain of mirrors from the same reference:

1. MT0 (2.3 um, gate BT) sinks the base current from the PMOS diode MPX. BT is NBIAS through 2.2 kohm.
2. The tail MT (1.107 um, gate BT) feeds the pair MV (gate VCON) and MR (gate VREF = 0.375 VDD). At VCON_HIGH
   the tail current is added to MPX; at VCON_LOW it is dumped to VDD.
3. MPX is copied by MPY into the NMOS diode MND. MNS sinks the same current from the load diode MPD.
4. MPD drives the load gates P1 to P4, each through 2.2 kohm and decoupled to VDD by 1 pF.

MV and MR are narrow, so that their Vgs of about 0.7 V keeps ST near 0.3 V and MPX keeps its drain PX above it.
MND and MNS are long (L 1 um) because MNS works at the low drain voltage of PG (0.14-0.31 V); RND lowers the
drain of MND towards that of MNS. Note that the load gates are fed through their own resistors: with one shared
gate line, each drain coupled into every load through the PMOS overlap capacitance.

At VCON_HIGH the loads demand 1.3-1.8 times the amplifier current. They enter triode near the top of the drain
window, the drain resistance falls, and the drain poles sit above the band at tt and at the fast corners. At
VCON_LOW they demand 1.1-1.45 times the amplifier current, both devices of each stage stay saturated, and the
drain resistance is set by the divider (1.0 kohm Thevenin, 0.40 V open circuit) and the output resistances. The drain
poles then move down and cancel part of one differentiation.

## 2. Devices

The sizes and their reasons are given in the following table.

| Device | Size | Reason |
|---|---|---|
| MA1-MA4 | sg13_lv_nmos 16 um (8 x 2 um), L 0.13 um | 1.75 mA each at tt at the replica density; gain-bandwidth 23.5 GHz at tt |
| MP1-MP3 | sg13_lv_pmos 20 um (10 x 2 um) | mirror 1:10 of MPD |
| MP4 | sg13_lv_pmos 24 um (12 x 2 um) | the same drain level as A1-A3 with the driver as load |
| MPD | sg13_lv_pmos 2 um | load mirror diode |
| MT0 | sg13_lv_nmos 2.3 um, gate BT | base current, sets the VCON_LOW ratio |
| MT | sg13_lv_nmos 1.107 um, gate BT | steered current, sets the VCON_HIGH ratio; larger puts the fast drains over 0.95 V |
| MV, MR | sg13_lv_nmos 2 um | steering pair, Vgs near 0.7 V so that ST stays under PX |
| MPX, MPY | sg13_lv_pmos 10 um | low density, PX at 0.41-0.68 V |
| MND, MNS | sg13_lv_nmos 30 um, L 1 um | low-voltage sink at PG |
| RND | rppd 800 ohm | drain of MND near PG |
| RV1, RV2 | rppd 25 k / 15 k | VREF = 0.375 VDD, 30 uA |
| C1 | cap_cmim 23 fF | early gain kept small: D1 stays near its window at tt |
| R1 | rppd 436 ohm (w 1 um, l 1.41 um) | input section |
| C2, C3 | cap_cmim 27 fF, 33 fF | about the next gate's input |
| R2, R3 | rppd 417 ohm, 388 ohm (w 1 um) | corner against gain, from the chain search |
| C4 | cap_cmim 59 fF | more signal into A4 |
| R4 | rppd 330 ohm (w = l = 1 um) | one square, the lowest single resistor |
| C5 | cap_cmim 70 fF | last section into the driver input |
| R5, R5a | rppd 1.74 kohm each (w 1 um, l 6.5 um), in parallel | 870 ohm: with the drawn core's wire loads SH rises by about a third (the extracted tx run at tt went from 169 to 214 mVpp); the last corner falls to about 1.5 GHz with the driver's input |
| RB1-RB4, RBT, RPG1-RPG4 | rppd 2.2 kohm | bias feeds, no DC current from the bias lines |
| CB1-CB4 | cap_cmim 2 pF | B_k at AC ground, shelf C_k / (C_k + CB_k) under -29 dB |
| CPG1-CPG4 | cap_cmim 1 pF to VDD | load gate of each stage decoupled locally |
| CBT, CNX, CVR | cap_cmim 500, 300, 300 fF | tail gate, NX and VREF decoupling |
| RDA_k / RDB_k | rppd 3.03 k / 1.49 k | drain divider, 0.40 V open circuit and 1.0 kohm Thevenin |
| CWG_k, CWD_k | cparasitic 4 fF | wire estimate on G_k and D_k until drawn |
| CBP1-CBP5 | cparasitic 0.6-1.9 fF | bottom plate of C1-C5 at 0.04 fF/um2 until drawn |

The bottom plate of each section capacitor faces the driving node (IMP or D_k). The Magic extraction file of the
kit gives 7.1 aF/um2 for Metal5 over substrate as its area term; the estimate of 0.04 fF/um2 also covers fringe
and routing under the plate.

The section capacitors and resistors, the drain divider and MT were chosen together with the driver by a bounded
search on a parameterised copy of both blocks in the whole analog chain (numir_analog through the package model,
tt, V_CON high, fixed seeds, three runs a step). It maximised the ANT amplitude with the ratio f_low/f_pk weighted,
the drain levels inside their window and the supply current bounded.

## 3. Figures

The figures in this paragraph and the next table are at tt only, with the present sizes. They come from `signoff sim
signoff/numir.toml BENCH --corner tt` on the schematic netlists, with numir_bias as it stood in the working tree.
The shaper bench gives a shaper current of 10.38 mA (9.40 mA at VCON_LOW), SH of 99.8 mVpp (116.4 mVpp at
VCON_LOW), a shaper peak of 7.28 GHz with f_low 3.18 GHz, and e2g 2.56 dB. The drains sit at 0.745 V (VCON_HIGH)
and 0.596 V (VCON_LOW), and D1 swings from 0.226 to 0.961 V at VCON_HIGH. The shaper_ac bench gives the following
small-signal figures.

| Figure | tt |
|---|---|
| corners 1-3 (GHz) | 6.55, 6.42, 6.51 |
| corners 4, 5 (GHz) | 4.70, 5.14 |
| poles 1-4 (GHz) | 10.3, 9.46, 6.97, 6.77 |
| gain-bandwidth 1-4 (GHz) | 27.0, 24.6, 17.6, 18.6 |
| shaper_ac peak (GHz) | 9.77 |

The five-corner tables below were taken with the previous sizes (C1 20 fF, C2-C4 35 fF, C5 40 fF, R1 286 ohm,
R2-R4 300 ohm, R5 130 ohm, a 1.2 kohm divider) and have not been run again with the present ones.


All figures come from the schematic netlist with the estimated wire loads, and every run is one bench at one
corner through `signoff sim build/dev/shaper.toml BENCH --corner C` (the development configuration holds the five
corners of the locked limits file). The neighbours were the numir_bias and the six-port numir_driver then in
`build/netlist` (both being redesigned); the figures will move when they change.

Bench `shaper` runs numir_impgen (CLK and DQ through 50 ohm with 80 ps edges) into the shaper, loaded by
numir_driver whose ANT drives 50 ohm parallel 200 fF, with numir_bias feeding both. One copy runs at each V_CON
level. The trim code is 5 at 1.14 V, 4 at 1.2 V and 3 at 1.26 V, which gives 45-58 ps FWHM by the impgen
datasheet. The fourth pulse is judged in the slot 14.5-19.5 ns. The transient figures are shown below.

| Figure | tt | slow_hot | slow_cold | fast_cold | fast_hot | target |
|---|---|---|---|---|---|---|
| shaper_current_ma | 9.86 | 7.86 | 7.10 | 11.9 | 12.0 | <= 11 at tt |
| sh_vpp_mv (VCON_HIGH) | 47.9 | 53.8 | 76.7 | 26.6 | 15.9 | >= 80 at the slow corners |
| sh_vpp_low_mv | 64.6 | 48.5 | 66.5 | 59.1 | 32.8 | |
| imp_peak_v | 1.26 | 1.19 | 1.25 | 1.32 | 1.29 | |
| shaper_peak_ghz | 8.46 | 6.52 | 6.50 | 10.5 | 10.6 | 3.5-7, centre 6.3-6.6 after trim |
| shaper_f_low_ghz | 3.75 | 2.93 | 2.83 | 4.76 | 4.91 | >= 3.1 |
| shaper_f_low_ratio | 0.443 | 0.449 | 0.435 | 0.453 | 0.465 | about 0.5 for 3.3 GHz at 6.5 GHz |
| shaper_gain_db | -28.8 | -27.4 | -24.5 | -34.1 | -38.1 | |
| e2g_db | 5.07 | 1.16 | 1.61 | 7.29 | 5.66 | >= 4, design 8 |

Bench `shaper_ac` drives IMP through 40 ohm (the idle output resistance of numir_impgen) at VCON_HIGH, with the
driver and the bias as above. A section corner is the highest frequency under 40 GHz where the phase lead of
v(G_k)/v(D_k-1) falls to 45 degrees (IMP for k = 1, SH for k = 5). A drain pole is the -3 dB point of
v(D_k)/v(G_k) from its value at 1.58 GHz, and the gain-bandwidth is that value times the pole. The small-signal
figures are shown below.

| Figure | tt | slow_hot | slow_cold | fast_cold | fast_hot | target |
|---|---|---|---|---|---|---|
| corner 1 (GHz) | 9.36 | 8.94 | 8.91 | 9.76 | 10.19 | >= 9.5 |
| corners 2-3 (GHz) | 6.40 | 5.97-6.00 | 5.92-5.95 | 7.00 | 7.28 | >= 9.5 |
| corner 4 (GHz) | 5.80 | 5.62 | 5.57 | 6.20 | 6.50 | >= 9.5 |
| corner 5 (GHz) | 12.7 | 11.1 | 11.0 | 14.5 | 14.8 | >= 9.5 |
| poles 1-3 (GHz) | 9.13-9.17 | 5.59-5.62 | 5.54-5.57 | 16.2-16.3 | 16.2 | >= f_pk at slow_hot |
| pole 4 (GHz) | 8.36 | 5.20 | 5.16 | 14.8 | 14.6 | >= f_pk at slow_hot |
| gain-bandwidth 1-4 (GHz) | 23.5-23.7 | 17.5-18.0 | 19.5-20.1 | 30.8-31.5 | 26.4-27.1 | >= 18 at slow_hot |
| stage gain at 1.58 GHz | 2.58-2.83 | 3.13-3.47 | 3.51-3.90 | 1.93-2.09 | 1.67-1.81 | |

The DC levels just before the judged pulse are given below (V, bench `shaper`). The gates sit at NBIAS at both
levels.

| Node | tt | slow_hot | slow_cold | fast_cold | fast_hot | window |
|---|---|---|---|---|---|---|
| G1-G4 | 0.816 | 0.839 | 0.840 | 0.798 | 0.768 | |
| D1-D4, VCON_HIGH | 0.78-0.79 | 0.58-0.60 | 0.66-0.68 | 0.94 | 0.92 | 0.25-0.95 |
| D1-D4, VCON_LOW | 0.62-0.64 | 0.45-0.48 | 0.44-0.47 | 0.79-0.80 | 0.80-0.81 | 0.25-0.95 |
| PG, HIGH / LOW | 0.17 / 0.24 | 0.14 / 0.19 | 0.16 / 0.23 | 0.22 / 0.31 | 0.21 / 0.30 | |

The swings in the judged slot at VCON_HIGH are listed below (min / max, V, bench `shaper`).

| Node | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| G1 | 0.56 / 1.05 | 0.59 / 1.05 | 0.58 / 1.05 | 0.54 / 1.05 |
| D1 | 0.32 / 0.96 | 0.22 / 0.80 | 0.20 / 0.84 | 0.44 / 1.10 |
| G2 | 0.65 / 0.96 | 0.71 / 0.98 | 0.67 / 0.99 | 0.63 / 0.94 |
| D2 | 0.50 / 0.98 | 0.35 / 0.80 | 0.36 / 0.91 | 0.68 / 1.10 |
| D3 | 0.67 / 0.95 | 0.48 / 0.78 | 0.50 / 0.88 | 0.86 / 1.06 |
| D4 | 0.66 / 0.84 | 0.45 / 0.66 | 0.47 / 0.77 | 0.87 / 0.97 |

The load-to-amplifier ratio cannot be read from ports and named nets. A design-time operating point with
`--schematic` (a development deck of the shaper with numir_bias alone, reading the device currents) gives the
ratios below. The demanded ratio is ten times the MPD current over the A1 current, and the carried ratio is the
MP1 current over the A1 current.

| Ratio | tt | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|
| demanded, VCON_HIGH | 1.53 | 1.29 | 1.39 | 1.82 | 1.81 |
| demanded, VCON_LOW | 1.25 | 1.13 | 1.10 | 1.39 | 1.45 |
| carried, VCON_HIGH | 1.15 | 1.09 | 1.14 | 1.20 | 1.19 |
| carried, VCON_LOW | 1.09 | 1.03 | 1.02 | 1.14 | 1.14 |

## 4. Layout

The core is drawn by `layout/numir_shaper.tcl`, a Magic script that places the kit's devices from a size table
at its top and draws each connection by hand onto straps at fixed heights. `make layout` writes
`build/layout/numir_shaper.gds` (with EXTBlock added over each rppd by `layout/extblock.py`) and the picture
below; `make lvs` and `make pex` run the sign-off command's DRC, LVS and extraction on it (`signoff/shaper.toml`).

![numir_shaper layout](../numir_shaper_layout.png)

The floorplan is two device rows between a VSS rail and a VDD rail, with the signal straps on Metal3 between the
rows. The NMOS devices, the resistors and C1-C5 stand on the VSS rail; the PMOS devices, placed upside down,
and the gate resistors RPG_k hang from the VDD rail. Sources drop to their rail on Metal1, drains and resistor
heads reach the straps on Metal4, gates on Metal2. The bias and steering block sits at the left end, then the
four amplifier stages as identical 30 um tiles, then C5 and R5. The caps whose bottom plate is VSS form a row
below the VSS rail (CB_k as two 25.8 um units under its tile), and CPG_k sits above the VDD rail over its
stage. The mirrors are matched as follows.

| Devices | Arrangement |
|---|---|
| MPX, MPY | one 10-finger device, drain columns interleaved (A B A B A B), a dummy at each end |
| MND, MNS | one 30-finger device, drain columns interleaved, a dummy at each end |
| MT0, MT | common centroid, dummy-MT0-MT-MT0-dummy |

Each dummy has gate, drain and source on its rail. The load diode MPD is not matched with its loads: it sits
beside MPX and MPY, 40-130 um from MP1-MP4, and each load gate has its own RC filter.

The drawn core measures 220.5 x 111.3 um (24,533 um2) and its extracted wiring capacitance is 387 fF, against
27,590 um2 and 590 fF for the previous drawing (signoff/shaper.toml, capacitance only). The gates G_k carry
6.4-7.4 fF and the drains D_k 19.5-23.2 fF (previously 8.6-9.3 and 17.6-18.7 fF), because each D_k strap runs
into the next tile to reach C_(k+1). In the chain budget bench at tt (shaper_ac, extracted core) this raised the
section corners at VCON high by 1-6% (section 1 from 6.31 to 6.71 GHz) and lowered the amplifier poles by 2.6-4.3%
(stage 4 from 8.64 to 8.27 GHz), with the gains 1-2% lower. The row sh_swing is met at every corner (29.6 to
146.2 mVpp) in the same sign-off run.

## 5. Status

The list below refers to the previous sizes, except where tt is named above. The following were met on the schematic: the current at tt (9.86 mA), every drain DC level inside 0.25-0.95 V at
both levels and every corner, the stage gain-bandwidth at tt, slow_cold and the fast corners, the drain poles
above the peak at tt and the fast corners, corners 1 and 5 at or near 9.5 GHz, and e2g at tt and the fast corners.

The following are not met:

- The corners of sections 2-4 are 5.6-7.3 GHz, under the 9.5 GHz aim. A higher corner costs gain that the chain
  does not have: SH is already 16-77 mVpp, under 80 mVpp at both slow corners.
- f_low/f_pk is 0.435-0.465 at every corner, short of the 0.5 needed for 3.3 GHz at a 6.5 GHz peak. At the slow
  corners, where the impulse puts the peak at 6.5 GHz, f_low is 2.83-2.93 GHz.
- At the slow corners the loads stay saturated at VCON_HIGH, so the drain poles are 5.2-5.6 GHz, the
  gain-bandwidth at slow_hot is 17.5-18.0 GHz and e2g is 1.2-1.6 dB.
- The demanded ratio moves by about 17% over the corners. MNS and the loads work at drain voltages far from those
  of their diodes, and at L = 0.13 um the mirrors follow the drain voltage. A larger MT gives triode at the slow
  corners but puts the fast drains over 0.95 V, because a triode PMOS holds its drain a fixed Vsd under VDD.
- The fast-corner drains swing to 1.10 V at VCON_HIGH (D1, D2 at fast_cold), which is near VDD.
