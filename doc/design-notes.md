# NUMIR design notes: failures met, with cause and fix

Each note is one failure met while building the design, with its cause and its fix. Figures come from the
schematic (ngspice 45, the kit's models) unless said otherwise; the block notes in doc/blocks/ give the runs.

## numir_impgen (doc/blocks/impgen.md)

1. **A line of three inverters was too slow.** Narrowest FWHM 103-140 ps at tt. Cause: each inverter of this kit
   costs 30-45 ps at those loads. Fix: one inverter and the transmission gate, the gate driving the NAND3's input,
   so that the gate's RC with that input is the trimmed delay (39-129 ps at tt).
2. **Runt impulses from an undersized AND3.** 4-70 mV peaks at VN = VDD. Cause: a 6 um stack could not pull the
   NAND node down in 30-40 ps. Fix: the chain sized back from the 100 fF load (stack 68/68/88 um, output 48/44 um).
3. **CLK in the middle of the stack made runts.** Cause: the CLK device also had to discharge the internal stack
   node. Fix: CLK on top, next to the output node.
4. **The width floor does not scale away.** Cause: the self-loaded delay does not change with scale. Fix: a skewed
   output inverter (strong NMOS) sharpens the trailing edge.
5. **VN_MIN at 0.75 V left fast_hot's widest at 84 ps.** Fix: VN_MIN = 0.73 V (fast_hot 88.9 ps, fast_cold 107 ps).

## numir_shaper (doc/blocks/shaper.md)

1. **V_CON high could not turn the loads on.** PB stayed at 0.26 V or more; the V_CON-high pulse was the low-order
   one. Cause: PB cannot fall below the V-to-I's own I x RS drop. Fix: RS 200 ohm, a 16 um V-to-I NMOS, and PMOS
   loads wider than their NMOS.
2. **The mode sense was first inverted; V_CON low was a dead path (3 mVpp).** Cause: with an NMOS V-to-I, more
   V_CON means more load current. Fix: V_CON high puts the loads in triode (low drain resistance, every section
   differentiates); V_CON low sits where load and amplifier currents balance and both saturate.
3. **Large section capacitors killed the order.** f_low/f_pk 0.25. Cause: the drain resistance adds to each
   section's R. Fix: sections sized with the drain resistance in the budget.
4. **Gain against order not closed in the first cut.** f_low/f_pk 0.334 with SH 108 mVpp. Cause: a section whose
   corner lies above the band gains only 0.2-0.4 per stage at this kit's gm/C (Risks 1). See the second cut.
5. **Leak through the bias nodes (first cut).** Each R_k returned to its gate-divider node B_k, held only by
   500 fF: below each section's corner the section was a capacitive divider (a flat -15 dB floor), not a
   differentiator. Fix: 3 pF on each B_k (f_low/f_pk of the shaper alone 0.334 -> 0.424), and C5/R5 moved to
   180 fF / 100 ohm so that the last section's corner lies above the band (0.441).
6. **Bench: ngspice's `spec` refused a 10 MHz step on a 5 ns record; a vector named `pi` shadowed the constant.**
   Fix: the bench sums the Fourier integral directly, with its own names.

## numir_driver (doc/blocks/driver.md)

1. **Inverter-only gain-bandwidth (first cut): -7.6 dB at tt.** Cause: an inverter at its trip point has both gates
   near 0.6 V, where gm/(2 pi Cgg) is only about 19 GHz. Fix: self-biased NMOS shunt-feedback stages (gates at
   0.70-0.77 V, about three times the gm/C) ahead of the output inverter.
2. **A sweep's cmim side in the wrong unit** made every coupling capacitor about 1 mm square and the gain look
   good. Fix: side = sqrt(C / 1.5 fF/um2); every figure rerun.
3. **A hand copy of the cell for the loop probes could drift from the schematic.** Fix: bench/stability.tcl builds
   the broken-loop copy at run time from the netlist and fails when a named feedback resistor is missing.
4. **Low-pass tilt (second cut): 20.5 dB at 3 GHz, 10.2 dB at 8 GHz.** In the whole transmitter this pulled the
   spectrum's peak to 4.4 GHz and its lower edge to 1.7 GHz. Cause: each self-biased stage is one pole near 6-7 GHz
   and 10 mA fixes the chain's gain-bandwidth. Fix (partial): four lower-gain NMOS stages, 8.0 dB of fall at the
   same 6.3 GHz gain; RC source degeneration and small coupling capacitors were tried and lost more gain than they
   flattened (attempts in the block note). Still open (signoff/pending: driver_gain).
5. **Output loop at 42 deg of phase margin at slow_cold** with a 16.6 kohm trip-point resistor. Cause: its pole with
   the coupling capacitor sat too near the inverter's output pole. Fix: 50 kohm (52.7 deg). The planted fault
   tests/faults/driver_feedback_resistor_short.patch puts the old value back, and row phase_margin catches it.

## The logic and the level above

1. **Yosys left the falling-edge flops unmapped** (the kit has rising-edge flops only), and `check -assert` then
   failed on an undriven DQ. Fix: `dfflegalize -cell $_DFF_PN0_ 01` before `dfflibmap` (the flops become rising-
   edge ones behind one clock inverter, merged by `opt_merge`), and the kit's Liberty read with `-lib` so that
   `check` knows the cells' pin directions.
2. **The whole transmitter at a 4 ps maximum step costs about 1.3 s of ngspice per ns**, mostly in the logic's
   13 flip-flops (a 35 ns run of the logic alone took 40 s). Fix within the plan's rules: bench tx runs the two
   ends of the trim, and the two V_CON records, as two ngspice processes side by side (one thread each).
3. **Bench tx at the fast corners ran past its 10-minute limit** inside a whole signoff run. Cause: the trim's
   bisection steps ran one code at a time, about 100 s each with every core busy. Fix: each step runs two codes side
   by side (the false-position code and the bracket's middle), at most seven runs in all, and a 25-minute limit.
4. **Two mismatch samples lost every figure** because the V_CON-low pulse's spectrum never fell 10 dB under its
   peak below the peak. Cause: the measurement's error on the band stopped the bench. Fix: the band figures of the
   V_CON-low pulse, which no row reads, are left out with a note; the V_CON-high pulse still fails the run when its
   band cannot be found (tests/meas.test `band-missing`).
5. **The start-up deck's loop variables did not expand inside a node name** (`$inst.$n` reads as one variable in
   ngspice). Fix: `{$inst}.{$n}`. The first run then printed a settle time although its measures had failed; the
   sign-off command voided it, as it voids any run with an ngspice error.

## Second cut: numir_bias (doc/blocks/bias.md)

1. **A dense PMOS mirror starved the replica at slow_cold (gm -38%), and fast_hot oscillated.** Cause: the NMOS
   replica needs 0.79-0.84 V at 100 uA/um and a PMOS at 50 uA/um about 0.9 V, so the mirror feeding NBIAS went into
   triode. Fix: the mirror runs at about 8 uA/um and PBIAS is made in a branch of its own.
2. **The reference latched high** (NBIAS near VDD, 1.2-1.7 mA). Cause: the path PG, MP1, Y, MN3 gains more current
   at large signal than the replica can sink. Fix: source resistor RS3 on MN3.
3. **4 pF on NBIAS made the loop unstable.** Cause: above the NBIAS pole only the positive path through MP1
   remains. Fix: the dominant pole on Y (CY, 4 pF), NBIAS kept small.
4. **Loaded by the real shaper and driver, the reference oscillated with a period of about 400 ns.** Cause: the
   consumers' bias decoupling (about 17 pF behind 2.2 kohm) sat on the loop's own node, as in note 3. Found by
   bench startup on the whole transmitter. Fix: the loop node is now NREF, inside the cell, and NBIAS is a copy
   outside the loop (MP6 into the diode MN6).
5. **With that copy at 100 uA, start-up took 228 ns at tt** (row: 200 ns). Cause: 100 uA charges 17 pF in about
   140 ns. Fix: the copy runs at 300 uA (91 ns at tt).

## Second cut: numir_shaper (doc/blocks/shaper.md)

1. **One shared load-gate line coupled each drain into every load** through the PMOS Cgd. Fix: each load gate is
   fed from PG through 2.2 kohm and decoupled to VDD by 1 pF.
2. **The tail of the steering pair was starved at the slow corners.** Cause: the pair's drain sat at PG
   (0.14-0.19 V). Fix: the steered current goes through its own low-density PMOS diode and mirror into the sink
   that feeds the load diode.
3. **The sink lost 11-27% of its reference's current** (drain voltages far apart, DIBL at low density). Partial fix:
   L = 1 um and a resistor that brings the reference's drain toward PG.
4. **Load degeneration starved the loads** (drains at 0.13-0.3 V). Dropped.
5. **The triode mode moves with the corner.** A PMOS load in triode holds its drain a fixed Vsd below VDD, and the
   demanded load ratio moves about 17% over the corners. Not closed: listed in signoff/pending.

## Second cut: numir_driver (doc/blocks/driver.md)

1. **Output inverter near triode.** Cause: with the NMOS current from NBIAS and the PMOS self-biased from the
   output, the output sat at VDD - Vsg (0.30-0.42 V). Fix: the PMOS gate on a slow divider of the output, and a
   wider PMOS (output 0.44-0.64 VDD over the corners).
2. **Gain margin read at the unity crossing itself** (always 0 dB) where the phase never reaches 180 deg below
   30 GHz. Fix: the largest loop gain is searched from where it stops falling after the crossing.
3. **ngspice's meas does not take a differential v(a,b).** Fix: the difference is a vector of its own.

## The chain re-sized together (doc/blocks/shaper.md, doc/blocks/driver.md)

1. **The whole chain gave 90-112 mVpp at ANT at tt.** Node by node at 6.3 GHz: IMP to G1 -13.9 dB, each amplifier
   +6 to +7 dB, each middle section about -10 dB, D4 to SH -13.7 dB, the driver +12.8 dB. Fix: a bounded,
   fixed-seed search over the sections, the drain dividers and the driver, and a fifth driver stage (209 mVpp at
   tt, schematic). The chain still behaves as a third-order derivative below the peak (listed).
2. **The driver amplified a ring of the chip rail near 1 GHz into ANT** (f_low read 0.58 GHz, the fit order 2).
   Cause: each one bit draws about 0.5 pC more from the supply, and the driver's resistor loads passed the rail's
   ring on. Fix: driver stages 1-3 on a filtered rail (VDDF: 15 ohm of rsil and 20 pF).
3. **The chip's VSS moves by about a fifth of ANT**, because ANT returns its current through the VSS bond wires.
   Block benches read SH against the chip's VSS.

## The drawn shaper (layout/numir_shaper.tcl)

1. **A Tcl procedure named `units` replaced Magic's own command.** Fix: renamed.
2. **`gencell` refuses a cell placed exactly on an identical one.** Fix: each new cell is parked at a spot of its
   own, then moved.
3. **`findlabel` on a missing label leaves the box where it was** and raises no error, so wrong pin positions
   were read. Fix: a sentinel box before each lookup, checked after it.
4. **Metal2 spacing and area (M2.b, M2.d) at gate bars, resistor heads and single gate pads.** Fix: bars raised,
   0.4 um pads, single bars lengthened.
5. **A gate bar's Metal2 ran over a dummy's gate pad** and merged BT and NX into VSS in LVS. Fix: that extension is
   on Metal3.
6. **rppd 0.6 um apart broke the EXTBlock spacing (EXTB.b).** Fix: 1 um between resistors.
7. **With resistance extracted, 36-53 ohm between the supply ports and the amplifier sources** halved the current
   (10.0 to 4.5 mA). Fix: 2.4 um supply tracks on Metal1-3 with via arrays every 3 um (4-7 ohm).
8. **The drawn wire loads are two to four times the schematic's estimates** (D_k about 18 fF) and took a third of
   SH at tt, so the whole circuit lost its 200 mVpp at tt (169 mVpp, 7 bit errors, extracted). Fix: R5 raised
   from 2 x 580 ohm to 2 x 1.74 kohm (214 mVpp). Four variants were run at tt with the extracted core: R5 2 x 1.2
   kohm (201 mVpp, e2g 3.98 dB), R5 2 x 1.2 kohm with a 1.4 times wider output inverter (221 mVpp, 2.24 dB), R5
   2 x 870 ohm with that inverter (207 mVpp, 2.37 dB), and R5 2 x 1.74 kohm (214 mVpp, 2.54 dB, kept). Every step
   that raised the amplitude lowered the 2 GHz suppression (listed).
9. **A dummy finger inside a shared-gate PCell is not a shorted dummy.** End fingers with drain and source on one
   drain net but the pair's gate stayed in LVS as extra devices. Fix: separate dummies with gate, drain and
   source on the rail.
10. **At l = 1 um with full via coverage the PCell's column Metal2 comes 0.105 um from its gate bar (M2.b).**
   Fix: 80% via coverage on MND, MNS and their dummies.
11. **MT at w = 1.105 um, raised 0.045 um to line up its gate, missed M2.b by 5 nm** after the 5 nm grid rounded
   its height. Fix: w = 1.11 um (0.3% over the schematic's 1.107 um), raised 0.04 um.

## The level above and the benches

1. **The package's bond wires rang with the decoupling** (1 nH and 40 pF, about 560 MHz, for many periods), and each
   CLK edge put 30-70 mV on ANT. Cause: an undamped LC on the supply. Fix: 40 of the 60 pF of decoupling through
   6.5 ohm of rsil (numir_decap), and VSS on four bond wires, VDD on two (bench/package.spice): the ring dies
   within about 1 ns.
2. **The trim's judged slot was refused** (ends 0.75-1.5% of the peak apart) although the background was removed.
   Cause: what is left at each falling CLK edge depends on DQ's level (the NAND3's DQ device is 88 um), so the zero
   bit of 0111 is not a perfect background for a one, and a 100 mVpp pulse leaves it over 0.5% of its peak. Not a
   measurement fault: the pulse is too small. See the amplitude rows in signoff/pending.

## The real-number model (model/numir_tx.sv, bench/model.tcl)

1. **The model peaked 41% high at tt** (6.88 GHz against the transistors' 4.87 GHz). Cause: the AC source at IMP
   was referenced to the board's ground, so the chip's ground bounce through the package made SH/IMP rise up to
   50 GHz. Fix: the source and SH are taken against the chip's VSS, as the impulse is; ANT stays on the board's
   ground, as the port is.
2. **The driver's fit missed by 5.6 dB rms.** Cause: below 1 GHz SH is 60 dB under IMP and ANT/SH reads the
   supply's coupling, not the driver. Fix: the driver is fitted over 1-30 GHz with four zeros and five poles
   (0.33 dB rms at tt, 1.6% peak error).
3. **A 10 us record took 2 minutes in Icarus with four sections**, every section stepped at every picosecond. Fix:
   the chain is linear, so its response to one impulse is computed once per V_CON level at start and the pulses
   are added (7 s for the 1,024-pulse record).
4. **The record testbench read ANT one step late**, in the same time step as the model wrote it. Fix: ANT is read
   half a step after the model's update (test sv-model-first-order holds the output to 0.5% of a first-order
   low-pass of the impulse).
5. **tcllib's least-squares SVD fails on a single column.** Fix: a one-column fit is solved directly.
6. **The model misses the transistors' peak by 19% at fast_cold** (6.27 against 5.26 GHz), while tt, slow_hot and
   slow_cold agree within 1.6%. The fitted transfers are good (0.04 dB rms shaper, 0.72 dB rms driver), so the
   model is the small-signal chain, and a driver fitted with six zeros and seven poles (0.29 dB rms, refitted on
   the same AC run) still gives 17.0%. With the package removed from the transistor record (one run by hand at
   fast_cold), the transistors peak at 5.98 GHz, 4.6% under the model. Cause: the first amplifiers swing far
   from their operating point (G1 584-1033 mV, D1 345-1020 mV) and the drains sit near VDD at fast_cold, and the
   supply current that this large signal draws returns through the bond wires into ANT. A linear model cannot
   carry it. Not mended (signoff/pending).

## The logic and its flow (tb/, flow/)

1. **Icarus 13 rejects `fork automatic` with a declared variable in `join_none`.** Fix: one `initial` for each
   generated instance.
2. **The kit's cell models give 68 "ifnone with an edge-sensitive path" messages in Icarus.** They stop nothing;
   with -gspecify Icarus turns the delayed signals of $setuphold and $recrem into copies of the originals, and the
   gate-level reset test runs.
3. **An asynchronous reset from a signal that starts at 0 never fires in simulation**, so the flops stayed X.
   Fix: the testbenches start RST_N at X and drive it to 0 after time 0, as at power-up.
4. **The testbench printed a sentinel as the smallest peak** when a V_CON level had no pulse. Fix: the smallest
   peak is taken over the slots that expect a pulse.
5. **The stock grid failed with PDN-0185 at 30% utilisation**: a 47 um core is narrower than the platform's
   TopMetal1 stripe pitch (75.6 um with a 13.6 um offset). Fix: 20% utilisation, a 57.4 um core.
6. **The synchroniser's false path matched a third cell**, the tie cell that synthesis named after rst_sync[0].
   Fix: the SDC names the pins rst_sync*/RESET_B.
7. **The flow stopped with "No rule to make target 2_1_floorplan.sdc"** when CI ran `make -j2 test`. Cause: the
   parent make's -j reached ORFS through MAKEFLAGS, and its SDC steps race in parallel. Fix: flow/run.sh clears
   MAKEFLAGS, MFLAGS and MAKELEVEL before it calls the flow.

## Third cut: chain budget

Bench shaper_ac runs the analog chain (numir_analog of cells/numir_tx.spice, with its wire loads, the package model
and the decoupling) at DC as bench tx powers it, with CLK and DQ low. An AC current into IMP against the chip's VSS
makes the idle numir_impgen the source resistance, and ANT drives 50 ohm parallel 200 fF on the board's ground. A
section corner is the highest frequency under 40 GHz where the phase lead of v(G_k) over its driving node falls
through 45 deg (section 6 is SH to the driver's g1). A divider is the magnitude of that ratio at 30 GHz. An
amplifier's pole is the -3 dB point of v(D_k)/v(G_k) from its value at 1.58 GHz.

### Before: the landed second cut

The table below is the landed second cut on the schematic at V_CON high (`signoff sim` of bench shaper_ac at each
corner, with a development copy of signoff/numir.toml that has no layout key, so that the shaper's schematic
netlist with its wire loads is simulated). Section 6 has no 45 deg crossing above 0.1 GHz, since the landed driver
couples its input through 1.35 pF.

| Figure | tt | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|
| corner 1 (GHz) | 6.56 | 6.17 | 5.99 | 7.12 | 7.47 |
| corner 2 (GHz) | 6.43 | 5.98 | 5.83 | 7.00 | 7.34 |
| corner 3 (GHz) | 6.51 | 5.94 | 5.84 | 7.11 | 7.38 |
| corner 4 (GHz) | 4.58 | 4.16 | 4.01 | 5.13 | 5.40 |
| corner 5 (GHz) | 1.83 | 1.55 | 1.58 | 2.19 | 2.17 |
| corner 6 (GHz) | < 0.1 | < 0.1 | < 0.1 | < 0.1 | < 0.1 |
| divider 1 | 0.43 | 0.47 | 0.46 | 0.39 | 0.40 |
| divider 2 | 0.47 | 0.51 | 0.50 | 0.43 | 0.44 |
| divider 3 | 0.52 | 0.55 | 0.54 | 0.48 | 0.49 |
| divider 4 | 0.63 | 0.66 | 0.65 | 0.58 | 0.60 |
| divider 5 | 0.59 | 0.62 | 0.61 | 0.56 | 0.57 |
| divider 6 | 0.97 | 0.97 | 0.97 | 0.96 | 0.97 |
| A1 gain at 6.5 GHz | 2.18 | 2.16 | 2.57 | 1.85 | 1.54 |
| A2 gain at 6.5 GHz | 2.12 | 2.06 | 2.46 | 1.83 | 1.52 |
| A3 gain at 6.5 GHz | 1.83 | 1.71 | 2.04 | 1.65 | 1.38 |
| A4 gain at 6.5 GHz | 2.20 | 2.13 | 2.54 | 1.91 | 1.59 |
| A1 pole (GHz) | 10.3 | 6.8 | 6.9 | 17.2 | 17.4 |
| A2 pole (GHz) | 9.2 | 6.2 | 6.4 | 15.2 | 15.1 |
| A3 pole (GHz) | 6.9 | 4.6 | 4.6 | 13.4 | 13.2 |
| A4 pole (GHz) | 10.0 | 6.7 | 6.8 | 17.8 | 27.3 |
| driver gain at 2 GHz (dB) | 15.8 | 9.4 | 18.8 | 20.1 | 9.1 |
| driver gain at 6.5 GHz (dB) | 12.1 | 4.7 | 13.3 | 17.6 | 9.6 |
| driver gain at 10 GHz (dB) | 5.9 | -2.0 | 6.3 | 11.7 | 3.9 |
| IMP to ANT peak (GHz) | 5.62 | 4.73 | 4.57 | 6.84 | 7.08 |
| IMP to ANT at its peak (dB) | -7.1 | -10.0 | 3.6 | -11.0 | -24.1 |

At V_CON low the section corners and dividers move by less than 0.4 GHz and 0.01. The amplifiers and the chain
are listed below.

| Figure | tt | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|
| A1 gain at 6.5 GHz | 2.55 | 2.12 | 2.54 | 2.73 | 2.16 |
| A2 gain at 6.5 GHz | 2.46 | 2.03 | 2.42 | 2.66 | 2.11 |
| A3 gain at 6.5 GHz | 2.06 | 1.68 | 1.99 | 2.29 | 1.84 |
| A4 gain at 6.5 GHz | 2.52 | 2.06 | 2.43 | 2.73 | 2.18 |
| A1 pole (GHz) | 7.7 | 6.5 | 6.4 | 10.0 | 10.8 |
| A2 pole (GHz) | 7.0 | 6.0 | 5.9 | 9.0 | 9.7 |
| A3 pole (GHz) | 5.1 | 4.5 | 4.4 | 6.5 | 7.1 |
| A4 pole (GHz) | 7.3 | 6.6 | 6.5 | 9.4 | 11.9 |
| IMP to ANT peak (GHz) | 5.19 | 4.68 | 4.47 | 5.96 | 6.31 |
| IMP to ANT at its peak (dB) | -2.8 | -10.8 | 2.8 | -0.7 | -15.0 |

### After: the third cut, not landed

The third cut of the shaper was sized and run in this bench, but not landed (see "Third cut: the chain on this
kit" below). Its table, with the landed driver as the load and the same configuration as the table before, is
given below for V_CON high. The A4 pole does not read as a pole: section 5 into the landed driver's input makes
v(D4)/v(G4) rise and fall again.

| Figure | tt | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|
| corner 1 (GHz) | 8.09 | 6.83 | 6.83 | 9.66 | 9.71 |
| corner 2 (GHz) | 8.10 | 6.97 | 6.92 | 9.45 | 9.59 |
| corner 3 (GHz) | 7.30 | 6.28 | 6.24 | 8.53 | 8.66 |
| corner 4 (GHz) | 7.34 | 6.30 | 6.26 | 8.59 | 8.71 |
| corner 5 (GHz) | 6.67 | 5.70 | 5.70 | 7.85 | 7.89 |
| divider 1 | 0.84 | 0.86 | 0.86 | 0.81 | 0.82 |
| divider 2 | 0.71 | 0.74 | 0.73 | 0.67 | 0.68 |
| divider 3 | 0.73 | 0.76 | 0.76 | 0.70 | 0.70 |
| divider 4 | 0.74 | 0.77 | 0.76 | 0.70 | 0.71 |
| divider 5 | 0.67 | 0.69 | 0.69 | 0.63 | 0.64 |
| A1 gain at 6.5 GHz | 0.61 | 0.51 | 0.61 | 0.72 | 0.60 |
| A2 gain at 6.5 GHz | 1.28 | 1.10 | 1.30 | 1.44 | 1.22 |
| A3 gain at 6.5 GHz | 1.27 | 1.09 | 1.29 | 1.42 | 1.21 |
| A4 gain at 6.5 GHz | 1.25 | 1.08 | 1.27 | 1.40 | 1.17 |
| A1 pole (GHz) | 5.5 | 4.9 | 4.9 | 6.4 | 6.4 |
| A2 pole (GHz) | 6.2 | 5.1 | 5.4 | 7.6 | 6.9 |
| A3 pole (GHz) | 6.4 | 5.2 | 5.4 | 7.8 | 7.1 |
| IMP to ANT peak (GHz) | 6.76 | 5.89 | 5.82 | 7.76 | 7.85 |
| IMP to ANT at its peak (dB) | -19.7 | -27.4 | -13.3 | -15.3 | -28.7 |

The corners of this bench are read from the driving node and leave out the driving drain's resistance R_d. With
R_d counted, the lower root of s Cs R / (1 + s[R(Cs + Cin) + R_d Cs] + s^2 R_d R Cs Cin) puts sections 2-4 at
3.1-4.4 GHz (hand estimate from the table and R_d of 181-330 ohm read by an AC current into D1 and D2).

## Third cut: the chain on this kit

The second cut peaks at 4.9 GHz at tt with a fitted order of 3 and f_low 2.45 GHz. The node slopes of bench tx at
tt (2-4 GHz, dB per octave, second cut, drawn shaper extracted) are given below, first with the landed
numir_impgen (34 mVpp of clock background at ANT) and then with the impulse generator of this cut (4.0 mVpp,
clean-clone run of 41b1a3f).

| Node | G1 | D1 | G2 | D2 | G3 | D3 | G4 | D4 | SH | ANT |
|---|---|---|---|---|---|---|---|---|---|---|
| V_CON high, 34 mVpp background | 4.2 | 2.3 | 5.7 | 2.5 | 15.7 | 8.3 | 10.2 | 9.8 | 12.2 | 4.8 |
| V_CON low, 34 mVpp background | 3.5 | 2.8 | 6.6 | 3.1 | 15.9 | 8.5 | 9.8 | 11.7 | 13.4 | 8.6 |
| V_CON high, 4.0 mVpp background | 4.2 | 2.2 | 7.8 | 3.9 | 3.6 | 10.8 | 20.4 | 10.0 | 6.3 | 19.4 |
| V_CON low, 4.0 mVpp background | 3.5 | 2.6 | 9.3 | 3.9 | 1.4 | 10.1 | 20.8 | 8.4 | 5.3 | 17.6 |

The slopes are read on the raw nodes over the judged slot, against the board's ground, with no background
removed. The chip's ground bounce and the clock's coupling are therefore part of them, and the small gate and SH
swings are the most affected: G3, G4, SH and ANT moved by 10-15 dB/octave between the two runs while the pulse at
ANT stayed of order 3. Only the loss between each gate and its own drain (2-4 dB/octave at A1 and A2 in both runs)
is read from these tables with some confidence.

1. **The second cut lost orders in the driver and in the drains.** A1 and A2 lose 2-4 dB/octave between gate and
   drain, and the driver's gain at 2 GHz is 3.7 dB above its gain at 6.5 GHz (bench shaper_ac, tt). Cause: drain poles of 4.6-10.3 GHz (table before), dividers of
   0.39-0.66 that the chain bought back with gain, and a driver of six stages, each one pole with a 1.2-2.5 GHz
   gate high-pass. Fix tried: the third cut of the plan (a three-stage driver with its input as a sixth
   differentiator, dividers of 0.7-0.85, rppd drain resistance, V_CON switching a PMOS load between a closed
   switch and a mirror). It moves the order and the lower edge as intended but loses about 25 dB of amplitude (note
   2), so the second cut stays in the product and the third cut's attempts are recorded here and in
   signoff/pending.
2. **The third cut reaches order 6 at 12 mVpp.** Three attempts, each one run of bench tx at tt on the schematic
   (a development configuration without the layout key, fixed seed):

   | Attempt | Peak (GHz) | f_low (GHz) | Order high / low | ANT (mVpp) | Bit errors | Trim |
   |---|---|---|---|---|---|---|
   | 1. third-cut shaper and driver | 6.15 | 3.37 | 6 / 5 | 12.0 | 14 | VN 0.82 V, 88.9 ps |
   | 2. third-cut shaper, second-cut driver | 5.14 | 1.45 | 1 / 3 | 77.2 | 14 | at its narrow end |
   | 3. second-cut shaper (extracted), third-cut driver | 6.34 | 3.03 | 3 / 3 | 42.5 | 14 | |

   Attempt 2 ran with the 2.4 ns slot; attempts 1 and 3 with the 5 ns slot. In attempt 1 the background at ANT
   (32.8 mVpp) is larger than the pulse, and e2g reads -4.0 dB. Cause: the plan's budget takes each section as
   buffered. Loaded by the next gate and driven from a drain, one amplifier with its section gives, at this kit's
   gm over loaded gate capacitance, far less than the planned gain of about 2 at the slope that the order needs
   (note 3). The driver gains -6.3 to -2.7 dB at 6.5 GHz behind its differentiator, because stage 1 must present
   about 260 ohm to a 75 fF input capacitor and the inverter gains about 1.2 into 50 ohm at 3.4 mA. Not mended: the
   order, the lower edge and the amplitude cannot be met together in this topology; the rows stand in
   signoff/pending.
3. **A stage and its section, loaded by its twin, trade slope for gain steeply.** A scratch sweep (one 16 um
   sg13_lv NMOS at 100 or 200 uA/um with a resistor load R_d, its section C_s and R, loaded by an identical stage;
   ideal R and C; R_d 120-500 ohm, C_s 20-200 fF, R 100-1,400 ohm; 448 points a corner) gives the largest transfer
   G_k to G_k+1 at 6.5 GHz for a given rise from 3.25 to 6.5 GHz. A section with its corner at 7 GHz behind a
   12 GHz pole rises 1.47 times over that octave, and about 1.43 times a stage over six stages is what a fifth
   order needs with the impulse's own fall.

   | Rise, 3.25 to 6.5 GHz | 1.0 | 1.2 | 1.35 | 1.47 |
   |---|---|---|---|---|
   | Largest transfer at 6.5 GHz, tt | 1.23 | 0.67 | 0.37 | 0.08 |
   | Largest transfer at 6.5 GHz, slow_hot (100 uA/um) | 1.14 | 0.60 | 0.30 | 0.07 |

   A fifth order at 200 mVpp needs the chain to pass about 0.3 of the impulse at the peak, and four such stages
   at a rise of 1.35 with the input section and the driver pass about 0.005. Capacitive source degeneration (an
   NMOS tail of 40 um at L 0.5 um, a source capacitor of 20-170 fF) was swept the same way and reached a rise of
   1.25 at most: at 1.2 V the tail sits at 0.25 V of Vds, and its output resistance of about 700 ohm leaves a
   low-frequency floor at a third of the peak gain.

## Third cut: measurement and impulse (meas/numir_meas.tcl, doc/blocks/impgen.md)

1. **The 5 ns slot held the falling CLK edge** about 2.1 ns after the centroid, where the feedthrough depends on
   the data, and bench tx refused the fast_hot pulse (ends 1.42 % of the peak apart). Fix tried: a slot of 2.4 ns
   centred on the centroid (baseline windows of 0.5 ns, 0.7 ns from it), ending before the falling edge, which
   bench tx passed to the slot as a limit. It refuses the second cut's pulse (note 3), so the product keeps the
   5 ns slot, and the clock background is removed at its cause instead (notes 4 and 7).
2. **The 2 GHz bound let a step inside a baseline window through.** A step late in the last window moves that
   window's mean by only a fraction of its height, so the end difference understated the step, and the bound
   counted only an upward move. Fix: the bound puts the whole end difference on a step at every sample in turn,
   with the height that gives that difference, and takes the larger of the two directions at 2 GHz and at the
   peak. A linear drift leaves nothing behind the line baseline. e2g_suppression refuses a slot whose bound
   exceeds 0.5 dB (tests/meas.test `step-drift-any-place`, `step-in-window`, written for the 5 ns slot). In the
   2.4 ns slot a step of 0.3 % of the peak moved the 2 GHz reading of a fifth- or sixth-order pulse at 6.3 GHz by up to 0.9 dB, and the
   bound then passes only end differences under about 0.02-0.04 % of the peak.
3. **The 2.4 ns slot refuses the second-cut pulse.** At tt its ANT pulse leaves a tail of 1.3-1.8 mV from
   0.7 ns to beyond 1.2 ns after the centroid, so the slot's ends lie 0.51 % (V_CON high) to 1.0 % (the trim's
   wide end) of the peak apart, and the trim stops at its second run. Cause: a slow settling of the chain after
   each pulse, which the zero-bit background does not hold. Not mended: the 5 ns slot stays until the chain
   settles within 0.7 ns of the centroid (signoff/pending: judged_slot).
4. **34 mVpp of clock background at ANT.** Cause: the whole chip moved 86 mVpp against the board's ground on
   each CLK edge, and ANT follows the chip's rails through the driver's coupling capacitor. The charge came from
   pins driven from the board and returned through the bond wires. The transmission gate coupled each edge into
   VN and VP, and the CLK pin's current charged B1. The buffers' edge current also stepped the on-chip rail by
   17.7 mV. Fix in numir_impgen: VN and VP filtered on chip (10 kohm, 2 pF), a local rail VDDI behind 50 ohm
   with 20 pF (25 ohm left 10.9 mVpp at fast_cold in a probe), B1 halved, and 5 kohm before B1. Records of
   bench tx at VN = VDD, with the fix of note 7: 4.00 mVpp at tt (V_CON high), 2.91-7.19 mVpp at the other
   corners (doc/blocks/impgen.md, section 4).
5. **The trim's wide end spread 89-221 ps over the corners** because the gate ran near its threshold at
   VN_MIN = 0.73 V. Fix: an always-on pass (8 um NMOS and PMOS) beside the gate sets the widest impulse, and
   VN_MIN = 0.5 V, where the gate is off at every corner: 93-172 ps.
6. **A larger delay inverter narrowed the impulse but lost its peak.** With L1 at 44/88 um and the first cut's
   output stage, the narrowest impulse fell to 44 ps at slow_cold with a peak of 0.734 V, under 0.8 VDD. Cause:
   the output inverter's edges into the shaper's input set the floor. Fix: the NAND3 and the output stage 1.75
   times larger, L1 2.4 times and B2 twice the first cut: 54 ps at slow_hot and 50 ps at slow_cold with a peak
   of 0.95 V. A larger L1 (2.8 times) gave 45 ps at slow_cold with 0.875 V and was not taken, so the narrow
   end stays above the 40 ps aimed at.
7. **A zero after a one left a blip at IMP.** In the records at slow_cold the background at ANT was still
   9.5 mVpp, all of it in the zeros that follow a one (42 mVpp at IMP). Cause: after a one the NAND3's stack node
   S2 stays at VSS, and the next rising edge, with DQ low, turns on MA1 and MA2 and shares that node with ND. The
   bench impgen and the probes drove DQ from the board and did not show it. Fix: a 2 um PMOS (MA7) charges S2
   while DQ is low: 4.9 mVpp at slow_cold.

## Fourth cut: chain budget

Bench shaper_ac now prints, at both V_CON levels, the in-place transfer of the input section, of each amplifier
with the section after it and of the driver. The input section is read as v(G1) over the open-circuit voltage of
its source, I Zs, where Zs is the output impedance of a second, idle numir_impgen on its own package. The idle
output is the on NMOS of the output inverter, 8.7 ohm at tt and 11.0 ohm at slow_hot (a probe copy of the bench),
so this figure is within 1% of v(G1)/v(IMP) and the second cut's input loss lies in C1 against A1's gate; the
PMOS that drives the impulse's rise has a higher resistance, which this small-signal figure does not hold. Stage k is
v(G_k+1)/v(G_k) with G5 = SH, and the driver is ANT over SH. Each is given as its pass at 6.5 GHz, its rise (the
pass at 6.5 GHz over the pass at 3.25 GHz) and its peaking (the largest gain from 6.5 to 20 GHz over the 6.5 GHz
value, in dB).

### Before: the landed second cut

The table below is the landed second cut at V_CON high on the schematic (`signoff sim build/dev.toml shaper_ac`
at each corner, where build/dev.toml is signoff/numir.toml without the shaper's layout key, commit 9845587).

| Figure | tt | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|
| input section, pass / rise | 0.261 / 1.52 | 0.291 / 1.5 | 0.28 / 1.48 | 0.236 / 1.57 | 0.243 / 1.6 |
| stage 1 (A1, section 2), pass / rise | 0.632 / 1.32 | 0.699 / 1.19 | 0.803 / 1.18 | 0.486 / 1.47 | 0.416 / 1.49 |
| stage 2 (A2, section 3), pass / rise | 0.692 / 1.33 | 0.755 / 1.19 | 0.877 / 1.19 | 0.535 / 1.47 | 0.456 / 1.48 |
| stage 3 (A3, section 4), pass / rise | 0.791 / 1.16 | 0.808 / 1.05 | 0.936 / 1.04 | 0.657 / 1.34 | 0.559 / 1.42 |
| stage 4 (A4, section 5), pass / rise | 1.16 / 0.955 | 1.2 / 0.865 | 1.41 / 0.868 | 0.926 / 1.01 | 0.796 / 0.939 |
| stage 1 (A1, section 2), peaking (dB) | 0.355 | 0.0246 | 0.0327 | 1.11 | 1.21 |
| stage 2 (A2, section 3), peaking (dB) | 0.291 | 0.012 | 0.00594 | 1.03 | 1.12 |
| stage 3 (A3, section 4), peaking (dB) | 0.0171 | 0 | 0 | 0.419 | 0.495 |
| stage 4 (A4, section 5), peaking (dB) | 0 | 0 | 0 | 0 | 0 |
| driver, 2 / 6.5 / 10 GHz (dB) | 16.1 / 12.1 / 5.84 | 9.59 / 4.66 / -2.04 | 18.9 / 13.3 / 6.25 | 20.7 / 17.5 / 11.7 | 12.9 / 9.46 / 3.82 |
| driver rise | 0.594 | 0.557 | 0.528 | 0.631 | 0.625 |
| IMP to ANT peak (GHz) | 5.62 | 4.73 | 4.57 | 6.84 | 7 |

With the drawn shaper extracted (`signoff sim signoff/numir.toml shaper_ac`, the same commit) the figures are as
follows.

| Figure | tt | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|
| input section, pass / rise | 0.261 / 1.51 | 0.294 / 1.51 | 0.283 / 1.5 | 0.237 / 1.55 | 0.244 / 1.58 |
| stage 1 (A1, section 2), pass / rise | 0.578 / 1.26 | 0.625 / 1.13 | 0.718 / 1.12 | 0.453 / 1.42 | 0.394 / 1.44 |
| stage 2 (A2, section 3), pass / rise | 0.631 / 1.27 | 0.676 / 1.13 | 0.784 / 1.13 | 0.497 / 1.43 | 0.43 / 1.43 |
| stage 3 (A3, section 4), pass / rise | 0.721 / 1.13 | 0.73 / 1.01 | 0.844 / 1.01 | 0.607 / 1.31 | 0.524 / 1.38 |
| stage 4 (A4, section 5), pass / rise | 1.05 / 0.91 | 1.06 / 0.811 | 1.24 / 0.818 | 0.853 / 0.969 | 0.744 / 0.89 |
| stage 1 (A1, section 2), peaking (dB) | 0.149 | 0 | 0 | 0.77 | 0.803 |
| stage 2 (A2, section 3), peaking (dB) | 0.112 | 0 | 0 | 0.71 | 0.745 |
| stage 3 (A3, section 4), peaking (dB) | 0 | 0 | 0 | 0.272 | 0.306 |
| stage 4 (A4, section 5), peaking (dB) | 0 | 0 | 0 | 0 | 0 |
| driver, 2 / 6.5 / 10 GHz (dB) | 16.1 / 12.1 / 5.85 | 9.61 / 4.66 / -2.02 | 18.9 / 13.3 / 6.26 | 20.8 / 17.5 / 11.7 | 13.1 / 9.4 / 3.83 |
| driver rise | 0.594 | 0.558 | 0.529 | 0.628 | 0.614 |
| IMP to ANT peak (GHz) | 5.31 | 4.37 | 4.27 | 6.46 | 6.53 |

At V_CON low on the schematic the stages pass more at a lower rise, since the loads leave triode.

| Figure | tt | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|
| input section, pass / rise | 0.25 / 1.51 | 0.289 / 1.5 | 0.277 / 1.48 | 0.217 / 1.53 | 0.229 / 1.57 |
| stage 1 (A1, section 2), pass / rise | 0.717 / 1.25 | 0.686 / 1.18 | 0.785 / 1.16 | 0.665 / 1.33 | 0.554 / 1.38 |
| stage 2 (A2, section 3), pass / rise | 0.785 / 1.26 | 0.741 / 1.18 | 0.858 / 1.17 | 0.737 / 1.36 | 0.607 / 1.39 |
| stage 3 (A3, section 4), pass / rise | 0.864 / 1.09 | 0.79 / 1.03 | 0.909 / 1.02 | 0.852 / 1.17 | 0.714 / 1.23 |
| stage 4 (A4, section 5), pass / rise | 1.33 / 0.906 | 1.16 / 0.864 | 1.35 / 0.861 | 1.32 / 0.979 | 1.08 / 0.977 |
| stage 1 (A1, section 2), peaking (dB) | 0.131 | 0.0147 | 0.0113 | 0.432 | 0.572 |
| stage 2 (A2, section 3), peaking (dB) | 0.0944 | 0.00612 | 0.000638 | 0.377 | 0.53 |
| stage 3 (A3, section 4), peaking (dB) | 0 | 0 | 0 | 0.0285 | 0.0773 |
| stage 4 (A4, section 5), peaking (dB) | 0 | 0 | 0 | 0 | 0 |
| driver, 2 / 6.5 / 10 GHz (dB) | 16 / 12.1 / 5.84 | 9.58 / 4.66 / -2.04 | 18.9 / 13.3 / 6.26 | 20.3 / 17.5 / 11.7 | 11.8 / 9.47 / 3.9 |
| driver rise | 0.597 | 0.557 | 0.529 | 0.645 | 0.664 |
| IMP to ANT peak (GHz) | 5.19 | 4.68 | 4.47 | 5.96 | 6.31 |

Every stage of the second cut rises 0.81-1.49 times over the octave where the budget asks 1.48 at slow_hot, and the
driver falls to 0.53-0.63 of its 3.25 GHz gain at 6.5 GHz. The driver alone takes about one order away from the pulse.

### The third cut's stop, corrected

The third cut was stopped on the sweep of note 3 above ("Third cut: the chain on this kit"), which found at most
0.37 and 0.08 a stage at rises of 1.35 and 1.47. That sweep under-reported the kit. On the same grid (a 16 um
NMOS, R_d of 120-500 ohm, ideal R and C) a study with the kit's models finds 0.80 and 0.65 at tt and 0.70 and 0.57
at slow_hot, two to eight times more. The third cut's stages were short of the kit, not the other way round: they
gained 0.5-1.4 with drain poles at 5-8 GHz (table "After: the third cut, not landed"), so each stage's own pole
cancelled the slope its section gave. Fix: the fourth cut budgets every stage in place (bench shaper_ac,
stage{k}_pass and stage{k}_rise) against the kit study and extends each amplifier's bandwidth in its load.

### After: the fourth cut, not landed

The fourth cut of the shaper and the driver was built and run, with the fourth-cut numir_impgen. None of them is in the product (note 1 below, and note 7 of "Fourth cut: numir_impgen"). The table is its chain at V_CON high on the schematic
(`signoff sim build/dev.toml shaper_ac`, shaper of commit 4f0b604, driver of commit 925c282).

| Figure | tt | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|
| input section, pass / rise | 0.464 / 1.57 | 0.513 / 1.51 | 0.51 / 1.5 | 0.413 / 1.63 | 0.416 / 1.64 |
| stage 1 (A1, section 2), pass / rise | 0.688 / 1.54 | 0.702 / 1.4 | 0.794 / 1.46 | 0.596 / 1.69 | 0.497 / 1.63 |
| stage 2 (A2, section 3), pass / rise | 0.659 / 1.57 | 0.675 / 1.44 | 0.764 / 1.51 | 0.569 / 1.69 | 0.477 / 1.63 |
| stage 3 (A3, section 4), pass / rise | 0.689 / 1.61 | 0.705 / 1.44 | 0.801 / 1.49 | 0.593 / 1.83 | 0.489 / 1.84 |
| stage 4 (A4, section 5), pass / rise | 0.546 / 1.67 | 0.567 / 1.53 | 0.645 / 1.64 | 0.468 / 1.74 | 0.398 / 1.54 |
| stage 1 (A1, section 2), peaking (dB) | 0.369 | 0.0756 | 0.113 | 0.999 | 1.04 |
| stage 2 (A2, section 3), peaking (dB) | 0.492 | 0.132 | 0.184 | 1.2 | 1.18 |
| stage 3 (A3, section 4), peaking (dB) | 0.482 | 0.119 | 0.165 | 1.24 | 1.35 |
| stage 4 (A4, section 5), peaking (dB) | 0.676 | 0.218 | 0.325 | 1.46 | 1.22 |
| driver, 2 / 6.5 / 10 GHz (dB) | 13.4 / 13 / 6.02 | 8.91 / 7.41 / -0.387 | 17.6 / 14.6 / 6.61 | 17.6 / 16.6 / 10.4 | 14.4 / 9.84 / 3.65 |
| driver rise | 0.673 | 0.558 | 0.557 | 0.801 | 0.799 |
| IMP to ANT peak (GHz) | 7 | 6.03 | 6.17 | 8.13 | 8.13 |
| IMP to ANT at its peak (dB) | -8.7 | -12.5 | -1.13 | -10.1 | -23.1 |

At V_CON low the stages pass 0.45-0.77 at rises of 1.23-1.64 on the schematic. With the drawn shaper extracted
(the redrawn core, 36,291 um2, `signoff sim` of a configuration with its layout key) stages 1-3 pass 0.59-0.62 and
stage 4 passes 0.51 at tt and at slow_hot, at rises of 1.29-1.38 at slow_hot. A second pass on the shaper's sizes
(VREF 0.65 VDD, MR 20 um, shorter RND, MPD 4.3 um, R_g of A2 and A3 raised) brought the fast corners' peaking
under 1 dB and every drain inside 0.46-0.94 V, but left each stage at 0.60-0.71 at slow_hot and ANT at 80 mVpp
there (bench tx on the schematic with the second-cut driver).

Each stage against its budget (V_CON high, slow_hot, schematic):

| Stage | Budget | Fourth cut | Short by |
|---|---|---|---|
| input section | 0.50 at a rise of 1.50 | 0.51 at 1.51 | met |
| stage 1 | 0.80 at 1.48, peaking 1 dB at every corner | 0.70 at 1.40, peaking up to 1.04 dB (fast_hot) | 12% in pass, 0.08 in rise |
| stage 2 | the same | 0.68 at 1.44, up to 1.20 dB (fast_cold) | 16% |
| stage 3 | the same | 0.71 at 1.44, up to 1.35 dB (fast_hot) | 12% |
| stage 4 | the same | 0.57 at 1.53, up to 1.46 dB (fast_cold) | 29% |
| spread over the corners | slow_hot the worst corner, the others at most 1.25 times it | fast_hot passes 0.70 times slow_hot (0.40-0.50 a stage) | fast_hot 38-50% under the 0.80 floor |
| driver | 7 dB at 6.5 GHz at slow_hot, within 1.5 dB of tt, 2 GHz gain at most the 6.5 GHz gain | 7.4 dB, 7.4-16.6 dB about 13.0 dB at tt, 2 GHz gain 0.4-3.0 dB over it at tt and the slow corners (1.6-4.0 dB in bench driver) | spread -5.6 / +3.6 dB, low boost up to 4.0 dB |

## Fourth cut: the chain on this kit

1. **The fourth cut does not meet more rows than the second cut, so the second cut stays.** The four attempts
   below are each one run of bench tx (`--samples 0`, fixed seed) at tt and slow_hot, with the fourth-cut
   numir_impgen. Figures are at V_CON high unless they are given as high / low.

   | Attempt | Netlist | tt: mVpp, order, f_low (GHz), bit errors | slow_hot: mVpp, order, f_low (GHz) |
   |---|---|---|---|
   | 1. fourth-cut shaper (4f0b604), second-cut driver | schematic | 176 / 231, 6 / 6, 3.73, 7 | 81 / 82, 6 / 4, 3.28 |
   | 2. fourth-cut shaper and driver (925c282) | schematic | 188 / 254, 5 / 6, 3.72, 7 | 77 / 77, 4 / 4, 3.32 |
   | 3. fourth-cut shaper and driver, drawn shaper extracted | extracted | 92 / 123, 4 / 4, 3.57, 14 | 50 / 51, 4 / 4, 3.12 |
   | 4. second-cut shaper (extracted), fourth-cut driver | extracted | 191 / 240, 3 / 3, 2.60, 7 | 137 / 121, 3 / 3, 2.20 |

   The fourth cut moves the lower edge over 3.1 GHz at tt and slow_hot and fits order 5-6 on the schematic at tt,
   but no attempt gives 200 mVpp at tt at both levels, so each would lose function_tt, which the second cut
   meets. V_CON does not step the order at tt (attempts 1 and 2). Cause: every stage is 12-29% short of its pass
   at slow_hot (table above), the stages pass 30% less at the fast corners than at slow_hot, and the driver keeps
   0.4-4.0 dB more gain at 2 GHz than at 6.5 GHz. None of these is shown to be a limit of the kit: the kit study's
   inductive-load stage reached 0.83 at a rise of 1.47 at slow_hot. Not mended in this cut; the attempts stand in
   signoff/pending.
2. **The drawn fourth-cut shaper halves the amplitude.** Attempt 3 gives 92 mVpp at tt where the schematic gives
   188. Cause: the schematic's wire estimates were 4-5.6 fF on each drain, while the drawing has 26-30 fF
   (about 10 fF each to VDD and VSS from the fingers of MA, MS and MP, and a 45 um strap to the next coupling
   capacitor), 8-9 fF on each gate, 13 fF on each load gate and 11 fF on each gate-bias node. Fix tried in the
   drawing: no Metal2 on the stage devices' source columns, straps ordered G, S, P, D, and each tie node taken
   straight up into its capacitor (SH 37.5 to 42.1 mVpp at slow_hot, still 30-39% under the schematic). The
   schematic's wire estimates must be raised to the drawn values before the stages are sized again.
3. **An amplifier in triode gives no order step with an inductive load.** In triode the peaking is gone and the
   gain falls, but the stage stays flat over the octave. Fix: V_CON steers the load current between the inductive
   PMOS (line A) and a plain PMOS source beside it (line B). Starving the inductive load lowers a stage's rise by
   about 1.17, so all four stages are moved, and SH then gets 11.5 dB more at 2 GHz (order 6 to 4 at slow_hot).
4. **The tie's bottom plate on the drain.** About 16 fF of the 300 fF tie's bottom plate sat on each drain. Fix:
   R_g on the drain side and the bottom plate on the load's gate (9% more pass).
5. **Section resistors under one square.** An rppd under one square is mostly its heads (about 68 ohm at 1 um
   width). Fix: two or three resistors of at least one square in parallel.
6. **The drain dividers barely set the drains.** At L = 0.13 um the amplifier's and the loads' output resistances
   (about 400 ohm together) dominate a divider of kilohms, so the drains follow the current ratio of load and
   amplifier. Fix: the drains are set by the load widths.
7. **Shunt-feedback gain stages in the driver lost gain.** With rppd loads the loop gain in band is near one, so
   each stage lost 2-4 dB and the tt to slow_hot gap stayed about 8 dB; self-biased, the stages gave 0.9 dB at
   slow_hot against 15.7 dB at fast_cold. Fix: common-source stages whose sources are degenerated below 1.6-3.8 GHz
   (a resistor bypassed by a capacitor), which lowers the 2 GHz gain without loading the drain before.
8. **A small coupling capacitor into a low gate resistor loaded the drain before it.** 150-300 ohm after 150 fF
   cost 6.6 dB at 6.5 GHz for 5.3 dB less low boost. Fix: the driver's input is a differentiator (120 fF into
   stage 1's shunt-feedback input), and the other stages use the degeneration shelves.
9. **Stage 1's feedback resistor at 0.9-1.3 kohm gave the stability bench gain margins of -17 to -29 dB at
   fast_cold** while a transient rang down. Cause: stage 1's loop gain sits on a -1 to -5 dB shelf from 1 to 4 GHz
   with its phase near -50 deg, which the bench reads as a crossing. Fix: RF1 1.5 kohm with 120 fF (24.8 dB).
10. **The driver's gain spreads 7.4-16.6 dB at 6.5 GHz over the corners.** Gain gm R_L with rppd loads loses
    0.6-1.5 dB a stage and 1.8 dB in the output from tt to the hot corners. A trial with rsil loads (whose
    3,100 ppm/K follows the mobility) gave -4.4 / -0.8 dB but raised the low boost at slow_hot to 6.4 dB; it was
    not carried on.

## Fourth cut: numir_impgen (doc/blocks/impgen.md)

The fourth-cut impulse generator was built and run, and is not in the product (note 7). Its trim spans 30.5-102 ps at tt and 39.4-115 ps at slow_hot,
with a peak of at least 0.976 V on the shaper's input at slow_hot (bench impgen, which now loads IMP with the
shaper's own netlist).

1. **A slow CKB edge clipped the narrow impulses.** B1 drove B2 at a fan-out of 15, so CKB rose over about
   100 ps and ND fell only as fast as CKB rose; a shorter line then cut the peak (33 ps at 0.61 V at slow_hot).
   Fix: two more buffer stages (BX, BY) bring CKB's rise to about 30 ps.
2. **A smaller output inverter widened the impulse** (54 to 64 ps at slow_hot), because ND fell further and took
   longer to rise again. Fix: the output sized against ND's load (64 / 56 um).
3. **The always-on MOS pair spread the widest impulse 1.84 times over the corners** (93-172 ps). Fix: an rppd
   (RW, about 155 ohm) beside the gate: 81-124 ps.
4. **A wider transmission gate widened every code** (96 um gave 55-132 ps at slow_hot), since its drain
   capacitance on CKDN outweighs its lower resistance. Fix: the gate stays at 56 um.
5. **The faster CKB raised the spur at IMP with DQ low from 0.6 to 4.3-6.6 mV.** MA1's gate couples a step of
   about 0.15 V into ND. Not mended: tripling MA6 cut it by 13%, and the background at ANT stayed at 2.0-2.8 mVpp
   at tt and slow_hot in bench tx.
6. **The narrow end stays above 35 ps at the slow corners** (39.4 ps at slow_hot, 36.7 ps at slow_cold). ND
   carries about 200 fF of the NAND3's own drains, so its rise (32 ps) does not shrink with larger devices; the
   narrowest width found with a 0.95 V peak was 39-41 ps. Not mended (signoff/pending: impgen_narrow_end).
7. **With the second-cut chain the fourth-cut impulse generator loses two rows at tt.** The second-cut chain peaks
   under 6.3 GHz at every width, so the trim runs to its narrow end, which is now 30.5 ps at tt against 40.6 ps.
   The narrower impulse carries less energy: a whole run with the drawn shaper extracted (`.ci/run` on a clean
   clone of the second-cut chain with this block) gave 178 / 223 mVpp at tt with 7 bit errors, no e2g reading at
   tt, 103 mVpp at slow_hot and 36 mVpp at fast_hot, against 223 mVpp, 0 errors, 6.4 dB, 138 and 48 mVpp with the
   second-cut impulse generator. The trim bracketed the design centre at no corner in that run. Fix: the product
   keeps the second-cut numir_impgen until a chain that peaks at 6.3 GHz within the trim's range is in the product.
