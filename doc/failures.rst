Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that is now in the design. Figures are from schematic simulations at tt unless a corner is named.

One-shot
--------

Ramp current a third of its design value
   The ramp mirror was one wide device (w = 16 um) against a narrow diode (w = 1 um). The kit's narrow-width threshold shift made the ratio about 5 instead of 16, and the on-time step came out at 3 ns. Every mirror in the one-shot is now built from identical w = 2 um, l = 0.5 um units.

Bias line kicked by the switched mirrors
   The ramp mirror and the detector's tail were switched at their sources. Each turn-on coupled tens of millivolts through their gate-source capacitance onto the shared bias gate, and the ramp current fell by about 35% during the pulse, so the step was 1.5 ns. The ramp mirror is now switched at its drain by a PMOS whose gate goes to VSS, which holds the mirror drains like a cascode, and the tail is built the same way. A 2 pF capacitor on the bias gate takes the rest.

Detector too soft to end the pulse
   The first detector was a PMOS pair with short devices and a short NMOS mirror. Its gain was near 2, and its output could not rise above the tail node, which at 1.8 V lies below the threshold of the gate it drove. Pulses ended late, and at ff_hot the latch was partly reset once and then set again. The mirror now uses l = 2 um, and a second stage (an NMOS with a current-source load that draws nothing while idle) drives the latch.

On-time spread of the MIM timing capacitor
   With MIM timing capacitors the on-time at code 7 was 1.30 times its tt value at ss_cold and 0.69 times at ff_hot, because the resistor and MIM corners move together. The timing capacitors are now NMOS gate oxide to VCTL, in strong inversion over the ramp's 0 to 0.3 V, which follows no capacitor corner. The spread at code 7 came down to 1.17 and 0.77 on the first-cut deck. The one-shot bench, which triggers through the comparator's output inverters and loads ON with the half-bridge, read 1.21 and 0.79 for the same one-shot.

History in the low codes
   An open code switch left its capacitor floating, and its charge leaked into the ramp through the switch. Unused capacitors are now parked at VSS by a second switch driven from the inverted code bit. The low codes still differ by up to 0.7 ns between the first and the second pulse after READY, and the codes in use (5 to 7) do not.

On-time read in steps of 0.2 ns
   The first one-shot bench ran with a 1 ns print step to save time. ngspice then took steps of up to 1 ns along the ramp, and the on-times came out in steps of 0.1 to 0.2 ns, one code step at ff_hot reading 0.19 ns. The bench now uses a 0.1 ns step and starts with the supply on, so that the run covers only the 16 codes.

On-time stretched at low supply
   At ss_cold the on-time at code 7 grew from 12.5 ns at 1.4 V to 13.2 ns at 1.2 V and 14.8 ns at 1.1 V. The switch in the ramp path was a regular PMOS with its gate at VSS, so it held the ramp mirror's drains about 0.85 V above the ramp, while the threshold unit had no such device. A replica of one switch finger in the threshold path alone brought code 7 at 1.1 V to 13.7 ns but left codes 14 and 15 stuck at 34 ns. The bias diode, also regular, held IBIAS near 0.25 V at 1.1 V, where the reference's output sinks leave saturation, and the threshold voltage fell by almost a third. The tail switch of the detector pinned the tail's drains the same way. Every mirror unit and the two switches are now pfet_01v8_lvt, and the threshold unit drives its string through one finger of the ramp switch, so both mirrors see the same drain voltage. At ss_cold the on-time at code 7 is now 11.8 ns at 1.4 V and 12.9 ns at 1.1 V, and the spread at code 7 against tt is 1.20 at ss_cold and 0.83 at ff_hot. Mirror units of l = 1 um with an lvt second stage held ss_cold to 11.8 ns at 1.05 V, but the on-time at tt then fell by 7% at 1.05 V and every on-time at tt came out 0.6 ns shorter than the codes were tuned for, so that version was not kept. At ss_cold and low supply the on-time at code 7 still leaves the 25% window, which stays open.

