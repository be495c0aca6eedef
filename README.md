# theta-rx LNA

A 2.4 GHz low-noise amplifier for the receiver of a SKY130 wireless microcontroller. It takes
the 50 ohm antenna port to the mixer input, which is modelled as 250 fF, from one 1.8 V supply
(1.62 to 1.98 V) over -40 to 85 C. The amplifier is an inductively degenerated cascode with a
series coil between the drain of the common-source device and the source of the common-gate
device. That coil resonates the capacitance of the cascode node (Design of a 40-GHz LNA in
0.13-um SiGe BiCMOS, section 3.1). The input is matched by a series MIM capacitor from the port
and a shunt coil at the gate, whose far end is the gate bias node. Every coil is a lumped model
with a Q of 10 at 2.44 GHz, and its loss resistor is noisy.

The receiver switches the amplifier off between packets with the pin en. With en low the
reference, the mirrors and the buffer sink carry no current and the bias nodes sit at vss, so
the supply draws leakage alone, a few nanoamperes. When en rises with the supply settled, the
reference starts by its own start-up circuit and the amplifier settles within 1.7 us at every
corner (powerdown bench, extracted core, in the sign-off run named under Results).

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
                                                            ^                                ^
 en >-------------------------------------------------------+--------------------------------+   (high to amplify)
