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
| lna_bias | netlist/lna_bias.spice | iref vrep vcas vbuf vdd vss | mirrors for the replica (14 times iref, 281 uA at 20 uA), the cascode gate and the buffer sink | layout/lna_bias.py, 2773 um2 |
| cgm_ref | netlist/cgm_ref.spice | iref vdd vss | constant-gm reference, about 19.5 uA out at tt, with its start-up circuit | no |
| sf_buffer | netlist/sf_buffer.spice | in out vbuf vdd vss | lvt source follower and its 2.4 mA sink | no |
| coil | netlist/coil.spice | a b | lumped coil, R = 2 pi 2.44 GHz l / 10 | no: lumped model |

The areas are lvs's figures (lna_core.area_um2, lna_bias.area_um2) in `signoff run
signoff/lna_core.toml` and `signoff/lna_bias.toml`. `make layout` builds both GDS files from
their scripts into build/gds/; `make layout-png` writes the plots doc/lna_core.png and
doc/lna_bias.png with doc/plot_layout.py.

The design is described in doc/design.rst, the model in doc/model.rst, the review of the plan
and of the first circuit in doc/design_review.rst and the failures met on the way in
doc/design_notes.rst.

## Results

Every figure below comes from the extracted lna_core and lna_bias (Magic, capacitance only,
with M1's gate and source metal in `lna` from the drawn geometry), the schematics of cgm_ref and
sf_buffer, and the lumped coils, in `signoff sim signoff/lna.toml gain noise sparam startup tran
interstage bias_points --corner tt,ss_hot,ss_cold,ff_cold` (signoff 1.6c) at commit a16072a,
the netlists and layout that `signoff run` signs off; the clean-clone CI run at commit
0bacf73 gave the same values. Mismatch rows use 10 fixed-seed samples at each corner.
signoff's own table says "met on the schematic" for these rows, since cgm_ref and sf_buffer
have no layout; the decks it runs hold the extracted lna_core and lna_bias. The schematic figures and the change that extraction made are in
doc/design.rst; the crossings of the ranges are in doc/crossings.rst.

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| gain at 2.44 GHz (dB) | at least 12 | 21.56 | 18.34 | 18.35 | 22.68 |
| gain, 2.40 to 2.48 GHz, least (dB) | at least 10 | 20.83 | 17.36 | 17.38 | 22.41 |
| gain at 2.44 GHz, mismatch, least sample (dB) | at least 12 | 21.39 | 18.11 | 18.03 | 22.54 |
| noise figure at 2.44 GHz (dB) | at most 4.0 | 2.94 | 3.61 | 2.52 | 2.46 |
| S11, 2.40 to 2.48 GHz, worst (dB) | at most -8 (stretch -10) | -17.9 | -13.4 | -13.2 | -12.9 |
| Rollett mu, 0.1 to 10 GHz, least | above 1 | 2.85 | 2.99 | 2.88 | 2.40 |
| bias error 5 us after a 10 us ramp (%) | at most 5 | 0.00 | 0.00 | 0.01 | 0.00 |
| supply power (mW) | at most 15 | 12.55 | 10.92 | 8.36 | 14.31 |
| supply power, mismatch, largest sample (mW) | at most 15 | 12.86 | 11.16 | 8.62 | 14.72 |
| transient gain of a -40 dBm tone (dB) | at least 12 at tt, 10 at every corner | 21.48 | 18.23 | 18.24 | 22.69 |
| M1 drain voltage (V) | at least 0.35 (own row) | 0.50 | 0.49 | 0.40 | 0.47 |
| M1 drain gain in band, largest | at most 2 (own row) | 1.50 | 1.10 | 1.10 | 1.86 |
| settled cascode current (mA) | 3.15 to 5.85 (own row) | 4.35 | 4.22 | 3.23 | 4.50 |
| supply at half the cascode current, 10 us ramp (V) | at most 1.57 (own row) | 1.36 | 1.29 | 1.49 | 1.46 |
| gain from M1's gate, Lm against a short (dB) | at least 0.1 (own row) | 0.71 | 0.90 | 0.86 | 0.49 |
| M2 noise at M1's gate, Lm against a short (dB) | at least 0.1 (own row) | 1.06 | 1.02 | 1.04 | 1.04 |

The start-up figures of every corner (peak current, start voltage, settling time) are in
doc/design.rst.

The drawn blocks alone, extracted, in `signoff sim signoff/lna_core.toml ratio` and
`signoff sim signoff/lna_bias.toml mirror` at each corner, at commit a16072a:

| block | row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| lna_core | M1's current over 16 times the replica's | 0.95 to 1.05 (own row) | 0.99 | 0.99 | 0.99 | 1.01 |
| lna_bias | worst mirror output error against its finger ratio (%) | at most 15 (own row) | 1.4 | 11.6 | 9.5 | 1.2 |

The real-number model (doc/model.rst) takes its parameters at each corner from the same
extracted netlists, in the model bench of `signoff sim signoff/lna.toml model` at commit
5c5aca9; `make signoff` at the same commit gave the same values. The first four rows are the
model's or compare it with the transistors; the follower row comes from the bench's own
transient of the extracted core. Its rows:

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| model gain against the transistors' transient gain, difference (dB) | at most 1 | 0.08 | 0.12 | 0.12 | 0.02 |
| input IP3 from the model (dBm) | at least -10 (stretch) | -4.99 | -4.79 | -6.57 | -4.06 |
| model noise figure against .noise, difference (dB) | at most 0.3 (own row) | 0.05 | 0.06 | 0.05 | 0.05 |
| model gain at 2.44 GHz (dB) | at least 12 (own row) | 21.55 | 18.34 | 18.35 | 22.67 |
| follower's least current at the top tone level, share of idle | at least 0.2 (own row) | 0.33 | 0.49 | 0.34 | 0.28 |

The datasheet, doc/datasheet.rst, gives every row with its corner and its source, the supply
current, the start-up waveform, the gain, S11 and noise at each corner and the layout; it is
generated from the sign-off run by `make datasheet`. `signoff/pending` lists what is not met;
it is empty.

## Tools

The project needs ngspice (45), the SKY130 kit under `$PDK_ROOT`, Icarus Verilog (12 or 13,
for the model), Python 3 with pytest, numpy, klayout (the klayout.db module draws the blocks)
and matplotlib (the datasheet's plots), GNU make, and `signoff`, the project's
sign-off command, which also runs Magic and Netgen for DRC, LVS and extraction. Only the last
line of a `signoff run`, SIGNOFF PASS, is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list.

On a fresh machine these two commands set up and run everything:

```
make sim     # draws both blocks, runs every bench at tt on them, then the results table
make test    # installs the Python packages, then the tests of the measurements, fits and model
```

`make gain` (and noise, sparam, startup, tran, interstage, bias_points, powerdown, model) runs one bench, at
another corner with `CORNER=ss_hot`. `make noise-table` prints each part's share of the noise
factor at ss_hot, on the schematic, since it names devices. `make crossings` runs the whole
circuit at the crossings of the specification's ranges (crossings/lna.toml, outside CI; about
22 minutes with `JOBS=4`; results in doc/crossings.rst). `make signoff` runs every configuration in `signoff/`, as CI does in
`.ci/run`. `make datasheet` then rebuilds doc/datasheet.rst and its plots from that run and
from curves at the four corners (`make datasheet-waves`, about a minute). `make model-long`
runs the model's long two-tone sweep and noise sequence at the four corners (outside CI, about
20 minutes; results in doc/model.rst).

## Tests

`tests/test_benches.py` runs each bench deck in plain ngspice on small circuits with known
answers from `tests/cases/` (a flat and a sloped gain, a matched noisy resistor, a 6 dB pad and
two tees, start-up currents that settle, undershoot, overshoot, ring or never start, resistor
dividers for the operating point, controlled-source stand-ins for the core's ratio and the
bias mirrors, behavioural wake-ups from en that settle, overshoot, wake once or never), and on
broken netlists that must fail. `tests/test_model.py` runs the model in
Icarus on parameter files of known answer (a band-pass, a cubic of known intercept, a known
noise density) and on missing, garbled and out-of-range ones that must stop it.
`tests/test_fit.py` checks the band-pass, cubic and noise fits on synthetic data and the model
bench's transistor runs on kit-free stand-in circuits, and `tests/test_datasheet.py` the
datasheet's reader. `tests/faults/` holds the planted faults that `signoff run` applies to a
copy of the project: a start-up device on the wrong node, a start-up hold device gated by en
instead of its inverse, which the powerdown bench must show, and a load coil ten times too
large, which the model must show (signoff/lna.toml), and a replica gate drawn onto M1's gate bus
(signoff/lna_core.toml).
