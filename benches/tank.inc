* Battery, tank and VMID network

* battery source behind 1 ohm, 1 uF at the pin, VCTL tied at the pin
rbattery battery vbat 1
cbattery vbat 0 1u
vbatmeter vbat vbatpin 0
vctlmeter vbat vctl 0

* coil, ESR and EMF from LX to VC, tuning capacitor to VMID
.param esr = 6.7
lcoil lx coil 1.5u
resr coil emf {esr}
vemf emf vc sin(0 0.118 6.78e6)
ctune vc vmid 395p

* VMID decoupled at half the battery
rmidtop vbat vmid 1meg
rmidbottom vmid 0 1meg
cmid vmid 0 1u

xdut vbatpin vctl 0 lx vc ton0 ton1 ton2 ton3 ncyc0 ncyc1 ncyc2 ncyc3 straycoilcharger
