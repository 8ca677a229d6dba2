=========================
NUMIR design review table
=========================

1. Scope
========

The plan of the transmitter was reviewed four times: once before the first whole circuit (findings R1-R10), once
after it, on its netlists and block benches (findings R11-R27 and two cases of a separate review of the amplitude
budget), once after the second cut landed with the drawn shaper, on the node spectra of its transmitter runs
(findings R28-R38), and once after the third cut was stopped, on a hand model and studies of the kit (findings
R39-R49). The table below gives each failing case, its severity, the fix or the reason for none, and the test or
run that covers it. Runs are ``signoff sim signoff/numir.toml BENCH --corner C``
unless another command is named; every figure is from the schematic unless it says extracted.

Severity: *high* stops a binding row or the sign-off, *medium* hides a fault or weakens a figure, *low* is a
fault of documentation or method.

2. Findings
===========

The first table holds the findings of the plan's first review.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - R1
     - slow_cold with shaper and driver at their floors: ANT under 200 mVpp (the budget was closed in dB sums)
     - high
     - Node-by-node budget: bench tx prints the DC level and the swing of every amplifier gate and drain, SH and
       ANT at both V_CON levels (``dc_*``, ``min_*``, ``max_*``)
     - bench tx at every corner; the swing table in doc/blocks/shaper.md
   * - R2
     - tt, peak trimmed to 5.8 GHz: f_low 2.9-3.0 GHz because each section is loaded by the next gate
     - high
     - Each section sized with the next gate and the driving drain's resistance; design centre 6.3 GHz
     - bench shaper_ac (section corners, loaded by the real driver); row f_low
   * - R3
     - slow_hot: the CS stages cannot give their gain with poles near 10 GHz inside the current budget
     - high
     - Stages sized from gm/C; gain-bandwidth printed per stage
     - bench shaper_ac (``shaper_gbw_k_ghz`` at each corner); row power
   * - R4
     - every tx run: the trim measured single pulses, which the slot rule refuses
     - high
     - Each trim step runs the burst 0111 and measures the third pulse with the rows' procedure
     - tests/tx.test ``trim-slot-is-row-slot``
   * - R5
     - fast corners: the peak jumps to the second lobe past the first null 1/W
     - medium
     - Both ends run first and must bracket; a peak above 1/W is refused
     - ``make trim-sweep CORNER=C``; tx.trim_at_limit
   * - R6
     - any corner: a baseline step corrupts the 2 GHz reading
     - high
     - Slot centred on the energy centroid, end windows 1 ns clear of it, ends within 0.5% of the peak
     - tests/meas.test ``step-refused``
   * - R7
     - tt: a model of W, RC and a flat gain sits 4-15% high
     - medium
     - The model takes the impulse as a trapezoid of its FWHM, rise and fall, the shaper's fitted poles and zeros
       at each V_CON level and the driver's fitted poles into the port, all from runs at the corner it is
       compared at
     - row model_agreement at every corner; tests/model.test (fit, sections, impulse, the model in Icarus)
   * - R8
     - the fault run: a shaper time-constant slip is trimmed away and fails nothing
     - medium
     - The model's fault is a gain slip out of the trim's reach (driver load RL2 at half its resistance). It is
       caught by a row of bench driver, a short bench, not by tx (R25)
     - [[fault]] driver_load_resistor_width on row driver_gain_centre; one run of bench model on the patched
       copy at tt (outside CI): the model's driver gain 12.4 to 9.2 dB, line power -41.1 to -44.5 dBm
   * - R9
     - every corner: the start-up latch test called correct shaper nodes latched
     - medium
     - Latch window only on the driver's output inverter; every other node against its own operating point
       (R20)
     - bench startup at every corner
   * - R10
     - CI past 30 minutes: 2 ps steps and single-pulse trims
     - medium
     - 4 ps maximum step, 10-bit records, at most seven trim runs without the logic (R25)
     - the run times in section 3