Leaking lvt switches at ff_hot
   With the ramp switch and its replica at l = 0.35 um, both lvt, the idle one-shot drew 5.8 uA at ff_hot against 2.7 uA in the first cut, and the controller drew 20.2 uA on the charge bench at ff_hot (15.7 uA before). The off ramp switch leaked with the full supply across it. The ramp switch and its replica are now l = 0.5 um, and the idle one-shot draws 3.8 uA at ff_hot (an operating point with the one-shot, reference and comparator idle). The controller now draws 18.3 uA on the charge bench at ff_hot. A tail switch of l = 1 um would save another 0.3 uA but stretched code 7 to 13.7 ns at ss_cold and 1.1 V, so it stays at 0.35 um. The longer ramp switch costs some margin at low supply: code 7 at ss_cold is 12.1 ns at 1.4 V and 13.3 ns at 1.1 V.

Detector delay out of the window at ss_cold
   On the extracted one-shot the on-time at code 7 was 12.11 ns at tt and 15.20 ns at ss_cold, 25.5% long against the 25% window. The on-time is the ramp's R times C product plus the detector's delay, and the delay stretches more than the product at ss_cold. The detector now has sixteen tail units instead of eight, a mirror of l = 1 um instead of 2 um, a second stage of w = 2 um and l = 0.5 um, and a QB pull-up of twice the width to end the pulse. That alone shortened every code by about 1 ns (10.99 ns at tt, 13.42 ns at ss_cold and 9.12 ns at ff_hot at code 7), so a second fixed ramp capacitor unit puts the length back. Code 7 then read 11.93 ns at tt, 14.45 ns at ss_cold (1.21 times) and 9.92 ns at ff_hot (0.83 times) on the one-shot bench, extracted.

Longest codes shorter than the zero-current stop needs
   With the half-bridge ending each drain at zero coil current, the code is only an upper bound and must outlast that current at every corner, which the half-bridge puts at about 25 ns at tt. With the top bit at eight units, codes 13 to 15 read 17.98, 18.98 and 20.03 ns at tt on the extracted one-shot. The top bit now switches fifteen units, so codes 13 to 15 read 25.14, 26.13 and 27.14 ns at tt (21.12 to 22.81 ns at ff_hot), and codes 0 to 7 keep their steps. The wider top switch adds junction capacitance to the ramp, and code 7 reads 12.11 ns at tt, 14.66 ns at ss_cold (1.21 times) and 10.05 ns at ff_hot (0.83 times). Note that the step from code 7 to code 8 is now about 7.9 ns at tt.

Reference
---------

Start-up held at a low level
   The first start-up device fed the PMOS gates into the NMOS gate, and its pull-up was gated by that node. The loop was negative and held the core near 0.1 uA for about 5 us while the PMOS gate capacitance discharged. The start-up device now pulls the PMOS gates straight to VSS, and its pull-up gates are tied to VSS.

False running signal during the supply ramp
   The ramp pushes charge into the NMOS gate through the drain junctions of the wide PMOS, which lifted it to 0.3 to 0.5 V with the core off. The start-up sense device then beat the weak pull-up, and start-up waited until VCTL was nearly final. A 0.2 pF capacitor from VCTL couples the ramp onto the start-up node.

Model bin limit
   A pfet with l = 40 um lies outside the kit's bins (the longest is 20 um), and ngspice stopped with "could not find a valid modelname". Long devices are now series stacks of l = 20 um.

READY timer started early
   The READY capacitor charged during the start-up kick, when the PMOS gates are pulled hard. An NMOS driven by the start-up node now holds it at 0 V until start-up ends.

READY floating up at low supply
   Below about 0.5 V of supply, READY floated to 40% of VCTL at ff_hot. An NMOS driven by the start-up node now holds READY low during the ramp.

READY released by a timer alone
   On a 1 ms battery ramp READY rose at VCTL = 0.925 V at ss_cold and 0.73 V at ff_hot, where the reference at ss_cold still ran at about a tenth of its final current. The delay now also waits for a supply detector: a long regular PMOS with its gate at VSS against a sink of one core unit (plus a quarter unit while the supply is low, for hysteresis). READY rises at 1.18 V at ss_cold, 1.14 V at tt and 1.09 V at ff_hot on the 1 ms ramp.

