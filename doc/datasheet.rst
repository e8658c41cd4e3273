STRAYCOILCHARGER datasheet
==========================

STRAYCOILCHARGER charges a 1.4 to 1.8 V battery from a 6.78 MHz inductive link through an off-chip series tank. The ground switch MG holds LX at VSS while the tank rings. Every NCYC+1 cycles, at the falling zero crossing of VC, the one-shot opens MG and closes the battery switch MO, and the coil current flows into the battery until it reaches zero or the coded on-time ends, whichever comes first. Every figure on this page is from simulation in ngspice with the kit's models, junction areas and estimated wire loads, or from the Python power model whose parameters come from such simulations. Each section says whether its figures come from the model, the schematic or the extracted core.

Application circuit
-------------------

Connect the coil between LX and the tuning capacitor C_R, and C_R to VMID. VC is the node between the coil and C_R. Decouple VMID to VSS and bias it at half the battery (the testbenches use 1 Mohm from VBAT, 1 Mohm to VSS and 1 uF). Tie VCTL to VBAT next to the battery. The VC pad must have no diode to VSS, because VC swings about 0.7 V below ground at 6.7 ohm and about 1.45 V below ground when the tank rings free at 4.8 ohm. The coil is VC's only DC path and returns to LX, which MG holds at VSS between drains, so VC swings about VSS and VMID sets only C_R's own bias.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
     - Note
   * - L_R
     - 1.5 uH
     - Q of 9.5 at 6.7 ohm
   * - C_R
     - 395 pF
     - free resonance at 6.54 MHz, 3.6% below the link
   * - NCYC[3:0]
     - 3
     - a drain every 4 tank cycles
   * - TON[3:0]
     - 15
     - at every battery voltage and corner, so the zero-current stop ends each drain

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VBAT
     - power
     - battery positive, receives the drain current and supplies the gate drivers
   * - VCTL
     - power
     - controller supply (reference, comparator, one-shot, sequencer), tied to VBAT outside the macro
   * - VSS
     - ground
     - common ground and the return of MG
   * - LX
     - inout
     - switch node, to the coil
   * - VC
     - input
     - sensed tank node between the coil and C_R, on a pad with no diode to VSS
   * - TON[3:0]
     - input
     - on-time code, the longest a drain may last
   * - NCYC[3:0]
     - input
     - a drain every NCYC+1 tank cycles

Performance
-----------

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt, 1.6 V, 27 C
     - ss_cold, 1.4 V, 0 C
     - ff_hot, 1.8 V, 70 C
   * - Net battery power at 6.7 ohm (uW)
     - 100 at tt, 65 at every corner
     - 111.2
     - 99.8
     - 91.5
   * - Ideality index
     -
     - 0.43
     - 0.38
     - 0.35
   * - Net battery power at 4.8 ohm (uW)
     -
     - 186.7
     - 171.0
     - 166.3
   * - Net battery power with a 1.3 V battery (uW)
     - 65 (stretch)
     - 103.4
     - 90.0
     - 107.8
   * - Controller current, sequencer included (uA)
     - 20 at tt
     - 14.6
     - 11.5
     - 22.1
   * - Comparator trip delay on a 0.3 V ring (ns)
     - 8
     - 6.88
     - 7.64
     - 6.29
   * - First drain after the start of a 5 us battery ramp (us)
     - 20
     - 9.05
     - 10.82
     - 7.72
   * - First drain after a start with the one-shot latch set (us)
     - 20
     - 4.63
     - 5.81
     - 3.89
   * - Reference within 5% of its final current (us)
     - 15
     - 4.40
     - 5.18
     - 4.25
   * - VC lowest and highest while charging (V)
     -
     - -0.73, 0.76
     - -0.75, 0.77
     - -0.72, 0.75
   * - LX highest while charging (V)
     -
     - 1.69
     - 1.71
     - 1.87
   * - Largest voltage on a 1.8-V device on LX, 6.7 and 4.8 ohm (V)
     - 1.95
     - 1.72, 1.72
     - 1.72, 1.88
     - 1.94, 1.94
   * - Drains from 1 us after the link is lost
     - 0
     - 0
     - 0
     - 0
   * - Battery current from 1 us after the link is lost (uA)
     - 20
     - 12.2
     - 13.9
     - 17.9
   * - Battery current with no link (uA)
     - 20
     - 10.0
     - 7.9
     - 15.0

