# STRAYCOILCHARGER

STRAYCOILCHARGER is a SKY130 hard macro that charges the battery of an implanted pressure or glucose microsensor from a weak 6.78 MHz inductive link. An off-chip series tank rings while the ground switch of an on-chip half-bridge is closed. At a falling zero crossing of the tank capacitor voltage VC, where the coil current peaks, a one-shot opens the ground switch and closes the battery switch for a coded on-time, so the coil current is drained into the battery. A drain follows every NCYC+1 tank cycles, and the comparator that finds the crossing runs every cycle, so the receiver never stops to resynchronise.

```
               off chip                     |  STRAYCOILCHARGER
                                            |
   battery ---+-----------------------------+-- VBAT ---> halfbridge
              |                             |             MO, 560 um PMOS to VBAT
             1 uF                           |             MG, 1200 um NMOS to VSS
              |                             |             zero-current stop
             VSS                            |                |        ^ ON
                                            |                |        |
      +-------------------------------------+-- LX ----------+        |
      |                                     |                         |
     L_R   1.5 uH                           |                         |
     ESR   4.8 to 6.7 ohm                   |                         |
     EMF   118 mV peak, 6.78 MHz            |                         |
      |                                     |                         |
      +-------------------------------------+-- VC ---> comparator --CMP--> oneshot <-- TON[3:0]
      |                                     |              ^ IBCMP   |      ^    ^
     C_R   395 pF                           |          reference ----|-IBOS-+    |
      |                                     |              | READY   v           |
     VMID  VBAT/2, decoupled to VSS         |              +----> sequencer --ARM-+
                                            |                        ^ NCYC[3:0]
```

The coil is the only DC path of VC, and it returns to LX, which sits at ground except during a drain. VC therefore swings about ground, to about -0.7 V at 6.7 ohm, and the pad that carries VC must have no diode to VSS. The specification asks for the sensed node to swing symmetrically inside the rails about VMID, and this design does not meet that. VC falls 0.72 to 0.92 V below VSS while charging.

## Results

The comparator, one-shot and reference are drawn by layout/core.py (`make layout`) and pass DRC and LVS in `signoff run signoff/core.toml`. Every bench of signoff/straycoilcharger.toml simulates their extraction (capacitance only), with the half-bridge and the sequencer from their schematics. The table below comes from `signoff sim signoff/straycoilcharger.toml BENCH --corner CORNER` runs of the design as committed. Only its last row comes partly from the model, whose figures are from the model bench's runs in `make model-sweeps` at each corner. The sequencer's logic bench and reset test read 0 failed checks and 0 unknown outputs (`make logic`), and its routed timing is in the section on its flow below. `make test` runs the same benches in `signoff run`, which prints its own table. The datasheet in doc/datasheet.rst gives more figures and says which run made each.

| cell | area (um2), from `signoff run signoff/core.toml` |
| --- | --- |
| comparator | 6153.7 |
| oneshot | 7682.9 |
| reference | 7954.4 |

| figure | limit | tt, 1.6 V, 27 C | ss_cold, 1.4 V, 0 C | ff_hot, 1.8 V, 70 C |
| --- | --- | --- | --- | --- |
| net battery power at 6.7 ohm (uW) | 100 at tt, 65 at every corner | 111.2 | 99.8 | 91.5 |
| net battery power with a 1.3 V battery (uW) | 65 (stretch) | 103.4 | 90.0 | 107.8 |
| controller current, sequencer included (uA) | 20 at tt | 14.6 | 11.5 | 22.1 |
| comparator trip delay on a 0.3 V ring, extracted (ns) | 8 | 6.88 | 7.64 | 6.29 |
| first drain after the start of a 5 us battery ramp (us) | 20 | 9.05 | 10.82 | 7.72 |
| reference within 5% of its final current (us) | 15 | 4.40 | 5.18 | 4.25 |
| trip point within 12 mV, 40 mismatch samples | 39 of 40 at ss_cold (own rows at tt and ff_hot) | 40 of 40 | 40 of 40 | 40 of 40 |
| largest voltage on a 1.8-V device on LX, 6.7 and 4.8 ohm (V) | 1.95 (own row) | 1.72, 1.72 | 1.72, 1.88 | 1.94, 1.94 |
| battery current after a loss of the link (uA) | 20 (own row) | 12.2 | 13.9 | 17.9 |
| battery current with no link (uA) | 20 (own row) | 10.0 | 7.9 | 15.0 |
| VC's closest approach to a rail while charging, 6.7 and 4.8 ohm (V) | 0 (own rows) | -0.73, -0.89 | -0.75, -0.92 | -0.72, -0.87 |
| comparator sense node with 1.5 V peak on VC (V) | -0.15 (own row) | -0.164 | -0.177 | -0.133 |
| extra CMP edges on a growing ring | 0 (own row) | 1 | 1 | 1 |
| net battery power, model against the charge bench (uW) | 15% apart at tt and ss_cold | 112.4 against 111.2, +1.1% | 99.5 against 99.8, -0.2% | 93.4 against 91.5, +2.0% |

