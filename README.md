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
locked limits are copied unchanged to `signoff/numir.limits.toml`. The datasheet is not written yet; the block
notes are in `doc/blocks/`, the review table in `doc/design_review.rst` and the design failures in
`doc/design-notes.md`.

## 1. Results

RESULTS_PLACEHOLDER

## 2. Pins

The pins of numir_tx (`cells/numir_tx.spice`) are listed below.

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.2 V +-5% | one supply for every block |
| CLK | in | CMOS, 200 MHz | each rising edge that finds DQ high fires one pulse |
| DATA | in | CMOS | launched on a rising CLK edge, taken on the next falling edge |
| TEST | in | CMOS | 1 selects the internal PRBS10 in place of DATA |
| RST_N | in | CMOS, low active | clears DQ and seeds the PRBS |
| VCON | in | analog | VCON_HIGH = 1.1 V (higher order), VCON_LOW = 0.2 V, the same at every corner |
| VN, VP | in | analog, static | delay trim, VP = VDD - VN, VN from 0.73 V to VDD |
| ANT | out | AC-coupled through 6 pF | to the antenna through the pad |

The IP has no ESD protection at ANT. The pad must provide it, and must not conduct while ANT swings within
-0.6 V to +0.6 V around 0 V (the port is AC-coupled and carries up to 1.2 Vpp at fast_cold). The pad and its
protection together must load ANT with no more than 200 fF, the capacitance the benches load the port with.
The benches supply the chip through two VDD and four VSS bond wires (0.5 nH and 0.25 nH, `bench/package.spice`);
ANT returns its current through VSS, so fewer ground wires raise the clock feedthrough at ANT.

## 3. Commands

    make sim CORNER=tt VCON=high    # the whole transmitter at one corner: peak frequency, -10 dB band, amplitude,
                                    # 90% energy duration (CORNER: tt slow_hot slow_cold fast_cold fast_hot)
    make corners                    # bench tx at the five corners
    make mc                         # bench tx over the ten-sample mismatch run at tt
    make layout lvs pex             # draw the shaper core (Magic), check it, extract it
    make test                       # what CI runs: the measurement tests, then `signoff run` on each configuration

`make netlist` builds the leaves' netlists (xschem) and the logic's gate-level SPICE (Yosys) into `build/`.
`make model` and `make datasheet` are not built yet.

## 4. Sign-off

The project needs the machine's sign-off command, `signoff` (with ngspice 45, xschem, Yosys, Magic, KLayout and the
IHP SG13G2 kit under `PDK_ROOT`). `make test` runs `signoff run` on `signoff/numir.toml` (the transmitter, kind
models, with the drawn shaper extracted) and `signoff/shaper.toml` (the drawn shaper, kind analog: DRC, LVS,
extraction and one row). Only a last line `SIGNOFF PASS` is signed off. While anything of the specification is
unmet or not built, the run ends `SIGNOFF OPEN` and every such item stands, with its reason, in `signoff/pending`,
which CI prints.

## 5. Repository

The folders hold the following.

| Folder | Content |
|---|---|
| xschem/ | the leaf cells numir_impgen, numir_bias, numir_shaper, numir_driver (schematics and symbols), xschemrc |
| rtl/ | numir_ctrl.sv, its Yosys script and the gate-level-to-SPICE converter |
| cells/ | numir_tx.spice, the levels above the leaves (numir_analog, numir_decap, numir_tx) |
| layout/ | numir_shaper.tcl (Magic), the EXTBlock step and the layout picture |
| meas/ | the pulse measurements (Tcl), tested by tests/meas.test and tests/tx.test |
| bench/ | the benches: tx, bias, impgen, shaper, shaper_ac, driver, stability, startup, and the package model |
| signoff/ | the two configurations, the locked limits copy and the pending list |
| doc/ | block notes, design notes, the review table, the layout picture |
| tests/ | tcltests; tests/cases/ own inputs, tests/fixtures/ outside files, tests/faults/ fault patches |
