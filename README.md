# NUMIR

NUMIR is a 1.2 V impulse-radio UWB transmitter IP for IHP SG13G2, the transmit path of a UWB radio SoC. Each one
bit of on-off data at a 200 MHz pulse rate becomes a Gaussian-derivative pulse at a 50 ohm antenna port. The
technique (after "Compact CMOS IR-UWB transmitter using variable-order Gaussian pulse generator") is a cascade of
five RC differentiators separated by four common-source amplifiers whose current-source loads, set by V_CON, move
them between triode and saturation and so select the derivative order.

```
 VN VP (trim)                              VCON
   |  |                                     |
 +-v--v--------------------+     +----------v------------------------+     +-------------------------------+
 | numir_impgen            | IMP | numir_shaper  (drawn core)        | SH  | numir_driver                  |
 | CLK buf -> inv delay    |---->| C1R1 > A1 > C2R2 > A2 > C3R3 > A3 |---->| C1 > shunt-FB stage > four    |--> ANT --> pad
 |   line + TG -> AND3     |     |   > C4R4 > A4 > C5R5              |     |   stages > inverter > 6 pF    |    (200 fF, 50 ohm)
 +--^-------------------^--+     | load current steered by VCON      |     +---------------^---------------+
    | CLK               | DQ     +----------------^------------------+                     |
    |        +----------+--+                      |  NBIAS                                 |
 CLK +------>| numir_ctrl  |                 +----+----------------------------------------+--+
 DATA ------>| (SV, cells) |                 | numir_bias: Vgs/R reference, start-up          |
 TEST, RST_N>+-------------+                 +------------------------------------------------+
```

The requirements and the plan are the specification and the architecture in the project's shared folder; the
locked limits are copied unchanged to `signoff/numir.limits.toml`. The datasheet, `doc/datasheet.md`, is written
by `make datasheet` from the last sign-off run and holds the pins, the figures at every corner, the current by
block, the area, the model and the pad's requirements. The block notes are in `doc/blocks/`, the review table in
`doc/design_review.rst` and the design failures in `doc/design-notes.md`.

## 1. Results

The figures below come from one run of `.ci/run` on a clean clone of commit c21b1a3 (`signoff run
signoff/numir.toml`), with the drawn shaper extracted (capacitance only) and every other leaf on schematic with
its wire-load estimates. The datasheet gives every row at every corner. The V_CON-high pulse is judged unless a row
says otherwise. "none" in the 2 GHz row is a reading refused because the slot's ends could move it by more than
0.5 dB. The mismatch column is the spread of ten fixed-seed samples at tt.

| Row | Limit | tt | slow_hot | slow_cold | fast_cold | fast_hot | mismatch |
|---|---|---|---|---|---|---|---|
| Bit errors, both V_CON records | 0 | 0 | 14 | 0 | 7 | 14 | 0-0 |
| Spectral peak (GHz) | 3.5-7 | 4.90 | 4.08 | 3.96 | 6.12 | 6.13 | 4.84-4.93 |
| Lower -10 dB edge (GHz) | >= 3.1 | 2.60 | 2.18 | 2.02 | 3.05 | 3.00 | 2.50-2.63 |
| -10 dB bandwidth (GHz) | >= 1.5 | 7.54 | 6.17 | 6.31 | 9.32 | 9.03 |  |
| Peak PSD (dBm/MHz) | <= -41.3 | -59.4 | -61.9 | -51.7 | -62.9 | -74.8 |  |
| Amplitude (mVpp) | >= 200 | 223 | 138 | 381 | 185 | 48 | 206-240 |
| V_CON-low amplitude (mVpp) | >= 200 | 274 | 122 | 358 | 352 | 97 |  |
| 2 GHz suppression (dB) | >= 4 | 6.4 | 0.7 | 0.6 | none | none | 5.1-6.9 (7 of 10) |
| Fitted order, high | >= 5 | 3 | 3 | 5 | 3 | 3 |  |
| Fitted order, low | < high | 3 | 3 | 5 | 3 | 3 |  |
| Clock background at ANT (mVpp) | <= 10 | 4.0 | 2.9 | 4.8 | 7.1 | 4.7 |  |
| Average power (mW) | <= 36 at tt | 31.6 | 25.4 | 25.9 | 38.7 | 37.3 |  |
| Driver loops, phase margin (deg) | >= 45 | 88.5 | 87.9 | 84.2 | 91.2 | 100.2 |  |
| Driver loops, gain margin (dB) | >= 10 | 22.7 | 25.4 | 22.3 | 20.1 | 23.5 |  |
| Start-up (ns) | <= 200 | 111 | 153 | 141 | 74 | 81 |  |
| Reference gm against tt | 0.8-1.2 | 1.00 | 0.83 | 0.99 | 1.16 | 0.97 |  |
| Driver input capacitance (fF) | <= 60 | 50.9 | 48.8 | 50.8 | 53.5 | 51.0 |  |
| Driver gain, 3-8 GHz minimum (dB) | >= 12 | 9.7 | 2.0 | 10.5 | 15.3 | 7.4 |  |
| Model peak against transistors (%) | <= 5 | 0.1 | 1.8 | 0.8 | 2.0 | 3.3 |  |