Reference core out of headroom below 1.13 V
   The 1:8 pair was regular pfet_01v8, which needs 1.04 V of source-gate voltage at ss_cold. The core current was within 5% of its value at the corner's supply only above about 1.13 V at ss_cold and 1.10 V at tt, so no detector threshold fitted between the reference's own limit and the 1.3 V battery over the corners. The pair and the delay's mirror are now pfet_01v8_lvt, and 42 resistor units instead of 45 restore the current (0.420 uA at ss_cold, 0.510 uA at tt, 0.644 uA at ff_hot). The core is within 5% of its 1.4 V value down to 1.05 V at ss_cold. Note that the lvt pair moves the current by about 5% between 1.4 and 1.8 V, against 1% before, through the drain voltage of the eight-unit device.

READY pulsed at 0.6 V
   The first detector restored its flag with an inverter, and the regular PMOS of that inverter could not pull up below about 0.6 V. The lvt core starts near 0.55 V, so the delay ran out with the flag still invalid, and READY pulsed high at 0.6 V on the 1 ms ramp at tt. RB is now the NAND of the delay node and the detector node VS, which stays low through the whole ramp up to the threshold.

READY floating up again at ff_hot
   With the lvt core, the wide PMOS leak VN up with the supply at ff_hot, so SU falls and XMRD lets go of READY below 0.4 V. READY sat at 97% of VCTL at 0.3 V. The NAND's pull-up on VS and the detector inverter's pull-up are now lvt, and an NMOS on READY driven by the detector inverter holds READY low from about 0.2 V.

READY delay too long with the lvt mirror
   With the delay's mirror changed to lvt at its old size (w = 1.5 um, l = 4 um), its current fell to about half, READY came 7 us after the supply threshold at tt, and at ss_cold no drain came within the 12.5 us of the startup bench. The mirror is now w = 4 um. READY rises at 7.7 us at tt and 9.2 us at ss_cold on the 5 us ramp, after the reference has settled (4.6 and 4.8 us).

Comparator
----------

Slow gain node
   The long-channel PMOS load went into triode while the gain node sat at VCTL, which put about 37 fF on that node, and the first trip took 11.8 ns. A ceiling device (XK), biased from replicas of the second stage, now holds the gain node 0.1 to 0.3 V above the second stage's threshold, so the load stays in saturation.

Mirror out of headroom at 1.4 V
   A regular pfet_01v8 mirror at l = 4 um needs about 1.28 V of source-gate voltage at ss_cold, which left IBIAS at 0.12 V, below the reference's output range. The mirror now uses pfet_01v8_lvt, and IBIAS sits near 0.55 V at ss_cold.

Shared gate kicked by the input device
   The channel charge of the common-gate device moved the shared gate by up to 40 mV every cycle, which delayed the trip and shifted the threshold. A 2 pF MIM capacitor now holds the gate.

Static input clamp slowed the trip
   An input clamp that is always on grows exponentially as the source node falls, faster than the input device, and took its transconductance. The clamp's gate is now switched from VSS to its bias only after the trip. A switch in the clamp's source path was tried first and dumped charge into the sense node at the next trip.

Offset from the gain-node ceiling
   Where the ceiling sat too close to the second stage's threshold (at ff_hot), it took part of the load current and the trip came early. A longer second-stage PMOS and its replica, and a reference-branch load 7% narrower than the sense load, brought the trip into the window at ss_cold only. The ceiling replica now runs at 1/64 of the second stage's finger current, which keeps it about 0.2 V above the threshold at ff_hot.

Systematic trip point from unequal drain voltages
   The reference device's drain sat at its gate, near 0.55 V, and the sense device's drain at the gain node, near 1 V. At l = 1 um in weak inversion the input device carries about 7% more current for each 0.5 V on its drain, and the 7% short reference load cancelled that at one corner only. Over 40 mismatch samples the mean trip point was +7.6 mV at tt and +13.1 mV at ff_hot, and only 14 of 40 samples at ff_hot stayed inside 12 mV. Both input devices now sit under lvt cascodes with a common gate, so their drains are equal at every corner and the gain node no longer reaches them. The loads are equal w = 2 um units with no trim. The mean trip point over 40 samples is now -0.9 mV at tt, -2.0 mV at ss_cold and +0.9 mV at ff_hot, with a sigma of 1.6 to 1.7 mV.

