Comparator trip delay on a ringing tank

* supply
vsupply vctl 0 {vdd}

* tank ringing at 0.3 V peak with the ground switch closed
* The EMF runs 2.07 times high for the first two cycles, which brings the ring to its
* steady 0.3 V peak in 0.3 us instead of about 2 us.
lcoil 0 coil 1.5u
resr coil emf 6.7
bemf emf vc v = 31.6m*sin(2*pi*6.78e6*time)*(time < 0.29499u ? 2.07 : 1)
ctune vc vmid 367p
vmid vmids 0 {vdd/2}
rmid vmids vmid 1k
cmid vmid 0 1u

* code 7, a drain every 3 cycles
vhigh high 0 {vdd}
rhigh high pullup 10k
rlow low 0 10k

xref vctl 0 ibcmp ibos ready reference
xcmp vctl 0 vc ibcmp cmp comparator
xos vctl 0 cmp arm ready pullup pullup pullup low ibos low on oneshot
xseq cmp ready low pullup low low arm vctl 0 sequencer
cwire cmp 0 15f
con on 0 25f

.save v(vc) v(cmp) v(vctl)
.tran 0.1n 1.6u

* delay from each falling zero crossing of VC to CMP rising through half supply
* A crossing that CMP never answers counts as a delay to the end of the run, so a
* comparator that stops tripping fails the row with a figure.
.control
run
let half = v(vctl)[0]/2
let tend = time[length(time) - 1]
meas tran ring_early max v(vc) from=0.45u to=0.9u
meas tran ring_late max v(vc) from=1.1u to=1.6u
let k = 5
while k < 11
  meas tran t_cross when v(vc)=0 fall=$&k
  let t_trip = -1
  meas tran t_trip when v(cmp)=$&half rise=1 td=$&t_cross
  if t_trip < t_cross
    let t_trip = tend
  end
  let delay = (t_trip - t_cross)*1e9
  echo "delay_ns = $&delay"
  let k = k + 1
end
.endc

.end
