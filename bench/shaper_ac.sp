NUMIR chain budget bench: IMP to ANT small-signal, the analog chain as bench tx loads it, both V_CON levels
* ---------------------------------------------------------------------------------------------
* shaper_ac.sp   chain budget: section corners and dividers, amplifier gains and poles
* ---------------------------------------------------------------------------------------------

.param vcon_high = 1.1
.param vcon_low  = 0.2

.include $ROOT/bench/package.spice
.include $ROOT/cells/numir_tx.spice

* one whole analog chain a level, each on its own package, CLK and DQ low (impgen idle)
Vdd_high vdd_high 0 {vdd}
Xpkg_high vdd_high 0 vddc_high vssc_high numir_package
Xahigh vddc_high vssc_high 0 0 vcon_high vn_high vp_high ant_high numir_analog
Vcon_high vcon_high 0 {vcon_high}
VN_high vn_high 0 {vdd}
VP_high vp_high 0 0
RL_high ant_high 0 50
CL_high ant_high 0 200f

Vdd_low vdd_low 0 {vdd}
Xpkg_low vdd_low 0 vddc_low vssc_low numir_package
Xalow vddc_low vssc_low 0 0 vcon_low vn_low vp_low ant_low numir_analog
Vcon_low vcon_low 0 {vcon_low}
VN_low vn_low 0 {vdd}
VP_low vp_low 0 0
RL_low ant_low 0 50
CL_low ant_low 0 200f

* AC current into IMP against the chip's VSS: the impgen's idle output is the source resistance.
* IMP is a net inside numir_analog, reached by its flattened name.
Iimp_high vssc_high xahigh.imp dc 0 ac 1m
Iimp_low vssc_low xalow.imp dc 0 ac 1m

* idle numir_impgen alone: its output impedance Zs turns the injected current into the source's open-circuit
* voltage I Zs, the drive of the input section
Vdd_src vdd_src 0 {vdd}
Xpkg_src vdd_src 0 vddc_src vssc_src numir_package
Ximp_src vssc_src vssc_src vddc_src vssc_src imp_src vddc_src vssc_src numir_impgen
Iimp_src vssc_src imp_src dc 0 ac 1m

.control
set num_threads=1
ac dec 200 1e8 1e11
let fr = real(frequency)
let nf = length(fr)

* readings between grid points: index j below f and the weight of j+1, on log frequency (200 points a decade)
let lf = log10(fr)
let j65 = floor(200*log10(6.5e9/fr[0]))
let w65 = (log10(6.5e9) - lf[j65])/(lf[j65+1] - lf[j65])
let j32 = floor(200*log10(3.25e9/fr[0]))
let w32 = (log10(3.25e9) - lf[j32])/(lf[j32+1] - lf[j32])

foreach sfx high low
  let vss = v(vssc_$sfx)
  let n0 = v(xa{$sfx}.imp) - vss
  let n1 = v(xa{$sfx}.xshaper.d1) - vss
  let n2 = v(xa{$sfx}.xshaper.d2) - vss
  let n3 = v(xa{$sfx}.xshaper.d3) - vss
  let n4 = v(xa{$sfx}.xshaper.d4) - vss
  let n5 = v(xa{$sfx}.sh) - vss
  let g1 = v(xa{$sfx}.xshaper.g1) - vss
  let g2 = v(xa{$sfx}.xshaper.g2) - vss
  let g3 = v(xa{$sfx}.xshaper.g3) - vss
  let g4 = v(xa{$sfx}.xshaper.g4) - vss
  let g5 = n5
  let g6 = v(xa{$sfx}.xdriver.g1) - vss

