NUMIR shaper small-signal bench: IMP->SH and each stage at V_CON high, loaded by the driver
* ---------------------------------------------------------------------------------------------
* shaper_ac.sp   stage corners, drain poles and gain-bandwidth
* ---------------------------------------------------------------------------------------------

.param vcon_high = 1.1

Vsup vdd 0 {vdd}
Vcon vcon 0 {vcon_high}

* IMP driven through 40 ohm, the idle output resistance of numir_impgen (its 44 um NMOS on)
Vin src 0 dc 0 ac 1
Rin src imp 40

XB vdd 0 nb pb numir_bias
XDUT imp vcon sh vdd 0 nb pb numir_shaper
XDRV sh ant vdd 0 nb pb numir_driver
RL ant 0 50
CL ant 0 200f

.control
set num_threads=1
save v(imp) v(sh) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g4) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4)
ac dec 200 1e8 1e11

* IMP to SH
let hsh = v(sh)/v(imp)
let msh = db(hsh)
meas ac sh_gain_2g_db find msh at=2e9
meas ac sh_gain_4g_db find msh at=4e9
meas ac sh_gain_6g_db find msh at=6.3e9
meas ac sh_gain_8g_db find msh at=8e9
let fr = real(frequency)
let nf = length(fr)
let ip = 0
let k = 0
while k < nf
  if msh[k] > msh[ip]
    let ip = k
  end
  let k = k + 1
end
let shaper_ac_peak_ghz = fr[ip]/1e9
let shaper_ac_peak_db = msh[ip]
echo "shaper_ac_peak_ghz = $&shaper_ac_peak_ghz"
echo "shaper_ac_peak_db = $&shaper_ac_peak_db"

* section k: phase lead of v(G_k)/v(input node) falls to 45 degrees at its corner
let hs1 = v(xdut.g1)/v(imp)
let hs2 = v(xdut.g2)/v(xdut.d1)
let hs3 = v(xdut.g3)/v(xdut.d2)
let hs4 = v(xdut.g4)/v(xdut.d3)
let hs5 = v(sh)/v(xdut.d4)
* stage k: gate to drain, magnitude and its -3 dB point from 0.5 GHz
let ha1 = mag(v(xdut.d1)/v(xdut.g1))
let ha2 = mag(v(xdut.d2)/v(xdut.g2))
let ha3 = mag(v(xdut.d3)/v(xdut.g3))
let ha4 = mag(v(xdut.d4)/v(xdut.g4))
* the highest 45 degree crossing, searched down from 40 GHz (index 520); none found prints 0
foreach k 1 2 3 4 5
  let ph = 180/pi*cph(hs$k)
  let ph = ph - 360*floor((ph[240] + 90)/360)
  let fc = 0
  let j = 520
  while j > 0
    if ph[j-1] >= 45 & ph[j] < 45
      let fc = fr[j-1] + (fr[j] - fr[j-1])*(ph[j-1] - 45)/(ph[j-1] - ph[j])
      break
    end
    let j = j - 1
  end
  let cghz = fc/1e9
  echo "shaper_corner_{$k}_ghz = $&cghz"
end

* reference gain at 1.58 GHz, index 240 of the grid (200 points a decade from 0.1 GHz), above the bias-line coupling
foreach k 1 2 3 4
  let hk = ha$k
  let a0 = hk[240]
  let a3 = a0/sqrt(2)
  let fp = 0
  let j = 241
  while j < nf
    if hk[j] < a3
      let fp = fr[j-1] + (fr[j] - fr[j-1])*(hk[j-1] - a3)/(hk[j-1] - hk[j])
      break
    end
    let j = j + 1
  end
  let pghz = fp/1e9
  let gbw = a0*fp/1e9
  echo "shaper_gain_{$k} = $&a0"
  echo "shaper_pole_{$k}_ghz = $&pghz"
  echo "shaper_gbw_{$k}_ghz = $&gbw"
end
.endc
.end
