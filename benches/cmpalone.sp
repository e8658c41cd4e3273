Comparator alone, trip delay from a driven source

* supply and the reference's nominal output current
vsupply vctl 0 {vdd}
ibias ibias 0 1u

* 0.3 V peak at 6.78 MHz through 50 ohm
vsource source 0 sin(0 0.3 6.78e6)
rsource source vc 50

xcmp vctl 0 vc ibias cmp comparator

* one-shot trigger and sequencer clock inputs
ccmp cmp 0 25f

.save v(vc) v(cmp) v(vctl)
.tran 0.1n 1.2u

* delay from each falling zero crossing of VC to CMP rising through half supply
.control
run
let half = v(vctl)[0]/2
let k = 3
while k < 8
  meas tran t_cross when v(vc)=0 fall=$&k
  meas tran t_trip when v(cmp)=$&half rise=1 td=$&t_cross
  let delay = (t_trip - t_cross)*1e9
  echo "delay_ns = $&delay"
  let k = k + 1
end
.endc

.end
