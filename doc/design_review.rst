Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Findings R1 to R11 come from that review, and C1 and C2 from a second reading of the plan and the specification. Each finding was worked through as a concrete case, and the plan was changed where the case held. The last column names the test or run that covers the finding. Severity is high where the case breaks a row of the specification and medium where it erodes a margin or a device limit.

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
     - Rows trip_error_yield and reference_spread on the mismatch bench.
   * - R2
     - The coil lifts LX past VBAT within 0.2 ns, and MO's drain diode then carries 5 to 11 mA for the rest of each dead time, 15 to 40 uW that the budget and the model left out.
     - high
     - MO turns on once LX has passed VBAT/2 (a sense inverter on LX gates the MO driver), MG after a fixed non-overlap. The budget has its own line, and the model takes the dead times from the half-bridge bench.
     - The charge bench, and the half-bridge bench, which prints both dead times and the body-diode conduction time at each corner. The model bench takes the dead times and the diode drop from its own half-bridge runs, and model_agreement holds it within 15% of the charge bench at tt and ss_cold.
   * - R3
     - A one-shot timed by C times a fixed threshold over the reference current stretches 1.3 to 1.9 times at ss_cold, past the point where the coil current reverses.
     - high
     - The threshold is the reference current through a string of the reference's own resistor unit, so the on-time is an R times C product. The timing capacitor is gate oxide held in inversion, which leaves the resistor as the only corner term.
     - The charge bench at every corner (net_power_corners), and rows oneshot_monotonic and oneshot_spread on the one-shot bench, which prints every code at each corner.
   * - R4
     - With the EMF gone and NCYC = 1, fixed drains reverse the coil current, and the receiver settles into drains at 4.5 MHz that draw about 100 uW from the battery.
     - high
     - A zero-current detector in the half-bridge ends the one-shot's pulse when the coil current reaches zero, once LX has passed VBAT, and a drain that never passes VBAT is given up.
     - Rows link_loss_drains and link_loss_current on the link-loss bench, and standby_current on the no-link bench, every corner.
   * - R5
     - Built from kit figures, MG, MO and the switched charge leave the 100 uW row without margin at a drain every 2 cycles.
     - high
     - A drain every 3 cycles (NCYC = 2), MG at 1200 um (0.72 ohm at tt) and MO at 400 um (13 ohm at tt), both from kit figures.
     - Row net_power_typical on the charge bench.
   * - R6
     - A model without the controller draw and the dead times reads 23 to 39% high, and the closed-form skip loss doubles the loss, so agreement would rest on two cancelling errors.
     - high
     - The model steps the tank cycle by cycle and takes the controller current and dead times from block runs.
     - The model bench and its row model_agreement at tt and ss_cold. The model's controller current comes from a run of the reference, comparator, one-shot and sequencer on a driven ring, and the tank is stepped interval by interval.
   * - R7
     - A one-shot latch that wakes up firing holds MO on and MG off until the reference starts, so LX steps with the tank in series and VC rings to about -2.3 V.
     - medium
     - READY holds the one-shot latch and the sequencer in reset.
     - The startup bench, and row first_drain_latched on the startlatch bench, which starts with the latch forced set.
   * - R8
     - Between the coil lifting LX and MO turning on, LX sits at VBAT plus a diode drop, about 2.6 V at ff_hot, across MG's drain.
     - medium
     - The adaptive MO turn-on of R2 and the zero-current stop of R4.
     - Rows lx_device_stress and lx_device_stress_low_esr on the charge bench (see D2 and D9).
   * - R9
     - At 0.74 uA a first stage with a 20 kohm input resistor and 15 to 25 fF on its gain node takes 4.9 to 8.3 ns at ss_cold on a 0.3 V tank.
     - medium
     - Up to 8 uA for the comparator, a light gain node, and a second stage that drives both ways.
     - Row trip_delay on the tripdelay bench, with the drawn comparator extracted.
   * - R10
     - A fine maximum time step of 10 ps over 20 us forces two million points and overruns the CI budget.
     - medium
     - No deck sets a maximum time step.
     - The CI time printed by .ci/run.
   * - R11
     - VC swings about the average of LX, to -0.7 V at 6.7 ohm and -1.45 V ringing free at 4.8 ohm, and a pad diode to VSS on VC would clamp the tank.
     - medium
     - The VC pad must have no diode to VSS. The comparator's input resistor is poly over field oxide.
     - Rows vc_inside_rails and vc_inside_rails_low_esr, which stay open because VC falls 0.72 to 0.92 V below VSS. ``make esr`` records VC's extremes in doc/esr_sweep.csv.
   * - C1
     - At VBAT = 1.8 V and -1.45 V on VC the common-gate device's source clamps at a junction drop below ground, the gain node follows, and the PMOS load and the next gate see about 2.4 V.
     - high
     - An NMOS clamp after the series resistor, enabled once the comparator has tripped, holds the source node above -0.15 V, with an idle copy in the reference branch.
     - Rows input_clamp and input_overstress on the inputstress bench, with a 1.5 V peak on VC at every corner.
   * - C2
     - Each corner has its own battery voltage, so a code chosen per voltage can silently become a code per corner and hide a one-shot that runs long or short.
     - high
     - Each voltage's code is chosen at tt and 27 C and frozen in the decks, with one L_R, C_R and NCYC for every corner. The crossing of ff at 1.4 V and 70 C runs with the 1.4 V code.
     - The code table in benches/pins.inc, shared by the charge and startup benches, and the row net_power_fast_low_battery.

