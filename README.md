# theta-rx LNA

A 2.4 GHz low-noise amplifier for the receiver of a SKY130 wireless microcontroller. It takes
the 50 ohm antenna port to the mixer input, which is modelled as 250 fF, from one 1.8 V supply
(1.62 to 1.98 V) over -40 to 85 C. The amplifier is an inductively degenerated cascode with a
series coil between the drain of the common-source device and the source of the common-gate
device. That coil resonates the capacitance of the cascode node (Design of a 40-GHz LNA in
0.13-um SiGe BiCMOS, section 3.1). The input is matched by a series MIM capacitor from the port
and a shunt coil at the gate, whose far end is the gate bias node. Every coil is a lumped model
with a Q of 10 at 2.44 GHz, and its loss resistor is noisy.

```
           Cin          gate  Rg     g                    d1        s2                   out
 rfin >----||------------+----/\/\---+---| M1 |-----------+---Lm---+---| M2 |-------------+----> sf_buffer --> rfout ---||--- 250 fF
 (50 ohm port)           |                    s                              gate vcas    |                                (mixer)
                         Lg                   |                                           Ld || Ct || Rq
                         |                    Ls                                          |
              Cbg --- vbg                     |                                          vdd
                         |                   vss
                         Rb
                         |
                        vrep  <-- replica (8 of M1's fingers, cascoded) <-- lna_bias <-- iref <-- cgm_ref
                                                        lna_bias --> vcas (M2 gate), vbuf (buffer sink)
```

## Blocks

| block | file | ports | contents | drawn |
|---|---|---|---|---|
| lna | netlist/lna.spice | rfin rfout vdd vss | match, coils, tank, decoupling, M1's gate and source metal from the drawn core, the blocks below | no: MIM capacitors, res_high_po and lumped coils |
| lna_core | netlist/lna_core.spice | g s d1 s2 out vcas vrep vss | M1 (128 x 3 um), its cascoded replica (8 of M1's fingers, ratio 16), M2 (128 x 6 um), the Ls-drop copy, dummies | layout/lna_core.py, 3199 um2 |
| lna_bias | netlist/lna_bias.spice | iref vrep vcas vbuf vdd vss | mirrors for the replica (281 uA), the cascode gate and the buffer sink | layout/lna_bias.py, 2773 um2 |
| cgm_ref | netlist/cgm_ref.spice | iref vdd vss | constant-gm reference, about 19.5 uA out at tt, with its start-up circuit | no |
| sf_buffer | netlist/sf_buffer.spice | in out vbuf vdd vss | lvt source follower and its 2.4 mA sink | no |
| coil | netlist/coil.spice | a b | lumped coil, R = 2 pi 2.44 GHz l / 10 | no: lumped model |

The areas are lvs's figures (lna_core.area_um2, lna_bias.area_um2) in `signoff run
signoff/lna_core.toml` and `signoff/lna_bias.toml`. `make layout` builds both GDS files from
their scripts into build/gds/; `make layout-png` writes the plots doc/lna_core.png and
doc/lna_bias.png with doc/plot_layout.py.

The design is described in doc/design.rst, the review of the plan and of the first circuit in
doc/design_review.rst and the failures met on the way in doc/design_notes.rst.

RESULTS_PLACEHOLDER

## Tools

The project needs ngspice (45), the SKY130 kit under `$PDK_ROOT`, Python 3 with pytest and
numpy, GNU make, and `signoff`, the project's sign-off command. Only the last line of a
`signoff run`, SIGNOFF PASS, is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list.

On a fresh machine these two commands set up and run everything:

```
make sim     # every bench at tt, then the results table
make test    # installs pytest and numpy, then the tests of the benches' measurements
```

`make gain` (and noise, sparam, startup, tran, interstage, bias_points) runs one bench, at
another corner with `CORNER=ss_hot`. `make noise-table` prints each part's share of the noise factor at
ss_hot. `make signoff` runs every configuration in `signoff/`, as CI does in `.ci/run`.

## Tests

`tests/test_benches.py` runs each bench deck in plain ngspice on small circuits with known
answers from `tests/cases/` (a flat and a sloped gain, a matched noisy resistor, a 6 dB pad and
two tees, start-up currents that settle, undershoot, overshoot or never start, and resistor
dividers for the operating point), and on broken netlists that must fail. `tests/faults/`
holds the planted faults that `signoff run` applies to a copy of the project.
