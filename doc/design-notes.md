# NUMIR design notes: failures met, with cause and fix

Each note is one failure met while building the design, with its cause and its fix. Figures come from the
schematic (ngspice 45, the kit's models) unless said otherwise; the block notes in docs/blocks/ give the runs.

## numir_impgen (docs/blocks/impgen.md)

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

## numir_shaper (docs/blocks/shaper.md)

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

## numir_driver (docs/blocks/driver.md)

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
