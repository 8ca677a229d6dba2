# numir_driver: the antenna driver

Leaf cell `xschem/numir_driver.sch` (symbol `xschem/numir_driver.sym`), ports `SH ANT VDD VSS` in that order.
Benches: `bench/driver.sp` (bench `driver`) and `bench/stability.tcl` (bench `stability`, a command bench in
signoff/numir.toml). Every figure below is from the schematic (netlist `build/netlist/numir_driver.spice`, with the
kit's junction areas and the cparasitic wire-load estimates), never from a layout: the driver is not drawn.

This is the third cut. Its aim was a flat 3-8 GHz response (within +-1.5 dB, at least 12 dB) in place of the
second cut's low-pass tilt. The flat response was not reached: the 3-8 GHz fall is now 8.0 dB (second cut
10.3 dB) at the same 6.3 GHz gain, and the reasons are given below.

## Topology

As the specification's driver paragraph asks: a self-biased shunt-feedback stage, then a CMOS inverter amplifier
held at mid-supply, through a 6 pF cap_cmim to the port. The gain between them comes from three more self-biased
stages of the same kind as the first (the architecture's numir_driver row names only stage 1 and the inverter):

    SH -C1- g1 [M1,RL1] d1 -C2- g2 [M2,RL2] d2 -C3- g3 [M3,RL3] d3 -C4- g4 [M4,RL4] d4 -C5- gi [M5/M6] go -C6 (6 pF)- ANT
             \_ RF1 _/           \_ RF2 _/           \_ RF3 _/           \_ RF4 _/             \_ RFO _/

Stages 1-4 are NMOS common-source stages with an rppd load to VDD and an rppd shunt feedback resistor from drain to
gate. No DC current flows in RFk, so each stage biases itself at gate = drain: 0.74-0.84 V at tt, 0.72-0.86 V over
the five corners. The stages are AC-coupled, so each holds its own bias and each loop is measured apart. Five
inverting stages make SH -> ANT inverting (the second cut was non-inverting); for a Gaussian-derivative pulse this
only flips its sign.

Why four NMOS stages: every stage is a single pole near 6-7 GHz (capacitance-limited), so its gain times bandwidth
is fixed by its current. A flatter 3-8 GHz response is bought by lowering each stage's low-frequency gain to move
its pole up (lower feedback resistor, smaller loaded gate), and the gain lost is bought back by one more stage at
the same total current. At a fall of 8 dB from 3 to 8 GHz the four-stage chain gives the second cut's 6.3 GHz gain
at 9.7 mA; at the second cut's 10.3 dB fall it gives 13.2 dB minimum against the three-stage 10.3 dB (attempt 10).
A three-stage chain with the fall bounded was not run.

| Device | Value | Reason |
|---|---|---|
| C1 | cap_cmim 44.72 um square, 3.0 pF; top plate on SH | about 60 times stage 1's gate: SH sees nearly the gate alone |
| M1 | NMOS 24u/0.13u, ng=6 (4 um fingers) | sets Cin at SH: 54.5 fF at tt, 58.9 fF at fast_cold, just under the 60 fF limit, so no wider |
| RL1 | rppd 3.32 x 2.8 um, about 240 ohm | 1.9 mA; drain (= gate) at 0.74 V |
| RF1 | rppd 0.5 x 35.93 um, about 18.6 kohm | self-bias; high, so it hardly lowers Rin at SH (1.85 kohm at 6.3 GHz) |
| C2, C3, C4, C5 | cap_cmim 44.72 um square, 3.0 pF; top plate on the driving drain | 20-60 times the next gate: 0.1-0.3 dB loss (6 pF for C5 gains 0.1 dB, not taken for area) |
| M2 | NMOS 22.8u/0.13u, ng=6 (3.8 um) | narrower than the second cut's 32 um, so d1 drives a smaller gate and its pole moves up |
| RL2 | rppd 3.25 x 2.8 um, about 245 ohm | 1.8 mA; drain (= gate) at 0.75 V |
| RF2 | rppd 0.5 x 15.3 um, about 8 kohm | low: its shunt feedback trades stage 2's low-frequency gain for bandwidth |
| M3 | NMOS 20.8u/0.13u, ng=5 (4.16 um) | small gate on d2, high pole |
| RL3 | rppd 3.62 x 2.8 um, about 220 ohm | 1.9 mA; drain (= gate) at 0.77 V |
| RF3 | rppd 0.5 x 25.81 um, about 13.4 kohm | self-bias |
| M4 | NMOS 22.8u/0.13u, ng=6 (3.8 um) | drives the output inverter's gate; the most current |
| RL4 | rppd 6.93 x 2.8 um, about 115 ohm | 3.1 mA; drain (= gate) at 0.84 V; low, so its pole with the inverter's gate stays high |
| RF4 | rppd 0.5 x 15.3 um, about 8 kohm | low: trades stage 4's low-frequency gain for bandwidth |
| M5, M6 | NMOS 44u/0.13u ng=11, PMOS 56u/0.13u ng=14 (4 um fingers) | output inverter, trip point 0.58 V at tt, 0.9 mA; smaller than the second cut's 76/104 um, so stage 4 drives a smaller gate (flatter) |
| RFO | rppd 0.5 x 96.7 um, about 50 kohm | holds the inverter at its own trip point; its pole with C5 (about 1 MHz) sits far under the inverter's output pole, for phase margin (design failure 3) |
| C6 | cap_cmim 63.25 um square, 6.0 pF; top plate on ANT | 4.2 ohm at 6.3 GHz in series with the 50 ohm port |
| CP1-CP10 | cparasitic 5 fF on g1-g4, d1-d4, gi; 10 fF on go | wire-load estimates until the cell is drawn; the cmim bottom-plate parasitics are not in the kit's schematic model and are not estimated here |

Resistor values are from the kit's rppd equations (260 ohm/sq plus 35 ohm um / w for each head). Stage currents are
from the operating point of the bench (total 9.70 mA at tt: stages 1-4 take 1.90, 1.84, 1.95 and 3.11 mA by their
loads' drops, the output inverter the other 0.9 mA).

## How the sizes were chosen

Parameterised copies of the circuit were run at tt in plain ngspice (scratch scripts under /tmp, not kept; the
chosen point is the cell): op and AC into 50 ohm parallel 200 fF, the SH source through the same 300 ohm rppd as
the bench. A hill-climb (fixed seeds, bounded by count: 1500-2700 points a run) varied every width, load, feedback
resistor, coupling capacitor and the inverter's widths, and maximised the minimum gain over 3-8 GHz with the
current under 9.7 mA, Cin at 6.3 GHz under 55 fF, the NMOS nodes inside 0.30-0.90 V, the inverter inside
0.35-0.65 VDD and the 3-8 GHz spread and fall held under a bound (13 dB relaxed step by step to 3, 6 or 8 dB).
The chosen point is the 8 dB run, rounded (widths to whole fingers, C5 from the run's 12.5 pF down to 3 pF,
-0.2 dB), then RFO raised for phase margin.

Node-by-node gains of the four-stage maximum-gain point (scratch AC run at tt, dB at 3 / 8 GHz): stage 1 7.1 / 4.6,
stage 2 7.8 / 5.3, stage 3 7.5 / 4.6, stage 4 5.2 / 1.4, output inverter 2.0 / 0.5, coupling capacitors -0.2 to
-0.8 each. Every stage falls by 2.5-3.8 dB from 3 to 8 GHz: a single pole each near 6-7 GHz. Any network without
inductors that flattens such a stage (lower feedback or load resistor, RC source degeneration with its zero on the
pole) keeps its gain-bandwidth product, so every dB of fall removed costs about a dB of gain at 8 GHz: the runs
found (minimum gain, fall) = (14.7, 13.0), (13.2, 10.2), (12.3, 9.5), (10.7, 8.0), (9.0, 6.8), (6.2, 6.0) dB.
A flat response (fall under 3 dB) lands near 4-6 dB of gain, under the amplitude the transmitter needs.

### Attempts

1. First cut: two inverters at mid-supply: -7.6 dB at tt, -23.6 dB at slow_cold.
2. Two NMOS stages and the output inverter, 500-point sweep: best 4.3 dB at tt (9.0 mA; tilt 7 dB).
3. Three NMOS stages and the output inverter, 1 um fingers, 700-point sweep: 8.8 dB at tt (9.0 mA; 9.7 dB tilt).
4. A point of attempt 3 with each NMOS stage cascoded: 5.7 dB against 8.5 dB without; dropped.
5. Attempt 3 with 4 um fingers and up to 9.6 mA: 10.3 dB at tt, 3-8 GHz fall 10.3 dB (the second cut).
6. Four NMOS stages at the most minimum gain: 14.7 dB at tt at 10.1 mA, 13 dB fall (scratch).
7. RC source degeneration (rppd Rs bypassed by a cap_cmim Cs) on stages 2-4 of attempt 6, grid Rs 50 and 100 ohm,
   Cs 0.7, 1.2 and 2 pF, RL 180 and 240 ohm (scratch, tt): the best, Rs 50 ohm and Cs 2 pF, gave 12.1 dB minimum
   with a 9.2 dB fall (the peak moved down to 2-3 GHz); with Cs 0.7 pF it was flatter at 7.8-9.3 dB. Two hill-climbs
   with Rs and Cs free on every stage and the 3-8 GHz spread held under 2.0-2.4 dB settled at 4-6 dB minimum gain. The
   degeneration's source drop (0.05-0.2 V) also lowers the current the stage can draw within its load's headroom.
   Not taken: it gives no more gain-bandwidth than a lower feedback resistor, and costs a source node and area.
8. Smaller coupling capacitors as a 2-3 GHz high-pass, one of C2, C3, C4 at 0.1, 0.2 or 0.4 pF on the chosen
   point: minimum 8.1-8.2, 9.3-9.4 and 10.0 dB (from 10.5 dB); the gain fell at every frequency, with C2 at 0.1 pF
   by 2.3 dB at 8 GHz, 3.1 dB at 3 GHz and 3.9 dB at 1 GHz. The next stage's input resistance RF/(1 + A) is about 2 kohm, so a 2 GHz corner needs
   about 40 fF: a divider with the next gate (about 40 fF). Not taken.
9. Active-inductor loads (an NMOS from VDD with its gate on an rppd to VDD) on stages 1-3, loads 6-32 um, gate
   rppd 0.5-4 kohm: the stages settled at 0.51-0.58 V and 5.8-6.6 mA in all, minimum gain -11 to -2 dB. A 1.2 V
   supply leaves no headroom for the load's gate-source drop. Dropped.
10. Four NMOS stages, hill-climbs with the fall bound at 3, 6 and 8 dB (the frontier above). The 8 dB point is
    the cell.
11. The 8 dB point, hill-climbed again on the worse of tt and slow_hot (900 points, two seeds): no gain at
    slow_hot over the chosen point (0.8 against 1.0 dB minimum). Not taken.

## Figures (schematic)

Commands, from the project root (each run takes a few seconds of wall time):

    make build/netlist/numir_driver.spice
    signoff sim signoff/numir.toml driver --corner CORNER
    signoff sim signoff/numir.toml stability --corner CORNER

with CORNER each of tt slow_hot slow_cold fast_cold fast_hot, all run on the netlist of this schematic. tt is the
design corner; the other four were run for information. The transient uses a sixth-order Gaussian derivative
(peak 6.3 GHz) from an ideal source through the 300 ohm rppd, with a 2 ps maximum step.

| Figure | tt | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|
| driver_current_ma | 9.70 | 7.31 | 6.63 | 12.64 | 13.75 |
| v_g1 = v_d1 (V) | 0.744 | 0.746 | 0.776 | 0.745 | 0.716 |
| v_g2 = v_d2 (V) | 0.748 | 0.750 | 0.780 | 0.750 | 0.721 |
| v_g3 = v_d3 (V) | 0.770 | 0.771 | 0.797 | 0.772 | 0.747 |
| v_g4 = v_d4 (V) | 0.842 | 0.839 | 0.856 | 0.847 | 0.832 |
| v_gi = v_go (V) | 0.581 (0.484 VDD) | 0.548 (0.481 VDD) | 0.556 (0.487 VDD) | 0.615 (0.488 VDD) | 0.603 (0.479 VDD) |
| driver_gain_min_db (3-8 GHz) | 10.57 | 1.10 | 1.91 | 18.26 | 14.14 |
| driver_gain_2g_db | 19.56 | 10.37 | 11.09 | 26.95 | 22.40 |
| driver_gain_3g_db | 18.48 | 9.26 | 9.96 | 25.90 | 21.42 |
| driver_gain_6g3_db | 13.41 | 4.03 | 4.77 | 21.00 | 16.78 |
| driver_gain_8g_db | 10.48 | 1.00 | 1.81 | 18.17 | 14.05 |
| driver_tilt_db (8 GHz minus 3 GHz) | -8.00 | -8.26 | -8.15 | -7.74 | -7.37 |
| driver_ripple_db (3-8 GHz max minus min) | 7.88 | 8.13 | 8.03 | 7.62 | 7.26 |
| driver_gain_max_db | 20.44 | 11.31 | 12.04 | 27.78 | 23.15 |
| driver_f3db_ghz (3 dB under the maximum) | 3.78 | 3.69 | 3.67 | 3.87 | 4.03 |
| driver_cin_ff at 6.3 GHz | 54.5 | 50.6 | 53.1 | 58.9 | 55.6 |
| driver_rin_ohm at 6.3 GHz | 1847 | 2131 | 1892 | 1621 | 1857 |
| sh_vpp_mv / ant_vpp_mv | 108.6 / 417 | 108.7 / 167 | 106.6 / 212 | 108.6 / 704 | 111.0 / 557 |
| sh_big_vpp_mv / ant_big_vpp_mv | 218.7 / 519 | 218.8 / 263 | 214.8 / 291 | 218.8 / 745 | 223.6 / 665 |
| pm / gm stage 1 (deg / dB) | 114.6 / 65.3 | 118.3 / 65.7 | 114.9 / 65.1 | 112.1 / 64.7 | 115.4 / 65.4 |
| pm / gm stage 2 | 115.8 / 63.9 | 119.5 / 64.0 | 116.1 / 63.6 | 113.2 / 63.7 | 116.5 / 64.0 |
| pm / gm stage 3 | 116.7 / 66.8 | 121.6 / 67.1 | 117.1 / 66.5 | 113.5 / 66.2 | 117.8 / 66.9 |
| pm / gm stage 4 | 130.3 / 68.4 | 139.8 / 68.2 | 131.0 / 67.5 | 124.7 / 68.4 | 132.3 / 69.1 |
| pm / gm output inverter | 72.9 / 83.2 | 66.7 / 85.9 | 52.7 / 87.3 | 76.9 / 80.8 | 81.9 / 81.1 |
| phase_margin_deg / gain_margin_db (worst loop) | 72.9 / 63.9 | 66.7 / 64.0 | 52.7 / 63.6 | 76.9 / 63.7 | 81.9 / 64.0 |

driver_gain_min_db is read on the AC grid (100 points a decade), driver_gain_Ng_db interpolated at the frequency,
so the minimum can read up to 0.1 dB above the 8 GHz figure. The two-pole fit prints no poles at any corner (five
poles, not two; the deck says so in its log). Each stage loop crosses 0 dB at 4-19 MHz, where its coupling
capacitor meets the previous stage's load; the inverter's loop at 9-17 MHz. In every loop the phase reaches 180 deg
above 42 GHz, so the gain margins are read at that crossing. The shaper should budget the driver's input at 6.3 GHz
as about 54 fF in parallel with about 1.85 kohm (tt).

Against the second cut (same bench, same corners): the 3-8 GHz fall is 8.0 dB in place of 10.3 dB at tt, the
6.3 GHz gain the same (13.4 against 13.6 dB), the 3 GHz gain 2.0 dB lower and the 8 GHz gain 0.3 dB higher. At the
slow corners the cut is weaker: 6.3 GHz gain 4.0 and 4.8 dB against 6.1 and 5.5 dB, ANT 167 and 212 mVpp against
231 and 240 mVpp for 100 mVpp on SH (slow_hot, slow_cold); four stages lose more gain to the slow devices than
three. The gain still does not fall below 2 GHz (19.6 dB at 2 GHz, 20.4 dB maximum near 1 GHz at tt).

## Met and not met (tt unless stated)

- Met: current 9.70 mA (limit 10 mA; 12.6 and 13.8 mA at the fast corners, for information); Cin 54.5 fF (limit
  60 fF; at most 58.9 fF over the corners); output inverter's input and output at 0.48-0.49 VDD at all five corners
  (window 0.3-0.7 VDD); NMOS gates and drains at 0.72-0.86 V at all five corners (window 0.25-0.95 V); phase margin
  >= 52.7 deg and gain margin >= 63.6 dB on every loop at all five corners (limits 45 deg, 10 dB); ANT 745 mVpp at
  fast_cold for 219 mVpp on SH (limit 1.2 Vpp).
- Not met: gain SH -> ANT >= 12 dB over 3-8 GHz: 10.6 dB minimum at tt (1.1 and 1.9 dB at slow_hot and slow_cold).
- Not met: a flat 3-8 GHz response (within +-1.5 dB): the gain falls 8.0 dB from 3 to 8 GHz at tt (7.4-8.3 dB over
  the corners), and it does not fall below 2 GHz.

Why, by analysis: see How the sizes were chosen. Each stage is a single capacitance-limited pole near 6-7 GHz, and
the 10 mA budget fixes the chain's gain-bandwidth. With no inductors and no more current, flattening 3-8 GHz costs
about one dB of 8 GHz gain per dB of fall removed, so 12 dB flat would need 12 dB plus the fall removed, from the
unflattened chain, about 23 dB; the most found within 10 mA is 14.7 dB (attempt 6). At the slow corners the driver
loses a quarter to a third of its current and the gain falls by 8.7-9.5 dB.

## Design failures met

**The second cut's low-pass tilt.** The second cut gave 20.5 dB at 3 GHz and 10.2 dB at 8 GHz (f3dB 2.6 GHz),
which in the whole transmitter pulled the spectral peak to 4.4 GHz. Cause: the sizes were chosen for the most
minimum gain over 3-8 GHz, which put every stage's single pole near 5-7 GHz and the 3 GHz gain 10 dB above the
8 GHz gain; the tilt was only weighted, not bounded. Fix (partial): the fall is now bounded in the sizing; lower
feedback resistors (8 kohm on stages 2 and 4), smaller loaded gates and a smaller output inverter move the poles
up, and a fourth stage buys the gain back: 8.0 dB fall at the same 6.3 GHz gain. A flat response is out of reach
of this structure within 10 mA (see above).

**Coupling capacitors a thousand times too large in the sweep.** The first three- and four-stage sweeps reported
13 dB at tt with all coupling capacitors at the sweep's limit. Cause: the sweep script turned femtofarads into a
cmim side with the wrong unit (1.5e-3 in place of 1.5 fF/um2). Fix: the side is sqrt(C / 1.5 fF/um2); every later
figure was rerun, and the cell's capacitors were checked in the netlist (44.72 um square for 3.0 pF, 63.25 um for
6.0 pF).

**Output loop phase margin 42 deg at slow_cold.** With the smaller output inverter and RFO at 16.6 kohm, the
inverter's loop gave 42.0 deg at slow_cold (57.5 deg at tt). Cause: the loop's first pole, RFO with C5 (3.2 MHz),
sat too near its second, the inverter's output resistance with the 6 pF C6 and the port; the smaller inverter's
higher output resistance moved that second pole down. Fix: RFO raised to 50 kohm, which moves the first pole to
about 1 MHz: 52.7 deg at slow_cold (33 kohm gave 47.5 deg; C5 at 6 pF with 33 kohm gave 55.4 deg, at about 2000 um2
more area, not taken).

**A hand copy of the cell for the loop probes.** The first cut's stability deck carried a copy of the cell with the
feedback resistors brought out, which could drift from the schematic. Fix: bench/stability.tcl builds the broken
copy at run time from the netlist in $SIGNOFF_NETLIST, finds the feedback resistors by instance name (XRF1-XRF4,
XRFO, named in the schematic's comments), and fails when one is missing. Checked for this cut on a copy of the
script naming one more resistor (XRF9): it exited 1 with no margin printed.

## Not run

The start-up bench (startup.settle_ns), mismatch, the driver behind the real shaper or in the whole circuit (tx),
the slow and fast corners of the scratch attempts (tt only, except attempt 11 at slow_hot), any layout or
extraction, and supply or temperature points other than the five locked corners. The driver's noise was not
estimated. The RFO and C5 alternatives of design failure 3 were run at slow_cold only.
