bias: numir_bias through the package, read by a test NMOS and a test PMOS at 0.6 V drain
* The test NMOS is a shaper amplifier (20 um, 2 um fingers) with its gate on NBIAS; the test PMOS (10 um) has its
* gate on PBIAS. Both drains are held at 0.6 V above the chip's VSS.
* Prints: bias_current_ma (numir_bias alone), v_nbias, v_pbias, test_nmos_id_ua_per_um, test_nmos_gm_ms,
* test_pmos_id_ua_per_um; from a supply ramp (0 to vdd in 100 ns, 1 us) bias_settle_ns, counted from the end of the
* ramp until NBIAS and PBIAS stay within 2% of their values at 1 us, and bias_end_current_ma; from the loop gain T of
* a broken-loop copy (1 kHz to 30 GHz) bias_loop_t0_db at 1 kHz, bias_loop_fc_mhz, bias_phase_margin_deg and
* bias_gain_margin_db (at the first -180 deg crossing, else -|T| at 30 GHz).

* ---- supply through the package
.include $ROOT/bench/package.spice
.include $ROOT/cells/numir_tx.spice
Vsup sup 0 dc {vdd} pwl(0 0 100n {vdd})
Xpkg sup 0 vddc vssc numir_package
Xdec vddc vssc numir_decap

* ---- reference
Vib vddc vddb 0
Xdut vddb vssc nbias pbias numir_bias

* ---- test devices
Vtn dtn vssc 0.6
XTN dtn nbias vssc vssc sg13_lv_nmos w=20u l=0.13u ng=10 m=1
Vtp dtp vssc 0.6
XTP dtp pbias vddc vddc sg13_lv_pmos w=10u l=0.13u ng=5 m=1

.control
set num_threads=1
save all @n.xtn.nsg13_lv_nmos[gm]

* ---- operating point
op
let bias_current_ma = i(vib)*1000
let v_nbias = v(nbias) - v(vssc)
let v_pbias = v(pbias) - v(vssc)
let test_nmos_id_ua_per_um = -i(vtn)*1e6/20
let test_nmos_gm_ms = @n.xtn.nsg13_lv_nmos[gm]*1000
let test_pmos_id_ua_per_um = i(vtp)*1e6/10
echo "bias_current_ma = $&bias_current_ma"
echo "v_nbias = $&v_nbias"
echo "v_pbias = $&v_pbias"
echo "test_nmos_id_ua_per_um = $&test_nmos_id_ua_per_um"
echo "test_nmos_gm_ms = $&test_nmos_gm_ms"
* 10.97 mS is this bench's test_nmos_gm_ms at tt
let gm_ratio = test_nmos_gm_ms/10.97
echo "gm_ratio = $&gm_ratio"
echo "test_pmos_id_ua_per_um = $&test_pmos_id_ua_per_um"
let vsupply = v(sup)
set supply = "$&vsupply"

* ---- start-up from the supply ramp
tran 0.1n 1u 0 1n
let vn = v(nbias) - v(vssc)
let vp = v(pbias) - v(vssc)
meas tran vn_end avg vn from=0.95u to=1u
meas tran vp_end avg vp from=0.95u to=1u
meas tran ie_end avg i(vib) from=0.95u to=1u
let bias_end_current_ma = ie_end*1000
echo "bias_end_current_ma = $&bias_end_current_ma"
let errn = abs(vn - vn_end)/vn_end
let errp = abs(vp - vp_end)/vp_end
meas tran tn when errn=0.02 cross=last
meas tran tp when errp=0.02 cross=last
let tlast = max(tn, tp)
let bias_settle_ns = max(tlast - 100n, 0)*1e9
echo "bias_settle_ns = $&bias_settle_ns"
* ---- loop gain of a broken-loop copy
* The copy is made at run time from the cell's own netlist (cells.spice in the run folder), so it cannot drift from
* it: the NMOS whose gate is on Y (MN3) moves its gate to YB, and Y and YB become ports of numir_bias_brk. Tian's
* probes sit at the break, Vbrk plus side on YB and Ibrk into Y. The scripts and the broken bench are written by
* echo because the shell command of ngspice drops quotes and backslashes, and signoff drops comment lines.
echo "/^[.]subckt numir_bias VDD VSS NBIAS PBIAS/s/numir_bias VDD VSS NBIAS PBIAS/numir_bias_brk VDD VSS NBIAS PBIAS Y YB/" > brk_cells.sed
echo "/^X[^ ]* [^ ]* Y [^ ]* [^ ]* sg13_lv_nmos/s/ Y / YB /" >> brk_cells.sed
echo "w brk_cells.spice" >> brk_cells.sed
echo "1,/^[.]include.*cells[.]spice/s/cells[.]spice/brk_cells.spice/" > brk_deck.sed
echo "1,/^[.]include.*cells[.]spice/w brk.cir" >> brk_deck.sed
shell sed -n -f brk_cells.sed cells.spice
shell sed -n -f brk_deck.sed run.sp
echo ".include $ROOT/bench/package.spice" >> brk.cir
echo ".include $ROOT/cells/numir_tx.spice" >> brk.cir
echo "Vsup sup 0 dc 0" >> brk.cir
echo "Xpkg sup 0 vddc vssc numir_package" >> brk.cir
echo "Xdec vddc vssc numir_decap" >> brk.cir
echo "Vib vddc vddb 0" >> brk.cir
echo "Xdut vddb vssc nbias pbias y yb numir_bias_brk" >> brk.cir
echo "Vbrk yb y dc 0 ac 0" >> brk.cir
echo "Ibrk 0 y dc 0 ac 0" >> brk.cir
echo "Vtn dtn vssc 0.6" >> brk.cir
echo "XTN dtn nbias vssc vssc sg13_lv_nmos w=20u l=0.13u ng=10 m=1" >> brk.cir
echo "Vtp dtp vssc 0.6" >> brk.cir
echo "XTP dtp pbias vddc vddc sg13_lv_pmos w=10u l=0.13u ng=5 m=1" >> brk.cir
echo ".end" >> brk.cir
source brk.cir
alter @vsup[dc] = $supply
op
alter @vbrk[acmag] = 1
ac dec 50 1k 30g
let vf = v(yb)
alter @vbrk[acmag] = 0
alter @ibrk[acmag] = 1
ac dec 50 1k 30g
let tloop = 1/(ac2.vf - i(vbrk)) - 1
let tdb = db(tloop)
let tph = cph(tloop)*180/pi
meas ac t0_db find tdb at=1k
let fc = -1
meas ac fc when tdb=0 fall=1
let bias_loop_t0_db = t0_db
echo "bias_loop_t0_db = $&bias_loop_t0_db"
if fc > 0
  meas ac phc find tph at=fc
  let bias_phase_margin_deg = 180 + phc
  let bias_loop_fc_mhz = fc/1e6
  echo "bias_loop_fc_mhz = $&bias_loop_fc_mhz"
  echo "bias_phase_margin_deg = $&bias_phase_margin_deg"
  meas ac phmin min tph
  if phmin < -180
    meas ac f180 when tph=-180 cross=1
    meas ac t180 find tdb at=f180
    let bias_gain_margin_db = -t180
  else
    meas ac tend find tdb at=30g
    let bias_gain_margin_db = -tend
  end
  echo "bias_gain_margin_db = $&bias_gain_margin_db"
else
  echo "the loop gain never reaches 0 dB: no margins printed"
end
.endc

.end
