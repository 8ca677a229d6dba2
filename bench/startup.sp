startup: numir_tx from a supply ramp through the package, inputs idle, both V_CON levels
* Each node's window comes from its own operating point at full supply; a node that ends outside it, a driver
* output off mid-supply or a reference at zero current voids settle_ns.
.include $ROOT/cells/numir_tx.spice
.include $ROOT/bench/package.spice
.param vconh = 1.1
.param vconl = 0.2

* supply, one package per transmitter
Vsup sup 0 dc {vdd} pwl(0 0 100n {vdd})
Xpkh sup 0 vddxh vssxh numir_package
Xpkl sup 0 vddxl vssxl numir_package

* idle inputs through 50 ohm
Vz zero 0 0
Rclkh zero clkh 50
Rdath zero dath 50
Rtsth zero tsth 50
Rrsth sup rsth 50
Rclkl zero clkl 50
Rdatl zero datl 50
Rtstl zero tstl 50
Rrstl sup rstl 50
Vconh vch 0 {vconh}
Vconl vcl 0 {vconl}
Vnh vnh 0 dc {vdd} pwl(0 0 100n {vdd})
Vnl vnl 0 dc {vdd} pwl(0 0 100n {vdd})

XH vddxh vssxh clkh dath tsth rsth vch vnh zero anth numir_tx
XL vddxl vssxl clkl datl tstl rstl vcl vnl zero antl numir_tx
Rah anth 0 50
Cah anth 0 200f
Ral antl 0 50
Cal antl 0 200f

.control
set num_threads=1
set bias_nodes = ( nbias pbias xbias.nref xbias.y xbias.pg )
set shaper_nodes = ( xshaper.g1 xshaper.d1 xshaper.g2 xshaper.d2 xshaper.g3 xshaper.d3 xshaper.g4 xshaper.d4 xshaper.pg xshaper.px xshaper.nx xshaper.bt )
set driver_nodes = ( xdriver.g1 xdriver.d1 xdriver.g2 xdriver.d2 xdriver.g3 xdriver.d3 xdriver.g4 xdriver.d4 xdriver.g5 xdriver.d5 xdriver.gn xdriver.gp xdriver.go xdriver.vddf )

* operating point at full supply
op
let nop = 100
let opv = vector(nop)
let k = 0
foreach inst xh xl
  foreach n $bias_nodes $shaper_nodes $driver_nodes
    let opv[$&k] = v({$inst}.xanalog.{$n}) - v(vss{$inst})
    let k = k + 1
  end
end

tran 0.1n 1.1u 0 0.2n
let tramp = 100e-9
let settle = 0
let bad = 0
let k = 0
foreach inst xh xl
  let vs = v({$inst}.xanalog.nbias) - v(vss{$inst})
  let vsend = vs[length(vs) - 1]
  if vsend < 0.5
    let bad = bad + 1
    echo "reference at zero current: {$inst} NBIAS = $&vsend"
  end
  foreach n $bias_nodes $shaper_nodes $driver_nodes
    let w = v({$inst}.xanalog.{$n}) - v(vss{$inst})
    let vend = w[length(w) - 1]
    let vop = op1.opv[$&k]
    if abs(vend - vop) > 0.05
      let bad = bad + 1
      echo "off its operating point: {$inst}.{$n} ends at $&vend, operating point $&vop"
    end
    let e = abs(w - vend) - 0.02 * abs(vend)
    meas tran tlast when e=0 cross=last
    let ts = tlast - tramp
    if ts > settle
      let settle = ts
      set slowest = {$inst}.{$n}
    end
    let k = k + 1
  end
  * the output inverter held at mid-supply
  let w = v({$inst}.xanalog.xdriver.go) - v(vss{$inst})
  let vend = w[length(w) - 1]
  let vchip = v(vdd{$inst}) - v(vss{$inst})
  let fr = vend / vchip[length(vchip) - 1]
  if fr < 0.3
    let bad = bad + 1
    echo "latched: {$inst} GO = $&vend"
  end
  if fr > 0.7
    let bad = bad + 1
    echo "latched: {$inst} GO = $&vend"
  end
end
meas tran isup avg i(vsup) from=1.0u to=1.1u
let idle_current_ma = -isup * 1e3 / 2
echo "idle_current_ma = $&idle_current_ma"
echo "startup_bad_nodes = $&bad"
if bad = 0
  let settle_ns = settle * 1e9
  echo "settle_ns = $&settle_ns"
  echo "slowest node: $slowest"
end
.endc
.end
