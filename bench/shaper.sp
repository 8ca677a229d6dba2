NUMIR shaper bench: numir_impgen -> numir_shaper -> numir_driver, V_CON high and low
* ---------------------------------------------------------------------------------------------
* shaper.sp   pulse shaper between the real neighbours, both levels
* ---------------------------------------------------------------------------------------------

* the neighbours, loads of the shaper (their schematic netlists)
.include $ROOT/build/netlist/numir_impgen.spice
.include $ROOT/build/netlist/numir_bias.spice
.include $ROOT/build/netlist/numir_driver.spice

.param vcon_high = 1.1
.param vcon_low  = 0.2
.param vnmin     = 0.5
* trim code per supply: 51-59 ps FWHM at every corner (doc/blocks/impgen.md, trim table)
.param code = {vdd < 1.17 ? 6 : (vdd < 1.23 ? 4 : 3)}
.param vnc  = {vnmin + code * (vdd - vnmin) / 6}

* supplies: the shaper alone on its own source for its current
Vsup vdd 0 {vdd}
Vshh vddsh 0 {vdd}
Vshl vddsl 0 {vdd}
VN vn 0 {vnc}
VP vp 0 {vdd - vnc}
Vconh vconh 0 {vcon_high}
Vconl vconl 0 {vcon_low}

* clock and data through 50 ohm, 80 ps edges, rising clock edges at 1, 6, 11 and 16 ns
VCLK clk_src 0 pulse(0 {vdd} 1n 80p 80p 2.42n 5n)
RCLK clk_src clk 50
VDQ dq_src 0 pwl(0 0 0.5n 0 0.58n {vdd})
RDQ dq_src dq 50

* V_CON high
XBH vdd 0 nbh pbh numir_bias
XGH clk dq vn vp imph vdd 0 numir_impgen
XH imph vconh shh vddsh 0 nbh pbh numir_shaper
XDH shh anth vdd 0 nbh pbh numir_driver
RLH anth 0 50
CLH anth 0 200f

* V_CON low
XBL vdd 0 nbl pbl numir_bias
XGL clk dq vn vp impl vdd 0 numir_impgen
XL impl vconl shl vddsl 0 nbl pbl numir_shaper
XDL shl antl vdd 0 nbl pbl numir_driver
RLL antl 0 50
CLL antl 0 200f

.tran 1p 19.5n 14.5n 2p

.control
set num_threads=1
set noaskquit
save v(imph) v(impl) v(shh) v(shl) i(vshh) i(vshl) v(xh.pg) v(xl.pg) v(xh.px) v(xl.px) v(xh.st) v(xl.st) v(xh.nx) v(xl.nx)
+ v(xh.g1) v(xh.g2) v(xh.g3) v(xh.g4) v(xh.d1) v(xh.d2) v(xh.d3) v(xh.d4)
+ v(xl.g1) v(xl.g2) v(xl.g3) v(xl.g4) v(xl.d1) v(xl.d2) v(xl.d3) v(xl.d4)
run

* supply current and SH swing over the judged slot
meas tran ih avg i(vshh) from=14.5n to=19.5n
meas tran il avg i(vshl) from=14.5n to=19.5n
let shaper_current_ma = -ih*1e3
let shaper_current_low_ma = -il*1e3
meas tran vpph pp v(shh) from=14.5n to=19.5n
meas tran vppl pp v(shl) from=14.5n to=19.5n
meas tran imppk max v(imph) from=14.5n to=19.5n
let sh_vpp_mv = vpph*1e3
let sh_vpp_low_mv = vppl*1e3
echo "shaper_current_ma = $&shaper_current_ma"
echo "shaper_current_low_ma = $&shaper_current_low_ma"
echo "sh_vpp_mv = $&sh_vpp_mv"
echo "sh_vpp_low_mv = $&sh_vpp_low_mv"
echo "imp_peak_v = $&imppk"
meas tran pgh find v(xh.pg) at=15.9n
meas tran pgl find v(xl.pg) at=15.9n
echo "vpg = $&pgh"
echo "vpg_low = $&pgl"
meas tran pxh find v(xh.px) at=15.9n
meas tran pxl find v(xl.px) at=15.9n
meas tran sth find v(xh.st) at=15.9n
meas tran nxh find v(xh.nx) at=15.9n
meas tran nxl find v(xl.nx) at=15.9n
echo "vpx = $&pxh"
echo "vpx_low = $&pxl"
echo "vst = $&sth"
echo "vnx = $&nxh"
echo "vnx_low = $&nxl"