The trip delay comes from ``signoff sim signoff/straycoilcharger.toml tripdelay --corner CORNER``, and every other row from ``signoff sim signoff/straycoilcharger.toml charge startup startlatch linkloss nolink --corner CORNER`` runs at tt, ss_cold and ff_hot on the design as committed. In both the comparator, one-shot and reference are simulated from their extracted layout (capacitance only), and the half-bridge and sequencer from their schematics. A fast part at 1.4 V and 70 C delivers 109.6 uW. The mismatch figures are in the Comparator section.

The ideality index is the net battery power over the 260 uW that the 118 mV EMF offers a matched load at 6.7 ohm.

Coil ESR
--------

The coil's ESR sets the tank's Q and so the power that reaches the battery. The table comes from ``make esr``, which runs the charge bench at four values of ESR at each corner (``scripts/charge_sweep.py``, comparator, one-shot and reference extracted, half-bridge and sequencer from their schematics) and records every point in doc/esr_sweep.csv.

.. list-table::
   :header-rows: 1

   * - Corner
     - ESR (ohm)
     - Net battery power (uW)
     - LX highest (V)
     - VC lowest, highest (V)
     - Largest voltage on a 1.8-V device on LX (V)
   * - tt
     - 4.8
     - 186.7
     - 1.71
     - -0.89, 0.93
     - 1.723
   * - tt
     - 5.4
     - 158.3
     - 1.71
     - -0.84, 0.87
     - 1.726
   * - tt
     - 6.1
     - 130.4
     - 1.70
     - -0.78, 0.81
     - 1.726
   * - tt
     - 6.7
     - 111.2
     - 1.69
     - -0.73, 0.76
     - 1.720
   * - ss_cold
     - 4.8
     - 171.0
     - 1.87
     - -0.92, 0.96
     - 1.876
   * - ss_cold
     - 5.4
     - 144.2
     - 1.84
     - -0.86, 0.89
     - 1.842
   * - ss_cold
     - 6.1
     - 118.3
     - 1.78
     - -0.79, 0.82
     - 1.779
   * - ss_cold
     - 6.7
     - 99.8
     - 1.71
     - -0.75, 0.77
     - 1.718
   * - ff_hot
     - 4.8
     - 166.3
     - 1.89
     - -0.87, 0.91
     - 1.939
   * - ff_hot
     - 5.4
     - 138.0
     - 1.89
     - -0.81, 0.85
     - 1.939
   * - ff_hot
     - 6.1
     - 111.0
     - 1.88
     - -0.76, 0.79
     - 1.936
   * - ff_hot
     - 6.7
     - 91.5
     - 1.87
     - -0.72, 0.75
     - 1.939

Half-bridge timing
------------------

The figures below are from the half-bridge's schematic. The half-bridge bench starts the tank at a falling crossing of VC with 13 mA in the coil, the current at the start of a drain on the charge bench at tt, and drives ON through the one-shot's output stage. The dead times are taken between the half-supply crossings of the two gates. A body diode counts as conducting while LX is more than 0.4 V above VBAT or below VSS.

.. list-table::
   :header-rows: 1

   * - Figure (schematic)
     - tt, 1.6 V, 27 C
     - ss_cold, 1.4 V, 0 C
     - ff_hot, 1.8 V, 70 C
   * - Dead time, MG off to MO on (ns)
     - 0.62
     - 0.80
     - 0.53
   * - Dead time, MO off to MG on (ns)
     - 0.44
     - 0.77
     - 0.33
   * - Body-diode conduction in a drain (ns)
     - 0
     - 0
     - 0
   * - Drain, MO on to MO off (ns)
     - 12.0
     - 15.0
     - 10.1
   * - Reverse coil current when MO opens (mA)
     - 2.1
     - 4.0
     - 0.9

