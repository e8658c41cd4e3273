STRAYCOILCHARGER start-up from a battery ramp

.include ../cells/straycoilcharger.spice

* battery ramped from 0 V in 5 us, tank driven throughout
vbattery battery 0 pwl(0 0 5u {vdd})

.include tank.inc
.include pins.inc

.save v(battery) v(vctl) v(xdut.on) v(xdut.xref.vr) v(xdut.ready)
* ngspice caps its internal step at the print step, so 0.5 ns is kept here, and
* the run stops at the first drain, which every figure precedes
.tran 0.5n 25u

* reference current from its resistor string, settled within 5 percent of its final value
.control
stop when v(xdut.on) > 1.3
run
let full = v(battery)[length(v(battery))-1]
let half = full/2
let string = v(vctl) - v(xdut.xref.vr)
let final = string[length(string)-1]
let error = abs(string/final - 1)
meas tran settle when error=0.05 fall=last
meas tran first_drain when v(xdut.on)=$&half rise=1
meas tran ready when v(xdut.ready)=$&half rise=1
let reference_settle = settle*1e6
let first_drain_time = first_drain*1e6
let ready_time = ready*1e6
echo "reference_settle_us = $&reference_settle"
echo "ready_us = $&ready_time"
echo "first_drain_us = $&first_drain_time"
.endc

.end
