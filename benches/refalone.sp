Reference alone, start-up from a battery ramp

* supply ramped from 0 V in 5 us
vsupply vctl 0 pwl(0 0 5u {vdd})

xref vctl 0 ibcmp ibos ready reference

* mirror inputs of the comparator and the one-shot, through meters
vcmpmeter vctl cmpload 0
vosmeter vctl osload 0
xcmpload ibcmp ibcmp cmpload cmpload sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xosload ibos ibos osload osload sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
cready ready 0 15f

.save v(vctl) v(ready) i(vcmpmeter) i(vosmeter)
.tran 10n 20u

* output current, its settling within 5 percent, and READY
.control
run
let current = i(vcmpmeter)
let final = current[length(current)-1]
let error = abs(current/final - 1)
meas tran settle when error=0.05 fall=last
let half = v(vctl)[length(v(vctl))-1]/2
meas tran ready_time when v(ready)=$&half rise=1
meas tran ios avg i(vosmeter) from=15u to=20u
let settle_us = settle*1e6
let ready_us = ready_time*1e6
let comparator_bias = final*1e6
let oneshot_bias = ios*1e6
echo "settle_us = $&settle_us"
echo "ready_us = $&ready_us"
echo "comparator_bias_ua = $&comparator_bias"
echo "oneshot_bias_ua = $&oneshot_bias"
.endc

.end