A fast part at 1.4 V and 70 C, with the code used at every voltage, delivers 109.6 uW (own row). The net battery power is measured at the VBAT and VCTL pins over 12 tank cycles after 2 us of settling, and does not include the 0.8 uA of the VMID divider in the testbench. The rows that hold VC inside the rails, the sense-node and extra-edge rows and the 140 uW stretch goal are not met. These are listed in [signoff/pending](signoff/pending).

## Use

You need the SKY130 PDK under `$PDK_ROOT` (sky130A), ngspice, Yosys with `read_slang`, Icarus Verilog, OpenROAD and OpenROAD-flow-scripts (ORFS) under `$FLOW_HOME`, Python 3 with pytest (and matplotlib for `make sweep`), and `signoff`, the sign-off command installed on the design machines. `signoff` is the project's sign-off: it runs the benches at every corner and judges each figure against the specification's limits. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failure is listed in signoff/pending.

| command | what it does |
| --- | --- |
| `make charge` | synthesises the sequencer, runs the charge bench at tt and prints the net battery power |
| `make logic` | synthesises the sequencer and runs its self-checking bench and reset test in Icarus Verilog, on the RTL and on the gate-level netlist |
| `make test` | builds everything from source, runs the pytest tests, then `signoff run` on every configuration in signoff/ |
| `make layout` | draws the comparator, one-shot and reference into build/gds |
| `make flow` | places and routes the sequencer with ORFS in build/flow and prints its worst setup and hold slack and its route violations (about 2 minutes) |
| `make crossings` | runs each block's shortest bench at the crossings of the specification's ranges that the three corners leave out, and records every result, failures too, in doc/crossings.csv |
| `make esr` | runs the charge bench at 4.8, 5.4, 6.1 and 6.7 ohm of coil ESR at each corner and records every point, failures too, in doc/esr_sweep.csv |
| `make points` | runs the charge bench at tt at codes 4 and 8 (1.4, 1.6 and 1.8 V) and at NCYC 1 and 5, the transistor points beside the model's curves, into doc/points_code.csv and doc/points_cycles.csv |
| `make model-sweeps` | runs the model bench at tt (1.4, 1.6 and 1.8 V), ss_cold and ff_hot and the one-shot bench at tt, then steps the model over the ESR, the code, the cycle count and the EMF, into doc/model_*.csv and the datasheet's curves (about 20 minutes on 8 cores) |
| `make doc/core.png` | pictures the drawn core for the datasheet |
| `make sweep` | sweeps the on-time code, the supply and C_R on the charge bench at tt (about 15 minutes on 8 cores) and records the results in doc/ |

`.ci/run` installs what the build needs and calls `make test`.

## Sequencer flow

The sequencer is placed and routed by the stock ORFS flow on the sky130hd platform, read in as SystemVerilog through Yosys's slang front end. scripts/flow.py runs it in build/flow, or in the run folder of the `flow` bench under `signoff`, and never writes into `$FLOW_HOME`. The die is fixed at 50 x 50 um, because a smaller core leaves no room for the platform's met5 straps.

