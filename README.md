# STRAYCOILCHARGER

STRAYCOILCHARGER is a SKY130 hard macro that charges the battery of an implanted pressure or glucose microsensor from a weak 6.78 MHz inductive link. An off-chip series tank rings while the ground switch of an on-chip half-bridge is closed. At a falling zero crossing of the tank capacitor voltage VC, where the coil current peaks, a one-shot opens the ground switch and closes the battery switch for a coded on-time, so the coil current is drained into the battery. A drain follows every NCYC+1 tank cycles, and the comparator that finds the crossing runs every cycle, so the receiver never stops to resynchronise.

```
              off chip                    |  STRAYCOILCHARGER
                                          |
   VBAT o----------+----------------------+-- VBAT ---+-----------------+
                   |                      |           |  halfbridge     |
                 1 uF          L_R  ESR   |          MO (400 um PMOS)   |
                   |    +--UUU--/\/\--(~)-+-- LX -----+                 |
   VMID o--+--C_R--+ VC |              EMF|          MG (1200 um NMOS)  |
           |            |                 |           |  adaptive dead  |
         1 uF           +-----------------+-- VC      |  time           |
           |                              |   |      VSS          ON    |
          VSS                             |   v                   ^     |
                                          | comparator --CMP--> oneshot |
                                          |   ^ IBCMP      |       ^ ^  |
                                          | reference -----|-IBOS--+ |  |
                                          |   | READY      v         |  |
                                          |   +-------> sequencer --ARM |
                                          |              ^ NCYC[3:0]    |
                                          |  TON[3:0] ---> oneshot      |
```

The coil is the only DC path of VC, and it returns to LX, which sits at ground except during a drain. VC therefore swings about ground, to about -0.7 V at 6.7 ohm, and the pad that carries VC must have no diode to VSS.

## Results

All figures are from schematic simulations in ngspice with the kit's models, estimated wire loads and junction areas, made by `signoff sim signoff/straycoilcharger.toml BENCH --corner CORNER` or by `make test`. No block is drawn yet, so no figure comes from an extracted layout, and no figure comes from the model.

RESULTS_TABLE

The rows of the specification that are not met, and the parts that are not built yet, are listed in [signoff/pending](signoff/pending).

## Use

You need the SKY130 PDK under `$PDK_ROOT` (sky130A), ngspice, Yosys with `read_slang`, Python 3 with pytest, and `signoff`, the sign-off command installed on the design machines. `signoff` is the project's sign-off: it runs the benches at every corner and judges each figure against the specification's limits. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failure is listed in signoff/pending.

| command | what it does |
| --- | --- |
| `make charge` | synthesises the sequencer, runs the charge bench at tt and prints the net battery power |
| `make test` | builds everything from source, runs the pytest tests, then `signoff run` on every configuration in signoff/ |

`.ci/run` installs what the build needs and calls `make test`.

## Pins

| pin | direction | function |
| --- | --- | --- |
| VBAT | power | battery positive, receives the drain current and supplies the gate drivers |
| VCTL | power | controller supply (reference, comparator, one-shot, sequencer), tied to VBAT outside the macro |
| VSS | ground | common ground and the return of MG |
| LX | inout | switch node, to the coil |
| VC | input | sensed tank node, between the coil and C_R; the pad must have no diode to VSS |
| TON[3:0] | input | on-time code, fixed once per battery voltage |
| NCYC[3:0] | input | a drain every NCYC+1 tank cycles |

## Files

| path | contents |
| --- | --- |
| cells/ | one SPICE subcircuit for each block and the top level straycoilcharger.spice |
| rtl/sequencer.sv | the sequencer, synthesised onto sky130_fd_sc_hd by `make sequencer` |
| scripts/netlist2spice.py | converts the gate-level netlist to a transistor-level subcircuit |
| benches/ | ngspice testbenches, one for each bench of the sign-off configuration |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review, the design failures and the datasheet |
| tests/ | pytest tests of the converter and their input cases |
