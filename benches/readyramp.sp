STRAYCOILCHARGER READY on a slow battery ramp

.include ../cells/straycoilcharger.spice

* battery ramped from 0 V in 1 ms, VCTL tied at the pin
vbattery battery 0 pwl(0 0 1m {vdd})
rbattery battery vbat 1
cbattery vbat 0 1u
vbatmeter vbat vbatpin 0
vctlmeter vbat vctl 0

* tank with no link, so VC rests on the coil at LX
lcoil lx coil 1.5u
resr coil vc 6.7
ctune vc vmid 385p
rmidtop vbat vmid 1meg
rmidbottom vmid 0 1meg
cmid vmid 0 1u

xdut vbatpin vctl 0 lx vc ton0 ton1 ton2 ton3 ncyc0 ncyc1 ncyc2 ncyc3 straycoilcharger

.include pins.inc

.save v(vctl) v(xdut.ready) v(xdut.xref.vr)
.tran 1u 1.1m

* supply when READY first rises above half of VCTL, and the reference current then
* against its final value
* The search starts at 0.3 V of supply, and READY already high there counts as a
* rise at 0.3 V.
.control
run
let half = v(vctl)/2
let above = v(xdut.ready) - half
let string = v(vctl) - v(xdut.xref.vr)
let final = string[length(string)-1]
let full = v(vctl)[length(v(vctl))-1]
let from = 1m*0.3/full
meas tran above_early find above at=$&from
let t_ready = -1
meas tran t_ready when above=0 rise=1 td=$&from
if above_early > 0
  let t_ready = from
end
if t_ready < 0
  echo "vctl_at_ready_v = 0"
  echo "reference_at_ready_pct = 0"
else
  meas tran vready find v(vctl) at=$&t_ready
  meas tran string_ready find string at=$&t_ready
  let ratio = 100*string_ready/final
  echo "vctl_at_ready_v = $&vready"
  echo "reference_at_ready_pct = $&ratio"
end
.endc

.end