MO turns on while LX is still rising, so LX passes VBAT with MO already conducting and neither diode conducts. The zero-current stop reaches MO shortly after the coil current reverses. That small reverse current pulls LX down during the second dead time, so LX never rises onto MO's drain diode at the end of a drain.

A drain that has not lifted LX past VBAT within 6 to 11 ns (the delayed ON) is given up. The drain after a given-up one is refused: MG stays closed, LX stays low and MO off, and that drain clears the back-off, so a ring too weak to charge costs MG's gate charge at most on every other drain and rings twice as long before the next. READY low clears the back-off, so the first drain after power-up is never refused. On the link-loss bench the back-off took the battery current from 1 us after the step from 23.0 to 17.9 uA at ff_hot. On the charge bench net power moved from 111.22 to 111.24 uW at tt, from 99.88 to 99.79 uW at ss_cold and from 91.63 to 91.53 uW at ff_hot (``signoff sim`` runs before and after the change, tt, ss_cold and ff_hot).

Power budget
------------

The half-bridge carries three means against the device limit and the link loss, and each one costs power; the back-off after a given-up drain, added later, costs none that the charge bench resolves. The table gives net battery power on the charge bench at tt (1.6 V, 6.7 ohm) with each means and without it, everything else as built, from ``signoff sim`` runs made while the one-shot's top code bit still had eight ramp units. The design as committed reads 111.2 uW in the same case.

.. list-table::
   :header-rows: 1

   * - Means
     - Without (uW)
     - With (uW)
     - Cost (uW)
   * - Zero-current stop, with code 15, NCYC = 3 and C_R = 395 pF (without: codes 5, 4, 4, NCYC = 2, C_R = 385 pF)
     - 125.9
     - 110.9
     - 15.0
   * - 4.1 pF MIM capacitor on LX
     - 118.4
     - 110.9
     - 7.5
   * - MO at w = 560 um, l = 0.18 um (without: 400 um, 0.15 um)
     - 110.8
     - 110.9
     - -0.1

The zero-current stop costs most, because a drain now runs until the coil current reaches zero instead of ending at the on-time of highest power, and the reverse current that flows before the stop reaches MO (about 2 mA at tt) goes back to the tank. The capacitor on LX costs 7.5 uW because MG discharges it at the end of every drain. Without it LX reaches 2.67 V at tt. The longer, wider MO costs nothing that the charge bench resolves at tt. At ff_hot the old MO leaks 6.3 uA with the battery across it, about 11 uW, and the new one 25 nA (operating point of MO alone). A third capacitor unit with a larger MO driver read 106.5 uW at tt and was not kept. The detector draws current only while ON is high.

Power model
-----------

The Python model in model/ steps the tank interval by interval through each drain period (the ring with MG closed, the dead times, the drain through MO and its end at zero current or at the code) and subtracts the gate charge, the controller current and the half-bridge's idle current. Its parameters come from block runs of the half-bridge, comparator, one-shot and controller at the same corner, described in the README. The model bench compares it with the charge bench at each corner. The figures below come from the model bench's runs in ``make model-sweeps`` (``signoff sim signoff/straycoilcharger.toml model``), with the core extracted in the block runs and in the charge bench.

.. list-table::
   :header-rows: 1

   * - Net battery power (uW)
     - tt, 1.4 V
     - tt, 1.6 V
     - tt, 1.8 V
     - ss_cold
     - ff_hot
   * - Model
     - 110.1
     - 112.4
     - 105.3
     - 99.5
     - 93.4
   * - Transistors, charge bench
     - 108.9
     - 111.2
     - 103.8
     - 99.8
     - 91.5
   * - Difference (%), limit 15 at tt and ss_cold
     - +1.1
     - +1.1
     - +1.4
     - -0.2
     - +2.0

