STRAYCOILCHARGER loss of the link while charging

.include ../cells/straycoilcharger.spice

* battery
vbattery battery 0 {vdd}

.include tank.inc
.include pins.inc

.save v(vbat) v(xdut.on) v(xdut.xhb.pg) i(vbatmeter) i(vctlmeter)
.tran 0.2n 4.1u

* The EMF steps to zero at a zero crossing after 14 cycles of charging. A drain is
* counted when MO's gate falls through half the battery.
.control
stop when time > 2.0649u
run
alter @vemf[sin] = [ 0 0 6.78e6 ]
delete all
resume

* drains and one-shot pulses from 1 us after the step
let n = length(time)
let half = v(vbat)[0]/2
let late = time gt 3.0649u
let mo_on = v(xdut.xhb.pg) lt half
let fired = v(xdut.on) gt half
let drains = mean(mo_on[1,n-1]*(1 - mo_on[0,n-2])*late[1,n-1])*(n-1)
let pulses = mean(fired[1,n-1]*(1 - fired[0,n-2])*late[1,n-1])*(n-1)

* battery current at the pins over the same window
let supply = i(vbatmeter) + i(vctlmeter)
meas tran battery_a avg supply from=3.0649u to=4.1u
let battery = battery_a*1e6
echo "drains_after_loss = $&drains"
echo "pulses_after_loss = $&pulses"
echo "battery_ua = $&battery"
.endc

.end
