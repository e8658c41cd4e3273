Comparator first trip after a start at +60 mV

* supply
vsupply vctl 0 {vdd}

* rest at +60 mV, then a slow fall through zero from a 1 kohm source
vramp ramp 0 pwl(0 60m 1u 60m 5u -60m)
rsource ramp vc 1k

* one-shot as the comparator's load, never armed
rlow low 0 10k

xref vctl 0 ibcmp ibos ready reference
xcmp vctl 0 vc ibcmp cmp comparator
xos vctl 0 cmp low ready low low low low ibos low on oneshot
cwire cmp 0 15f

.save v(vc) v(cmp) v(vctl)
.tran 1n 5u

* released at the start of the fall, and a rising edge of CMP during it
* The run stops once CMP has risen after the start of the fall.
.control
stop when v(cmp) > 1.3 when time > 1.05u
run
let half = v(vctl)[0]/2
let tt = time
let cc = v(cmp)
let vv = v(vc)
let n = length(tt)
let released = 0
let rises = 0
let trip = 1
let i = 1
while i < n
  let j = i - 1
  if tt[j] < 1u
    if tt[i] >= 1u
      if cc[i] < half
        let released = 1
      end
    end
  end
  if tt[i] > 1u
    if cc[j] < half
      if cc[i] >= half
        if rises = 0
          let trip = vv[j] + (vv[i] - vv[j])*(half - cc[j])/(cc[i] - cc[j])
        end
        let rises = rises + 1
      end
    end
  end
  let i = i + 1
end
let first_trip = 0
if released > 0
  if rises > 0
    let first_trip = 1
  end
end
echo "first_trip = $&first_trip"
if rises > 0
  let trip_mv = trip*1e3
  echo "trip_mv = $&trip_mv"
end
.endc

.end