* DC level before the judged pulse and extremes in the slot, each gate and drain
foreach k 1 2 3 4
  meas tran vgh find v(xh.g$k) at=15.9n
  meas tran vdh find v(xh.d$k) at=15.9n
  meas tran vgl find v(xl.g$k) at=15.9n
  meas tran vdl find v(xl.d$k) at=15.9n
  meas tran gmaxh max v(xh.g$k) from=14.5n to=19.5n
  meas tran gminh min v(xh.g$k) from=14.5n to=19.5n
  meas tran dmaxh max v(xh.d$k) from=14.5n to=19.5n
  meas tran dminh min v(xh.d$k) from=14.5n to=19.5n
  meas tran gmaxl max v(xl.g$k) from=14.5n to=19.5n
  meas tran gminl min v(xl.g$k) from=14.5n to=19.5n
  meas tran dmaxl max v(xl.d$k) from=14.5n to=19.5n
  meas tran dminl min v(xl.d$k) from=14.5n to=19.5n
  echo "vg$k = $&vgh"
  echo "vd$k = $&vdh"
  echo "vg{$k}_low = $&vgl"
  echo "vd{$k}_low = $&vdl"
  echo "vg{$k}_max = $&gmaxh"
  echo "vg{$k}_min = $&gminh"
  echo "vd{$k}_max = $&dmaxh"
  echo "vd{$k}_min = $&dminh"
  echo "vg{$k}_low_max = $&gmaxl"
  echo "vg{$k}_low_min = $&gminl"
  echo "vd{$k}_low_max = $&dmaxl"
  echo "vd{$k}_low_min = $&dminl"
end

* spectra of the judged slot: direct Fourier sum, 20 MHz grid, 0.1-15 GHz
linearize v(shh) v(shl) v(imph)
let t = time
let np = length(t)
let vh = v(shh) - 0.5*(v(shh)[0] + v(shh)[np-1])
let vl = v(shl) - 0.5*(v(shl)[0] + v(shl)[np-1])
let vi = v(imph) - 0.5*(v(imph)[0] + v(imph)[np-1])
let nf = 746
let fr = vector(nf)*20e6 + 0.1e9
let sph = vector(nf)
let spl = vector(nf)
let spi = vector(nf)
let k = 0
while k < nf
  let wt = 2*pi*fr[k]*t
  let cw = cos(wt)
  let sw = sin(wt)
  let sph[k] = db(sqrt(mean(vh*cw)^2 + mean(vh*sw)^2))
  let spl[k] = db(sqrt(mean(vl*cw)^2 + mean(vl*sw)^2))
  let spi[k] = db(sqrt(mean(vi*cw)^2 + mean(vi*sw)^2))
  let k = k + 1
end
let ih = 1
let il = 1
let k = 1
while k < nf - 1
  if sph[k] > sph[ih]
    let ih = k
  end
  if spl[k] > spl[il]
    let il = k
  end
  let k = k + 1
end

* peak, parabolic refinement on the dB values
let a0 = sph[ih-1]
let a1 = sph[ih]
let a2 = sph[ih+1]
let dx = 0.5*(a0 - a2)/(a0 - 2*a1 + a2)
let shaper_peak_ghz = (fr[ih] + dx*20e6)/1e9
let pkh = a1 - 0.25*(a0 - a2)*dx
let b0 = spl[il-1]
let b1 = spl[il]
let b2 = spl[il+1]
let dxl = 0.5*(b0 - b2)/(b0 - 2*b1 + b2)
let shaper_peak_low_ghz = (fr[il] + dxl*20e6)/1e9
let pkl = b1 - 0.25*(b0 - b2)*dxl
let shaper_gain_db = sph[ih] - spi[ih]

* 2 GHz is index 95 of the grid
let i2 = 95
let e2_high_db = sph[i2] - pkh
let e2_low_db = spl[i2] - pkl
let e2g_db = e2_low_db - e2_high_db

* lower -10 dB edge, on the contiguous band below the peak
let k = ih
while k > 0
  if sph[k] < pkh - 10
    break
  end
  let k = k - 1
end
let flo = fr[k] + 20e6*((pkh - 10) - sph[k])/(sph[k+1] - sph[k])
let shaper_f_low_ghz = flo/1e9
let shaper_f_low_ratio = flo/(shaper_peak_ghz*1e9)
let k = il
while k > 0
  if spl[k] < pkl - 10
    break
  end
  let k = k - 1
end
let flol = fr[k] + 20e6*((pkl - 10) - spl[k])/(spl[k+1] - spl[k])
let shaper_f_low_low_ghz = flol/1e9
echo "shaper_peak_ghz = $&shaper_peak_ghz"
echo "shaper_peak_low_ghz = $&shaper_peak_low_ghz"
echo "shaper_gain_db = $&shaper_gain_db"
echo "shaper_f_low_ghz = $&shaper_f_low_ghz"
echo "shaper_f_low_low_ghz = $&shaper_f_low_low_ghz"
echo "shaper_f_low_ratio = $&shaper_f_low_ratio"
echo "e2_high_db = $&e2_high_db"
echo "e2_low_db = $&e2_low_db"
echo "e2g_db = $&e2g_db"
.endc
.end