* section k, G_k over its driving node: corner where the phase lead falls through 45 deg, searched down
* from 40 GHz; divider |Cs/(Cs+Cin)| read as the magnitude at 30 GHz, well above every corner
  let hs1 = g1/n0
  let hs2 = g2/n1
  let hs3 = g3/n2
  let hs4 = g4/n3
  let hs5 = g5/n4
  let hs6 = g6/n5
  foreach k 1 2 3 4 5 6
    let hs = hs$k
    let ph = 180/pi*cph(hs)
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
    let mh = mag(hs)
    let dv = mh[495]
    echo "sec{$k}_corner_ghz_$sfx = $&cghz"
    echo "sec{$k}_divider_$sfx = $&dv"
  end

* amplifier k, D_k over G_k: gain at 6.5 GHz, -3 dB from its value at 1.58 GHz (index 240)
  foreach k 1 2 3 4
    let ha = mag(n$k / g$k)
    let a0 = ha[240]
    let a3 = a0/sqrt(2)
    let fp = 0
    let j = 241
    while j < nf
      if ha[j] < a3
        let fp = fr[j-1] + (fr[j] - fr[j-1])*(ha[j-1] - a3)/(ha[j-1] - ha[j])
        break
      end
      let j = j + 1
    end
    let pghz = fp/1e9
    let a65 = ha[j65] + (ha[j65+1] - ha[j65])*w65
    echo "amp{$k}_gain_$sfx = $&a65"
    echo "amp{$k}_pole_ghz_$sfx = $&pghz"
  end

* driver, ANT on the board's ground over SH on the chip's VSS
  let gd = db(v(ant_$sfx)/n5)
  meas ac gd2 find gd at=2e9
  meas ac gd65 find gd at=6.5e9
  meas ac gd10 find gd at=10e9
  echo "driver_gain_2g_db_$sfx = $&gd2"
  echo "driver_gain_6g5_db_$sfx = $&gd65"
  echo "driver_gain_10g_db_$sfx = $&gd10"

* in-place transfer of each stage: the input section (G1 over the source's open-circuit voltage), each amplifier
* with the section after it (G_k+1 over G_k, G5 = SH) and the driver (ANT over SH); pass at 6.5 GHz, rise from
* 3.25 to 6.5 GHz, and the largest gain from 6.5 to 20 GHz over the 6.5 GHz value with its frequency
  let zs = v(imp_src) - v(vssc_src)
  let t0 = g1/zs
  let t1 = g2/g1
  let t2 = g3/g2
  let t3 = g4/g3
  let t4 = g5/g4
  let t5 = v(ant_$sfx)/n5
  foreach k 0 1 2 3 4 5
    let tm = mag(t$k)
    let p65 = tm[j65] + (tm[j65+1] - tm[j65])*w65
    let p32 = tm[j32] + (tm[j32+1] - tm[j32])*w32
    let rs = p65/p32
    let mx = p65
    let fx = 6.5
    let j = j65 + 1
    while fr[j] <= 20e9
      if tm[j] > mx
        let mx = tm[j]
        let fx = fr[j]/1e9
      end
      let j = j + 1
    end
    let pkdb = 20*log10(mx/p65)
    if $k = 5
      echo "driver_pass_$sfx = $&p65"
      echo "driver_rise_$sfx = $&rs"
      echo "driver_peak_db_$sfx = $&pkdb"
      echo "driver_peak_ghz_$sfx = $&fx"
    else
      echo "stage{$k}_pass_$sfx = $&p65"
      echo "stage{$k}_rise_$sfx = $&rs"
      echo "stage{$k}_peak_db_$sfx = $&pkdb"
      echo "stage{$k}_peak_ghz_$sfx = $&fx"
    end
  end

* whole chain, IMP to ANT
  let gc = db(v(ant_$sfx)/n0)
  let ip = 0
  let k = 0
  while k < nf
    if gc[k] > gc[ip]
      let ip = k
    end
    let k = k + 1
  end
  let pk = fr[ip]/1e9
  let pkdb = gc[ip]
  echo "chain_peak_ghz_$sfx = $&pk"
  echo "chain_peak_db_$sfx = $&pkdb"
end
.endc
.end