Rows met at every corner: the spectral peak (also over the mismatch run), the -10 dB bandwidth, the peak PSD, the
model's agreement, the driver's loops, start-up, the reference's gm and loop margins and the driver's input
capacitance, and at tt the function, amplitude, 2 GHz suppression and power rows. The clock background at ANT is
2.9-7.1 mVpp at every corner, since numir_impgen keeps its edge currents off the chip's rails, and fast_hot is
measured again. The lower edge and the pulse order are missed everywhere, and the amplitude and the 2 GHz
suppression away from tt; each stands in `signoff/pending` with its attempts. The chain is the second cut: a third
cut with six high-pass corners near the band fitted order 6 at tt but gave 12 mVpp at ANT, and it is recorded in
`doc/design-notes.md` ("Third cut: the chain on this kit"). A fourth cut (inductive PMOS loads in the shaper, a
five-stage driver biased from the reference, an impulse generator trimmed over 30.5-102 ps at tt, and the shaper
redrawn) moved the lower edge above 3.1 GHz at tt and slow_hot and fitted order 5-6 at tt on the schematic, but gave
92 mVpp at tt with its drawn shaper extracted, and no mix of its blocks with the second cut's that was run meets
function_tt, so it is not in the product. Its chain budget tables and attempts are in `doc/design-notes.md`
("Fourth cut"), and bench shaper_ac prints each stage's in-place pass, rise and peaking for the product. The drawn shaper passes DRC and LVS in
`signoff/shaper.toml`, where it is the only cell; its area is 24,533 um2. The logic's testbench around the model
and the reset test report no failure and no unknown output, and the stock flow routes numir_ctrl with no
violation, 0.71 ns of setup slack and 0.10 ns of hold slack (the worse of its slow and fast corners, 5% derate).

## 2. Commands

    make sim CORNER=tt VCON=high    # the whole transmitter at one corner: peak frequency, -10 dB band, amplitude,
                                    # 90% energy duration (CORNER: tt slow_hot slow_cold fast_cold fast_hot)
    make corners                    # bench tx at the five corners
    make mc                         # bench tx over the ten-sample mismatch run at tt
    make layout lvs pex             # draw the shaper core (Magic), check it, extract it
    make model CORNER=tt            # fit the real-number model at one corner (bench model); at tt it also
                                    # rewrites model/numir_tx_tt.params, which the logic's testbench reads
    make test                       # what CI runs: the measurement tests, then `signoff run` on each configuration
    make datasheet                  # doc/datasheet.md and its plots from the last `make test`

`make netlist` builds the leaves' netlists (xschem) and the logic's gate-level SPICE (Yosys) into `build/`.
`make datasheet` needs matplotlib; where the system's Python lacks it, the target installs it from PyPI into
`build/pylib`.

## 3. Sign-off

The project needs the machine's sign-off command, `signoff`, with ngspice 45, xschem, Yosys, Magic, KLayout, Icarus
Verilog, OpenROAD-flow-scripts under `FLOW_HOME` and the IHP SG13G2 kit under `PDK_ROOT`. `make test` runs `signoff run` on `signoff/numir.toml` (the transmitter, kind
models, with the drawn shaper extracted) and `signoff/shaper.toml` (the drawn shaper, kind analog: DRC, LVS,
extraction and one row). Only a last line `SIGNOFF PASS` is signed off. While anything of the specification is
unmet or not built, the run ends `SIGNOFF OPEN` and every such item stands, with its reason, in `signoff/pending`,
which CI prints.

## 4. Repository

The folders hold the following.

| Folder | Content |
|---|---|
| xschem/ | the leaf cells numir_impgen, numir_bias, numir_shaper, numir_driver (schematics and symbols), xschemrc |
| rtl/ | numir_ctrl.sv, its Yosys script and the gate-level-to-SPICE converter |
| model/ | numir_tx.sv (the real-number model), fit.tcl (the rational fit) and the tt parameters |
| tb/ | the logic's testbench around the model, the reset test, and the model's record testbench |
| flow/ | run.sh and the inputs of the stock OpenROAD flow of numir_ctrl |
| cells/ | numir_tx.spice, the levels above the leaves (numir_analog, numir_decap, numir_tx) |
| layout/ | numir_shaper.tcl (Magic), the EXTBlock step and the layout picture |
| meas/ | the pulse measurements (Tcl), tested by tests/meas.test, tests/tx.test and tests/model.test |
| bench/ | the benches: tx, model, logic, bias, impgen, shaper, shaper_ac, driver, stability, startup, and the package model |
| signoff/ | the two configurations, the locked limits copy and the pending list |
| doc/ | the datasheet and its generator, block notes, design notes, the review table, the plots |
| tests/ | tcltests; tests/cases/ own inputs, tests/fixtures/ outside files, tests/faults/ fault patches |
