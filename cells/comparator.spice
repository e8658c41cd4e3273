* Zero-crossing comparator

.subckt comparator VCTL VSS VC IBIAS CMP

* Mirror the reference current
* lvt keeps IBIAS above 0.5 V at 1.4 V. Every mirror device is one w=2 l=4 unit,
* so the two branches and the mirror diode match finger for finger.
XPB IBIAS IBIAS VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPR T IBIAS VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS1 X IBIAS VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.29 as=0.58 pd=2.29 ps=4.58  $ shares its drain with XPS2
XPS2 X IBIAS VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.29 as=0.58 pd=2.29 ps=4.58
XPD DD IBIAS VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC B IBIAS VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ an eighth of a unit, to keep the rest current in budget

* Reference branch, one unit
* The string lifts the cascode gate T above G, so DR sits about 0.1 V above SR
* and the input pair stays in saturation at every corner.
XRT1 T RT1 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XRT2 RT1 RT2 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XRT3 RT2 RT3 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XRT4 RT3 RT4 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XRT5 RT4 RT5 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XRT6 RT5 RT6 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XRT7 RT6 RT7 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XRT8 RT7 RT8 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XRT9 RT8 RT9 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XRT10 RT9 RT10 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XRT11 RT10 RT11 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XRT12 RT11 RT12 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XRT13 RT12 RT13 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XRT14 RT13 RT14 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XRT15 RT14 RT15 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XRT16 RT15 RT16 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XRT17 RT16 RT17 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XRT18 RT17 RT18 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XRT19 RT18 RT19 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XRT20 RT19 G VSS sky130_fd_pr__res_high_po w=0.69 l=10
XNRC G T DR VSS sky130_fd_pr__nfet_01v8_lvt w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XNR DR G SR VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ weak inversion, area for matching
XRR1 SR RR1 VSS sky130_fd_pr__res_high_po w=0.69 l=10  $ twice the sense resistor at half the current
XRR2 RR1 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=10

* Hold the gates against the channel charge of the sense branch
XCG G VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCT T VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Sense branch, two units
* The cascodes hold DS at DR whatever the gain node does, which cancels the
* systematic offset at its cause and keeps the input pair's drain off X.
XNSC1 X T DS VSS sky130_fd_pr__nfet_01v8_lvt w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XNSC2 X T DS VSS sky130_fd_pr__nfet_01v8_lvt w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XNS1 DS G SS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XNS2 DS G SS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XRS SS VC VSS sky130_fd_pr__res_high_po w=0.69 l=10

* Bias the sinks
XNB B B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ half width at half current, so B and every sink stay as they were
XCB B VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Clamp the sense node
* XDN compares SS with the reference pair through the shared gate and pulls DD down
* once SS falls below about -0.04 V. XCP then lifts the clamp gate, and XNC holds SS
* there with up to 0.3 mA from VSS. As SS rises past the threshold XCP turns off and
* XCK parks CG at VSS, so the clamp carries nothing near the trip point. XDR gives SR
* the detector's idle current, so the detector does not move the trip point.
XDN1 DD G SS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XDN2 DD G SS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XDR VCTL G SR VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCP CG DD VCTL VCTL sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ svt, an lvt one leaks into CG at ff_hot; wide, so CG rises on a small step of DD
XCN CG CG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, so the clamp carries about 70 times its current
XCK CG B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ tens of nA, more than the wide XCP leaks at ff_hot
XNC VSS CG SS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* Set the gain node ceiling from replicas of XP2 and XK
* XD1 runs at 1/128 of the finger current of XP2 at its threshold, so X idles
* above that threshold at ff_hot, where XK would otherwise take part of the load
* current at the trip. XD2 is narrower than XK, which pulls the ceiling down at
* every corner and shortens the slew of X at ss_cold. A longer XD2 put the ceiling
* of some mismatch samples on the threshold at ff_hot.
XD1_1 Q1 Q1 VCTL VCTL sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD1_2 Q1 Q1 VCTL VCTL sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD1_3 Q1 Q1 VCTL VCTL sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD1_4 Q1 Q1 VCTL VCTL sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD1_5 Q1 Q1 VCTL VCTL sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD1_6 Q1 Q1 VCTL VCTL sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD1_7 Q1 Q1 VCTL VCTL sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD1_8 Q1 Q1 VCTL VCTL sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD1_9 Q1 Q1 VCTL VCTL sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD1_10 Q1 Q1 VCTL VCTL sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD1_11 Q1 Q1 VCTL VCTL sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD1_12 Q1 Q1 VCTL VCTL sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD1_13 Q1 Q1 VCTL VCTL sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD1_14 Q1 Q1 VCTL VCTL sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD1_15 Q1 Q1 VCTL VCTL sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD1_16 Q1 Q1 VCTL VCTL sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2 Q Q Q1 VCTL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weaker than XK, which lowers the ceiling at ss_cold
XNQ Q B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XK VSS Q X VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Second stage
* hvt keeps its threshold between the cascode's floor at ss_cold and the
* load's headroom at ff_hot.
XP2 O2 X VCTL VCTL sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 O2 B VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ a full unit, so CMP falls before the next crossing on a small ring

* Hold the decision
* XH draws a few nA from X once O2 is high. That is under 1 mV of hysteresis, but
* it latches the stage, so a comparator left at VC = 0 V rests in one state and
* never in between.
XH X O2 XHS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHL XHS B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Buffer to logic levels
XP3 O3 O2 VCTL VCTL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN3 O3 O2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP4 CMP O3 VCTL VCTL sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XN4 CMP O3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends comparator
