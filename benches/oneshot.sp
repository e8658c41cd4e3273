STRAYCOILCHARGER one-shot on-time over the code

* battery, VCTL and VBAT tied at the pin
vbattery battery 0 {vdd}
rbattery battery vbat 1
cbattery vbat 0 1u

* reference, one-shot and the half-bridge as its load, LX held quiet
* The half-bridge's STOP is left open and the one-shot's held low, because with LX held
* down the half-bridge gives up every drain and would end each pulse early.
xref vbat 0 ibcmp ibos ready reference
xos vbat 0 trig arm ready ton0 ton1 ton2 ton3 ibos 0 on oneshot
xhb vbat 0 lx on stophb ready halfbridge
rlx lx 0 1k
cwlx lx 0 300f
cwon on 0 10f
cwstop stophb 0 10f
cwready ready 0 15f

* comparator on the other bias output, released with VC held at 300 mV
vvc vcsource 0 0.3
rvc vcsource vc 1k
xcmp vbat 0 vc ibcmp cmp comparator
cwcmp cmp 0 15f

* armed through 10 kohm, as by the sequencer
rarm vbat arm 10k

* count the code up from 0 to 15, one code every 150 ns from 450 ns
* Each bit is a pulse source behind 10 kohm, as the code pins see the board.
.param step = 150n
.param start = 450n
vbit0 bit0 0 pulse(0 {vdd} {start+step} 1n 1n {step-1n} {2*step})
vbit1 bit1 0 pulse(0 {vdd} {start+2*step} 1n 1n {2*step-1n} {4*step})
vbit2 bit2 0 pulse(0 {vdd} {start+4*step} 1n 1n {4*step-1n} {8*step})
vbit3 bit3 0 pulse(0 {vdd} {start+8*step} 1n 1n {8*step-1n} {16*step})
rton0 bit0 ton0 10k
rton1 bit1 ton1 10k
rton2 bit2 ton2 10k
rton3 bit3 ton3 10k

* trigger every 150 ns through the comparator's output inverters
* Each code gets one pulse, 74.5 ns after its bits change. A second pulse at the same
* code read the same on-time to 0.01 ns at every code at tt and ss_cold, so one is enough.
vedge edge 0 pulse(0 {vdd} 74.5n 0.5n 0.5n 73.5n 150n)
redge edge edgein 1k
xedgep1 edgeb edgein vbat vbat sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xedgen1 edgeb edgein 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xedgep2 trig edgeb vbat vbat sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xedgen2 trig edgeb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwtrig trig 0 15f

.save v(vbat) v(on) v(ready) v(trig)
.tran 0.1n 2.85u

* on-time of every code, and the smallest step between codes
.control
run
let half = v(vbat)[length(v(vbat))-1]/2
let ton = vector(16)
let failed = 0
let code = 0
while code < 16
  let from = 450e-9 + code*150e-9
  let rise = -1
  let fall = -1
  meas tran rise when v(on)=$&half rise=1 td=$&from
  meas tran fall when v(on)=$&half fall=1 td=$&from
  if rise < 0
    let failed = 1
  end
  if fall < rise
    let failed = 1
  end
  let ton[code] = (fall - rise)*1e9
  let width = ton[code]
  set index = "$&code"
  echo ton_code{$index}_ns = $&width
  let code = code + 1
end
let steps = ton[1,15] - ton[0,14]
let min_step = vecmin(steps)
let max_step = vecmax(steps)
if failed > 0
  let min_step = -1
end
echo "min_step_ns = $&min_step"
echo "max_step_ns = $&max_step"
.endc

.end
