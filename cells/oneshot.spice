* Current-starved one-shot

.subckt oneshot VCTL VSS TRIG ARM READY TON0 TON1 TON2 TON3 IBIAS STOP ON

* bias from the reference
XMPB IBIAS IBIAS VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit device of every mirror below, lvt keeps IBIAS clear of the reference's sinks
XCBP IBIAS VCTL sky130_fd_pr__cap_mim_m3_1 w=32 l=32  $ 2 pF holds the bias against the switched ramp mirror

* threshold: reference current through a matched string
XMPT TS1 IBIAS VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one unit
* One finger of XMSR, always on, so this unit and the ramp units see the same drain
* voltage at every supply and corner.
XMPTC VTH VSS TS1 VCTL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCTH VTH VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ filters the switching kick, 130 ns
XRT1 VTH RT1 VSS sky130_fd_pr__res_high_po w=0.69 l=10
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
XRT20 RT19 RT20 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XRT21 RT20 RT21 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XRT22 RT21 RT22 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XRT23 RT22 RT23 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XRT24 RT23 RT24 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XRT25 RT24 RT25 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XRT26 RT25 RT26 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XRT27 RT26 RT27 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XRT28 RT27 RT28 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XRT29 RT28 RT29 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XRT30 RT29 RT30 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XRT31 RT30 RT31 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XRT32 RT31 RT32 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XRT33 RT32 RT33 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XRT34 RT33 RT34 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XRT35 RT34 RT35 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XRT36 RT35 RT36 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XRT37 RT36 RT37 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XRT38 RT37 RT38 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XRT39 RT38 RT39 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XRT40 RT39 RT40 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XRT41 RT40 RT41 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XRT42 RT41 RT42 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XRT43 RT42 RT43 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XRT44 RT43 RT44 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XRT45 RT44 RT45 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XRT46 RT45 RT46 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XRT47 RT46 RT47 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XRT48 RT47 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=10

* ramp current, switched at the drain
* The switch's gate goes to VSS, so while on it sits in saturation and holds the
* mirror drains, which keeps the kick on IBIAS small.
XMSR RAMP QB RS VCTL sky130_fd_pr__pfet_01v8_lvt w=6.72 l=0.5 nf=16 ad=0.9744 as=1.0962 pd=4.64 ps=6.06  $ switch and cascode, a finger for each ramp unit
* sixteen units against the threshold's one, so 1 ns per code step
XMPR1 RS IBIAS VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPR2 RS IBIAS VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPR3 RS IBIAS VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPR4 RS IBIAS VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPR5 RS IBIAS VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPR6 RS IBIAS VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPR7 RS IBIAS VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPR8 RS IBIAS VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPR9 RS IBIAS VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPR10 RS IBIAS VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPR11 RS IBIAS VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPR12 RS IBIAS VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPR13 RS IBIAS VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPR14 RS IBIAS VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPR15 RS IBIAS VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPR16 RS IBIAS VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRR RAMP QB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ clears the ramp between drains

* ramp capacitors, two units fixed plus the node's own, and 1 2 4 15 switched
* The top bit carries fifteen units, so codes 13 to 15 outlast the zero-current stop
* (25 ns and more at tt) while codes 0 to 7 keep their steps of about 1 ns.
* Gate oxide to VCTL, in strong inversion over the ramp's range, so the on-time
* follows the resistor alone and not the MIM corner.
XCF_0 RAMP VCTL RAMP VSS sky130_fd_pr__nfet_01v8 w=4 l=1.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCF_1 RAMP VCTL RAMP VSS sky130_fd_pr__nfet_01v8 w=4 l=1.4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ restores the length the faster detector took
XCB0_0 B0 VCTL B0 VSS sky130_fd_pr__nfet_01v8 w=4 l=1.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCB1_0 B1 VCTL B1 VSS sky130_fd_pr__nfet_01v8 w=4 l=1.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCB1_1 B1 VCTL B1 VSS sky130_fd_pr__nfet_01v8 w=4 l=1.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCB2_0 B2 VCTL B2 VSS sky130_fd_pr__nfet_01v8 w=4 l=1.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCB2_1 B2 VCTL B2 VSS sky130_fd_pr__nfet_01v8 w=4 l=1.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCB2_2 B2 VCTL B2 VSS sky130_fd_pr__nfet_01v8 w=4 l=1.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCB2_3 B2 VCTL B2 VSS sky130_fd_pr__nfet_01v8 w=4 l=1.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCB3_0 B3 VCTL B3 VSS sky130_fd_pr__nfet_01v8 w=4 l=1.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCB3_1 B3 VCTL B3 VSS sky130_fd_pr__nfet_01v8 w=4 l=1.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCB3_2 B3 VCTL B3 VSS sky130_fd_pr__nfet_01v8 w=4 l=1.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCB3_3 B3 VCTL B3 VSS sky130_fd_pr__nfet_01v8 w=4 l=1.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCB3_4 B3 VCTL B3 VSS sky130_fd_pr__nfet_01v8 w=4 l=1.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCB3_5 B3 VCTL B3 VSS sky130_fd_pr__nfet_01v8 w=4 l=1.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCB3_6 B3 VCTL B3 VSS sky130_fd_pr__nfet_01v8 w=4 l=1.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCB3_7 B3 VCTL B3 VSS sky130_fd_pr__nfet_01v8 w=4 l=1.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCB3_8 B3 VCTL B3 VSS sky130_fd_pr__nfet_01v8 w=4 l=1.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCB3_9 B3 VCTL B3 VSS sky130_fd_pr__nfet_01v8 w=4 l=1.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCB3_10 B3 VCTL B3 VSS sky130_fd_pr__nfet_01v8 w=4 l=1.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCB3_11 B3 VCTL B3 VSS sky130_fd_pr__nfet_01v8 w=4 l=1.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCB3_12 B3 VCTL B3 VSS sky130_fd_pr__nfet_01v8 w=4 l=1.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCB3_13 B3 VCTL B3 VSS sky130_fd_pr__nfet_01v8 w=4 l=1.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCB3_14 B3 VCTL B3 VSS sky130_fd_pr__nfet_01v8 w=4 l=1.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS0 B0 TON0 RAMP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch widths scale with their capacitors
XMS1 B1 TON1 RAMP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2 B2 TON2 RAMP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS3 B3 TON3 RAMP VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=6.16 ps=6.16

