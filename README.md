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

| block | file | ports | contents |
|---|---|---|---|
| lna | netlist/lna.spice | rfin rfout vdd vss | match, coils, tank, decoupling, gate and source metal estimates, the blocks below |
| lna_core | netlist/lna_core.spice | g s d1 s2 out vcas vrep vss | M1 (256 x 1.5 um), its cascoded replica (8 fingers), M2 (256 x 3 um), dummies |
| lna_bias | netlist/lna_bias.spice | iref vrep vcas vbuf vdd vss | mirrors for the replica (140 uA), the cascode gate and the buffer sink |
| cgm_ref | netlist/cgm_ref.spice | iref vdd vss | constant-gm reference, 20 uA out, with its start-up circuit |
| sf_buffer | netlist/sf_buffer.spice | in out vbuf vdd vss | lvt source follower and its 2.4 mA sink |
| coil | netlist/coil.spice | a b | lumped coil, R = 2 pi 2.44 GHz l / 10 |

The design is described in doc/design.rst, the review of the plan in doc/design_review.rst and
the failures met on the way in doc/design_notes.rst.

## Results

Every figure below comes from the transistor schematic with estimated wire loads, in
`signoff run signoff/lna.toml` (signoff 1.6c). No layout is drawn yet, so the rows that the
specification sets on the extracted core are shown on the schematic. Mismatch rows use 10
fixed-seed samples at tt.

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| gain at 2.44 GHz (dB) | at least 12 at tt | 22.60 | | | |
| gain, 2.40 to 2.48 GHz, least (dB) | at least 10 | 22.13 | 18.63 | 18.80 | 22.22 |
| gain at 2.44 GHz, mismatch, least sample (dB) | at least 12 | 22.39 | | | |
| noise figure at 2.44 GHz (dB) | at most 4.0 | 2.67 | 3.27 | 2.25 | 2.25 |
| S11, 2.40 to 2.48 GHz, worst (dB) | at most -8 (stretch -10) | -18.4 | -12.0 | -12.0 | -21.3 |
| Rollett mu, 0.1 to 10 GHz, least | above 1 | 2.83 | 2.98 | 2.86 | 2.36 |
| bias error 5 us after the ramp (%) | at most 5 | 0.00 | 0.00 | 0.00 | 0.00 |
| supply power (mW) | at most 15 at tt | 12.76 | | | |
| supply power, mismatch, largest sample (mW) | at most 15 | 13.38 | | | |
| transient gain of a -40 dBm tone (dB) | at least 12 at tt, 10 at every corner | 22.56 | 19.43 | 19.60 | 22.93 |
| M1 drain voltage (V) | at least 0.35 (own row) | 0.49 | 0.49 | 0.40 | 0.43 |
| M1 drain gain in band, largest | at most 2 (own row) | 1.44 | 1.12 | 1.14 | 1.64 |
| settled cascode current (mA) | 3.15 to 5.85 (own row) | 4.55 | 4.48 | 3.44 | 4.61 |
| gain from M1's gate, Lm against a short (dB) | at least 0.1 (own row) | 0.43 | 0.61 | 0.58 | 0.19 |
| M2 noise at M1's gate, Lm against a short (dB) | at least 0.1 (own row) | 0.45 | 0.53 | 0.54 | 0.20 |

The model rows (gain agreement and the input IP3 stretch row) are not built yet. Everything
that is not yet built or met is listed in `signoff/pending`.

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