At tt and 1.6 V the model receives 560.6 uW from the link and loses 345.5 uW in the coil's ESR, 35.1 uW in MG, 6.4 uW in MO, 8.4 uW when MG discharges LX and 14.7 uW in the comparator's input clamp, which loads VC on every negative half-cycle. Of the 150.6 uW that reaches the battery, 14.8 uW goes back into gate and driver charge and 23.4 uW into the controller. The comparator's input-referred noise, an estimate from a .noise run of its front end, is 41 uV rms, which is about 1.3 ps of trip jitter on the slope of VC. The model with that noise and without it differs by less than 0.001 uW.

Design curves
-------------

The curves come from the model in ``make model-sweeps``, which steps it with the block figures of the runs above, one parameter changed at a time. The markers are transistor points on the charge bench with the core extracted, from ``make esr`` (ESR at each corner), ``make points`` (codes 4 and 8 at each battery voltage, NCYC 1 and 5 at tt) and the model bench's own charge runs (code 15 and NCYC 3). The tables are in doc/model_*.csv.

The ideality index is net battery power over the power that the EMF offers a matched load, EMF squared over eight times the ESR. At 118 mV it is 0.43 at 6.7 ohm and 0.52 at 4.8 ohm. Below about 90 uW available (about 70 mV of EMF at 6.7 ohm) the controller's 23 uW and the gate charge exceed what the drains deliver, and the net power is negative.

.. image:: ideality.png

Net battery power falls from about 188 uW at 4.8 ohm to 112 uW at 6.7 ohm at tt. The model stays within 2.1% of every transistor point. It reads high at tt and ff_hot and low at ss_cold, by 1.8% at 4.8 ohm (167.9 against 171.0 uW).

.. image:: model_esr.png

