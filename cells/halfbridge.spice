* Half-bridge with adaptive dead time and zero-current stop

.subckt halfbridge VBAT VSS LX ON STOP READY

* power switches
XMG LX NG VSS VSS sky130_fd_pr__nfet_01v8 w=1200 l=0.15 nf=120 ad=174 as=176.9 pd=34.8 ps=55.38  $ 0.72 ohm at tt from the kit's 870 ohm um
* MO at l = 0.18 um leaks 25 nA at ff_hot with the battery across it, against 6.3 uA
* at 0.15 um, and it blocks VBAT through most of every cycle and the whole standby.
* The extra width keeps it at 6.4 ohm at ff_hot (7.8 ohm at tt), so LX stays under
* 1.95 V with about 16 mA flowing at the start of a drain at 4.8 ohm.
XMO LX PG VBAT VBAT sky130_fd_pr__pfet_01v8 w=560 l=0.18 nf=56 ad=81.2 as=84.1 pd=16.24 ps=36.82

* slow LX edges
* 4.1 pF on LX, with the switches' own, holds the coil's lift of LX to about 2.5 V/ns,
* so MO is on before LX passes VBAT even at ss_cold, where the path from the LX sense
* to MO's gate takes 0.5 ns. Without them LX reaches 2.67 V on MO's drain diode at
* tt. They cost 7.5 uW at tt, because MG discharges them at the end of every drain.
XCLX1 LX VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCLX2 LX VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* sense LX rising
* A strong NMOS puts the threshold near 0.6 V, well below VBAT/2, so MO's large gate
* has time to turn on before LX reaches VBAT.
XSLN LXB LX VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSLP LXB LX VBAT VBAT sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHLN LXHI LXB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ restores the edge for the NAND
XHLP LXHI LXB VBAT VBAT sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ fast rise, it turns MO on

* sense MO off
XSPN PGB PG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum, off the drive path
XSPP PGB PG VBAT VBAT sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ON inverted
XONN ONB ON VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XONP ONB ON VBAT VBAT sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* MG gate: high only while the drain is off (ON low, stopped or refused) and MO is off
XNRP1 NR1 ON VBAT VBAT sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ sized for the gate's rise
XNRP3 NR1 STOPB VBAT VBAT sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNRP4 NR1 HOLDB VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ HOLDB settles long before ON rises, so minimum
XNRP2 NGP PGB NR1 VBAT sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNRN1 NGP ON NR2 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ series three, each 1.5 times the former pair's width, MG opens as fast as before
XNRN3 NR2 STOPB NR3 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNRN4 NR3 HOLDB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNRN2 NGP PGB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MG driver, taper of about 3.5
XG1N NG1 NGP VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ first stage, a light load on the gate
XG1P NG1 NGP VBAT VBAT sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XG2N NG2 NG1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XG2P NG2 NG1 VBAT VBAT sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XG3N NG3 NG2 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=2.32 ps=11.48
XG3P NG3 NG2 VBAT VBAT sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=2.32 ps=19.48
XG4N NG NG3 VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=2.9 ps=13.48  $ turns MG off in about 0.1 ns
XG4P NG NG3 VBAT VBAT sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=2.9 ps=23.48

* MO gate: low only while ON is high, the drain is not stopped and LX has risen
XNAP1 PGP ON VBAT VBAT sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNAP2 PGP LXHI VBAT VBAT sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNAP3 PGP STOPB VBAT VBAT sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNAN2 PGP LXHI NA1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ LX's edge arrives last, so its device sits at the output
XNAN1 NA1 ON NA2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNAN3 NA2 STOPB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* MO driver, scaled with MO's gate
XP1N PG1 PGP VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ skewed for a fast rise of PG1, which turns MO on
XP1P PG1 PGP VBAT VBAT sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=2.32 ps=17.16
XP2N PG PG1 VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=6.96 ps=16.12  $ pulls the MO gate down in about 0.1 ns
XP2P PG PG1 VBAT VBAT sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=2.32 ps=19.48