Cascode gate at G starved the input pair
   With the cascode gates tied to G, body effect on the lvt cascode left only 45 to 100 mV across the input devices, near the edge of weak-inversion saturation. A string of 20 resistor units now carries the reference branch's current and lifts the cascode gate T about 0.1 V above G, which leaves 80 to 110 mV across the input pair.

Multi-finger devices are not units
   In the kit's models a w = 4 um, nf = 2 lvt pfet carries 4% more current per finger than a single w = 2 um device, and nfet_01v8_lvt with nf = 4 and fingers of 0.84 or 1.25 um stops ngspice with a negative Pclm. A two-finger sense load against a one-finger reference load moved the trip point by 1.6 mV. Every matched device is now a separate instance of one unit (mirror, input pair, cascode, resistor and detector).

Input clamp switched by the comparator's output
   The first cut's clamp turned on after each trip with its gate at a fixed bias, so it still carried current near 0 V on the way back. The release point moved 40 to 50 mV above the trip point, and at ss_cold and ff_hot each crossing gave rise, fall and rise within 10 ns on a slow triangle. The edges bench counts 5 extra edges on it at ss_cold. A clamp with a fixed gate strong enough for the 1.5 V swing cannot avoid this. The clamp is now driven by its own detector on the sense node and is off above about -0.04 V, so the triangle gives one edge each way and the release point is 3 to 5 mV above the trip point.

Trip missed after a start near the threshold
   The mismatch bench first started with VC at +60 mV, and in 2 of 40 samples at tt CMP never rose during the fall. The start sat inside the 40 to 50 mV of hysteresis that the clamp gave, so a sample could begin in the tripped state and never trip. That start is now its own bench (mismatch60), and every sample trips on the first falling crossing.

Idle current with no link
   With VC at rest at 0 V the first cut parked tripped, and its own share of VCTL was 7.5 uA at tt and 9.3 uA at ff_hot, above the 8 uA budget. Its reference branch ran at nearly two units of the reference current, a separate half unit biased the clamp gate, and its second stage sank a full unit once tripped. The reference branch now runs at one unit beside the sense branch's two, the second stage sinks about half a unit, and the clamp detector draws current only while the sense node is below its threshold. The comparator now rests at 5.6 uA at tt and 7.1 uA at ff_hot in the tripped state, and about 1 uA less when released, so either state is within budget.

Clamp detector too slow for the 1.5 V swing
   The first detector used an l = 2 um input device, whose weak-inversion transit time is about 2 ns, and drove the clamp gate through a current-limited stage. The sense node fell to -0.27 V before the clamp caught it, and the two high-impedance nodes relaxed with a period of about 10 ns. The detector now uses l = 0.5 um devices, and the clamp gate is a diode-connected node, so the loop has one slow node and settles. An lvt gate driver was faster at ss_cold but leaked enough at ff_hot, mirrored about 70 times into the clamp, to move the trip point by 10 mV, so the driver is svt and a few nA park the clamp gate at VSS.

Second stage threshold out of the window
   The second stage's threshold must stay above the cascode's floor at ss_cold and leave the load and the ceiling room below VCTL at ff_hot. An lvt second stage put the threshold at 1.57 V at ff_hot, and a longer lvt one ran in strong inversion, so X had to fall 0.4 V past the threshold before O2 moved, and the trip took 6.8 ns at ss_cold. The second stage is now hvt, with its threshold at 0.50 V at ss_cold and 1.20 V at ff_hot.

More sense current did not speed the trip
   Three load units in the sense branch instead of two gave no gain at ss_cold, because the 5.1 kohm series resistor already limits the input device's effective transconductance to about 40 uA/V. The delay came down instead from a smaller gain node, with the input pair's drains behind the cascodes and the second stage a short hvt device.

Edges counted in the wrong window
   The first edges bench counted a rising edge of CMP between two falling crossings of the drive. At ff_hot, where the trip point is about +1 mV, CMP rose 29 ns before the drive crossed zero and the edge was charged to the previous window as an extra one. Each edge is now counted between the crossings of the opposite kind, so an edge that comes early for an offset stays with its crossing.

