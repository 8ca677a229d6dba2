# numir_impgen: the impulse generator

On each rising CLK edge that finds DQ high, numir_impgen gives one positive impulse at IMP whose width is set by
the trim code (VN, VP). Its ports are, in this order, `CLK DQ VN VP IMP VDD VSS`. The source is
`xschem/numir_impgen.sch`, netlisted by `make build/netlist/numir_impgen.spice`, and the block bench is
`bench/impgen.sp` (bench `impgen` in `signoff/numir.toml`). Every figure below was simulated from the schematic
netlist with the kit's cparasitic wire loads. No layout of this block exists.

## 1. Topology

The circuit follows "Compact CMOS IR-UWB transmitter using variable-order Gaussian pulse generator" (section
"Configuration of impulse generator", Fig. 1).

```
CLK -> RCK -> B1 -> CKN -> B2 -> CKB -----------------------------------+--> NAND3 (top of stack)
                               |                                       |
                               +-> L1 -> DL1 -> TG(VNL, VPL) || MF -> CKDN --> NAND3 (middle)
DQ ----------------------------------------------------------------------------> NAND3 (bottom)
                                                                    NAND3 -> ND -> OUT -> IMP
VDD -> RF -> VDDI (CF to VSS)        VN -> RTN -> VNL (CTN)        VP -> RTP -> VPL (CTP)
```

On a rising CLK edge that finds DQ high, IMP rises when CKB rises and falls when CKDN falls, so the impulse
width is the delay of L1 and of the gate between DL1 and CKDN. The transmission gate (MTN with gate VNL, MTP with
gate VPL) is the trimmed part of that delay. The always-on pass MFN, MFP beside it sets the widest impulse: below
VN = 0.5 V the gate is off at every corner and the width is that of MF, a device in strong inversion. The gate
alone, run near its threshold at the wide end, spread the widest impulse from 89 to 221 ps over the corners.

Every device runs on a local rail VDDI, fed from VDD through RF (about 50 ohm) and held by CF (20 pF) to VSS
beside the buffers, so the charge of each clock edge is drawn from CF and the package sees a current spread over
about 1 ns. VN and VP reach the gate through 10 kohm filters (RTN, CTN and RTP, CTP, 2 pF each). Both inputs
are static, and the gate's coupling current then returns on chip instead of through the trim source and the bond
wires. The CLK input passes through RCK (5 kohm), which with B1's 27 fF of gate spreads the pin current over
about 135 ps. Section 4 gives the reason for all three.

The trim is one code, VN in [VN_MIN, VDD] with VP = VDD - VN, and **VN_MIN = 0.5 V** (`bench/levels.tcl`).
VN = VDD gives the narrowest impulse, and the width grows monotonically as VN falls.

## 2. Sizes

The table below lists every device. All MOS are sg13_lv with l = 0.13 um and 2 um fingers.

| Device | W (ng) or value | Reason |
|---|---|---|
| RCK | rppd 0.5 x 9.6 um, about 5 kohm | input filter with B1's gate, about 135 ps |
| MB1N / MB1P | 6 / 12 um (3 / 6) | 18 um of gate on CLK (about 27 fF); half of the first cut's, for a smaller pin current |
| MB2N / MB2P | 88 / 176 um (44 / 88) | drives L1 and the NAND's CK input, 340 um of gate (about 480 fF) |
| ML1N / ML1P | 72 / 144 um (36 / 72) | drives the gate and through it the NAND's CKDN input (224 um); 2.4 times the first cut, which narrows the narrowest impulse |
| MTN / MTP | 48 / 48 um (24 / 24) | R(VN) x C(CKDN) is the trimmed delay; equal halves trim alike |
| MFN / MFP | 8 / 8 um (4 / 4), gates at VDDI and VSS | always on, sets the widest impulse (120 ps at tt) |
| MA1 (CK) | 120 um (60) | top of the stack, the latest input next to ND, for the fastest start of the impulse |
| MA2 (CKDN) | 120 um (60) | middle of the stack, which acts as about a 41 um NMOS on ND |
| MA3 (DQ) | 132 um (66) | bottom, static input (steady 1 ns around each rising edge), widest |
| MA4 (CKDN PMOS) | 104 um (52) | ends the impulse by pulling ND up |
| MA5 / MA6 (CK, DQ PMOS) | 4 / 4 um (2 / 2) | act only on the falling CLK edge and while DQ is low; small to unload CKB and DQ |
| MA7 (DQ PMOS on S2) | 2 um (1) | charges the stack node S2 while DQ is low, so that the next rising edge has no charge to share with ND (section 4) |
| MOP / MON | 84 / 76 um (42 / 38) | drive the shaper input; 1.75 times the first cut, so that the narrowest impulse still peaks at 0.84 VDD at slow_cold; the NMOS is skewed strong for a fast trailing edge |
| RF | rsil 2 x 14.2 um, about 50 ohm | with CF a 1 ns filter; about 30 mV of drop at 0.6 mA |
| CF | cap_cmim 115.5 x 115.5 um, 20 pF | supplies each edge's charge beside the buffers; its droop is the same every period |
| RTN, RTP | rppd 0.5 x 19.2 um, about 10 kohm | VN and VP are static |
| CTN, CTP | cap_cmim 36.5 x 36.5 um, 2 pF | about 30 times the gate's 67 fF, so an edge moves VNL and VPL by a few per cent of VDD, the same every period |
| C1-C5 | cparasitic 2 fF each on CKN, CKB, DL1, CKDN, ND | estimated wire load of each internal net |

