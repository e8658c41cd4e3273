STRAYCOILCHARGER half-bridge dead times

* battery behind 1 ohm, 1 uF at the pin
vbattery battery 0 {vdd}
rbattery battery vbat 1
cbattery vbat 0 1u

* coil and tuning capacitor, VMID at half the battery
.param esr = 6.7
.param ctune = 395p
lcoil lx coil 1.5u
resr coil vc {esr}
ctune vc vmid {ctune}
vmid vmidsource 0 {vdd/2}
rmid vmidsource vmid 10

* The tank starts at a falling crossing of VC with the coil at its drain current:
* the source holds that current through MG in the operating point and lets go at t = 0.
* 13 mA is the coil current at the start of a drain on the charge bench at tt, where
* VC peaks at 0.76 V (omega times C_R times the peak).
.param idrain = 13m
iprime 0 vc pwl(0 {idrain} 20p 0)

* ON from the one-shot's output stage, STOP into the one-shot's stop device
vtrigger trigger 0 pulse(0 {vdd} 1n 0.2n 0.2n 40n 1)
xin1n onbar trigger 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin1p onbar trigger vbat vbat sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin2n on onbar 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin2p on onbar vbat vbat sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstopload 0 stop 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* READY low in the operating point clears the half-bridge's back-off, as at power-up
vready ready 0 pwl(0 0 0.1n {vdd})

xhb vbat 0 lx on stop ready halfbridge

* wire loads as in the top level
cwlx lx 0 300f
cwon on 0 10f
cwstop stop 0 10f

.save v(lx) v(vbat) v(on) v(stop) v(xhb.ng) v(xhb.pg) i(lcoil)
.tran 10p 30n

* dead times between the gates' half-supply crossings, and the time a body diode
* conducts: LX more than 0.4 V above VBAT or below VSS, where MO's drain junction
* carries about 0.1 mA at ff_hot and less at the other corners
.control
stop when v(xhb.ng) > 1.2 when time > 3n
run
let half = v(vbat)[0]/2
meas tran mg_off when v(xhb.ng)=$&half fall=1
meas tran mo_on when v(xhb.pg)=$&half fall=1
meas tran mo_off when v(xhb.pg)=$&half rise=1
meas tran mg_on when v(xhb.ng)=$&half rise=1
let mo_diode = v(lx) gt (v(vbat) + 0.4)
let mg_diode = v(lx) lt -0.4
meas tran mo_diode_s integ mo_diode from=0 to=$&mg_on
meas tran mg_diode_s integ mg_diode from=0 to=$&mg_on
meas tran stop_current find i(lcoil) at=$&mo_off
meas tran lxmax max v(lx)
meas tran lxmin min v(lx)
let dead_on = (mo_on - mg_off)*1e9
let dead_off = (mg_on - mo_off)*1e9
let drain = (mo_off - mo_on)*1e9
let diode = (mo_diode_s + mg_diode_s)*1e9
let residual = -stop_current*1e3
echo "dead_time_on_ns = $&dead_on"
echo "dead_time_off_ns = $&dead_off"
echo "drain_ns = $&drain"
echo "body_diode_ns = $&diode"
echo "stop_current_ma = $&residual"
echo "lx_max_v = $&lxmax"
echo "lx_min_v = $&lxmin"
.endc

.end