Rest current over budget with a full-unit sink
   A second-stage sink of one full unit (XN2, w = 4 um, nf = 2) instead of half a unit releases CMP sooner on a small ring, but the comparator parks tripped with VC at rest, where XN2 carries its whole current. In a trial with VC held at 0 V the rest current at ff_hot rose from 7.5 to 8.3 uA on the extraction, above the 8 uA budget. The bias branch of the sinks (XPC and XNB) now runs at an eighth of a unit at the same current density, so B and every sink stay as they were, and the standby bench reads 7.68 uA at ff_hot.

Gain node ceiling high at ss_cold
   At ss_cold the gain node X idled at 0.86 V while the second stage switched only once X had fallen to about 0.42 V, because the ceiling device XK runs at eight times the current density of its replica XD2 and with its source well below its body. X had to slew 0.44 V, and the extracted trip delay at ss_cold was 7.9 ns. XD2 is now w = 0.42 um instead of 1 um, which lowers the ceiling at every corner, and the buffers XN3 and XP4 are wider. The extracted trip delay at ss_cold came down to 7.64 ns. A replica of l = 0.7 um gave 7.53 ns, but in one of 40 mismatch samples at ff_hot it put the ceiling at the second stage's threshold, and that sample tripped at +10.3 mV (+5.1 mV with l = 0.5 um), so the shorter replica was kept.

Wide clamp switch leaking at ff_hot
   A clamp driver XCP of w = 1.5 um instead of 0.42 um lifts CG on a smaller step of DD. At ff_hot, however, DD sits about 80 mV below VCTL at the trip point, and the wider XCP leaked enough to hold CG at 0.34 V there, with the clamp close to conducting. XCK, which parks CG, is now l = 2 um instead of 8 um, and CG sits at 0.06 V at the trip point at ff_hot. On the schematic at tt, about 3.5 of the 4.2 ns that the clamp takes to act are spent by DD falling from 1.6 V, where it rests, to XCP's threshold near 1.0 V. A 20 nA current that held CG above VSS at rest, in place of XCK, moved the sense node only from -0.123 to -0.119 V, and holding DD near XCP's threshold at rest would take XPD's unit current, more than the rest budget has left at ff_hot.

Late release on a small ring
   On the growing ring of the edges bench, CMP is released 60 to 70 ns after a rising crossing when the ring is only 10 to 25 mV, because the gain node must climb from near VSS to the second stage's threshold on the small difference between the load and input currents. The gain node integrates that difference over the positive half-wave, so a marginal release always completes near the next falling crossing. At the first cycle that releases at all, it comes just after that crossing, and CMP gives a low pulse of about 7 ns. A floor that holds the gain node near the threshold after a trip, as the ceiling does before it, would shorten the release, but it would add its current to the rest current. The full-unit sink left 1 extra edge at every corner, and none at ff_hot only with the lower ceiling that was not kept. A pull-up of O3 starved by one mirror unit, meant to swallow such pulses, delayed every release past the falling crossing instead, and was not kept. To see whether a shorter gain node would do, its wiring capacitance in the extracted netlist at tt (9.4 fF) was scaled by hand outside the design: with none of it the edges bench gave no extra edge, and with a quarter or a half of it still one, so no route of the gain node that can be drawn removes the edge. The row stays open in signoff/pending.

Sensed node swinging about ground, not mended
   The coil is VC's only DC path, and it returns to LX, which MG holds at VSS between drains, so VC swings about VSS (0.73 V below it at 6.7 ohm and 0.89 V at 4.8 ohm at tt) and not about VMID inside the rails. A version with a 1 nF capacitor blocking LX from the coil, C_R of 653 pF for the same tuned 395 pF, 1 Mohm from VC to VMID, a switch that brings VC to VMID until READY, and a comparator that compares VC with VMID through two flipped source followers kept VC 0.13 V inside the rails at ss_cold and 4.8 ohm, and without the old input clamp it raised the charge bench's net power to 120.7 uW at tt on the schematic. The followers alone were too slow (14.4 ns at ss_cold on the schematic). A 0.5 pF capacitor from VC to each follower's output brought the schematic to 3.8 ns, but on the extracted core the delay at ss_cold alternated between 6.1 and 8.2 ns from one crossing to the next, and the gain node's load saw 2.04 V with 1.5 V peak on VC at ff_hot. The follower's internal node swung between about 0.3 and 0.8 V on alternate crossings, so its loop rang at half the tank frequency. With 400 fF added by hand from that node to VSS in the extracted netlist the delay held at 6.0 ns, a version that has not been drawn or run on the other benches. A 0.2 pF capacitor gave 11.5 ns. The start-up switch first had its two gates swapped and held VC to VMID through about 1 kohm while READY was high, which halved the ring on the trip-delay bench at ff_hot. None of these versions kept the trip delay, so the shipped comparator still senses VC against VSS, and the two rows that hold VC inside the rails stay open.

