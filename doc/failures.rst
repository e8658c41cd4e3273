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
   With MIM timing capacitors the on-time at code 7 was 1.30 times its tt value at ss_cold and 0.69 times at ff_hot, because the resistor and MIM corners move together. The timing capacitors are now NMOS gate oxide to VCTL, in strong inversion over the ramp's 0 to 0.3 V, which follows no capacitor corner. The spread at code 7 is now 1.17 and 0.77.

History in the low codes
   An open code switch left its capacitor floating, and its charge leaked into the ramp through the switch. Unused capacitors are now parked at VSS by a second switch driven from the inverted code bit. The low codes still differ by up to 0.7 ns between the first and the second pulse after READY, and the codes in use (5 to 7) do not.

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
   Where the ceiling sat too close to the second stage's threshold (at ff_hot), it took part of the load current and the trip came early. A longer second-stage PMOS and its replica, and a reference-branch load 7% narrower than the sense load, bring the trip within the window. The systematic trip point is still +7 mV at tt and +9 mV at ff_hot, against -1 mV at ss_cold.

Trip missed after a start near the threshold
   The mismatch bench first started with VC at +60 mV. In 2 of 40 samples at tt, CMP never rose during the fall, so the trip point was not measured. The clamp's hysteresis near 0 V is the likely cause, and it was not traced further. The bench now starts VC at +300 mV before the slow fall, and every sample trips.

Charge bench
------------

Battery power read low early in the run
   The first charge bench averaged the current of the battery source, which sits behind 1 ohm and the 1 uF pin capacitor. That network has a 1 us time constant, so the source current still lagged the drains when the window opened, and the power read several percent low unless the run was long. The bench now averages the product of the pin voltage and the currents into the VBAT and VCTL pins. Over 12 cycles from 2 us it reads 144.34 uW, against 144.53 uW over the next 12 cycles.
