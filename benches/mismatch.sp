Comparator trip point and reference current over mismatch

* supply
vsupply vctl 0 {vdd}

* reset well above zero, then a slow fall through zero from a 1 kohm source
* The fall runs at 30 mV/us from +40 mV to -40 mV, far outside the 12 mV window, and
* the run stops once CMP has risen.
vramp ramp 0 pwl(0 300m 0.5u 300m 1u 40m 3.667u -40m)
rsource ramp vc 1k

* one-shot as the comparator's load, never armed
rlow low 0 10k

xref vctl 0 ibcmp ibos ready reference
vmeter ibcmp ibcmpm 0
xcmp vctl 0 vc ibcmpm cmp comparator
xos vctl 0 cmp low ready low low low low ibos low on oneshot
cwire cmp 0 15f

.save v(vc) v(cmp) v(vctl) i(vmeter)
.tran 1n 3.667u

* trip point against the 12 mV window, and the reference current before the trip
.control
stop when v(cmp) > 1.3 when time > 1u
run
let half = v(vctl)[0]/2
meas tran i_reference avg i(vmeter) from=0.5u to=1u
let reference = abs(i_reference)*1e6
echo "reference_ua = $&reference"

* a sample that never trips on the ramp counts as outside the window
meas tran cmp_peak max v(cmp) from=1u
if cmp_peak > half
  meas tran v_trip find v(vc) when v(cmp)=$&half rise=1
  let trip_mv = v_trip*1e3
  let inside = abs(v_trip) le 12m
  echo "trip_mv = $&trip_mv"
  echo "trip_in_window = $&inside"
else
  echo "trip_in_window = 0"
end
.endc

.end