Half-bridge
-----------

Every drain given up at once
   The delay that sets how long a drain may take to pass VBAT had its load device connected by the drain, a junction of a few femtofarads, instead of by the gate. The delayed ON rose 0.7 ns after ON, before LX had passed VBAT, and every drain was given up with MO never on. The load is now a gate, and the delay device is l = 8 um, which gives 6 to 11 ns over the corners.

Zero-current detector blind at the start of a drain
   The detector's bias came from an l = 2 um device into wide mirror gates and took about 3 ns to settle, while the rise of LX kicked the common gate up through the sense device's overlap. The pass of VBAT was seen 3.5 ns into the drain at tt, close to the give-up time. The bias device is now l = 0.5 um with small mirror units, and the pass is seen 2 to 4 ns after ON, against a give-up at 6 to 11 ns.

Soft zero-current decision
   With an l = 0.15 um pair and l = 0.5 um sinks the detector's gain was about 10. Its output fell slowly over the last 20 mV of LX above VBAT and crossed the inverter's threshold only with LX 11 mV below VBAT, so MO opened with 2.5 mA of reverse current at tt. The pair is now l = 0.5 um with l = 1 um sinks, which roughly doubles the gain. The stop now reaches MO 2.1 mA after the current reverses at tt, 0.9 mA at ff_hot and 4.0 mA at ss_cold, in the half-bridge bench at 13 mA.

Stop ahead of zero current at ff_hot
   A sink 10% wider on the output side, meant to make up for the delay of the stop, moved the trip point about 20 mV above VBAT at ff_hot. Drains there ended with 2 mA still flowing, and LX rose to 1.93 V while MG waited for MO to open. The sinks are now equal, so the stop always lands just after the current reverses, which pulls LX down. A wider bias device did the same at tt and ff_hot and was not kept.

Detector output below VSS
   The charge bench's largest device voltage at ff_hot is 1.94 V, from the zero-current sense device's drain to its well at VBAT, while LX itself peaks at 1.87 V. The device that parks ZD at VSS between drains dumps its channel charge onto ZD as ON rises, and ZD, a node of a few femtofarads, falls to about -0.14 V. A dummy device of the same size, gated by ON with its drain and source on ZD, took the charge back and brought the figure at ff_hot to 1.87 V. Its load on ZD let 0.3 to 0.5 mA more reverse current flow before each stop, which cost 2.3 uW at tt and 4.4 uW at ss_cold, and at ff_hot the ring left after a loss of the link kept the comparator toggling into the link-loss window, so the battery current there read 22.4 uA against 20. The dummy was not kept, and the row holds at 1.94 V with 10 mV to spare.

LX above 1.95 V at ss_cold at the start of a drain
   With 4.1 pF on LX, the path from the LX sense inverter to MO's gate took 0.8 ns at ss_cold while the coil lifted LX at 2.5 V/ns. In the half-bridge bench LX reached 2.05 V at 16 mA, before MO was on. The sense threshold is now near 0.6 V instead of VBAT/2, the NAND takes LX's edge on its output device, and the MO driver is skewed for a fast turn-on. LX now peaks at 1.87 V in the same case, and the largest device voltage on the charge bench at ss_cold and 4.8 ohm is 1.86 V. A third MIM unit also fixed it but cost about 4 uW at tt (106.5 against 110.9 uW), so it was not kept.

