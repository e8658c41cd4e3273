Comparator supply current with VC at rest

* supply, with the comparator's share measured apart
vsupply vctl 0 {vdd}
vmeter vctl vctlcomparator 0

* VC brought to 0 V from above, then from below, through 50 ohm
vrest rest 0 pwl(0 50m 2u 50m 3u 0 10u 0 11u -50m 12u -50m 13u 0 20u 0)
rsource rest vc 50

* one-shot as the comparator's load, never armed
rlow low 0 10k

xref vctl 0 ibcmp ibos ready reference
xcmp vctlcomparator 0 vc ibcmp cmp comparator
xos vctl 0 cmp low ready low low low low ibos low on oneshot
cwire cmp 0 15f

.save v(cmp) v(vctl) i(vmeter)
.tran 5n 20u

* current and state over the last 2 us of each rest
.control
run
meas tran above_a avg i(vmeter) from=8u to=10u
meas tran below_a avg i(vmeter) from=18u to=20u
meas tran above_cmp avg v(cmp) from=8u to=10u
meas tran below_cmp avg v(cmp) from=18u to=20u
let above = above_a*1e6
let below = below_a*1e6
let above_state = above_cmp/v(vctl)[0]
let below_state = below_cmp/v(vctl)[0]
let largest = above
if below > above
  let largest = below
end
echo "rest_from_above_ua = $&above"
echo "rest_from_below_ua = $&below"
echo "rest_from_above_cmp = $&above_state"
echo "rest_from_below_cmp = $&below_state"
echo "rest_ua = $&largest"
.endc

.end