The MIM capacitors carry no bottom-plate estimate in the leaf; CF's bottom plate sits on VSS and CTN, CTP on VSS,
where it adds to their own value.

## 3. Trim range

The widths below come from bench impgen (`signoff sim signoff/numir.toml impgen --corner C` for each of the five
corners, run folders `build/signoff/imp_final_C`). The bench steps VN from VN_MIN to VDD in six equal steps and
measures the FWHM of the third impulse at IMP, loaded by the shaper's input (100 fF in series to 300 ohm parallel
30 fF).

| Corner | code 0 (VN = 0.5 V) | 1 | 2 | 3 | 4 | 5 | 6 (VN = VDD) |
|---|---|---|---|---|---|---|---|
| tt (1.2 V, 27 C) | 123 | 108 | 86.2 | 67.3 | 54.3 | 46.0 | 40.6 |
| slow_hot (1.14 V, 85 C) | 171 | 149 | 118 | 91.2 | 73.0 | 61.2 | 54.0 |
| slow_cold (1.14 V, -40 C) | 172 | 162 | 131 | 96.9 | 72.8 | 57.9 | 49.5 |
| fast_cold (1.26 V, -40 C) | 92.8 | 82.1 | 65.8 | 51.5 | 41.6 | 35.3 | 31.3 |
| fast_hot (1.26 V, 85 C) | 95.6 | 81.2 | 65.8 | 53.7 | 45.4 | 39.9 | 36.3 |

The second table gives the other figures of the same runs. The peak is the lowest over the codes, always at the
narrowest one, and the rise and fall times are 10-90 % at code 3.

| Corner | FWHM range ps | monotonic | min peak V (of VDD) | current mA | spur mV | rise / fall ps |
|---|---|---|---|---|---|---|
| tt | 40.6-123 | 1 | 1.099 (0.92) | 0.60 | 0.64 | 24.2 / 16.9 |
| slow_hot | 54.0-171 | 1 | 0.993 (0.87) | 0.53 | 0.61 | 34.7 / 23.1 |
| slow_cold | 49.5-172 | 1 | 0.953 (0.84) | 0.52 | 0.56 | 39.8 / 21.2 |
| fast_cold | 31.3-92.8 | 1 | 1.175 (0.93) | 0.69 | 0.65 | 17.6 / 12.6 |
| fast_hot | 36.3-95.6 | 1 | 1.144 (0.91) | 0.78 | 0.69 | 19.4 / 15.3 |

Against the block's budget (shared/architecture.md, "Blocks"), the middle code gives 67 ps at tt, the peak is at or
above 0.84 VDD at every corner and code, the current is at most 0.8 mA of 1.5 mA, and the width falls
monotonically with VN everywhere. The widest setting is 93-96 ps at the fast corners and 171-172 ps at the slow
ones, down from 221 ps at slow_cold in the first cut.