```

## Pins

| pin | direction | function |
|---|---|---|
| rfin | input | RF input from the 50 ohm antenna port, through the input MIM capacitor |
| rfout | output | source-follower output to the mixer input (250 fF) |
| vdd | supply | 1.8 V analog supply, 1.62 to 1.98 V |
| vss | ground | ground and substrate |
| en | input | 1.8 V CMOS enable, high to amplify; low leaves leakage alone |

## Blocks

| block | file | ports | contents | drawn |
|---|---|---|---|---|
| lna | netlist/lna.spice | rfin rfout vdd vss en | match, coils, tank, decoupling, M1's gate and source metal from the drawn core, the blocks below | no: MIM capacitors, res_high_po and lumped coils |
| lna_core | netlist/lna_core.spice | g s d1 s2 out vcas vrep vss | M1 (128 x 3 um), its cascoded replica (8 of M1's fingers, ratio 16), M2 (128 x 6 um), the Ls-drop copy, dummies | layout/lna_core.py, 3199 um2 |
| lna_bias | netlist/lna_bias.spice | iref vrep vcas vbuf vdd vss en | mirrors for the replica (14 times iref, 281 uA at 20 uA), the cascode gate and the buffer sink; power-down switches and a wake clamp from vrep to vcas | layout/lna_bias.py, 2773 um2 |
| cgm_ref | netlist/cgm_ref.spice | iref vdd vss en | constant-gm reference, about 19.5 uA out at tt, with its start-up circuit and power-down switches | no |
| sf_buffer | netlist/sf_buffer.spice | in out vbuf vdd vss | lvt source follower and its 2.4 mA sink, off with vbuf at vss | no |
| coil | netlist/coil.spice | a b | lumped coil, R = 2 pi 2.44 GHz l / 10 | no: lumped model |

The areas are lvs's figures (lna_core.area_um2, lna_bias.area_um2) in `signoff run
signoff/lna_core.toml` and `signoff/lna_bias.toml`. `make layout` builds both GDS files from
their scripts into build/gds/; `make layout-png` writes the plots doc/lna_core.png and
doc/lna_bias.png with doc/plot_layout.py.

The design is described in doc/design.rst, the model in doc/model.rst, the review of the plan,
of the circuit and of the modes in doc/design_review.rst and the failures met on the way in
doc/design_notes.rst.

## Results

Every figure below comes from the extracted lna_core and lna_bias (Magic, capacitance only,
with M1's gate and source metal in `lna` from the drawn geometry), the schematics of cgm_ref and
sf_buffer, and the lumped coils, in `make signoff` (signoff 1.6c, `signoff run` on every
configuration) at commit 1f4fbdb, unless a row names another run; the clean-clone CI run
at commit fba3f06, whose netlists differ only in a comment, gave the same values. signoff's own table
says "met on the schematic" for these rows, since cgm_ref and sf_buffer have no layout; the
decks it runs hold the extracted lna_core and lna_bias. The schematic figures and the change
that extraction made are in doc/design.rst; the crossings of the ranges are in
doc/crossings.rst.

The sign-off judges the two mismatch rows (gain_244_mm and power_mm) at tt alone, over 10
fixed-seed samples. Their figures at ss_hot, ss_cold and ff_cold come from `signoff sim
signoff/lna.toml gain startup --corner tt,ss_hot,ss_cold,ff_cold` at commit 3e8f893, the same
netlists and layout, which draws 10 samples at each corner and which no row judges there. One
ff_cold sample takes 15.06 mW, over the 15 mW that the specification sets at the typical
corner.

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| gain at 2.44 GHz (dB) | at least 12 at tt | 22.49 | 21.31 | 21.28 | 21.30 |
| gain, 2.40 to 2.48 GHz, least (dB) | at least 10 | 22.14 | 20.46 | 20.45 | 20.60 |
| gain at 2.44 GHz, mismatch, least sample (dB) | at least 12, judged at tt | 22.32 | 21.11 | 21.01 | 21.13 |
| noise figure at 2.44 GHz (dB) | at most 4.0 | 2.80 | 3.44 | 2.39 | 2.30 |
| S11, 2.40 to 2.48 GHz, worst (dB) | at most -8 (stretch -10) | -16.1 | -14.2 | -14.1 | -14.1 |
| Rollett mu, 0.1 to 10 GHz, least | above 1 | 2.86 | 3.00 | 2.89 | 2.36 |
| bias error 5 us after a 10 us ramp (%) | at most 5 | 0.00 | 0.00 | 0.00 | 0.00 |
| supply power (mW) | at most 15 at tt | 12.56 | 10.93 | 8.37 | 14.32 |
| supply power, mismatch, largest sample (mW) | at most 15, judged at tt | 13.13 | 11.38 | 8.85 | 15.06 |
| transient gain of a -40 dBm tone (dB) | at least 12 at tt, 10 at every corner | 22.51 | 21.22 | 21.19 | 21.38 |
| M1 drain voltage (V) | at least 0.35 (own row) | 0.50 | 0.49 | 0.40 | 0.47 |
| M1 drain gain in band, largest | at most 2 (own row) | 1.65 | 1.31 | 1.31 | 1.73 |
| gain, 2.40 to 2.48 GHz, least, tank centred (dB) | at least 20 (own row) | 22.14 | 20.46 | 20.45 | 20.60 |
| S11 in band, both ports at 50 ohm (dB) | at most -12 (own row) | -16.1 | -14.2 | -14.1 | -14.1 |
| S11 in band under the 250 fF mixer load (dB) | at most -12 (own row) | -15.2 | -14.5 | -14.4 | -13.7 |
| settled cascode current (mA) | 3.15 to 5.85 (own row) | 4.36 | 4.22 | 3.23 | 4.50 |
| supply at half the cascode current, 10 us ramp (V) | at most 1.57 (own row) | 1.33 | 1.27 | 1.46 | 1.43 |
| gain from M1's gate, Lm against a short (dB) | at least 0.1 (own row) | 0.60 | 0.73 | 0.70 | 0.43 |
| M2 noise at M1's gate, Lm against a short (dB) | at least 0.1 (own row) | 1.04 | 0.97 | 0.98 | 0.71 |

Power-down, from the powerdown bench in the same run. The idle row at ff, 85 C, 1.98 V runs
the ff_cold corner with its temperature set to 85 C, the leakiest case that the ranges allow.

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| supply current with en low (uA) | at most 1 at tt (own row) | 0.0029 | 0.0092 | 0.0011 | 0.00073 |
| supply current with en low at ff, 85 C, 1.98 V (uA) | at most 10 (own row) | | | | 0.084 |
| wake-up from en rising (us) | at most 5 (own row) | 1.33 | 1.52 | 1.67 | 1.13 |
| second wake-up after en falls and rises (us) | at most 5 (own row) | 1.32 | 1.51 | 1.67 | 1.13 |
| M1's peak current while waking (mA) | printed | 5.01 | 5.30 | 6.82 | 5.19 |

The start-up figures of every corner (peak current, start voltage, settling time) and the
wake-up waveform are in doc/design.rst.

The drawn blocks alone, extracted, in the same run:

| block | row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| lna_core | M1's current over 16 times the replica's | 0.95 to 1.05 (own row) | 0.99 | 0.99 | 0.99 | 1.01 |
| lna_bias | worst mirror output error against its finger ratio (%) | at most 15 (own row) | 1.4 | 11.6 | 9.5 | 1.2 |

The real-number model (doc/model.rst) takes its parameters at each corner from the same
extracted netlists, in the model bench of the same run. The first four rows are the model's
or compare it with the transistors; the follower row comes from the bench's own transient of
the extracted core. Its rows:

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| model gain against the transistors' transient gain, difference (dB) | at most 1 | 0.02 | 0.09 | 0.09 | 0.08 |
| input IP3 from the model (dBm) | at least -10 (stretch) | -3.74 | -5.57 | -7.37 | -2.41 |
| model noise figure against .noise, difference (dB) | at most 0.3 (own row) | 0.06 | 0.06 | 0.05 | 0.04 |
| model gain at 2.44 GHz (dB) | at least 12 (own row) | 22.48 | 21.31 | 21.28 | 21.30 |
| follower's least current at the top tone level, share of idle | at least 0.2 (own row) | 0.46 | 0.50 | 0.35 | 0.55 |

The datasheet, doc/datasheet.rst, gives every row with its corner and its source, the pins,
the supply current, the start-up and wake-up waveforms, the power-down figures, the gain, S11
and noise at each corner and the layout; it is generated from the sign-off run by `make
datasheet`. `signoff/pending` lists what is not met; it is empty.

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
30 minutes with `JOBS=3`; results in doc/crossings.rst). `make signoff` runs every configuration in `signoff/`, as CI does in
`.ci/run`. `make datasheet` then rebuilds doc/datasheet.rst and its plots from that run and
from curves at the four corners (`make datasheet-waves`, about two minutes, with the wake-up
waveform of the wake_wave bench). `make model-long`
runs the model's long two-tone sweep and noise sequence at the four corners (outside CI, about
20 minutes; results in doc/model.rst).

## Tests

`tests/test_benches.py` runs each bench deck in plain ngspice on small circuits with known
answers from `tests/cases/` (a flat and a sloped gain, inputs of 100 ohm and with a series coil or
capacitor for S11 under the mixer load, a matched noisy resistor, a 6 dB pad and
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
