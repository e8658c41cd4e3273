Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Findings R1 to R11 come from that review, and C1 and C2 from a second reading of the plan and the specification. Each finding was worked through as a concrete case, and the plan was changed where the case held. The last column says which test or run covers the finding and whether that test exists yet. Severity is high where the case breaks a row of the specification and medium where it erodes a margin or a device limit.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_cold a weak-inversion reference on high-resistance poly runs 0.74 to 0.81 of its tt current before any mismatch, so a 25% window around the tt value fails most samples.
     - high
     - Nominal is the mismatch-free value at ss_cold. The Monte Carlo requirement is split into a trip yield (39 of 40 samples within 12 mV) and a reference spread (sigma over mean under 10%), which together are stricter than the joint 95%.
     - Rows trip_error_yield and reference_spread on the mismatch bench (exists).
   * - R2
     - The coil lifts LX past VBAT within 0.2 ns, and MO's drain diode then carries 5 to 11 mA for the rest of each dead time, 15 to 40 uW that the budget and the model left out.
     - high
     - MO turns on once LX has passed VBAT/2 (a sense inverter on LX gates the MO driver), MG after a fixed non-overlap. The budget has its own line, and the model takes the dead times from the half-bridge bench.
     - The charge bench (exists). The half-bridge bench prints both dead times and the diode conduction time at each corner (exists). The model is not built yet.
   * - R3
     - A one-shot timed by C times a fixed threshold over the reference current stretches 1.3 to 1.9 times at ss_cold, past the point where the coil current reverses.
     - high
     - The threshold is the reference current through a string of the reference's own resistor unit, so the on-time is an R times C product. The timing capacitor is gate oxide held in inversion, which leaves the resistor as the only corner term.
     - The charge bench at every corner (net_power_corners, exists). A committed one-shot bench printing every code at each corner is not built yet.
   * - R4
     - With the EMF gone and NCYC = 1, fixed drains reverse the coil current, and the receiver settles into drains at 4.5 MHz that draw about 100 uW from the battery.
     - high
     - A zero-current detector in the half-bridge ends the one-shot's pulse when the coil current reaches zero, once LX has passed VBAT, and a drain that never passes VBAT is given up.
     - Rows link_loss_drains and link_loss_current on the linkloss bench, and standby_current on the nolink bench (exist).
   * - R5
     - Built from kit figures, MG, MO and the switched charge leave the 100 uW row without margin at a drain every 2 cycles.
     - high
     - A drain every 3 cycles (NCYC = 2), MG at 1200 um (0.72 ohm at tt) and MO at 400 um (13 ohm at tt), both from kit figures.
     - Row net_power_typical on the charge bench (exists).
   * - R6
     - A model without the controller draw and the dead times reads 23 to 39% high, and the closed-form skip loss doubles the loss, so agreement would rest on two cancelling errors.
     - high
     - The model steps the tank cycle by cycle and takes the controller current and dead times from block runs.
     - Not built yet (model_agreement is listed in signoff/pending).
   * - R7
     - A one-shot latch that wakes up firing holds MO on and MG off until the reference starts, so LX steps with the tank in series and VC rings to about -2.3 V.
     - medium
     - READY holds the one-shot latch and the sequencer in reset.
     - The startup bench (exists). A start with the latch forced set is not run yet.
   * - R8
     - Between the coil lifting LX and MO turning on, LX sits at VBAT plus a diode drop, about 2.6 V at ff_hot, across MG's drain.
     - medium
     - The adaptive MO turn-on of R2 and the zero-current stop of R4.
     - Rows lx_device_stress and lx_device_stress_low_esr on the charge bench, the largest voltage across any 1.8-V device on LX at 6.7 and 4.8 ohm (exist). The ESR sweep is not built yet.
   * - R9
     - At 0.74 uA a first stage with a 20 kohm input resistor and 15 to 25 fF on its gain node takes 4.9 to 8.3 ns at ss_cold on a 0.3 V tank.
     - medium
     - Up to 8 uA for the comparator, a light gain node, and a second stage that drives both ways.
     - Row trip_delay on the tripdelay bench (exists, schematic). The extracted core is not drawn yet.
   * - R10
     - A fine maximum time step of 10 ps over 20 us forces two million points and overruns the CI budget.
     - medium
     - No deck sets a maximum time step.
     - The CI time printed by .ci/run.
   * - R11
     - VC swings about the average of LX, to -0.7 V at 6.7 ohm and -1.45 V ringing free at 4.8 ohm, and a pad diode to VSS on VC would clamp the tank.
     - medium
     - The VC pad must have no diode to VSS. The comparator's input resistor is poly over field oxide.
     - The charge bench prints the extremes of VC (exists). The ESR sweep is not built yet.
   * - C1
     - At VBAT = 1.8 V and -1.45 V on VC the common-gate device's source clamps at a junction drop below ground, the gain node follows, and the PMOS load and the next gate see about 2.4 V.
     - high
     - An NMOS clamp after the series resistor, enabled once the comparator has tripped, holds the source node above -0.15 V, with an idle copy in the reference branch.
     - Rows input_clamp and input_overstress on the inputstress bench, with a 1.5 V peak on VC at every corner (exist).
   * - C2
     - Each corner has its own battery voltage, so a code chosen per voltage can silently become a code per corner and hide a one-shot that runs long or short.
     - high
     - Each voltage's code is chosen at tt and 27 C and frozen in the decks, with one L_R, C_R and NCYC for every corner. The crossing of ff at 1.4 V and 70 C runs with the 1.4 V code.
     - The code table in benches/pins.inc, shared by the charge and startup benches, and the row net_power_fast_low_battery (exist).