Battery current after a loss of the link over its limit at ff_hot
   After the sequencer's first period was corrected, the link-loss bench at ff_hot read 23.0 uA against 20. The drain at 2.56 us, 0.5 us after the step, lifted LX to 1.81 V without latching the pass of VBAT and was given up; the ring still toggled the comparator, and the next drain, at 3.12 us inside the window, was given up with LX at 0.38 V. Opening and closing MG for it took about 5.8 pC from the battery, 5.6 uA over the 1 us window. The no-link current at ff_hot is 14.9 uA (comparator 7.7, one-shot 4.0, reference 2.2, half-bridge 1.1 uA, from an operating point and a run of the no-link deck with a meter on each block), so that drain alone set the miss. The half-bridge now refuses the drain after a given-up one, with MG held closed, through a flip-flop clocked by ON and cleared by READY. The bench reads 12.2, 13.9 and 17.9 uA at tt, ss_cold and ff_hot, and net power on the charge bench moved by less than 0.1 uW at each corner. The first version had no clear: the operating point left the flip-flop set at tt and ff_hot, so the half-bridge bench's only drain was refused and printed no dead times. READY now clears it.

Sequencer
---------

First drain after READY one cycle early
   The count was reset to zero, and the first falling edge of CMP after READY made it one. The first period after READY was therefore NCYC edges long instead of NCYC+1, so with NCYC = 1 ARM rose after edges 1, 3 and 5 instead of 2, 4 and 6. The self-checking logic bench found it at every code from 1 to 15. The count is now reset to all ones, so the first edge counts as zero, and every period is NCYC+1 edges long. The four count flip-flops became set flip-flops, each with its own clock inverter. At tt the first drain after the start of the battery ramp moved from 8.90 to 9.05 us, one tank cycle, and the controller current on the charge bench rose from 14.4 to 14.6 uA. The later drains moved by one cycle too, so at ff_hot one one-shot pulse now falls in the link-loss bench's window from 1 us after the step (none before), and the battery current there reads 23.1 uA instead of 15.3 uA, above its 20 uA limit. At tt and ss_cold the window already held one pulse, and the current reads 15.6 and 12.4 uA.

Logic bench refused under its planted fault
   The logic script exited 1 whenever the testbenches found a failure, so under the planted sequencer that arms one cycle early, sign-off took the bench for a run that gave no figure and the fault was not counted as caught. The script now exits non-zero only when a testbench cannot be built or run or its figures cannot be read, and prints 2276 failures under that fault.

Charge bench
------------

Battery power read low early in the run
   The first charge bench averaged the current of the battery source, which sits behind 1 ohm and the 1 uF pin capacitor. That network has a 1 us time constant, so the source current still lagged the drains when the window opened, and the power read several percent low unless the run was long. The bench now averages the product of the pin voltage and the currents into the VBAT and VCTL pins. Over 12 cycles from 2 us it reads 144.34 uW, against 144.53 uW over the next 12 cycles.

Link-loss run ended at the step
   The link-loss bench stops the run at the step to set the EMF to zero, then resumes. The breakpoint fired again at once, so the run ended at the step and the window after it read exactly zero. The bench now deletes the breakpoint before it resumes.

READY edge missing with the battery already up
   The no-link bench measured the current from 1 us after READY's rising edge. With the battery at its full voltage from the start, READY is already high in the operating point, so there was no edge and the measure failed. The bench now takes the last time READY was low, which is 0 in that case.

One-shot bench stopped by the half-bridge
   The one-shot bench loads the one-shot with the half-bridge and holds LX down through 1 kohm. Once the half-bridge gave up every drain whose LX did not pass VBAT within 6 to 11 ns, its STOP would have ended each pulse there, and the bench would have read the give-up time instead of the coded on-time. The one-shot's STOP is now held low in that bench and the half-bridge's STOP is left on its own wire load. The on-times read the same as on the bench without the zero-current stop, within 0.01 ns.

Power model
-----------

Model high without the comparator's input clamp
   The first model read 6.9% above the charge bench at tt. Below about -35 mV on VC the comparator's clamp holds its sense node through the series resistor and draws current from the tank on every negative half-cycle, about 0.19 mS and 15 uW at tt, which an ideal tank leaves out. The model bench now reads the clamp's conductance and knee from its controller run, and the model loads VC with them below the knee.