The second table holds the findings of the second review and its two cases.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - R11
     - tt: stage corners at 2.1-2.8 GHz and drain poles at 3-4.4 GHz, f_low 2.18 GHz
     - high
     - Second cut of numir_shaper: smaller sections, stages sized for gain-bandwidth
     - bench shaper_ac prints each section's corner, drain pole and gain-bandwidth; row f_low
   * - R12
     - slow_hot: VDD-ratio gate dividers, gm -30%, ANT 54 mVpp
     - high
     - numir_bias, a Vgs/R reference whose replica compares; every amplifier gate at NBIAS through its section
       resistor
     - bench bias, row bias_gm (gm of a shaper-sized NMOS within 0.8-1.2 of tt at every corner)
   * - R13
     - slow_cold: the output inverter at its trip point has 48 mV of overdrive
     - high
     - NMOS current from NBIAS, PMOS gate on a slow divider of the output
     - bench driver (gain and go/VDD at every corner)
   * - R14
     - every corner: the driver falls 8 dB from 3 to 8 GHz
     - high
     - Stage currents from the reference, gate high-passes that trim the low-band gain
     - bench driver (``driver_tilt_db`` at every corner); row driver_gain
   * - R15
     - fast_cold: the V-to-I in deep triode at V_CON high, e2g 0.84 dB
     - high
     - Load current from the reference, steered by a differential pair on V_CON
     - row e2g_suppression at every corner
   * - R16
     - any corner: a rail or bias-line loop that an ideal supply hides
     - high
     - bench/package.spice in every transmitter bench; numir_decap (damped) on chip; each bias line decoupled per
       stage
     - benches tx, stability, startup, bias and driver through the package
   * - R17
     - driver poles optimistic: no bottom plates, wire loads for a core too small
     - medium
     - A cparasitic bottom-plate estimate on every cap_cmim of a leaf still on schematic; wire loads from the
       floorplan; the drawn shaper extracted
     - the estimates in the leaves; signoff/shaper.toml
   * - R18
     - block benches with stand-in loads read device internals, and break on an extracted cell
     - medium
     - Each block bench loaded by the next real cell, reading ports and labelled nets only
     - the decks bench/shaper.sp, shaper_ac.sp, driver.sp
   * - R19
     - the review table claimed a start-up fault that was deleted
     - low
     - This table names each fault and its row: the bias source-resistor slip (row bias_gm), the driver
       feedback slip (listed in signoff/pending, not caught)
     - signoff/numir.toml [[fault]] entries
   * - R20
     - slow_cold and fast_cold: the fixed 0.95 V window sat under the design's own drain levels
     - medium
     - Each node's window from its own operating point at that corner; idle current from the transient
     - bench startup (``settle_ns``, ``idle_current_ma``)
   * - R21
     - fast_cold: early gain that tracks gm drives D1 past its window
     - high
     - Small early gain; late gain by resistor ratios in the driver
     - bench tx swing figures at fast_cold
   * - R22
     - fast_hot at V_CON low looks like slow_cold at V_CON high
     - high
     - Steered load current: each level's ratio is a device ratio
     - row e2g_suppression; the ratios in doc/blocks/shaper.md
   * - R23
     - slow_cold at 1.14 V: a two-branch Vgs/R reference ends at zero current
     - high
     - The replica compares; no op-amp stack; start-up circuit; the loop's margins are rows of bench bias
     - bench startup (reference at zero current voids the figure); rows bias_phase_margin, bias_gain_margin
   * - R24
     - any corner with the package: the falling CLK edge inside the slot's end window
     - high
     - The clock-aligned mean of the record's zero-bit periods is subtracted before the slot is cut;
       feedthrough_mv printed
     - tests/tx.test ``background-artefact``; tx.feedthrough_mv
   * - R25
     - CI past 30 minutes: a tx run inside a whole run takes up to 4.6 times its time alone
     - medium
     - Trim trials without the logic; faults on short benches; bench model trims with the same trial runs and
       records one burst without the logic
     - CI's total (section 3)
   * - R26
     - a step or drift that the end rule accepts moved the 2 GHz figure by 1.6 dB
     - high
     - Line baseline through both end windows (a drift leaves nothing); e2g refused when the ends' difference,
       put on a step at any sample of the slot (inside the end windows too) in the worse direction, could move the
       2 GHz reading by more than 0.5 dB. A refused reading leaves e2g_suppression_db unprinted and its row fails
     - tests/meas.test ``step-drift-2ghz``, ``step-drift-any-place``, ``step-in-window``
   * - R27
     - tt: the V_CON-high pulse had a second- or third-order shape
     - high
     - Gaussian-derivative order fitted in least squares at both levels; rows order_high and order_step
     - tests/meas.test ``order-known``, ``order-halved-width``, ``order-sign``; rows order_high, order_step
   * - Case 1
     - V_CON low nearly dead and still passing every row
     - high
     - A one under 200 mVpp counts as a bit error in both records; row amplitude_vcon_low
     - tests/tx.test ``bit-errors-missing``; row amplitude_vcon_low
   * - Case 2
     - the amplitude budget left out the driver's input load
     - high
     - Driver input bounded at 60 fF and the last section sized for it; driver gain at the slow corners
     - rows driver_input_cap, driver_gain