Review of the first cut
-----------------------

The first cut was reviewed against the limits after it met every transistor row at tt, ss_cold and ff_hot on the schematic (D1 to D8), and the fixes were read again for what they break (D9 to D13). Each finding was shown by a simulation of the first cut. Where the fix is not met yet, signoff/pending holds the row with its best figure.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - With the EMF stepped to zero the battery keeps the tank ringing at 0.25 to 0.30 V peak, a drain follows every third cycle, and the battery loses 80 to 100 uW.
     - high
     - A drain ends at the coded on-time or at zero coil current, whichever comes first, and a drain whose LX never rises past VBAT ends with MG closed, so a decaying ring stops being drained. The drain after a given-up one is refused with MG held closed, so a ring too weak to charge costs MG's gate charge at most on every other drain.
     - Rows link_loss_drains and link_loss_current on the link-loss bench, every corner.
   * - D2
     - LX rises to 2.5 to 2.8 V for about 0.2 ns at both edges of every drain, across MG's drain and the LX sense gate.
     - high
     - MO is turned on while LX is still rising (the LX sense threshold near 0.6 V and a skewed MO driver), 4.1 pF of MIM on LX slows the coil's lift of LX, and the zero-current stop ends each drain with a small reverse current that pulls LX down in the second dead time.
     - Rows lx_device_stress (6.7 ohm) and lx_device_stress_low_esr (4.8 ohm) on the charge bench, every corner.
   * - D3
     - The systematic trip offset (+7.6 mV at tt, +13.1 mV at ff_hot) puts 2 of 40 samples at tt and 26 of 40 at ff_hot outside the 12 mV window.
     - high
     - Cascodes hold the sense and reference drains at the same voltage, so the matched pair needs no ratio trim.
     - Rows trip_error_yield (ss_cold), trip_error_yield_tt and trip_error_yield_ff_hot on the mismatch bench, 40 samples each.
   * - D4
     - A fixed-gate input clamp gives 40 to 50 mV of hysteresis and extra CMP edges on a slow triangle.
     - medium
     - The clamp is switched by its own detector on the sense node, so it carries no current near the trip point.
     - Row extra_edges on the edges bench (slow triangle and growing ring through 50 ohm), every corner. The bench also prints the trip and release points and the smallest ring that toggles CMP every cycle.
   * - D5
     - With no link the battery supplies 20.5 uA at ff_hot, 7 uA of it into the off MO.
     - medium
     - MO is l = 0.18 um, which leaks 25 nA at ff_hot against 6.3 uA for the first cut's 0.15 um, and the comparator rests within its 8 uA budget in either state.
     - Row standby_current on the no-link bench and comparator_rest_current on the standby bench, every corner.
   * - D6
     - READY is a timer only and rises at 0.73 to 0.93 V on a 1 ms battery ramp, before the reference has started.
     - medium
     - READY also waits for VCTL to pass a threshold between 1.05 V and 1.3 V.
     - Row ready_supply on the readyramp bench, every corner.
   * - D7
     - The mismatch case that started at +60 mV missed its trip in 2 of 40 samples and was moved instead of kept.
     - medium
     - The +60 mV start is kept as a case of its own.
     - Row first_trip_from_60mv on the mismatch60 bench, 40 samples at tt.
   * - D8
     - The trip delay at ss_cold was 6.61 ns on the schematic, 1.21 times short of 8 ns before wiring.
     - medium
     - More bias and a light gain node in the comparator, and a short gain node in the drawing.
     - Row trip_delay on the tripdelay bench with the drawn comparator extracted, every corner.
   * - D9
     - At ff_hot and 4.8 ohm a drain starts at 14.3 mA, and LX sits at 1.97 V through MO for the first nanosecond.
     - high
     - MO is 560 um at l = 0.18 um, 6.4 ohm at ff_hot, so LX stays under 1.95 V with 14 mA flowing at the start of a drain at 4.8 ohm.
     - Row lx_device_stress_low_esr on the charge bench.
   * - D10
     - A zero-current detector that opens MO alone leaves LX floating for 5.5 ns, and it rings below ground into MG's drain junction.
     - high
     - The detector drives STOP, which ends the one-shot's pulse, so MG closes after the usual non-overlap.
     - The half-bridge bench (dead times and body-diode time) and the device-stress rows.
   * - D11
     - A level compare of LX against VBAT reads reverse current through the whole armed cycle and would block every drain.
     - high
     - The detector is enabled only once LX has passed VBAT within the drain.
     - The net_power rows and the link-loss rows together.
   * - D12
     - A fixed-gate clamp strong enough for -0.15 V carries 4 to 8 uA at the trip point and reopens the input overstress.
     - high
     - The clamp stays switched, released by its own detector near -0.1 V on the sense node.
     - Rows input_clamp and input_overstress on the inputstress bench, extra_edges and trip_delay.
   * - D13
     - The revisions' costs were not in the power budget, and together could take ff_hot to about 71 uW.
     - medium
     - Each fix's cost is measured on the charge bench and recorded in the datasheet's power budget, and the cheapest means is kept.
     - The net_power rows and the budget table of the datasheet.
