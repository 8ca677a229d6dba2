# NUMIR review table

Each finding of the plan's design review (design review, R1-R10) and of the second review of the plan (cases 1 and
2), with the test or run that shows it closed, or why it waits. Every figure here comes from the schematic (the
leaves' xschem netlists with estimated wire loads, and the logic as the kit's transistor cells), from the run named
beside it; nothing is drawn or extracted yet.

## Design review, R1-R10

| ID | Finding | Shown by | Status |
|---|---|---|---|
| R1 | The amplitude budget did not close in dB sums | bench tx prints, for the judged pulse, the DC level and the lowest and highest value of each amplifier gate and drain, IMP, SH and ANT at both V_CON levels (`dc_*`, `min_*`, `max_*`); the table below, at tt | Shown at tt. The node-by-node table is met for amplitude (ANT 273 mVpp at tt) but three nodes swing past their window (below); the slow corners are printed by every `signoff run` and tabled with the corners' work |
| R2 | Each section is loaded by the next gate | bench shaper_ac: IMP->SH with and without the driver's 60 fF load; tx.f_low_ghz at every corner | Run (table below). The loaded sections and the amplifiers' poles near 3-5 GHz keep f_low/f_pk at 0.44 (shaper alone) and 0.41 (whole circuit): tx.f_low_ghz is unmet, see signoff/pending |
| R3 | The CS stages cannot give 6-10 dB with 10 GHz poles inside 9 mA | bench shaper_ac at slow_hot: A2's gm, drain capacitance, gm/C and gain-bandwidth; tx.power_mw | Run (below): 10.8 GHz of gain-bandwidth at slow_hot, 15.4 GHz at tt. Power 24.8 mW at tt (row: 36 mW) |
| R4 | The trim measured single pulses, which the slot rule refuses | tests/tx.test `trim-slot-is-row-slot`: the trim's judged pulse (third of 0111) is measured by the rows' procedure on the rows' slot; tx prints vn_trim_v | Closed (test passes) |
| R5 | The peak is not monotonic in impulse width past the first null | `make trim-sweep CORNER=tt` (bench trim_sweep: 7 codes over the range, peak and 1/W per code); trim brackets before it bisects; tx.trim_at_limit | Sweep at tt below: monotonic, no second lobe. The trim cannot bracket 6.3 GHz at tt: even the narrowest impulse (39.5 ps) gives a 5.27 GHz peak, so trim_at_limit = 1 and the rows are judged at the narrow end |
| R6 | The 2 GHz reading is corrupted by baseline and slot ends | tests/meas.test `step-refused` (a sixth-order pulse plus a 3% step is refused), with the slot centred on the energy centroid and the ends checked against 0.5% of the peak | Closed (test passes) |
| R7 | A model of W, RC and a flat gain sits 4-15% high | model.peak_error_pct | Waits for the model (signoff/pending: numir:spec:model_agreement) |
| R8 | The fault that must move a model figure was trimmed away | the driver-feedback fault with the model | Waits for the model (signoff/pending: fault_model) |
| R9 | The start-up latch test was wrong for shaper nodes | bench startup: latch window 0.3-0.7 VDD only on the driver's inverter nodes, 0.25-0.95 V on amplifier gates and drains, every bias node within 2% of its own end value | Closed at tt: settle_ns 150.5 (row: 200 ns), no node outside its window; the planted fault `shaper_gate_divider_to_vdd` is caught by this row |
| R10 | The run-time budget did not hold | the measured run time of each bench, below | Measured (below): tx takes 2.6 minutes alone at tt, 5.3-12 minutes inside a whole run; the whole run takes 14.5 minutes on 8 cores. The 4-minute budget of one tx run is missed inside a whole run (signoff/pending: tx_runtime) |

### R1: node swings at tt (bench tx, judged pulse, `signoff sim signoff/numir.toml tx --corner tt --samples 0`)

DC level, then the lowest and highest value in the judged bit's period, in V. Windows: amplifier gates and drains
0.25-0.95 V (architecture, numir_shaper budget).

| Node | V_CON high: DC / min / max | V_CON low: DC / min / max | Inside 0.25-0.95 V |
|---|---|---|---|
| G1 | 0.719 / 0.375 / 1.091 | 0.719 / 0.373 / 1.089 | no: peaks at 1.09 V (the impulse through C1) |
| D1 | 0.911 / 0.311 / 0.938 | 0.693 / 0.159 / 0.726 | no at V_CON low (0.16 V) |
| G2 | 0.850 / 0.588 / 1.002 | 0.850 / 0.612 / 0.967 | no: 1.00 V |
| D2 | 0.864 / 0.658 / 1.081 | 0.489 / 0.371 / 0.827 | no at V_CON high (1.08 V, the load in triode) |
| G3 | 0.850 / 0.705 / 0.951 | 0.850 / 0.718 / 0.996 | at the edge |
| D3 | 0.864 / 0.727 / 0.985 | 0.490 / 0.271 / 0.611 | no at V_CON high (0.99 V) |
| G4 | 0.850 / 0.781 / 0.938 | 0.850 / 0.747 / 0.948 | yes |
| D4 | 0.870 / 0.757 / 0.947 | 0.496 / 0.362 / 0.671 | yes |
| IMP | 0.000 / -0.075 / 1.001 | 0.000 / -0.075 / 1.004 | (impulse, 0.83 VDD) |
| SH | 0.000 / -0.067 / 0.036 (103 mVpp) | 0.000 / -0.095 / 0.072 (167 mVpp) | (AC-coupled into the driver) |
| ANT | 0.000 / -0.119 / 0.154 (273 mVpp) | 0.001 / -0.204 / 0.226 (429 mVpp) | row: >= 200 mVpp |

