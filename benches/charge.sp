STRAYCOILCHARGER charge bench

.include ../cells/straycoilcharger.spice

* battery
vbattery battery 0 {vdd}

.include tank.inc
.include pins.inc

.save v(lx) v(vc) v(vbat) i(vbatmeter) i(vctlmeter)
.save v(xdut.xhb.ng) v(xdut.xhb.pg) v(xdut.xhb.lxb) v(xdut.xhb.zd) v(xdut.xhb.zg)
.tran 0.2n 3.8u

* figures over 12 tank cycles, a whole number of drain periods
* The current is taken at the pins, so the battery's 1 us time constant does not
* bias the average.
.control
run
let battery_power = -v(vbat)*(i(vbatmeter) + i(vctlmeter))
meas tran power_w avg battery_power from=2.0301u to=3.8u
meas tran controller_a avg i(vctlmeter) from=2.0301u to=3.8u
meas tran lxmax max v(lx) from=2.0301u to=3.8u
meas tran lxmin min v(lx) from=2.0301u to=3.8u
meas tran vcmax max v(vc) from=2.0301u to=3.8u
meas tran vcmin min v(vc) from=2.0301u to=3.8u

* closest approach of VC to either rail
let railmargin = v(vc)
let top = v(vbat) - v(vc)
let railmargin = railmargin + (top - railmargin)*(top lt railmargin)
meas tran vcrail min railmargin from=2.0301u to=3.8u
let net_power = power_w*1e6
let controller = controller_a*1e6

* largest voltage across any terminal pair of a 1.8-V device on LX: MG, MO, the LX
* sense inverter and the zero-current sense device
let stress = abs(v(lx))
let pair = abs(v(lx) - v(xdut.xhb.ng))
let stress = stress + (pair - stress)*(pair gt stress)
let pair = abs(v(xdut.xhb.ng))
let stress = stress + (pair - stress)*(pair gt stress)
let pair = abs(v(lx) - v(vbat))
let stress = stress + (pair - stress)*(pair gt stress)
let pair = abs(v(lx) - v(xdut.xhb.pg))
let stress = stress + (pair - stress)*(pair gt stress)
let pair = abs(v(xdut.xhb.pg) - v(vbat))
let stress = stress + (pair - stress)*(pair gt stress)
let pair = abs(v(xdut.xhb.lxb) - v(lx))
let stress = stress + (pair - stress)*(pair gt stress)
let pair = abs(v(xdut.xhb.lxb) - v(vbat))
let stress = stress + (pair - stress)*(pair gt stress)
let pair = abs(v(xdut.xhb.lxb))
let stress = stress + (pair - stress)*(pair gt stress)
let pair = abs(v(xdut.xhb.zd) - v(lx))
let stress = stress + (pair - stress)*(pair gt stress)
let pair = abs(v(xdut.xhb.zg) - v(lx))
let stress = stress + (pair - stress)*(pair gt stress)
let pair = abs(v(xdut.xhb.zd) - v(xdut.xhb.zg))
let stress = stress + (pair - stress)*(pair gt stress)
let pair = abs(v(xdut.xhb.zd) - v(vbat))
let stress = stress + (pair - stress)*(pair gt stress)
let pair = abs(v(xdut.xhb.zg) - v(vbat))
let stress = stress + (pair - stress)*(pair gt stress)
meas tran devicemax max stress from=2.0301u to=3.8u
echo "net_power_uw = $&net_power"
echo "controller_ua = $&controller"
echo "lx_max_v = $&lxmax"
echo "lx_min_v = $&lxmin"
echo "vc_max_v = $&vcmax"
echo "vc_min_v = $&vcmin"
echo "vc_rail_margin_v = $&vcrail"
echo "lx_device_max_v = $&devicemax"
.endc

.end