The clock is `cmp` at 147.49 ns (6.78 MHz), and every register steps on its falling edge. `ncyc`, `ready` and `arm` are timed from that edge with a budget of 20% of the period outside the block for setup and none for hold. Inputs are driven by a sky130_fd_sc_hd__inv_2, which is close to the comparator's output stage, and `arm` carries 10 fF for the one-shot's ARM gate. READY is asynchronous to `cmp`, so its input delay only checks recovery and removal over the reset net inside the block. A release that lands within that window of a real falling edge can still move the first count by one cycle. Cells and nets are derated by 5% in both directions (0.95 early, 1.05 late).

The flow repairs the design at two corners. The slow one is ss at 1.40 V and -40 C, because at 1.40 V the cells are slower cold than at 100 C (111.70 against 113.21 ns of setup slack on the routed block when the corners were chosen). The fast one is ff at 1.95 V and -40 C, which left less hold slack than ff at 100 C (0.269 against 0.281 ns) when the corners were chosen. After routing, the script times the final layout with the flow's extracted parasitics in one OpenROAD session per corner, each with its own Liberty alone, and reports the worst of the two. The parasitics come from the platform's single set of OpenRCX rules, so wire spread is covered only by the net derate. The block is 50 um across, so its wires add little delay next to the margins below.

| figure | limit | slow (ss, 1.40 V, -40 C) | fast (ff, 1.95 V, -40 C) |
| --- | --- | --- | --- |
| worst setup or recovery slack (ns) | 0 | 111.80 | 117.01 |
| worst hold or removal slack (ns) | 0 | 1.601 | 0.267 |

The worst hold path at the fast corner runs from the `arm` register to the count. The flow's hold repair has put delay cells on the inputs, whose hold budget is zero. The detailed router leaves no violations (limit 0). `make flow` gave these figures, and `signoff sim signoff/straycoilcharger.toml flow --corner tt` runs the same script in 1.5 to 2.5 minutes.

## Model

The model in model/ predicts the net battery power from the tank and from figures of the blocks, and is compared with the whole receiver at each corner by the model bench. It steps the tank from a cold start through each interval of a drain period: the ring with MG closed, the first dead time with LX lifted by the coil on its own capacitance (or clamped by a body diode), the drain through MO into VBAT, its end at zero coil current after the stop delay or at the coded on-time, and the second dead time, after which MG discharges LX. Every interval is a linear system, including the EMF as a sine and cosine pair, so it is stepped exactly by its matrix exponential (Inductively Coupled CMOS Power Receiver for Embedded Microsensors, chapter 4, section 4.1, for the intervals and chapter 5, section 5.2.2, Nonlinear Loss, for the growth of the ring from cycle to cycle, which the model steps directly instead of using the closed-form skip loss). The comparator's input clamp loads VC as a conductance below a knee voltage. The battery power is averaged over 12 whole drain periods once the drains have settled, and the gate and driver charge per drain, the controller current and the half-bridge's idle current are then subtracted. The comparator trips after its delay, moved by its trip point over the slope of VC, and its noise, an estimate from .noise, becomes a timing jitter over which the power is averaged by five Gauss-Hermite points.

You can run the model alone with `python3 -m model predict`, giving every parameter below in SI units. None has a default, and a missing, negative or unparsable value stops it with an error. Write a negative trip point as `--offset=-2e-3`, because the command line would otherwise read it as an option.

| parameter | unit | meaning |
| --- | --- | --- |
| `--inductance` | H | coil inductance L_R |
| `--capacitance` | F | tuning capacitance C_R, with the wire load on VC |
| `--esr` | ohm | coil series resistance |
| `--emf` | V | peak induced EMF |
| `--frequency` | Hz | link frequency |
| `--vbat` | V | battery voltage |
| `--r-mg`, `--r-mo` | ohm | on-resistance of MG and MO |
| `--c-lx` | F | capacitance on LX |
| `--switched-charge` | C | charge drawn from VBAT in each drain beyond MO's own current (gates and drivers) |
| `--dead-on`, `--dead-off` | s | MG open to MO closed, and MO open to MG closed |
| `--diode-drop` | V | body-diode drop at the coil current |
| `--trip-delay` | s | falling zero crossing of VC to MG opening, with the trip point's share taken out |
| `--offset` | V | comparator trip point, positive when it trips above zero |
| `--noise` | V | input-referred rms noise of the comparator, an estimate from .noise |
| `--on-time` | s | longest drain from MG opening, set by the code |
| `--stop-delay` | s | zero coil current to MO opening |
| `--controller-current` | A | controller supply current |
| `--idle-current` | A | half-bridge current from VBAT with MG closed |
| `--input-conductance`, `--input-knee` | S, V | comparator input clamp on VC, a conductance below the knee voltage |
| `--cycles` | | NCYC, a drain every NCYC+1 falling crossings of VC |