### R2 and R3: bench shaper_ac (`signoff sim signoff/numir.toml shaper_ac --corner tt`, and `--corner slow_hot`)

| Figure | tt | slow_hot |
|---|---|---|
| IMP->SH at 2 / 4 / 6 / 8 GHz, with the driver's 60 fF (dB) | -46.5 / -28.4 / -22.1 / -19.6 | -48.2 / -32.7 / -27.9 / -26.2 |
| the same without it (dB) | -46.4 / -28.0 / -21.6 / -18.9 | -48.0 / -32.3 / -27.3 / -25.3 |
| peak of the transfer, with / without the load | -18.5 dB at 11.4 GHz / -17.4 dB at 12.4 GHz | -25.8 dB at 10.0 GHz / -24.6 dB at 11.0 GHz |
| A2: gm | 11.2 mS | 7.8 mS |
| A2: total drain capacitance at 6 GHz | 115.5 fF | 115.8 fF |
| A2: gm/C | 96.8 Grad/s | 67.6 Grad/s |
| A2: gain-bandwidth | 15.4 GHz | 10.8 GHz |
| A2: gain at 1 GHz / 6 GHz, -3 dB frequency | 2.32 / 1.49, 4.67 GHz | 1.89 / 1.11, 3.81 GHz |

### R5: trim sweep at tt

`make trim-sweep CORNER=tt` (bench trim_sweep: the burst 0111 at V_CON high, the third pulse measured by the rows'
procedure; 4 minutes of wall time):

| Code | VN (V) | Impulse FWHM (ps) | Peak (GHz) | f_low (GHz) | Peak above 1/W |
|---|---|---|---|---|---|
| 0 | 0.730 | 128.6 | 4.106 | 2.011 | no |
| 1 | 0.808 | 92.0 | 4.556 | 2.151 | no |
| 2 | 0.887 | 70.6 | 4.872 | 2.192 | no |
| 3 | 0.965 | 57.4 | 5.147 | 2.186 | no |
| 4 | 1.043 | 48.9 | 5.217 | 2.171 | no |
| 5 | 1.122 | 43.2 | 5.247 | 2.167 | no |
| 6 | 1.200 | 39.5 | 5.268 | 2.177 | no |

The peak rises monotonically with VN over the whole range and no code reaches a second lobe; it flattens above
VN = 1 V, where the chain's bandwidth rather than the impulse sets it. The lower edge hardly moves with the width
(2.01-2.19 GHz): it is set by the shaper and the driver (R2).

### R10: run times (wall time on this machine, 8 cores)

Measured on this machine (8 cores); processor time where it differs.

| What | Wall time | Run |
|---|---|---|
| bench tx, tt, alone | 155 s (about 5 minutes of processor time: two ngspice processes side by side) | `signoff sim signoff/numir.toml tx --corner tt --samples 0` |
| bench tx inside a whole signoff run | 320-384 s at tt and its mismatch samples, 378-500 s at the slow corners, 710-723 s at the fast corners (seven trim runs) | `signoff run signoff/numir.toml` |
| bench stability | about 1 s a corner | `signoff sim signoff/numir.toml stability --corner C` |
| bench startup | 16 s at tt | `signoff sim signoff/numir.toml startup --corner tt` |
| bench impgen, shaper, shaper_ac, driver | 12-14 s, 3 s, 2 s, 1 s | `signoff sim signoff/numir.toml BENCH --corner tt` |
| measurement tests (tests/meas.test, tests/tx.test) | about 20 s and 12 s | `make meas-test` |
| whole `signoff run signoff/numir.toml` | 14.5 minutes (103 minutes of processor time) | `make test` |

The plan's 4 minutes for one tx run is met only when the run is alone; it is listed in signoff/pending (tx_runtime).
The cost is the logic's 13 flip-flops as transistors at a 4 ps maximum step (docs/design-notes.md).

## Second review of the plan (cases 1 and 2)

| Case | What it found | What the project does | Resolution |
|---|---|---|---|
| 1 | V_CON low could be nearly dead and still pass every row: only e2g uses that record, as a ratio to its own peak | bench tx counts bit errors over both records, a one under 200 mVpp counting as missing and a zero at 100 mVpp or more as spurious (tests/tx.test covers both directions); bench shaper prints SH at V_CON low (`sh_vpp_low_mv`) and bench tx prints every node's swing at V_CON low | Fixed: function and function_tt now fail on a weak V_CON-low pulse, and the project's own row amplitude_vcon_low (tx.vpp_mv_low >= 200 mV, signoff/numir.toml) keeps the case. At tt the V_CON-low pulse is 429 mVpp at ANT, 167 mVpp at SH; at the slow corners 138 and 173 mVpp, listed in signoff/pending |
| 2 | The amplitude budget did not close with the plan's own gm/C, and left out the driver's input load | the driver's input is bounded at 60 fF (its bench prints driver_cin_ff, 54.5 fF at tt) and the shaper's sections are sized against it (C5 = 180 fF = 3 x 60 fF); the inverter-only driver gave -7.6 dB, so the driver gained three self-biased NMOS shunt-feedback stages ahead of its output inverter, within 10 mA | Still open, and listed. Fixed for amplitude at tt: ANT 273 mVpp (row 200 mVpp), power 24.8 mW. The case is kept as the project's rows driver_input_cap (driver.driver_cin_ff <= 60 fF, met at every corner: 50.5-58.8 fF) and driver_gain (driver.driver_gain_min_db >= 12 dB at the slow corners: 1.1 and 1.9 dB, in signoff/pending) |