* park unused capacitors at VSS, so an open switch never leaks their charge into the ramp
XMBI0N TON0B TON0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBI0P TON0B TON0 VCTL VCTL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBP0 B0 TON0B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBI1N TON1B TON1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBI1P TON1B TON1 VCTL VCTL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBP1 B1 TON1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBI2N TON2B TON2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBI2P TON2B TON2 VCTL VCTL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBP2 B2 TON2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBI3N TON3B TON3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBI3P TON3B TON3 VCTL VCTL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBP3 B3 TON3B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* threshold detector, enabled while firing
* tail: sixteen units, switched at the drain like the ramp
XMPD1 TS IBIAS VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD2 TS IBIAS VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD3 TS IBIAS VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD4 TS IBIAS VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD5 TS IBIAS VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD6 TS IBIAS VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD7 TS IBIAS VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD8 TS IBIAS VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD9 TS IBIAS VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD10 TS IBIAS VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD11 TS IBIAS VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD12 TS IBIAS VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD13 TS IBIAS VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD14 TS IBIAS VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD15 TS IBIAS VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD16 TS IBIAS VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMST TT QB TS VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD1 DA RAMP TT VCTL sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ low threshold leaves the tail headroom at 1.4 V
XMD2 DO VTH TT VCTL sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN1 DA DA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ l = 1 um trades some gain for a faster mirror pole
XMN2 DO DA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDR DO QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ holds the output low while idle

* second stage: pulls TIMEOUTB low once the pair has switched
* Its load draws no current while idle because DO is held low.
XMC TIMEOUTB DO VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ a longer gate keeps its threshold steady over the corners
XMCL1 TIMEOUTB IBIAS VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ two units, 2 uA pull-up
XMCL2 TIMEOUTB IBIAS VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* end the pulse early at zero coil current
* STOP from the half-bridge shares the timeout node, so either ends the pulse.
XMZ TIMEOUTB STOP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* arm gated by READY
XMAA1 ARMB ARM VCTL VCTL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAA2 ARMB READY VCTL VCTL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAA3 ARMB ARM AN1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAA4 AN1 READY VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAI1 ARMR ARMB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMAI2 ARMR ARMB VCTL VCTL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* rising edge of TRIG
XMT1N TD1 TRIG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long L stretches the set pulse
XMT1P TD1 TRIG VCTL VCTL sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT2N TD2 TD1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT2P TD2 TD1 VCTL VCTL sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT3N TDB TD2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT3P TDB TD2 VCTL VCTL sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSE1 SETB TRIG VCTL VCTL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSE2 SETB TDB VCTL VCTL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSE3 SETB ARMR VCTL VCTL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSE4 SETB TRIG SN1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ fast side of the trigger path
XMSE5 SN1 TDB SN2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSE6 SN2 ARMR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* set-reset latch, reset by the timeout or by READY low
XMQ1 Q SETB VCTL VCTL sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQ2 Q QB VCTL VCTL sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQ3 Q SETB QN1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQ4 QN1 QB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQB1 QB Q VCTL VCTL sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ drives the switch gates
XMQB2 QB TIMEOUTB VCTL VCTL sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16  $ ends the pulse fast once the timeout falls
XMQB3 QB READY VCTL VCTL sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQB4 QB Q QN2 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ three in series
XMQB5 QN2 TIMEOUTB QN3 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMQB6 QN3 READY VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* output
XMON1 ON QB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMON2 ON QB VCTL VCTL sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends oneshot