The third table holds the findings of the third review. Its fixes were built as the third cut and run, and the
third cut was not landed: it meets the order and the lower edge at tt but loses about 25 dB of amplitude
(doc/design-notes.md, "Third cut: the chain on this kit"). Where a row says *open*, the case stands in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - R28
     - tt: the six-stage driver adds about 10 dB at 2 GHz against 6 GHz and pulls the peak to 4.9 GHz
     - high
     - *open*. A three-stage driver with its input as a sixth differentiator was built: its gain at 2 GHz lies
       5.3-7.3 dB under its gain at 6.5 GHz, but it gains -6.3 to -2.7 dB at 6.5 GHz. The row driver_low_boost comes
       with that driver
     - bench shaper_ac ``driver_gain_2g_db_high``, ``driver_gain_6g5_db_high`` at every corner; bench tx
       ``slope_sh_db_oct``, ``slope_ant_db_oct``
   * - R29
     - tt and slow_hot: A1 and A2 lose 2-3 dB/octave between gate and drain
     - high
     - *open*. rppd drain resistance and 16 um amplifiers were tried: poles of 5-8 GHz with their sections,
       gain 1.1-1.4. A scratch sweep of one stage loaded by its twin bounds the trade (design notes, third cut,
       note 3)
     - bench shaper_ac ``amp{k}_pole_ghz_high`` at every corner; bench tx ``slope_g{k}_db_oct``,
       ``slope_d{k}_db_oct``
   * - R30
     - every corner: dividers of 0.39-0.66 cost about 28 dB over five sections
     - high
     - *open*. Dividers of 0.67-0.86 were reached in the third cut, whose drain resistance then loads each section
     - bench shaper_ac ``sec{k}_divider_high`` at every corner
   * - R31
     - signoff/shaper.toml listed the neighbours as cells, so row sh_swing was held on the schematic
     - medium
     - numir_shaper is the only cell; bench shaper includes its neighbours' netlists; the 'tool:' row is removed
     - ``signoff run signoff/shaper.toml``: sh_swing judged on the extracted core at five corners
   * - R32
     - fast_hot: the 5 ns slot holds the falling CLK edge and every tx figure is void; 34 mVpp of background at ANT
     - high
     - *open* for the slot. A 2.4 ns slot ending before the falling CLK edge was built and refuses the second cut's
       pulse at tt (its tail leaves the ends 0.51-1.0% of the peak apart), so the 5 ns slot stays. The background is
       removed at its cause in numir_impgen (filtered VN and VP, a local rail for the CLK buffers, the AND3's stack
       node charged while DQ is low): 34 to 4.0 mVpp at tt, and the fast_hot pulse gives figures
     - ``tx.feedthrough_mv`` at every corner; bench tx at fast_hot
   * - R33
     - fast_cold: the pulse current returns through the bond wires (model 19.3% off)
     - medium
     - *open*. The third-cut driver carried 10 pF beside its inverter; the landed driver has none beside it
     - row model_agreement at fast_cold
   * - R34
     - tt: five sections at the peak fit a fourth order
     - high
     - *open*. The sixth corner in the driver's input was built; with it the chain fits order 6 at tt (attempt 1) at
       12 mVpp
     - row order_high; bench shaper_ac ``sec6_corner_ghz_high``
   * - R35
     - tt: the gain product counted four dividers where five act
     - high
     - The product was recomputed on the kit: a stage and its section at the needed slope pass 0.3-0.4 at 6.5 GHz,
       so the chain passes about 0.005 of the impulse against the 0.3 that 200 mVpp needs
     - design notes, third cut, notes 2 and 3; row amplitude
   * - R36
     - slow_hot: the trim's 40 ps end cannot centre the peak
     - medium
     - *open*. The trim now spans 40.6-123 ps at tt and 54-171 ps at slow_hot (an always-on pass beside the gate
       sets the wide end, VN_MIN 0.5 V), but the second cut's chain peaks under 6.3 GHz at the narrow end, so the
       trim still stops there
     - bench impgen at every corner; ``tx.trim_at_limit`` at every corner
   * - R37
     - fast_cold: gain that tracks gm spreads 4-8 times over the corners
     - medium
     - *open*. The third cut's stage gain spread 1.33 times a stage on rppd drain resistors
     - bench shaper_ac ``amp{k}_gain_high`` at every corner; row bias_gm
   * - R38
     - slow_hot: 12 dB in three driver stages needs 23-29 GHz of gain-bandwidth a stage
     - high
     - *open*. Confirmed: the three-stage driver gains -6.3 dB at 6.5 GHz at slow_hot; row driver_gain unchanged
     - row driver_gain at every corner

