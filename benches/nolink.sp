STRAYCOILCHARGER standby with no link

.include ../cells/straycoilcharger.spice

* battery
vbattery battery 0 {vdd}

.include tank.inc
.include pins.inc

.save v(vbat) v(xdut.ready) v(xdut.on) i(vbatmeter) i(vctlmeter)
.tran 0.5n 4u

* no EMF from the start, so VC rests where the comparator trips
.control
alter @vemf[sin] = [ 0 0 6.78e6 ]
run
let half = v(vbat)[0]/2
let ready = vecmax(time*(v(xdut.ready) lt half))
let start = ready + 1u
let supply = i(vbatmeter) + i(vctlmeter)
meas tran battery_a avg supply from=$&start to=4u
let n = length(time)
let fired = v(xdut.on) gt half
let pulses = mean(fired[1,n-1]*(1 - fired[0,n-2]))*(n-1)
let battery = battery_a*1e6
let ready_time = ready*1e6
echo "ready_us = $&ready_time"
echo "pulses = $&pulses"
echo "standby_ua = $&battery"
.endc

.end