Below code 4 the drain ends while the coil current is still high, and the power falls steeply. From code 8 upward the zero-current stop ends every drain and the code no longer matters. The model puts the highest power at codes 5 and 6 (117.7 uW at 1.6 V, about 5 uW above code 15). Those codes end the drain with current still flowing, which lifts LX at the end of the drain, and on the charge bench code 4 at 1.8 V takes a device on LX to 1.947 V, 3 mV under the 1.95 V rule (1.952 V in the run before the half-bridge's back-off), so code 15, which the zero-current stop ends, is used at every voltage. At code 0 and 1.4 V the model reads 119.0 uW, above code 1. There its result jumps with tens of picoseconds of on-time (117.5 uW at 4.821 ns, 103.4 uW at 4.85 ns and 69.6 uW at 5.0 ns, from model runs with the same parameters): the short drain ends where the model has MO's body diode carry current into the battery in the second dead time (31.8 uW of diode loss at 4.818 ns, none at 5.0 ns). This has not been checked against transistors, so the curve is not to be read below code 1.

.. image:: model_code.png

A drain every three or four cycles (NCYC = 2 or 3) gives the most power, 114.9 and 112.4 uW at tt in the model. A drain every cycle (NCYC = 0) takes more charge from the battery than the tank delivers.

.. image:: model_cycles.png

Tuning
------

The codes and C_R were chosen with the charge bench at tt by ``make sweep``, which records every point, failures too, in doc/tuning_codes.csv and doc/tuning_ctune.csv and plots them in doc/tuning.png (schematic).

.. image:: tuning.png

The sweep was made before the zero-current stop, with a drain every 3 cycles, and is kept as a record. With the stop in place every voltage uses code 15, the longest, so that the stop ends each drain. Before the stop, each voltage took the code with the highest power at tt. At 1.6 V codes 4 and 5 differ by 0.03 uW, and the shorter code 4 was used, because the one-shot runs up to 17% long at ss_cold. A tank tuned exactly to 6.78 MHz (367 pF) gives 136 uW at 1.6 V and code 4, against 144 uW at 385 pF. The sweep shows the optimum, and its cause was not analysed.

One-shot
--------

The on-time is set by TON[3:0], whose bits switch 1, 2, 4 and 15 ramp units onto the timing node. The top bit has fifteen units rather than eight, so that codes 13 to 15 outlast the time the coil current takes to reach zero at every corner, and the zero-current stop ends each drain. Codes 0 to 7 step by about 1.1 ns at tt, and code 8 is 7.9 ns longer than code 7. The table comes from ``signoff sim signoff/straycoilcharger.toml oneshot --corner CORNER``, which biases the drawn one-shot from the drawn reference (both extracted) and loads it with the half-bridge's input, and measures one pulse for each code.

.. list-table::
   :header-rows: 1

   * - TON[3:0]
     - tt, 1.6 V, 27 C (ns)
     - ss_cold, 1.4 V, 0 C (ns)
     - ff_hot, 1.8 V, 70 C (ns)
   * - 0
     - 4.43
     - 5.77
     - 3.59
   * - 1
     - 5.61
     - 7.15
     - 4.58
   * - 2
     - 6.75
     - 8.47
     - 5.54
   * - 3
     - 7.83
     - 9.74
     - 6.45
   * - 4
     - 8.90
     - 10.95
     - 7.35
   * - 5
     - 10.02
     - 12.25
     - 8.30
   * - 6
     - 11.05
     - 13.45
     - 9.18
   * - 7
     - 12.11
     - 14.66
     - 10.05
   * - 8
     - 20.01
     - 23.72
     - 16.77
   * - 9
     - 21.09
     - 24.97
     - 17.69
   * - 10
     - 22.14
     - 26.19
     - 18.59
   * - 11
     - 23.15
     - 27.36
     - 19.43
   * - 12
     - 24.08
     - 28.42
     - 20.22
   * - 13
     - 25.14
     - 29.65
     - 21.12
   * - 14
     - 26.13
     - 30.77
     - 21.97
   * - 15
     - 27.14
     - 31.94
     - 22.81

The smallest step between adjacent codes is 0.93 ns at tt, 1.06 ns at ss_cold and 0.79 ns at ff_hot. At code 7 the on-time is 1.21 times its tt value at ss_cold and 0.83 times at ff_hot. Below about 1.29 V at ss_cold the on-time at code 7 leaves the 25% window around its tt value (15.06 ns at 1.3 V and 15.53 ns at 1.2 V, against 15.13 ns), which is listed in signoff/pending.

Comparator
----------

These figures come from the drawn comparator, extracted (capacitance only) and simulated in the comparator's own testbenches with the drawn reference and one-shot, by ``signoff sim signoff/straycoilcharger.toml BENCH --corner CORNER`` with the tripdelay, edges, inputstress, standby and mismatch benches (the last with 40 samples). The trip and release points are read on a triangle of plus and minus 150 mV at 30 mV/us through 50 ohm, and the smallest ring is the first amplitude of a ring growing by 1 mV a cycle after which CMP toggles every cycle. The trip-point spread is over 40 fixed-seed mismatch samples.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt, 1.6 V, 27 C
     - ss_cold, 1.4 V, 0 C
     - ff_hot, 1.8 V, 70 C
   * - Trip delay on a 0.3 V ring (ns)
     - 8
     - 6.88
     - 7.64
     - 6.29
   * - Trip point on the triangle (mV)
     -
     - -1.7
     - -2.9
     - -0.1
   * - Release point on the triangle (mV)
     -
     - +6.2
     - +4.9
     - +7.2
   * - Smallest ring that toggles CMP every cycle (mV)
     -
     - 13.5
     - 7.5
     - 18.5
   * - Extra CMP edges on the triangle and the growing ring
     - 0
     - 1
     - 1
     - 1
   * - Trip point over mismatch, mean and sigma (mV)
     -
     - -1.8, 1.7
     - -3.0, 1.6
     - -0.1, 1.8
   * - Samples with the trip point within 12 mV
     - 39 of 40
     - 40 of 40
     - 40 of 40
     - 40 of 40
   * - Supply current at rest with VC at 0 V (uA)
     - 8
     - 5.98
     - 4.93
     - 7.68
   * - Sense node lowest with 1.5 V peak on VC (V)
     - -0.15
     - -0.164
     - -0.177
     - -0.133
   * - Drop across the gain node's load with 1.5 V peak on VC (V)
     - 1.95
     - 1.74
     - 1.56
     - 1.89

The extra edge is a low pulse of about 7 ns on CMP at the first cycle of a growing ring that releases the comparator, and the sense node at tt and ss_cold falls below its limit. Both rows are open.

Sequencer
---------

The sequencer counts the falling edges of CMP, the comparator's recovery edge, and raises ARM at the (NCYC+1)-th edge for one cycle, after which the count restarts. With code 0 ARM stays high. READY low clears the count and ARM at once, so the first drain after READY rises follows NCYC+1 recovery edges, like every later one. Every falling edge that reaches the flip-flops is counted, so the extra low pulse of the comparator on a growing ring (see Comparator) is counted as a cycle and brings that drain one cycle forward.

``make logic`` runs two Icarus Verilog testbenches in tests/logic/, each on the RTL and on the gate-level netlist from ``make sequencer`` with the kit's functional cell models and unit delays. The self-checking bench compares ARM with a reference model of its own after every event on CMP and READY. It runs every code from 0 to 15, drops and restores READY at random counts, mid-phase and 1 ns either side of a CMP falling edge, and adds 7 ns low pulses inside the high phase, second falls 7 ns after the real one and cycles that never release. The reset test starts with every input and flip-flop unknown, holds READY low while CMP toggles through X, and then checks ARM over eight cycles.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - RTL and gates
   * - Failed checks of the self-checking bench (of 7330 on each)
     - 0
     - 0
   * - ARM samples unknown after reset (of 28 on each)
     - 0
     - 0

Layout
------

The comparator, one-shot and reference are drawn by layout/core.py (``make layout``) and pass the DRC and LVS of ``signoff run signoff/core.toml``. That DRC, the kit's manufacturing deck, checks npc around a contact on poly only inside the memory-core marker (areaid:core), and poly around it not at all, so tests/test_layout_contacts.py holds the kit's 0.1 um of npc (licon.15) and 0.05 um of poly (licon.8) around every contact on poly in the three drawn cells. The picture below is made from the GDS by ``make doc/core.png``. It shows, from left to right, the comparator, the one-shot and the reference, with the MIM capacitors on the right of each cell.

.. image:: core.png

The drawn cells measure 6153.7 um2 (comparator), 7682.9 um2 (one-shot) and 7954.4 um2 (reference), 21791 um2 in all. The sequencer, placed and routed by ``make flow``, takes a 50 x 50 um die (2500 um2), set by the platform's power straps rather than by its 26 cells. The half-bridge is not drawn. Its devices and its two 32 x 32 um MIM capacitors on LX take about 4300 um2 if nothing is stacked, an estimate from the device sizes and not a drawing, so the macro comes to about 28600 um2 before pads and the wiring between blocks. Every simulated figure of the half-bridge and the sequencer comes from their schematics.

Limitations
-----------

- The largest voltage across a 1.8-V device on LX is 1.94 V at ff_hot, 10 mV under the limit. It comes from the zero-current sense device, whose drain falls about 0.14 V below VSS as ON rises, while LX itself peaks at 1.87 V.
- On a ring that grows from zero, CMP gives one extra low pulse of about 7 ns at the first cycle that releases the comparator, at every corner, which the sequencer can count as an extra crossing.
- With 1.5 V peak on VC the comparator's sense node falls to -0.164 V at tt and -0.177 V at ss_cold, below the -0.15 V that its clamp is meant to hold.
- Below about 1.29 V at ss_cold the one-shot's on-time at code 7 runs more than 25% above its tt value. With code 15 and the zero-current stop this does not set the drain's length.
- VC swings about VSS, 0.72 to 0.75 V below it at 6.7 ohm and 0.87 to 0.92 V below it at 4.8 ohm while charging, so the specification's swing of the sensed node inside the rails is not met. Blocking LX from the coil with 1 nF and biasing VC from VMID kept VC inside the rails in simulation, but no comparator built for that input kept the trip delay at ss_cold under 8 ns on the extracted core.
- The net battery power misses the 140 uW stretch goal at tt.
- The power model jumps with tens of picoseconds of on-time near code 0 at 1.4 V, a result that has not been compared with transistors, so its code curve is not to be read below code 1.
