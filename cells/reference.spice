* Beta-multiplier current reference

.subckt reference VCTL VSS IBCMP IBOS READY

* Set the current with 42 resistor units
XR1 VCTL R1 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XR2 R1 R2 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XR3 R2 R3 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XR4 R3 R4 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XR5 R4 R5 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XR6 R5 R6 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XR7 R6 R7 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XR8 R7 R8 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XR9 R8 R9 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XR10 R9 R10 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XR11 R10 R11 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XR12 R11 R12 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XR13 R12 R13 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XR14 R13 R14 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XR15 R14 R15 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XR16 R15 R16 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XR17 R16 R17 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XR18 R17 R18 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XR19 R18 R19 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XR20 R19 R20 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XR21 R20 R21 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XR22 R21 R22 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XR23 R22 R23 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XR24 R23 R24 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XR25 R24 R25 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XR26 R25 R26 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XR27 R26 R27 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XR28 R27 R28 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XR29 R28 R29 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XR30 R29 R30 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XR31 R30 R31 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XR32 R31 R32 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XR33 R32 R33 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XR34 R33 R34 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XR35 R34 R35 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XR36 R35 R36 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XR37 R36 R37 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XR38 R37 R38 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XR39 R38 R39 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XR40 R39 R40 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XR41 R40 R41 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XR42 R41 VR VSS sky130_fd_pr__res_high_po w=0.69 l=10

* Compare the 1:8 weak-inversion pair
XMP1 VP VP VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ lvt runs the core down to about 0.9 V, 24 x 2 um per unit for matching
XMP2A VN VP VR VR sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ bulk on source, no body effect
XMP2B VN VP VR VR sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMP2C VN VP VR VR sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMP2D VN VP VR VR sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMP2E VN VP VR VR sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMP2F VN VP VR VR sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMP2G VN VP VR VR sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMP2H VN VP VR VR sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58

* Mirror the core current
XMN1 VN VN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ strong inversion, long L for matching
XMN2 VP VN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Sink twice the core current at each output
XMOC1 IBCMP VN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOC2 IBCMP VN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOS1 IBOS VN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOS2 IBOS VN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Start the core
XMSU1 SU1 VSS VCTL VCTL sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about 0.1 uA always-on pull-up
XMSU2 SU2 VSS SU1 VCTL sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSU3 SU3 VSS SU2 VCTL sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSU4 SU4 VSS SU3 VCTL sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSU5 SU5 VSS SU4 VCTL sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSU6 SU VSS SU5 VCTL sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Couple the supply ramp onto SU. The ramp pushes charge into VN through the wide
* PMOS drains, so MSD would beat the weak pull-up until VCTL is nearly final.
XCS VCTL SU sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMSD SU VN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ pulls SU low once the core runs
XMST VP SU VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ off in operation with SU near 0 V

* Delay READY after start-up
XMRC RC VP VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRR RC SU VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ restarts the delay while SU is high
XCR RC VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* RB is NAND of RC and VS, so READY also needs the supply. VS is the detector's
* output below, and it stays low through the whole ramp up to the threshold, where a
* level restored by an inverter would not yet be valid.
XMI1N RB RC NB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long devices limit the crowbar current
XMI1S NB VS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1P RB RC VCTL VCTL sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1Q RB VS VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ low threshold holds RB high from about 0.2 V
XMFB RC RB VCTL VCTL sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ latches RC high, single clean edge
XMI2N READY RB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2P READY RB VCTL VCTL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMRD READY SU VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ holds READY low during the ramp, lvt so that it still wins below 0.35 V at ss and 70 C

* Hold the delay until the supply has passed a PMOS threshold
* XMVP carries the sink current once VCTL reaches its source-gate voltage at about
* the core current, 1.09 to 1.18 V over the corners on a slow ramp. The long PMOS
* works in moderate inversion, where a corner's higher current offsets its lower
* threshold.
XMVP1 VS VSS VCTL VCTL sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMVP2 VS VSS VCTL VCTL sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMVP3 VS VSS VCTL VCTL sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMVP4 VS VSS VCTL VCTL sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMVN VS VN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Add a quarter unit below the threshold for hysteresis
XMVQ1 VS VN VQ1 VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMVQ2 VQ1 VN VQ2 VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMVQ3 VQ2 VN VQ3 VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMVQ4 VQ3 VN VQ4 VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMVH VQ4 LOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Restart the delay while the supply is low
XMVIN LOW VS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMVIP LOW VS VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ low threshold keeps LOW high from about 0.2 V
XMRV RC LOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Hold READY low below the threshold
* At ff_hot the wide core PMOS leak VN up with the supply, so SU falls and XMRD lets
* go of READY below 0.4 V, where the rest of the READY path only leaks.
XMRL READY LOW VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends reference