The fourth table holds the findings of the fourth review. Their fixes were built as the fourth cut of the shaper,
the driver and the impulse generator and run. None of them is in the product, since no mix of them with the second
cut's blocks that was run meets as many rows as the second cut (doc/design-notes.md, "Fourth cut: the chain on this kit" and "Fourth
cut: numir_impgen").

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - R39
     - the third cut's stage sweep under-reported the kit two to eight times, and the cut was stopped on it
     - high
     - Each stage is measured in place: bench shaper_ac prints the pass at 6.5 GHz, the rise from 3.25 GHz and the
       peaking of the input section, each stage and the driver at both V_CON levels. The second cut's and the fourth
       cut's tables are in the design notes ("Fourth cut: chain budget"), and the third cut's stop is corrected there
     - bench shaper_ac ``stage{k}_pass_high``, ``stage{k}_rise_high``, ``stage{k}_peak_db_high`` at five corners
   * - R40
     - slow_hot: a plain mirror-loaded stage passes 0.56-0.69 at the rise an order needs
     - high
     - *open*. The fourth cut's inductive PMOS loads were built: 0.60-0.71 a stage at slow_hot at rises of 1.40-1.43
       against 0.80 at 1.48, so ANT reached 80 mVpp at slow_hot on the schematic and the cut is not in the product
     - design notes, "Fourth cut: the chain on this kit", note 1; bench shaper_ac
   * - R41
     - slow_hot: the landed driver falls to 2.0 dB (minimum over 3-8 GHz)
     - high
     - *open*. The fourth-cut driver (NBIAS-biased stages, a split-gate inverter with a replica) gains 7.4 dB at 6.5
       GHz at slow_hot and 4.4 dB over 3-8 GHz, but spreads 7.4-16.6 dB over the corners; with the second-cut shaper
       it gives 191 mVpp at tt and order 3 (attempt 4), so it is not in the product
     - bench driver at five corners; row driver_gain
   * - R42
     - tt: the high-order mode is the low-gain mode, order 3 at both levels
     - high
     - *open*. In the fourth cut V_CON steers each load between an inductive and a plain PMOS, no stage in triode; it
       fits 6 / 6 at tt and 6 / 4 at slow_hot on the schematic, so the order still does not step at tt
     - rows order_step, e2g_suppression, amplitude_vcon_low
   * - R43
     - the amplitude spans eight times over the corners
     - medium
     - *open*. The fourth cut's chain spans 22 dB from fast_hot to slow_cold (IMP to ANT at its peak, bench
       shaper_ac), as its stages pass 30% less at the fast corners than at slow_hot
     - bench shaper_ac ``chain_peak_db_high`` at five corners; ``tx.vpp_mv``
   * - R44
     - the input section was never measured
     - medium
     - Printed: the second cut's input section passes 0.24-0.29 at a rise of 1.48-1.60 against the 0.5 of the budget
       (C1 of 24 fF); the fourth cut's 115 fF C1 gave 0.41-0.52
     - bench shaper_ac ``stage0_pass_high``, ``stage0_rise_high``
   * - R45
     - tt: the draft's floors fit order 4
     - high
     - *open*. On the schematic the fourth cut fits order 5-6 at tt and order 4-6 at slow_hot, but at 77-188 mVpp;
       the second cut fits order 3
     - rows order_high, order_step; bench shaper_ac ``stage{k}_rise_high``
   * - R46
     - an inductive load diode-connected through R_g pins the drain, and V_CON cannot reach triode
     - high
     - Built in the fourth cut: the load gate is biased through 20 kohm and tied to its drain by R_g and a 300 fF
       cap_cmim; its DC bench printed every amplifier at least 0.18 V over Vdsat at both levels and every corner. The
       fourth cut is not in the product, so its bench is not either
     - the fourth cut's DC sweep (design notes, "Fourth cut: chain budget")
   * - R47
     - slow_hot: the impulse was only guaranteed at 0.8 VDD
     - medium
     - *open*. The fourth-cut numir_impgen gives at least 0.976 V on the shaper's input at slow_hot at every code,
       but with the second-cut chain its narrower end lost function_tt and e2g at tt, so it is not in the product;
       the second-cut block gives 0.95 V at its narrow end at slow_hot
     - bench impgen ``imp_peak_min_v`` at five corners
   * - R48
     - the upper end of the swing was not budgeted
     - medium
     - *open*. The fourth-cut driver compresses by 1 dB near 300 mVpp at the port at tt and 330 mVpp at fast_cold.
       The second cut's ANT stays at 381 mVpp or less
     - ``tx.vpp_mv`` and row psd_peak at every corner
   * - R49
     - nothing above 6.5 GHz was bounded: an inductive load's resonance moves with the corner
     - medium
     - Printed for every stage. The second cut peaks at most 1.21 dB (stage 1, fast_hot); the fourth cut's second
       pass holds every stage at 0.99 dB or less
     - bench shaper_ac ``stage{k}_peak_db_high``, ``stage{k}_peak_ghz_high`` at five corners

