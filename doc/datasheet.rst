STRAYCOILCHARGER datasheet
==========================

STRAYCOILCHARGER charges a 1.4 to 1.8 V battery from a 6.78 MHz inductive link through an off-chip series tank. The ground switch MG holds LX at VSS while the tank rings. Every NCYC+1 cycles, at the falling zero crossing of VC, the one-shot opens MG and closes the battery switch MO for the coded on-time, and the coil current flows into the battery. Every figure on this page is from schematic simulation in ngspice with the kit's models, junction areas and estimated wire loads. No block is drawn yet, so none comes from an extracted layout, and none comes from the model, which is not built yet.

Application circuit
-------------------

Connect the coil between LX and the tuning capacitor C_R, and C_R to VMID. VC is the node between the coil and C_R. Decouple VMID to VSS and bias it at half the battery (the testbenches use 1 Mohm from VBAT, 1 Mohm to VSS and 1 uF). Tie VCTL to VBAT next to the battery. The VC pad must have no diode to VSS, because VC swings about 0.7 V below ground at 6.7 ohm and about 1.45 V below ground when the tank rings free at 4.8 ohm.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
     - Note
   * - L_R
     - 1.5 uH
     - Q of 9.5 at 6.7 ohm
   * - C_R
     - 385 pF
     - free resonance at 6.62 MHz, 2.4% below the link (see Tuning)
   * - NCYC[3:0]
     - 2
     - a drain every 3 tank cycles
   * - TON[3:0] at 1.4 V
     - 5
     - chosen at tt, the same at every corner
   * - TON[3:0] at 1.6 V
     - 4
     - chosen at tt, the same at every corner
   * - TON[3:0] at 1.8 V
     - 4
     - chosen at tt, the same at every corner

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
     - 144.3
     - 138.5
     - 113.7
   * - Ideality index
     -
     - 0.56
     - 0.53
     - 0.44
   * - Net battery power with a 1.3 V battery (uW)
     - 65 (stretch)
     - 140.4
     - 133.8
     - 122.1
   * - Controller current, sequencer included (uA)
     - 20 at tt
     - 12.4
     - 10.2
     - 15.7
   * - Comparator trip delay on a 0.3 V ring (ns)
     - 8
     - 5.78
     - 6.61
     - 4.95
   * - First drain after the start of a 5 us battery ramp (us)
     - 20
     - 9.64
     - 11.11
     - 8.46
   * - Reference within 5% of its final current (us)
     - 15
     - 5.11
     - 5.78
     - 4.31
   * - VC lowest and highest while charging (V)
     -
     - -0.66, 0.71
     - -0.62, 0.68
     - -0.69, 0.73
   * - LX highest while charging (V)
     -
     - 2.70
     - 2.52
     - 2.69

These figures come from ``signoff run signoff/straycoilcharger.toml``, on the schematic. At ss_cold, 40 of 40 mismatch samples trip within 12 mV of zero, and the reference current's sigma over mean is 0.022. A fast part at 1.4 V and 70 C with the 1.4 V code delivers 125.7 uW.

The ideality index is the net battery power over the 260 uW that the 118 mV EMF offers a matched load at 6.7 ohm.

Tuning
------

The codes and C_R were chosen with the charge bench at tt by ``make sweep``, which records every point, failures too, in doc/tuning_codes.csv and doc/tuning_ctune.csv and plots them in doc/tuning.png (schematic).

.. image:: tuning.png

Each voltage takes the code with the highest power at tt. At 1.6 V codes 4 and 5 differ by 0.03 uW, and the shorter code 4 is used, because the one-shot runs up to 17% long at ss_cold. A tank tuned exactly to 6.78 MHz (367 pF) gives 136 uW at 1.6 V and code 4, against 144 uW at 385 pF. The sweep shows the optimum, and its cause was not analysed.

The one-shot's on-time is about 3 ns plus 1.05 ns per code step at tt for codes 4 and above, measured on a one-shot bench with an ideal 1 uA bias that is not part of the sign-off benches. At code 7 it is 1.17 times the tt value at ss_cold and 0.77 times at ff_hot.

Comparator
----------

These figures come from the drawn comparator, extracted (capacitance only) and simulated in the comparator's own testbenches with the drawn reference and one-shot. The trip and release points are read on a triangle of plus and minus 150 mV at 30 mV/us through 50 ohm, and the smallest ring is the first amplitude of a ring growing by 1 mV a cycle after which CMP toggles every cycle. The trip-point spread is over 40 fixed-seed mismatch samples.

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

Area
----

The drawn cells measure 6153.7 um2 (comparator), 7582.5 um2 (one-shot) and 7954.4 um2 (reference), as ``signoff run signoff/core.toml`` prints them. The half-bridge and the sequencer are not drawn yet.

Limitations
-----------

- There is no reverse-current detector yet. After a loss of the link, fixed drains can return charge to the tank.
- LX rises to about 2.7 V for a fraction of a nanosecond at each drain edge, while the coil lifts it onto MO's drain diode before MO turns on. The time above 1.95 V is not measured yet.
- The comparator's systematic trip point is +7 mV at tt and +9 mV at ff_hot (about -1 mV at ss_cold), so its mismatch margin is smallest at the fast corners, where no Monte Carlo run is made.