The narrow end is 54 ps at slow_hot and 50 ps at slow_cold, short of the 40 ps at which the range was aimed. It is
held there by the peak: with L1 at 2.8 times the first cut the narrowest impulse reached 45 ps at slow_cold but
peaked at 0.875 V, under 0.8 VDD (0.912 V). In the hand model of the chain budget (shared/architecture.md, "Chain
budget, third cut") 60 ps puts the slow_hot peak at 6.5 GHz and 80 ps at 5.9 GHz, so 54 ps lies near 6.7 GHz,
above the 6.6 GHz end of the design centre. Whether both ends bracket the centre at every corner is shown only by
bench tx on the third-cut chain, which was not run here (section 6).

## 4. Supply and feedthrough

The clock-aligned background at ANT (tx.feedthrough_mv, the mean of the record's zero-bit periods) was 34.1 mVpp
at tt in the second cut, against a budget of 10 mVpp at every corner. Probe decks outside the project (numir_analog
with DQ held low and CLK running, through bench/package.spice) showed the cause. With ideal supplies in place of
the package the background at ANT fell to 0.84 mVpp, and with the impulse generator alone on its own ideal supply
it fell to 0.88 mVpp, so the path runs through numir_impgen's supply current and the bond wires. The rail across
the chip (VDD - VSS) moved 17.7 mVpp, but the whole chip moved 86 mVpp against the board's ground, and ANT, which
the driver holds against the chip's rails, follows that common movement through the 6 pF coupling capacitor. The
table below lists the probe runs that split it into its sources.

| Probe (DQ low) | chip against board mVpp | ANT mVpp |
|---|---|---|
| tt, second cut | 86 | 34.8 |
| tt, local rail (RF 50 ohm, CF) only | 83 | 33.3 |
| tt, VN and VP filtered only | 26 | 23.7 |
| tt, local rail and VN, VP filtered | 27 | 9.6 |
| tt, and B1 halved | 16 | 5.5 |
| tt, and the CLK source referred to the chip's VSS (for comparison only) | 6 | 2.4 |
| fast_cold, final sizes with RF 25 ohm | 7 | 10.9 |
| fast_cold, final sizes with RF 50 ohm | 7 | 6.0 |

Three paths were found. The largest was common mode, charge entering the chip through pins driven from the board
and returning through the bond wires. The transmission gate couples each DL1 and CKDN edge into VN and VP, which
the bench drives from the board's ground, and the CLK pin's current charges B1's gate. The trim filters keep the
first on chip, and the halved B1 behind RCK reduces and spreads the second. The second path is the buffers' edge
current (about 1 pF of switched gate and drain), which stepped the on-chip rail through the 60 pF of decoupling
and which dominates at fast_cold. CF supplies it beside the buffers, and RF sets how slowly the package refills CF.
The third path depends on the data and appeared only in the records, where numir_ctrl drives DQ. After a one, the
stack node S2 is left at VSS, and in the next period, with DQ low, the rising edge turns on MA1 and MA2 and shares
S2's charge with ND. IMP then showed a blip of 42 mVpp in each zero that follows a one, and the background at ANT
reached 9.5 mVpp at slow_cold. MA7 charges S2 while DQ is low (4.9 mVpp).

The next table gives the background in bench tx's 10-bit records 1111101001 with the final netlist. The records
were made by bench tx's own deck, simulate and clean procedures at VN = VDD, run by hand, because the whole bench
stops in the trim on the second-cut chain (section 6). The second cut's figures come from its tx run at tt
(trim_at_limit = 1, VN = VDD) and from a record made the same way at fast_hot.

| Corner | second cut, V_CON high / low mVpp | final, V_CON high / low mVpp |
|---|---|---|
| tt | 34.1 / 31.5 | 4.00 / 4.06 |
| slow_hot | not run | 2.91 / 2.87 |
| slow_cold | not run | 4.90 / 4.63 |
| fast_cold | not run | 7.19 / 4.96 |
| fast_hot | 46.4 / 46.2 | 4.73 / 4.44 |

## 5. Bench

`bench/impgen.sp` drives CLK at 200 MHz, 0 to vdd with 80 ps edges, through 50 ohm, and DQ high except from the
falling CLK edge at 13.5 ns to the one at 18.5 ns (80 ps edges, through 50 ohm), so the rising edge at 16 ns finds
DQ low. IMP is loaded by cap_cmim 8.12 x 8.12 um (100 fF) to N1, rppd w = 1 um, l = 0.895 um (300 ohm at tt) from
N1 to VSS and cap_cmim 4.42 x 4.42 um (30 fF) from N1 to VSS. The deck steps the code 0..6 by alterparam and
reset, with VN = vnmin + code (vdd - vnmin) / 6, runs tran with a 2 ps maximum step to 17.5 ns for each code and
measures the third impulse (11 ns edge). It prints for each code `vn_v_k`, `fwhm_ps_k` and `imp_peak_v_k`, then
`fwhm_min_ps`, `fwhm_max_ps`, `imp_peak_min_v`, `fwhm_monotonic`, `impgen_current_ma` (mean VDD current over
5.5-10.5 ns, the highest of the codes), `spur_v` (highest IMP from 15.9 to 17.5 ns, the DQ-low edge),
`vn_min_v`, `imp_rise_ps` and `imp_fall_ps`. One corner takes about 15 s.

## 6. Open points

- The judged slot of 2.4 ns tried with this block (meas/numir_meas.tcl, not taken) refuses the second cut's pulse
  at tt, whose slow tail leaves the slot's ends 0.55-1.0 % of the peak apart. The product keeps the 5 ns slot,
  with which bench tx trims and measures at every corner (README, section 1).
- The records at slow_hot, fast_cold and fast_hot count 7 bit errors at V_CON high (ones under 200 mVpp), as the
  second-cut chain did at those corners, and so do slow_hot and fast_hot at V_CON low.
- Not run: mismatch samples, the block with the real shaper as its load (bench impgen uses the stand-in above),
  and any layout or extraction. CF (20 pF, 13,300 um2) is the block's largest device.

## 7. Interfaces to the other blocks

- Input loads: CLK about 27 fF behind 5 kohm; DQ 138 um of gate (about 0.19 pF), which numir_ctrl's DQ driver has
  2.5 ns to charge; VN and VP 10 kohm into 2 pF each (static).
- Supply: the block draws its current through RF, so VDDI sits about 25-40 mV under VDD at 0.5-0.8 mA.
- IMP drives the shaper's first series capacitor directly. The wire load on IMP belongs to cells/numir_tx.spice.