3. Crossings
============

Each block's shortest bench was run once outside CI at crossings that the specification's ranges allow, with the
drawn shaper extracted, by ``signoff sim build/dev/cross.toml BENCH --corner C`` (a development configuration with
the corners below; schematic for every other cell). The figures are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - impgen: FWHM range, lowest peak
     - bias: gm against tt, loop
     - shaper: SH at V_CON high / low
     - driver: gain at 6.3 GHz, minimum 3-8 GHz
   * - ff, 85 C, 1.14 V, best-case passives
     - 36.6-87.6 ps, 1.03 V
     - 0.96, PM 102 deg
     - 34 / 46 mVpp
     - 6.4 dB, 4.1 dB
   * - ss, -40 C, 1.14 V, best-case passives
     - 50.1-220.7 ps, 0.97 V
     - 1.08, loop gain under 0 dB (no margin)
     - 72 / 56 mVpp
     - 11.0 dB, 8.6 dB
   * - ff, -40 C, 1.26 V, worst-case passives
     - 29.1-107.1 ps, 1.19 V
     - 1.03, PM 98 deg
     - 82 / 159 mVpp
     - 19.6 dB, 16.3 dB
   * - tt, 27 C, 1.2 V, worst-case passives
     - 39.0-129.0 ps, 1.09 V
     - 0.95, PM 101 deg
     - 102 / 136 mVpp
     - 13.6 dB, 10.4 dB

Every block keeps working at the four crossings of the table (monotonic trim, a reference at its current, both
V_CON levels alive), but two cases are weak and are listed in signoff/pending: at fast, hot and low supply the
shaper and the driver together give about a third of the tt swing, and at slow, cold process with best-case
passives the reference's loop gain stays under 1, so its current is set by the replica alone.

The table does not hold slow devices against best-case passives when hot. The whole transmitter (numir_tx with the
drawn shaper extracted and its supply through the package model) was run at ss, 85 C, 1.14 V with best-case
passives, and it fails there, with every one bit missed at both V_CON levels. The reference's loop gain also
stays under 1 at that crossing. As at fast_hot, the chain's small-signal gain from IMP to ANT falls far below
its tt value there. The case is listed in signoff/pending (crossing_slow_hot_bcs).

4. Run times
============

The run times below were measured in one run of ``.ci/run`` on a clean clone of commit 36ad664, on 8 cores,
with the whole ``signoff run`` of both configurations and the measurement tests beside it (``make -j2 test``).

.. list-table::
   :header-rows: 1

   * - What
     - Wall time
   * - bench tx inside the run, tt and its ten mismatch samples, slow_hot, fast_cold
     - 7.5-10.5 minutes each (the trial runs carry no logic)
   * - bench tx inside the run, slow_cold
     - 18.5 minutes
   * - bench model inside the run, each corner
     - 2.1-2.3 minutes (it starts as the tx runs end)
   * - bench logic, bench flow
     - 15 seconds, 1 minute
   * - ``signoff run signoff/numir.toml``, spec group
     - 21.7 minutes
   * - ``signoff run signoff/shaper.toml`` (DRC, LVS, extraction, one row at five corners, the layout fault)
     - about 1.3 minutes
   * - the whole ``.ci/run``
     - 23.6 minutes

The plan's 6 minutes for one long bench inside a whole run is missed (signoff/pending: tx_runtime); the whole
run stays under 30 minutes. In the run of commit 41b1a3f (the same command and machine) bench tx took 7.7-8.1
minutes at the five corners and 6.3-8.1 minutes over the mismatch samples, the spec group of
``signoff run signoff/numir.toml`` 17.5 minutes, and the whole ``.ci/run`` 19.5 minutes. In the run of commit c21b1a3 bench tx took 8.0-8.2
minutes at the five corners and 6.4-8.2 minutes over the mismatch samples, the spec group 18.0 minutes, and the
whole ``.ci/run`` 20.0 minutes.