Controller current high with the one-shot's STOP held low
   The model bench's controller run first held the one-shot's STOP low, so every pulse ran for the whole code 15 on-time and the controller drew 15.6 uA at tt against 14.35 uA on the charge bench. The run now wires STOP from the half-bridge as the top level does, and the current matches the charge bench at the three corners.

Model sweep read shortened figure lines
   The first run of ``make model-sweeps`` read the model bench's figures from the summary lines of ``signoff sim``, which end in "and 10 more" once a bench prints many figures, and stopped on that text. The script now reads each run's own log. The charge and tuning sweeps read the same summary lines; their lines still fitted, but they now read the run logs too, through one reader (``scripts/runlogs.py``), and each clears its run folder first so that no earlier log stands in for a point.

Layout
------

One-shot on-time long after extraction
   With the detector output routed to the far row, the extracted on-time at code 7 was 14.1 ns against 10.3 ns on the schematic. XMC and XMZ were moved beside the detector, which brought the extracted tt value to 12.1 ns.

Comparator gain node on a long lane
   The first drawing put the gain node X on a lane across the whole block, 16.9 fF, and the extracted trip delay at ss_cold was 9.1 ns. The loads and cascodes were aligned in two columns and the lanes reordered, which brought X to 9.2 fF and the delay to 7.935 ns.

Comparator clamp loop slowed by its wiring
   On the extraction the sense node fell to -0.21 V with 1.5 V peak on VC, against -0.125 V on the schematic. DD and CG ran out to the supply columns and back (21.5 and 19.7 fF). The clamp driver XCP now sits in the load row beside XPD, and DD and CG each run on one lane with no spine (9.3 and 8.1 fF). With the wider XCP the sense node now falls to -0.164 and -0.177 V at tt and ss_cold, still short of -0.15 V, and to -0.133 V at ff_hot. The detector that releases the clamp is limited by its own current, and twice that current, which gave -0.167 V at tt before the rerouting, would put the rest current at ff_hot about 0.45 uA above its 8 uA budget.

Detector risers crowded after the resize
   With the detector mirror shortened to l = 1 um, the devices after it in the switch row moved 2 um to the left, and the drawing script refused a QB riser 0.7 um from a DO pad. The sixteen-unit tail then put its drain riser beside XMD2's gate riser on VTH. XMN2 keeps its old place in the row, and the tail's drain is lifted 2 um inside its own track.

Comparator gain node beside the second stage's output
   The gain node X and the second stage's output O2 ran on adjacent lanes. On the extraction 1.28 fF joined them, and in a trial that removed it the trip delay at ss_cold fell by 0.4 ns, because O2 swings against X while it falls. O2 now runs two lanes away, between static nets, but 1.12 fF remains, so most of the coupling lies outside the lanes.

Resistor contacts at the end of the poly
   layout/core.py placed the slot contact of each resistor's upper head with the lower head's offset, so it ran to the poly's end: 0 um of poly (licon.8, 0.05 um) and 0.095 um of npc (licon.15, 0.1 um) around it, 26, 50 and 44 contacts in the comparator, one-shot and reference. The kit's manufacturing deck, which signoff runs, checks neither margin outside areaid:core, so they passed its DRC. The upper contact now ends 0.08 um inside the poly as the lower one does, tests/test_layout_contacts.py holds both margins, and the extracted trip delay and mismatch trip point are unchanged.

READY above half of VCTL at 0.3 V after extraction
   The crossings run found READY at 0.19 V with VCTL at 0.28 V on the 1 ms ramp at ss, 1.4 V and 70 C, so the readyramp bench read a rise at 0.30 V. The schematic did not show it. Below about 0.35 V every device of the READY path at ss runs far below threshold, so the extracted wiring and the gate capacitance of the one-shot and sequencer inputs carry READY up with the ramp faster than XMRD, with SU coupled to about 0.25 V, can pull it down. XMRD is now an lvt device, which at those gate voltages carries enough to win. READY then rises at 1.10 V at that crossing and at 1.09 to 1.18 V at the three corners, as before.