The model bench (`python3 -m model bench`, run by signoff at each corner) takes every parameter from block runs at that corner on the netlist that signoff supplies: a free ring and a single drain of the half-bridge on the tank (resistances, LX capacitance, dead times, stop delay, and the gate and driver charge as the battery's charge less MO's current), the switches' drain junctions, the comparator's trip point on a slow ramp, which also fires the one-shot for its on-time at code 15, a .noise run of the comparator at its steepest point, and the reference, comparator, one-shot and sequencer on a ring driven at the slope of VC that the model predicts (controller current, trip delay to ON and the input clamp). It then runs benches/charge.sp at the same corner, with only its includes pointed at that netlist, and prints `model_power_uw`, `transistor_power_uw`, `power_error_pct` (magnitude), `power_error_signed_pct` and the parameters.

The table comes from the model bench's runs in `make model-sweeps` (`signoff sim signoff/straycoilcharger.toml model` at each corner).

| figure | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| model, net battery power (uW) | 112.4 | 99.5 | 93.4 |
| transistors, charge bench (uW) | 111.2 | 99.8 | 91.5 |
| error (%), limit 15 at tt and ss_cold | +1.1 | -0.2 | +2.0 |

The comparator's input clamp is the term that an ideal tank leaves out. Below about -35 mV on VC it holds the sense node through the series resistor, so it loads the tank with about 0.19 mS on every negative half-cycle and costs about 15 uW. Without it the model read 6.9% high at tt. The bench takes about 9 minutes at each corner, most of it the charge run. The controller current is taken with the one-shot's pulses ended by the half-bridge, as in the top level. Held for the whole code 15 on-time they drew 15.6 uA at tt against the charge bench's 14.35 uA.

## Pins

| pin | direction | function |
| --- | --- | --- |
| VBAT | power | battery positive, receives the drain current and supplies the gate drivers |
| VCTL | power | controller supply (reference, comparator, one-shot, sequencer), tied to VBAT outside the macro |
| VSS | ground | common ground and the return of MG |
| LX | inout | switch node, to the coil |
| VC | input | sensed tank node, between the coil and C_R; the pad must have no diode to VSS |
| TON[3:0] | input | on-time code, the longest a drain may last (15 in the application circuit) |
| NCYC[3:0] | input | a drain every NCYC+1 tank cycles |

## Files

| path | contents |
| --- | --- |
| cells/ | one SPICE subcircuit for each block and the top level straycoilcharger.spice |
| rtl/sequencer.sv | the sequencer, synthesised onto sky130_fd_sc_hd by `make sequencer` |
| scripts/logic.py | runs the sequencer's testbenches on the RTL and the gate-level netlist (`make logic`) |
| scripts/netlist2spice.py | converts the gate-level netlist to a transistor-level subcircuit |
| flow/ | the sequencer's ORFS configuration, constraints and per-corner timing script |
| scripts/flow.py | runs ORFS on the sequencer and reads its timing and route reports |
| benches/ | ngspice testbenches, one for each bench of the sign-off configuration |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the datasheet, the design review, the design failures, and the tuning sweep's results and plot (written by `make sweep`) |
| layout/core.py | the script that draws the comparator, one-shot and reference |
| crossings/ | the corners of the crossings run |
| model/ | the Python power model, its waveform measurements, its command line and the model bench |
| tests/ | pytest tests of the converter, the logic bench, the flow script's reading of its reports the sweeps' reading of signoff output and the model, the npc and poly margins around the drawn cells' contacts on poly, the sequencer's Icarus testbenches in tests/logic/, and the planted faults |
