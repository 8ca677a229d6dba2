numir_impgen bench: impulse width, peak and current over the VN trim range, and the DQ-low edge
* CLK: 200 MHz, 80 ps edges, through 50 ohm. DQ: high for three rising edges, low for the fourth; it changes on the
* falling CLK edge (2.5 ns after the rising one), as numir_ctrl's flop does, through 50 ohm with 80 ps edges.
* IMP load: the shaper input, 100 fF cap_cmim in series to N1, rppd 300 ohm and cap_cmim 30 fF (A1's gate) to VSS.
* Trim: VN = vnmin + code * (vdd - vnmin) / 6, code 0..6, VP = vdd - VN (code 6: the gate fully on).
* Prints for each code k: vn_v_k, fwhm_ps_k, imp_peak_v_k; then fwhm_min_ps, fwhm_max_ps, imp_peak_min_v,
* fwhm_monotonic (1 when the width falls at every step of VN), impgen_current_ma (the highest over the codes),
* spur_v, vn_min_v, imp_rise_ps and imp_fall_ps (10-90 % of the peak, at the middle code 3).

.param vnmin = 0.5
.param code = 6
.param vnc = {vnmin + code * (vdd - vnmin) / 6}

VDD vdd 0 {vdd}
VSS vss 0 0
VN vn 0 {vnc}
VP vp 0 {vdd - vnc}

* rising CLK edges at 1, 6, 11 and 16 ns (10-90 % about 64 ps; 0-100 % 80 ps)
VCLK clk_src 0 pulse(0 {vdd} 1n 80p 80p 2.42n 5n)
RCLK clk_src clk 50
* DQ falls with the CLK falling edge at 13.5 ns and rises with the one at 18.5 ns: the 16 ns edge finds DQ low
VDQ dq_src 0 pwl(0 {vdd} 13.5n {vdd} 13.58n 0 18.5n 0 18.58n {vdd})
RDQ dq_src dq 50

XDUT clk dq vn vp imp vdd vss numir_impgen

* shaper input stand-in: 100 fF, 300 ohm, 30 fF at tt (checked by an operating point and a 1 GHz AC run of the kit's models)
XCS imp n1 cap_cmim w=8.12u l=8.12u m=1
XRS n1 vss vss rppd w=1u l=0.895u m=1 b=0
XCG n1 vss cap_cmim w=4.42u l=4.42u m=1

.control
set num_threads=1
save v(imp) v(vn) i(VDD)
let fw = vector(7)
let pk = vector(7)
let cur = vector(7)
* single results, kept in the constant plot across the runs: vn_min, spur, rise, fall
let one = vector(4)
foreach k 0 1 2 3 4 5 6
  alterparam code = $k
  reset
  tran 1p 17.5n 0 2p
  meas tran m_vn avg v(vn) from=10n to=12n
  meas tran m_pk max v(imp) from=11n to=12n
  let m_half = m_pk / 2
  meas tran m_t1 when v(imp)=$&m_half rise=1 from=11n
  meas tran m_t2 when v(imp)=$&m_half fall=1 from=11n
  meas tran m_iavg avg i(VDD) from=5.5n to=10.5n
  let fw[$k] = (m_t2 - m_t1) * 1e12
  let pk[$k] = m_pk
  let cur[$k] = -m_iavg * 1e3
  echo "vn_v_$k = $&m_vn"
  let m_fw = fw[$k]
  echo "fwhm_ps_$k = $&m_fw"
  echo "imp_peak_v_$k = $&m_pk"
  if $k = 0
    let one[0] = m_vn
    meas tran m_spur max v(imp) from=15.9n to=17.5n
    let one[1] = m_spur
  end
  if $k = 3
    let p10 = 0.1 * m_pk
    let p90 = 0.9 * m_pk
    meas tran m_r10 when v(imp)=$&p10 rise=1 from=11n
    meas tran m_r90 when v(imp)=$&p90 rise=1 from=11n
    meas tran m_f90 when v(imp)=$&p90 fall=1 from=11n
    meas tran m_f10 when v(imp)=$&p10 fall=1 from=11n
    let one[2] = (m_r90 - m_r10) * 1e12
    let one[3] = (m_f10 - m_f90) * 1e12
  end
end
let mono = 1
foreach k 1 2 3 4 5 6
  let km = $k - 1
  if fw[$k] >= fw[km]
    let mono = 0
  end
end
let fwmin = vecmin(fw)
let fwmax = vecmax(fw)
echo "fwhm_min_ps = $&fwmin"
echo "fwhm_max_ps = $&fwmax"
let pkmin = vecmin(pk)
let curmax = vecmax(cur)
echo "imp_peak_min_v = $&pkmin"
echo "fwhm_monotonic = $&mono"
echo "impgen_current_ma = $&curmax"
let vn_min = one[0]
let spur = one[1]
let rise = one[2]
let fall = one[3]
echo "spur_v = $&spur"
echo "vn_min_v = $&vn_min"
echo "imp_rise_ps = $&rise"
echo "imp_fall_ps = $&fall"
.endc
.end
