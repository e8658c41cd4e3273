Comparator input under a free-ringing tank swing

* supply
vsupply vctl 0 {vdd}

* 1.5 V peak on VC, the swing of a tank ringing free at 4.8 ohm, through C_R's own impedance
vswing swing 0 sin(0 1.5 6.78e6)
rswing swing vc 50

xref vctl 0 ibcmp ibos ready reference
xcmp vctl 0 vc ibcmp cmp comparator
xos vctl 0 cmp low ready low low low low ibos low on oneshot
rlow low 0 10k
cwire cmp 0 15f

.save v(vctl) v(xcmp.ss) v(xcmp.x)
.tran 0.1n 1.2u

* lowest sense node, and the largest drop across the gain node's load
.control
run
meas tran sense_min min v(xcmp.ss) from=0.5u to=1.2u
let load_drop = v(vctl) - v(xcmp.x)
meas tran load_max max load_drop from=0.5u to=1.2u
echo "sense_min_v = $&sense_min"
echo "load_drop_max_v = $&load_max"
.endc

.end