* zero-current detector: LX against VBAT, biased only while ON is high
* A drain ends when the coil current reaches zero, so it never returns charge to the
* tank and never ends with current still lifting LX onto MO's drain diode. LX sits
* below VBAT until MO is on, so the stop is armed only once LX has passed VBAT.
* The sense device's source is LX, so it reads the drop across MO. With equal sinks the
* stop reaches MO 0.9 to 4 mA after the current reverses (ff_hot to ss_cold), and that
* small reverse current pulls LX down before MG closes, the safe direction for LX.
XZBP ZB ONB VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XZBN ZB ZB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XZBR ZB ONB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ parks the bias between drains
XZR ZG ZG VBAT VBAT sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XZS ZD ZG LX VBAT sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XZN1 ZG ZB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ half the bias in each side
XZN2 ZD ZB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XZDR ZD ONB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds ZD low between drains
XZI1N ZDB ZD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XZI1P ZDB ZD VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XZI2N ABOVE ZDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XZI2P ABOVE ZDB VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* remember that LX has passed VBAT in this drain
XPSP1 PS1 ABOVE VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPSP2 PASSB PASSED PS1 VBAT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPSN1 PASSB ABOVE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPSN2 PASSB PASSED VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPRP1 PR1 ONB VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPRP2 PASSED PASSB PR1 VBAT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPRN1 PASSED ONB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPRN2 PASSED PASSB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ON delayed by 6 to 11 ns over the corners, about three times the latest pass of VBAT
* in a drain. A drain that has not passed VBAT by then is given up, which closes MG
* before a weak ring can take LX below VSS or draw a reverse current through MO.
XDL1P DL1 ON VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDL1N DL1 ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, slow fall sets the delay
XDLC VSS DL1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ gate load of about 35 fF
XDL2N ONLATE DL1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDL2P ONLATE DL1 VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* back-off: a drain given up refuses the next one
* A drain is given up when the ring is too weak to lift LX past VBAT, as when the link
* fades or is lost. Opening MG for it still costs MG's gate charge from the battery
* (about 5.8 pC with the one-shot's share). HOLD is a flip-flop clocked by ON: its master
* takes GIVEN-and-not-HOLD while ON is high, its slave passes it on when ON falls. With
* HOLD set the next drain keeps MG closed, so LX stays low and MO off, and the drain is
* given up after the usual 6 to 11 ns; that refused drain clears HOLD, and its full
* length gives the master time to take the clear. A weak ring thus costs at most every
* other drain and rings for twice as long before the next. The master's pull-down is
* gated by ON itself, so the short low pulse of GIVEN just after every drain, when
* PASSED clears while ONLATE is still high, arrives after the master has closed.
* READY low clears the master, and with it the slave, since the one-shot holds ON low
* until READY rises; so the first drain after power-up is never refused, where a latch
* left to itself comes up either way. The flip-flop's devices are minimum, off the
* drain's timing path.
XBDP BD GIVEN VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ D = NOR(GIVEN, HOLD)
XBDP2 BD1 HOLD BD VBAT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBDN1 BD1 GIVEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBDN2 BD1 HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBMP1 BMI1 BD1 VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ master input, open while ON is high
XBMP2 BMX ONB BMI1 VBAT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBMN2 BMX ON BMI2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBMN1 BMI2 BD1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBMIP BM BMX VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBMIN BM BMX VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBMFP1 BMF1 BM VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ master keeper, holds while ON is low
XBMFP2 BMX ON BMF1 VBAT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBMFN2 BMX ONB BMF2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBMFN1 BMF2 BM BMF3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBMFN3 BMF3 READY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ lets the clear below win
XBMR BMX READY VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ clears the master while READY is low
XBSP1 BSI1 BM VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ slave input, open while ON is low
XBSP2 HOLDB ON BSI1 VBAT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBSN2 HOLDB ONB BSI2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBSN1 BSI2 BM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBSIP HOLD HOLDB VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBSIN HOLD HOLDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBSFP1 BSF1 HOLD VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ slave keeper, holds while ON is high
XBSFP2 HOLDB ONB BSF1 VBAT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBSFN2 HOLDB ON BSF2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBSFN1 BSF2 HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stop at zero current after the pass, or give up a drain that never passed
XZNP1 ZERON PASSED VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XZNP2 ZERON ZDB VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XZNN1 ZERON ZDB ZN1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ ZDB on the top device, the late input
XZNN2 ZN1 PASSED VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGVP1 GIVEN ONLATE VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGVP2 GIVEN PASSB VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGVN1 GIVEN ONLATE GV1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGVN2 GV1 PASSB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSSP1 SETSTOP ZERON VBAT VBAT sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSSP2 SETSTOP GIVEN VBAT VBAT sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSSN1 SETSTOP ZERON SS1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSSN2 SS1 GIVEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* stop latch, cleared when ON falls
XSBP1 SB1 SETSTOP VBAT VBAT sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSBP2 STOPB STOP SB1 VBAT sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSBN1 STOPB SETSTOP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ fast fall, it gates MO off
XSBN2 STOPB STOP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTP1 ST1 ONB VBAT VBAT sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives STOP to the one-shot
XSTP2 STOP STOPB ST1 VBAT sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSTN1 STOP ONB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTN2 STOP STOPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends halfbridge
