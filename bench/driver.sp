driver: numir_driver alone, through the package model, SH from a 300 ohm source, ANT into 50 ohm || 200 fF
* -----------------------------------------------------------------------------
* bench/driver.sp   antenna driver, AC gain, input and swings
* -----------------------------------------------------------------------------

.param asrc=0.143
* sixth-order Gaussian derivative: sigma = sqrt(6)/(2 pi 6.3 GHz) = 61.9 ps; peak-to-peak of He6(x)exp(-x^2/2) is 25.63
.param sig=61.87p t0=1.5n

* package model and decoupling
.include $ROOT/bench/package.spice
.include $ROOT/cells/numir_tx.spice
Vdd vdd_pkg 0 {vdd}
Xpkg vdd_pkg 0 vddc vssc numir_package
Xdec vddc vssc numir_decap

* bias and driver; Vmeas carries the driver's current alone
Xbias vddc vssc nbias pbias numir_bias
Vmeas vddc vdd_drv 0
Xdut sh ant vdd_drv vssc nbias pbias numir_driver

* SH source: a 300 ohm rppd stands for the shaper's output resistance
Vsrc src vssc dc {vdd/2} ac 1
Bpulse srcp src v = {asrc/25.63} * (((time-t0)/sig)**6 - 15*((time-t0)/sig)**4 + 45*((time-t0)/sig)**2 - 15) * exp(-0.5*((time-t0)/sig)**2)
XRs srcp shs vssc rppd w=2e-6 l=2.05e-6 m=1 b=0
Vin shs sh 0

* port, on the board's ground like bench tx: the port's current returns through the VSS bond wire
Rport ant 0 50
Cpad ant 0 200f

.control
set num_threads=1

* operating point
op
let idd = i(vmeas)*1000
echo "driver_current_ma = $&idd"
let v_g1 = v(xdut.g1)
let v_d1 = v(xdut.d1)
let v_g2 = v(xdut.g2)
let v_d2 = v(xdut.d2)
let v_g3 = v(xdut.g3)
let v_d3 = v(xdut.d3)
let v_g4 = v(xdut.g4)
let v_d4 = v(xdut.d4)
let v_gn = v(xdut.gn)
let v_gp = v(xdut.gp)
let v_go = v(xdut.go)
let v_nbias = v(nbias)
let go_vdd = v(xdut.go)/(v(vddc) - v(vssc))
echo "v_g1 = $&v_g1"
echo "v_d1 = $&v_d1"
echo "v_g2 = $&v_g2"
echo "v_d2 = $&v_d2"
echo "v_g3 = $&v_g3"
echo "v_d3 = $&v_d3"
echo "v_g4 = $&v_g4"
echo "v_d4 = $&v_d4"
echo "v_gn = $&v_gn"
echo "v_gp = $&v_gp"
echo "v_go = $&v_go"
echo "v_go_over_vdd = $&go_vdd"
echo "v_nbias = $&v_nbias"

* gain and input admittance, SH taken against the chip's VSS
ac dec 100 10meg 30g
let h = v(ant)/(v(sh) - v(vssc))
let g = db(h)
let yin = i(vin)/(v(sh) - v(vssc))
let cin = imag(yin)/(2*pi*frequency)*1e15
let rin = 1/real(yin)
meas ac driver_gain_min_db min g from=3e9 to=8e9
meas ac driver_gain_3g_db find g at=3e9
meas ac driver_gain_6g3_db find g at=6.3e9
meas ac driver_gain_8g_db find g at=8e9
meas ac gmax38 max g from=3e9 to=8e9
let driver_tilt_db = driver_gain_8g_db - driver_gain_3g_db
let driver_ripple_db = gmax38 - driver_gain_min_db
echo "driver_tilt_db = $&driver_tilt_db"
echo "driver_ripple_db = $&driver_ripple_db"
meas ac driver_cin_ff find cin at=6.3e9
meas ac driver_rin_ohm find rin at=6.3e9

* swings, SH near 100 mVpp
tran 1p 3n 0 2p
let vsh = v(sh) - v(vssc)
meas tran sh_max max vsh from=0.5n to=2.5n
meas tran sh_min min vsh from=0.5n to=2.5n
meas tran ant_max max v(ant) from=0.5n to=2.5n
meas tran ant_min min v(ant) from=0.5n to=2.5n
let sh_vpp_mv = (sh_max - sh_min)*1000
let ant_vpp_mv = (ant_max - ant_min)*1000
echo "sh_vpp_mv = $&sh_vpp_mv"
echo "ant_vpp_mv = $&ant_vpp_mv"

* swings, SH near 200 mVpp
alterparam asrc = 0.286
reset
tran 1p 3n 0 2p
let vsh = v(sh) - v(vssc)
meas tran shb_max max vsh from=0.5n to=2.5n
meas tran shb_min min vsh from=0.5n to=2.5n
meas tran antb_max max v(ant) from=0.5n to=2.5n
meas tran antb_min min v(ant) from=0.5n to=2.5n
let sh_big_vpp_mv = (shb_max - shb_min)*1000
let ant_big_vpp_mv = (antb_max - antb_min)*1000
echo "sh_big_vpp_mv = $&sh_big_vpp_mv"
echo "ant_big_vpp_mv = $&ant_big_vpp_mv"
.endc
.end
