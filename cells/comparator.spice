* Zero-crossing comparator

.subckt comparator VCTL VSS VC IBIAS CMP

* Mirror the reference current
* lvt with long L keeps IBIAS above 0.5 V at 1.4 V and the loads matched
XPB IBIAS IBIAS VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPR G IBIAS VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=3.73 l=4 ad=1.082 as=1.082 pd=8.04 ps=8.04  $ 7% short of XPS, trims the offset from the XNS drain voltage
XPS X IBIAS VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPC B IBIAS VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD BC IBIAS VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Reference branch
XNR G G SR VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ area for matching, weak inversion
XRR SR VSS VSS sky130_fd_pr__res_high_po w=0.69 l=10
* Hold the shared gate against the channel charge of XNS, which swings every cycle
XCG G VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* Sense branch
XNS X G SS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XRS SS VC VSS sky130_fd_pr__res_high_po w=0.69 l=10

* Bias the sinks
XNB B B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCB B VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Bias the clamp
XNBC BC BC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCBC BC VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ feeds the clamp gate charge

* Clamp the sense source after the trip
* The clamp gate sits at VSS until the trip, so the clamp draws nothing from SS
* while the comparator decides. Once enabled it holds SS above -0.15 V with VC
* at -1.5 V, and its pull on SS near 0 V adds hysteresis to the recovery edge.
XNP BC EN CG VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND CG O3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNC VSS CG SS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1

* Load the reference source like the sense source
XNCR VSS VSS SR VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1

* Set the gain node ceiling from replicas of XP2 and XK
* XD1 runs at 1/8 the finger current of XP2, so X idles 0.1 to 0.3 V above
* the second-stage threshold and XPS stays in saturation.
XD1 Q1 Q1 VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=4 l=0.75 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
XD2 Q Q Q1 VCTL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNQ Q B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK VSS Q X VCTL sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16

* Second stage
XP2 O2 X VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.75 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XN2 O2 B VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Buffer to logic levels
XP3 O3 O2 VCTL VCTL sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ long L limits crowbar on the slow O2 fall
XN3 O3 O2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP4 CMP O3 VCTL VCTL sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN4 CMP O3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP5 EN O3 VCTL VCTL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN5 EN O3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends comparator
