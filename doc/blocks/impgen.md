# numir_impgen: the impulse generator

Ports, in this order: `CLK DQ VN VP IMP VDD VSS`. Source: `xschem/numir_impgen.sch` (symbol
`xschem/numir_impgen.sym`), netlisted by `make build/netlist/numir_impgen.spice`. Bench: `bench/impgen.sp`
(bench `impgen` in `signoff/numir.toml`). Every figure below was simulated from the schematic netlist (with
the kit's cparasitic wire loads), not from a layout; no layout of this block exists.

## Topology

Following "Compact CMOS IR-UWB transmitter using variable-order Gaussian pulse generator" (section
"Configuration of impulse generator", Fig. 1) and shared/architecture.md ("Blocks", "Trim (VN, VP)"):

```
CLK -> B1 -> CKN -> B2 -> CKB ------------------------------+--> NAND3 (top of stack)
                           |                                |
                           +-> L1 -> DL1 -> TG(VN,VP) -> CKDN --> NAND3 (middle)
DQ ---------------------------------------------------------------> NAND3 (bottom)      NAND3 -> ND -> OUT -> IMP
```

- CLK input buffer: two inverters (B1, B2).
- Delay line: one inverter (L1, an odd length of 1) and one transmission gate (MTN gate VN, MTP gate VP). The
  gate's resistance times the NAND's CKDN input capacitance (128 um of gate, about 200 fF) is the trimmed part
  of the delay. The line is one inverter long because each inverter stage of the kit costs 30-45 ps at these
  loads: a line of three never got below about 100 ps (see the failures below).
- AND3 = NAND3 + output inverter of CKB, CKDN (CLK delayed and inverted) and DQ. On a rising CLK edge that finds
  DQ high, IMP rises when CKB rises and falls when CKDN falls: the width is the line's delay.
- Trim: one code, VN in [VN_MIN, VDD] with VP = VDD - VN. **VN_MIN = 0.73 V.** VN = VDD (gate fully on)
  gives the narrowest impulse; the width grows monotonically as VN falls.

## Sizes and why

All devices sg13_lv, l = 0.13 um, every finger 2 um wide (w / ng = 2 um). Total gate width about 710 um.

| Device | W (ng) | Why |
|---|---|---|
| MB1N / MB1P | 12 / 24 um (6 / 12) | CLK input, 36 um of gate (about 55 fF behind the source); fan-out 3.7 into B2 |
| MB2N / MB2P | 44 / 88 um (22 / 44) | drives L1 and the NAND's CK input, 162 um of gate (about 250 fF) |
| ML1N / ML1P | 30 / 60 um (15 / 30) | drives the gate and through it the NAND's CKDN input; fast DL1 edge so the gate alone sets the delay |
| MTN / MTP | 30 / 30 um (15 / 15) | R(VN) x C(CKDN) is the trimmed part of the delay; at this size the line gives 39 ps at VN = VDD and 92 ps at VN = 0.805 V (tt). Equal halves trim alike |
| MA1 (CK) | 68 um (34) | top of the stack, the latest input next to ND: the fastest start of the impulse |
| MA2 (CKDN) | 68 um (34) | middle of the stack; the stack of three acts as about a 23 um NMOS on ND |
| MA3 (DQ) | 88 um (44) | bottom, static input (steady 1 ns around each rising edge), widest |
| MA4 (CKDN PMOS) | 60 um (30) | ends the impulse by pulling ND up |
| MA5 / MA6 (CK, DQ PMOS) | 4 / 4 um (2 / 2) | act only on the falling CLK edge and while DQ is low: kept small to unload CKB and DQ |
| MOP / MON | 48 / 44 um (24 / 22) | drive the shaper input (100 fF in series to 300 ohm parallel 30 fF) with 12-32 ps edges (10-90 %, middle code); the NMOS is skewed strong so the trailing edge is fast, which sets the narrowest width (39 ps at tt) while the peak stays at 0.84 VDD or more at slow_cold |
| C1-C5 cparasitic | 2 fF each on CKN, CKB, DL1, CKDN, ND | estimated wire load of each internal net (about 20 um of wire at about 0.1 fF/um) |

## Bench

`bench/impgen.sp`: CLK 200 MHz, 0 to vdd, 80 ps edges, through 50 ohm; DQ high, low from the falling CLK edge
at 13.5 ns to the one at 18.5 ns (80 ps edges, through 50 ohm), so the rising edge at 16 ns finds DQ low. IMP
load: cap_cmim 8.12 x 8.12 um (100 fF) from IMP to N1, rppd w = 1 um, l = 0.895 um (300 ohm at tt) from N1 to
VSS, cap_cmim 4.42 x 4.42 um (30 fF) from N1 to VSS. Those three values were checked at tt by an operating
point and a 1 GHz AC run of the kit's models (a plain ngspice check outside the project). The deck
steps the code 0..6 by alterparam and reset (VN = vnmin + code (vdd - vnmin) / 6), runs tran with a 2 ps
maximum step to 17.5 ns for each code, and measures the third impulse (11 ns edge). It prints for each code
`vn_v_k`, `fwhm_ps_k` and `imp_peak_v_k`, then `fwhm_min_ps`, `fwhm_max_ps`, `imp_peak_min_v`,
`fwhm_monotonic` (1 when the width falls at every step up in VN), `impgen_current_ma` (mean VDD current over
5.5-10.5 ns with DQ high, the highest of the codes), `spur_v` (highest IMP from 15.9 to 17.5 ns, the DQ-low
edge), `vn_min_v`, and `imp_rise_ps` / `imp_fall_ps` (10-90 % of the peak, code 3). Its `m_*` lines are its
intermediate measures. One run takes 12-14 s.

Commands (from /work/main):

```
make build/netlist/numir_impgen.spice
signoff sim signoff/numir.toml impgen --corner tt
signoff sim signoff/numir.toml impgen --corner slow_hot  --out build/signoff/impgen_slow_hot
signoff sim signoff/numir.toml impgen --corner slow_cold --out build/signoff/impgen_slow_cold
signoff sim signoff/numir.toml impgen --corner fast_cold --out build/signoff/impgen_fast_cold
signoff sim signoff/numir.toml impgen --corner fast_hot  --out build/signoff/impgen_fast_hot
```

## Figures (schematic, bench impgen, the commands above)

FWHM in ps at each code (VN from 0.73 V to VDD in six equal steps):

| Corner | code 0 (VN 0.73) | 1 | 2 | 3 | 4 | 5 | 6 (VN = VDD) |
|---|---|---|---|---|---|---|---|
| tt (1.2 V, 27 C) | 129.0 | 92.5 | 71.1 | 57.7 | 48.9 | 43.0 | 39.1 |
| slow_hot (ss, 1.14 V, 85 C) | 161.8 | 119.4 | 93.5 | 76.9 | 65.9 | 58.4 | 53.3 |
| slow_cold (ss, 1.14 V, -40 C) | 221.0 | 144.4 | 103.6 | 79.9 | 65.3 | 55.9 | 50.0 |
| fast_cold (ff, 1.26 V, -40 C) | 107.1 | 74.2 | 55.8 | 44.5 | 37.2 | 32.4 | 29.2 |
| fast_hot (ff, 1.26 V, 85 C) | 88.9 | 67.2 | 53.7 | 44.8 | 38.8 | 34.6 | 31.7 |

| Corner | FWHM range ps | monotonic | min peak V (of VDD) | current mA | spur mV | rise / fall ps (code 3) |
|---|---|---|---|---|---|---|
| tt | 39.1-129.0 | 1 | 1.097 (0.91) | 0.335 | 3.1 | 22.4 / 16.5 |
| slow_hot | 53.3-161.8 | 1 | 0.990 (0.87) | 0.308 | 2.6 | 31.9 / 22.5 |
| slow_cold | 50.0-221.0 | 1 | 0.956 (0.84) | 0.309 | 2.5 | 32.0 / 19.8 |
| fast_cold | 29.2-107.1 | 1 | 1.188 (0.94) | 0.366 | 3.6 | 15.9 / 12.4 |
| fast_hot | 31.7-88.9 | 1 | 1.160 (0.92) | 0.376 | 3.8 | 17.3 / 14.9 |

The lowest peak is always at the narrowest code; wider codes reach 1.1-1.28 V.

Against the block's budget (shared/architecture.md, "Blocks"): the peak is at or above 0.8 VDD at every corner
and code, the current is at most 0.38 mA of 1.5 mA, no DQ-low edge gives more than 4 mV at IMP, and the width
falls monotonically with VN everywhere. At tt the range reaches 39 ps at VN = VDD and 92 ps at VN = 0.805 V (code 1).
The widest setting stays under 110 ps at both fast corners, and the narrowest is 53 ps or less at both slow
corners.

The shape is near-triangular only at the narrow end. At the middle code (58 ps at tt) the 10-90 % edges are
16-22 ps, and wider codes have a flat top. The edges are set by the output inverter, which is sized for the
peak at the narrow end.

## Open points

- fast_hot: the widest setting is 88.9 ps, just short of the 90 ps top of the "about 40-90 ps at every corner"
  range. A lower VN_MIN would fix it but takes fast_cold past 110 ps (0.72 V gave about 113 ps in the
  plain-ngspice sizing runs, made with a 40 um output NMOS).
- Slow corners: the widest settings (162 ps slow_hot, 221 ps slow_cold) are past the 110-150 ps where the first
  spectral null reaches the band (design review R5). The trim has to bracket inside the range there. If it
  can't, VN_MIN = 0.80 V would keep every corner at about 143 ps or less, but the widest at fast_hot falls to
  70.8 ps. Only slow_cold (50.0-143.1 ps) and fast_hot (31.7-70.8 ps) were run at 0.80 V, by
  `signoff sim signoff/numir.toml impgen --corner slow_cold --at vnmin=0.8` (and the same for fast_hot); the
  other corners are read from their code-1 figures above (VN 0.795-0.818 V: 119 ps or less).
- The seven equal VN steps give uneven width steps (37 ps between codes 0 and 1 at tt, 4 ps between 5 and 6).
- Not run: mismatch samples, a VDD or temperature sweep other than the five corners, the block in numir_tx
  with the real numir_ctrl driving DQ, and any layout or extraction.

## Design failures

**A line of three inverters was too slow.** The first cut had the gate between the first and second of three
inverters (0.5-4 um devices, 1.5-2 fF wire loads). Its narrowest FWHM was 103-140 ps at tt. Each inverter
stage of this kit takes 30-45 ps at those loads: Ion is about 400 uA/um (NMOS) and 211 uA/um (PMOS) at 1.2 V,
and the gate capacitance is 1.1-2.0 fF/um. The fix was a line of one inverter with the gate driving the NAND's
CKDN input, so the gate's RC with that input capacitance is the trimmed delay.

**Runt impulses from an undersized AND3.** With the short line and a NAND3 of 6 um per stack device, the
output peaked at 4-70 mV at VN = VDD, and reached only 0.65 V at VN = 0.8 V (a 100 ps width). The three-device
stack could not pull ND down (about 55 fF, estimated) in the 30-40 ps window. The fix was to size the chain back from the 100 fF load: output 48/44 um, stack 68/68/88 um, B2
44/88 um. The CK device went to the top of the stack.

**CK in the middle of the stack made runts.** With CKDN on top, the CK device also had to discharge the
internal node S1, which sits near VDD - Vt through the on CKDN device. The start of the impulse came too late
and the peak fell below 0.2 V at VN = VDD (0.05-0.12 V in three sizings). The fix was to put CK on top, next to ND.

**The width floor does not scale away.** Scaling every device by 1.5-2x raised the peak but left the narrowest
FWHM at 45 ps, because the self-loaded delay of the line and the AND3 does not change with scale. The narrow
end was reached by skewing the output inverter (NMOS 44 um against PMOS 48 um), which sharpens the trailing
edge. That costs peak at the narrowest code: 0.956 V at slow_cold, above the 0.912 V bound.

**VN_MIN first at 0.75 V.** That gave a fast_hot widest of 84 ps. At 0.73 V it is 88.9 ps, and fast_cold
stays at 107 ps, under 110 ps. The two fast corners differ by about 20 % at the low end, so little room is left
for a VN_MIN that meets both (see the open points).

## Interfaces to the other blocks

- Input loads: CLK 36 um of gate (about 55 fF); DQ 92 um (about 0.15 pF): numir_ctrl's DQ driver should be a
  strong cell (it has 2.5 ns to settle); VN and VP 30 um each (static).
- IMP drives the shaper's first series capacitor directly; the bench's load is a stand-in for it.
- The inter-block wire load on IMP belongs to cells/numir_tx.spice; the leaf carries only its internal nets.
