One-shot alone, on-time at code 7

* supply and the reference's nominal output current
vsupply vctl 0 {vdd}
ibias ibias 0 1u

* READY and ARM held high, code 7, STOP held low, all through 10 kohm
rready vctl ready 10k
rarm vctl arm 10k
rton0 vctl ton0 10k
rton1 vctl ton1 10k
rton2 vctl ton2 10k
rton3 ton3 0 10k
rstop stop 0 10k

* comparator edges every 147 ns, 0.3 ns rise, through 1 kohm
vtrig trigsource 0 pulse(0 {vdd} 200n 0.3n 0.3n 70n 147.5n)
rtrig trigsource trig 1k

xos vctl 0 trig arm ready ton0 ton1 ton2 ton3 ibias stop on oneshot

* half-bridge gate inputs and wire
con on 0 40f

.save v(on) v(vctl)
.tran 0.1n 950n

* width of the third to fifth pulses at half supply
.control
run
let half = v(vctl)[0]/2
let k = 3
while k < 6
  meas tran t_on when v(on)=$&half rise=$&k
  meas tran t_off when v(on)=$&half fall=$&k
  let width = (t_off - t_on)*1e9
  echo "ontime_ns = $&width"
  let k = k + 1
end
.endc

.end
