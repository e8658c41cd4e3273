STRAYCOILCHARGER start-up with the one-shot latch set

.include ../cells/straycoilcharger.spice

* battery already at full voltage, tank driven throughout
vbattery battery 0 {vdd}

.include tank.inc
.include pins.inc

* wake with the one-shot firing, the reference in its zero-current state and the tank
* at rest
* The supply stepping on faster than any node can settle is the worst case of a ramp.
* The operating point is solved with these nodes held, then they are released. LX is
* held too, since MO would otherwise charge the tank to VBAT before the run starts.
.ic v(xdut.xos.q)={vdd} v(xdut.xos.qb)=0 v(xdut.xref.vp)={vdd} v(xdut.xref.vn)=0 v(xdut.xref.rc)=0 v(lx)=0

.save v(vbat) v(vc) v(xdut.on) v(xdut.ready)
* ngspice caps its internal step at the print step, so 0.5 ns is kept here, and
* the run stops at the first drain, which every figure precedes
.tran 0.5n 10u

* release of the forced pulse, first drain after it, and the lowest VC of the run
* A first drain later than the 10 us of the run reads as 1 s and fails. The stop
* waits past 1 us, so the forced pulse at the start does not end the run.
.control
stop when v(xdut.on) > 1.3 when time > 1u
run
let half = v(vbat)[0]/2
let release = -1
let first_drain = -1
meas tran release when v(xdut.on)=$&half fall=1
meas tran first_drain when v(xdut.on)=$&half rise=1
meas tran vcmin min v(vc)
if release < 0
  let release = 1
end
if first_drain < 0
  let first_drain = 1
end
let release_time = release*1e9
let first_drain_time = first_drain*1e6
echo "latch_release_ns = $&release_time"
echo "first_drain_us = $&first_drain_time"
echo "vc_min_v = $&vcmin"
.endc

.end
