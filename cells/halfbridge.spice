* Half-bridge with adaptive dead time

.subckt halfbridge VBAT VSS LX ON STOP

* power switches
XMG LX NG VSS VSS sky130_fd_pr__nfet_01v8 w=1200 l=0.15 nf=120 ad=174 as=176.9 pd=34.8 ps=55.38  $ 0.72 ohm at tt from the kit's 870 ohm um
XMO LX PG VBAT VBAT sky130_fd_pr__pfet_01v8 w=400 l=0.15 nf=40 ad=58 as=60.9 pd=11.6 ps=32.18  $ 13 ohm at tt, a few uW of conduction loss at the design point

* sense LX against VBAT/2
XSLN LXB LX VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1:2.5 puts the threshold near VBAT/2
XSLP LXB LX VBAT VBAT sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ small, LX sees little extra load
XHLN LXHI LXB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ restores the edge for the NAND
XHLP LXHI LXB VBAT VBAT sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sense MO off
XSPN PGB PG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum, off the drive path
XSPP PGB PG VBAT VBAT sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* MG gate: high only while ON is low and MO is off
XNRP1 NR1 ON VBAT VBAT sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ series pair sized for the NOR's rise
XNRP2 NGP PGB NR1 VBAT sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNRN1 NGP ON VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ light load on ON
XNRN2 NGP PGB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MG driver, taper of about 3.5
XG1N NG1 NGP VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ first stage, a light load on the NOR
XG1P NG1 NGP VBAT VBAT sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XG2N NG2 NG1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XG2P NG2 NG1 VBAT VBAT sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XG3N NG3 NG2 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=2.32 ps=11.48
XG3P NG3 NG2 VBAT VBAT sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=2.32 ps=19.48
XG4N NG NG3 VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=2.9 ps=13.48  $ turns MG off in about 0.1 ns
XG4P NG NG3 VBAT VBAT sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=2.9 ps=23.48

* MO gate: low only while ON is high and LX has risen past VBAT/2
XNAP1 PGP ON VBAT VBAT sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNAP2 PGP LXHI VBAT VBAT sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNAN1 PGP ON NA1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series pair sized for the NAND's fall
XNAN2 NA1 LXHI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* MO driver
XP1N PG1 PGP VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ taper of about 5 to the MO gate
XP1P PG1 PGP VBAT VBAT sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP2N PG PG1 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=2.32 ps=11.48  $ pulls the MO gate down in about 0.15 ns
XP2P PG PG1 VBAT VBAT sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=2.32 ps=19.48

* zero-current stop, not built yet: STOP held low
XSTN STOP VBAT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTP STOP VBAT VBAT VBAT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends halfbridge
