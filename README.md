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
reference starts by its own start-up circuit and the amplifier settles within 2.3 us at every
corner (powerdown bench, extracted core, in the sign-off run named under Results).

```
                                                                    +---| M2 twins of A, B, C |---> vdd      (gates gdump1..3)
           Cin          gate  Rg     g                    d1        s2  |
 rfin >----||------------+----/\/\---+---| M1 |-----------+---Lm---+----+---| M2 groups D, A, B, C |---+---> sf_buffer --> rfout ---||--- 250 fF
 (50 ohm port)           |                    s                            (gates vcas, gout1..3)     |                               (mixer)
                         Lg                   |                                                 Ld || Ct || Rq
                         |                    Ls                                                      |
              Cbg --- vbg                     |                                                      vdd
                         |                   vss
                         Rb
                         |
                        vrep  <-- replica (8 of M1's fingers, cascoded) <-- lna_bias <-- iref <-- cgm_ref
                                                        lna_bias --> vcas (group D's gate), vbuf (buffer sink)
                                                        lna_bias --> pmos_gate --> lna_steer --> gout1..3, gdump1..3
                                                            ^                             ^            ^
                                                            |                             |            |
                          +----------+  en -----------------+-----------------------------+            |
 clk, rst_n, rx_on >------| lna_ctrl |  to_out1..3, to_dump1..3 ----------------------------------------+
 gain_code[1:0] >---------|          |--> ready
                          +----------+
```

## Pins

| pin | direction | function |
|---|---|---|
| rfin | input | RF input from the 50 ohm antenna port, through the input MIM capacitor |
| rfout | output | source-follower output to the mixer input (250 fF) |
| vdd | supply | 1.8 V analog supply, 1.62 to 1.98 V |
| vss | ground | ground and substrate |
| en | input | 1.8 V CMOS enable, high to amplify; low leaves leakage alone |
| to_out1, to_out2, to_out3 | input | 1.8 V CMOS, group k of the cascode (A, B, C) conducts into the load while high |
| to_dump1, to_dump2, to_dump3 | input | 1.8 V CMOS, group k's twin conducts into vdd while high |

With lna_ctrl the receiver drives the IP from its registers, and lna_ctrl drives en and the six
steering pins above.

| pin | direction | function |
|---|---|---|
| clk | input | 32 MHz system clock |
| rst_n | input | reset, asserted low asynchronously, released in step with clk |
| rx_on | input | request to amplify, from a register of another clock domain |
| gain_code[1:0] | input | 0 high gain; 1, 2 and 3 steps of 6, 12 and 18 dB lower |
| ready | output | high once the amplifier has settled after rx_on rises and after each gain change |

## Blocks

| block | file | ports | contents | drawn |
|---|---|---|---|---|
| lna | netlist/lna.spice | rfin rfout vdd vss en to_out1..3 to_dump1..3 | match, coils, tank, decoupling, M1's gate and source metal from the drawn core, wire estimates between the blocks, the blocks below | no: MIM capacitors, res_high_po and lumped coils |
| lna_core | netlist/lna_core.spice | g s d1 s2 out vcas vrep vss vdd gout1..3 gdump1..3 | M1 (128 x 3 um), its cascoded replica (8 of M1's fingers, ratio 16), M2 in steered groups A, B, C, D of 30, 18, 8 and 8 fingers of 12 um at L = 0.18 um with twins of A, B and C into vdd, the Ls-drop copy, dummies | layout/lna_core.py, 4826 um2 |
| lna_steer | netlist/lna_steer.spice | pmos_gate vcas to_out1..3 to_dump1..3 gout1..3 gdump1..3 vdd vss en | M2's six gate lines: each from its own copy of the cascode bias, a transmission gate, a pull-down and 5.2 pF a unit of M2; settled copies joined to vcas | no: schematic |
| lna_bias | netlist/lna_bias.spice | iref vrep vcas vbuf vdd vss en | mirrors for the replica (14 times iref, 281 uA at 20 uA), the cascode gate and the buffer sink; power-down switches and a wake clamp from vrep to vcas | layout/lna_bias.py, 2773 um2 |
| cgm_ref | netlist/cgm_ref.spice | iref vdd vss en | constant-gm reference, 19.9 uA out at tt, with its start-up circuit, the start-up's hold capacitor and power-down switches | layout/cgm_ref.py, 4820 um2 |
| sf_buffer | netlist/sf_buffer.spice | in out vbuf vdd vss | lvt source follower and its 2.2 mA sink, off with vbuf at vss | layout/sf_buffer.py, 661 um2 |
| coil | netlist/coil.spice | a b | lumped coil, R = 2 pi 2.44 GHz l / 10 | no: lumped model |

Every active block but lna_steer is drawn; lna_steer is simulated as its schematic. The areas are lvs's figures (NAME.area_um2) in `signoff run
signoff/NAME.toml` for each drawn block. `make layout` builds the four GDS files from their
scripts into build/gds/, and `make layout-png` writes the plots doc/lna_core.png,
doc/lna_bias.png, doc/cgm_ref.png and doc/sf_buffer.png with doc/plot_layout.py.

The design is described in doc/design.rst, the model in doc/model.rst, the review of the plan,
of the circuit and of the modes in doc/design_review.rst and the failures met on the way in
doc/design_notes.rst.

## Control logic

lna_ctrl (rtl/lna_ctrl.sv) drives en and the steering pins from the radio's registers, which
belong to another clock domain. It is synthesisable SystemVerilog for the kit's sky130hd cells.

| port | direction | function |
|---|---|---|
| clk | input | 32 MHz system clock |
| rst_n | input | reset, asserted low asynchronously and released in step with clk |
| rx_on | input | request to amplify |
| gain_code[1:0] | input | 0 for high gain; 1, 2 and 3 for steps of 6, 12 and 18 dB |
| en | output | the lna's en |
| to_out[3:1], to_dump[3:1] | output | the lna's to_out1..3 and to_dump1..3 |
| ready | output | high once the amplifier has settled after a wake and after each gain change |

rx_on and each bit of gain_code pass two flip-flops, and en follows the synchronised rx_on at
once. A synchronised code is taken only when three samples in a row agree, so a code whose bits
resolve on different clocks never reaches the lines. A change turns on the new side of every
moving group and turns off the old side one make-to-break count later. ready falls at the
change and rises again after the make-to-break and settling counts, and after a wake it rises
once the wake count has passed since en rose. ready is a flip-flop's output, because the radio
synchronises it, so it falls one clock after en. Reset leaves en and ready low and every group
on the load side.

While en is low only the rx_on synchroniser, the flip-flop that marks en's rising edge and
ready are clocked, and ready falls on the first such clock. Every other register holds through
its enable and runs from a clock gated by en (a latch that is open while clk is low, and an AND
gate), so with en low the flow bench reports 24.7 uW on the 1.8 V digital supply at tt in the
sign-off run named under Results, and reported 72 uW with the clock running to every flip-flop
(an exploratory run on an earlier cut of lna_ctrl, not kept). On a wake the gain code is
sampled afresh, and a change that a power-down interrupted resumes.

| parameter | clocks | at 32 MHz | reason |
|---|---|---|---|
| WAKE_COUNT | 128 | 4.0 us | the slowest wake-up is 2.27 us (powerdown bench, ss_hot) |
| MAKE_BREAK_COUNT | 64 | 2.0 us | the steer benches break 2.0 us after the make; the slowest new line is within 2 mV of vcas from 1.57 us (ss_cold, exploratory schematic runs) |
| SETTLE_COUNT | 16 | 0.5 us | M1's current and vcas are within 0.06 % and 0.22 mV 0.3 us after a break at ss_cold (exploratory copies of the steer benches, extracted), and the output within 5 ns (steer_b and steer_c, sign-off run) |

The ctrl bench (`make ctrl`, rtl/ctrl_bench.py) runs two Icarus benches in about a second. The
reset test (rtl/lna_ctrl_reset_tb.sv) counts output bits that are x or z in reset and over 400
clocks after it, row ctrl_unknown. The self-checking bench (rtl/lna_ctrl_tb.sv) checks on every
clock that each group has a side on, that each break comes exactly the make-to-break count
after its make, that no code is taken midway when the bits of gain_code change on different
clocks, that ready rises exactly when its counts allow, and that the registers hold while en is
low. It runs directed changes between every pair of codes, power-downs during a change and 400
steps of a fixed-seed sequence, and its failures and the reset test's are row ctrl_failures.
Both rows must be 0.

## Results

Every figure below comes from the extracted lna_core, lna_bias, cgm_ref and sf_buffer (Magic,
capacitance only, with M1's gate and source metal and M2's gate poly in `lna` from the drawn
geometry), the schematic of lna_steer and the lumped coils, in `make signoff` (signoff 1.6c,
`signoff run` on every configuration) on the circuit and benches of the commit that carries this text, unless a
row names another run. signoff labels these rows "schematic", because lna_steer has no layout.
The run times of the clean-clone CI are in doc/design.rst. The schematic figures and the change
that the extraction made are in doc/design.rst, and the crossings of the ranges in
doc/crossings.rst. Code 0, the highest gain, is the code of every row but the gain step's.

The sign-off judges the two mismatch rows (gain_244_mm and power_mm) at tt alone, over 10
fixed-seed samples. Their figures at ss_hot, ss_cold and ff_cold come from `signoff sim
signoff/lna.toml gain startup --corner tt,ss_hot,ss_cold,ff_cold` on the same circuit, which
draws 10 samples at each corner and which no row judges there. Seven ff_cold samples take more
than 15 mW (the largest 15.86 mW), over the 15 mW that the specification sets at the typical
corner, and the nominal ff_cold corner takes 15.00 mW.

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| gain at 2.44 GHz (dB) | at least 12 at tt | 23.65 | 22.75 | 22.61 | 21.84 |
| gain, 2.40 to 2.48 GHz, least (dB) | at least 10 | 22.92 | 21.97 | 21.87 | 20.86 |
| gain at 2.44 GHz, mismatch, least sample (dB) | at least 12, judged at tt | 23.50 | 22.58 | 22.39 | 21.69 |
| noise figure at 2.44 GHz (dB) | at most 4.0 | 3.00 | 3.62 | 2.51 | 2.49 |
| noise figure at 2.44 GHz, 30 mismatch samples, largest (dB) | at most 4.0, at ss_hot (own row) | | 3.68 | | |
| S11, 2.40 to 2.48 GHz, worst (dB) | at most -8 (stretch -10) | -14.5 | -12.1 | -12.0 | -17.0 |
| Rollett mu, 0.1 to 10 GHz, least | above 1 | 2.59 | 2.63 | 2.60 | 2.30 |
| bias error 5 us after a 10 us ramp (%) | at most 5 | 0.00 | 0.00 | 0.00 | 0.00 |
| supply power (mW) | at most 15 at tt | 13.22 | 11.53 | 8.74 | 15.00 |
| supply power, mismatch, largest sample (mW) | at most 15, judged at tt | 13.88 | 12.04 | 9.25 | 15.86 |
| transient gain of a -40 dBm tone (dB) | at least 12 at tt, 10 at every corner | 23.71 | 22.67 | 22.54 | 21.95 |
| M1's current during the tone (mA) | 3.15 to 5.85 (own row) | 4.45 | 4.37 | 3.31 | 4.55 |
| M1 drain voltage (V) | at least 0.35 (own row) | 0.44 | 0.47 | 0.38 | 0.38 |
| M1 drain gain in band, largest | at most 2 (own row) | 1.50 | 1.33 | 1.32 | 1.56 |
| gain, 2.40 to 2.48 GHz, least, tank centred (dB) | at least 20 (own row) | 22.92 | 21.97 | 21.87 | 20.86 |
| S11 in band, both ports at 50 ohm (dB) | at most -12 (own row) | -14.5 | -12.1 | -12.0 | -17.0 |
| S11 in band under the 250 fF mixer load (dB) | at most -12 (own row) | -14.2 | -12.2 | -12.2 | -16.7 |
| settled cascode current (mA) | 3.15 to 5.85 (own row) | 4.43 | 4.35 | 3.29 | 4.52 |
| supply at half the cascode current, 10 us ramp (V) | at most 1.57 (own row) | 1.35 | 1.31 | 1.42 | 1.41 |
| gain from M1's gate, Lm against a short (dB) | at least 0.1 (own row) | 0.73 | 0.90 | 0.86 | 0.48 |
| M2 noise at M1's gate, Lm against a short (dB) | at least 0.1 (own row) | 1.00 | 1.14 | 1.14 | 0.53 |

The tran bench starts from the operating point, with its tone from 20 ns, and reads the gain
over 60 periods from 30 ns; the start-up from a ramp is shown by the startup and powerdown
benches. The noise figure at ss_hot has 0.38 dB of margin, and its 30 fixed-seed mismatch
samples (the project's row nf_244_mismatch) lie at 3.55 to 3.68 dB; at the crossing ss, 85 C,
1.62 V, res and cap low it is 3.78 dB with samples up to 3.82 dB (doc/design.rst, section
Noise, and doc/crossings.rst). The stretch row for the model's input IP3 is missed at ss_cold,
-10.19 dBm against -10 dBm: the redrawn core has 0.6 dB more gain there.

Power-down, from the powerdown bench in the same run. The idle row at ff, 85 C, 1.98 V runs
the ff_cold corner with its temperature set to 85 C, the leakiest case that the ranges allow.

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| supply current with en low (uA) | at most 1 at tt (own row) | 0.0032 | 0.011 | 0.0015 | 0.0016 |
| supply current with en low at ff, 85 C, 1.98 V (uA) | at most 10 (own row) | | | | 0.136 |
| wake-up from en rising (us) | at most 5 (own row) | 1.66 | 2.27 | 1.76 | 0.95 |
| second wake-up after en falls and rises (us) | at most 5 (own row) | 1.67 | 2.27 | 1.83 | 0.98 |
| M1's peak current while waking (mA) | printed | 4.45 | 4.37 | 4.23 | 4.55 |

The start-up figures of every corner (peak current, start voltage, settling time) and the
wake-up waveform are in doc/design.rst.

The gain codes, from the gain_step and steer benches in the same run. The pins to_out1 to
to_out3 and to_dump1 to to_dump3 steer groups A, B and C of the cascode device into the load
or into vdd; code k steers the first k groups (A, then B, then C) into vdd. A change is made
before it is broken: the new side of a group rises, and its old side falls 2.0 us later.

| code | pins high | gain at 2.44 GHz, tt (dB) | step under code 0, tt / ss_hot / ss_cold / ff_cold (dB) | noise figure, tt / ss_hot (dB) | S11 in band, worst corner (dB) |
|---|---|---|---|---|---|
| 0 | to_out1, to_out2, to_out3 | 23.65 | 0 | 3.00 / 3.62 | -12.0 (ss_cold) |
| 1 | to_dump1, to_out2, to_out3 | 17.45 | 6.20 / 6.02 / 6.04 / 6.02 | 5.29 / 6.31 | -10.6 (ss_cold) |
| 2 | to_dump1, to_dump2, to_out3 | 11.15 | 12.50 / 12.26 / 12.24 / 12.44 | 8.54 / 9.89 | -10.2 (ss_cold) |
| 3 | to_dump1, to_dump2, to_dump3 | 5.38 | 18.27 / 18.00 / 17.95 / 18.31 | 12.06 / 13.64 | -10.1 (ss_cold) |

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| step error against 6.02, 12.04 and 18.06 dB, largest (dB) | at most 1 (own row) | 0.46 | 0.22 | 0.20 | 0.40 |
| S11 in band, worst over the codes (dB) | at most -10 (own row) | -12.7 | -10.2 | -10.1 | -15.3 |
| Rollett mu, 0.1 to 10 GHz, least over the codes | at least 1.5 (own row) | 2.59 | 2.63 | 2.60 | 2.30 |
| M1's current, largest fall during a change, steer_a / steer_b / steer_c (%) | at most 10 (own rows) | 0.51 / 0.55 / 0.58 | 0.41 / 0.40 / 0.43 | 0.46 / 0.37 / 0.40 | 0.62 / 0.78 / 0.81 |
| vcas, largest distance during a change, steer_a / steer_b / steer_c (mV) | at most 20 (own rows) | 3.5 / 5.5 / 5.5 | 3.4 / 5.7 / 5.7 | 2.5 / 4.7 / 4.7 | 4.0 / 4.6 / 4.6 |
| output settling after the break, 0 to 3 (steer_b) / 3 to 0 (steer_c) (us) | at most 0.2 (own rows) | 0.004 / 0.003 | 0.005 / 0.004 | 0.004 / 0.003 | 0.004 / 0.002 |

The gain step's change of codes is run by three benches side by side: steer_a (codes 0 1 0 2
0), steer_b (0 3 1 2 1, with a tone around the break of 0 to 3) and steer_c (1 3 2 3 0, with a
tone around the break of 3 to 0), each from the operating point of its first code.

The whole circuit also runs with lna_ctrl acting (ctrl_cosim bench). The logic is compiled by
Icarus Verilog at the start of each run and co-simulated in ngspice, its pins are driven by the
transistors of the kit's sky130_fd_sc_hd__buf_2, and rx_on rises, then the gain code goes 0, 3,
0, 1 and 2 with a tone in each code, at the product's counts. The figures below come from the
same sign-off run.

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| ready's margin over the analog settling, least (us) | at least 0 (own row) | 0.487 | 0.477 | 0.483 | 0.492 |
| ready's margin after the wake (us) | printed | 2.36 | 1.75 | 2.21 | 3.06 |
| step error with lna_ctrl acting, largest (dB) | at most 1 (own row) | 0.44 | 0.17 | 0.15 | 0.40 |

lna_ctrl alone, in the same run: the ctrl bench finds 0 failures and 0 unknown output bits, and
the stock flow routes it with 0 router and 0 KLayout DRC violations, setup and hold slack of
8.83 and 0.65 ns at ss, 100 C, 1.60 V and 9.67 and 0.16 ns at ff, -40 C, 1.95 V, 2108 um2 of
cells and 24.7 uW (13.7 uA) on the 1.8 V digital supply with en low at tt.

The drawn blocks alone, extracted, in the same run:

| block | row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| lna_core | M1's current over 16 times the replica's | 0.95 to 1.05 (own row) | 1.01 | 1.02 | 1.01 | 1.00 |
| lna_bias | worst mirror output error against its finger ratio (%) | at most 15 (own row) | 1.4 | 11.6 | 9.5 | 1.2 |
| cgm_ref | iref into a copy of lna_bias's fold after a 10 us ramp (uA) | 14 to 26 (own row) | 19.90 | 19.50 | 14.80 | 20.34 |
| sf_buffer | voltage gain from in to out at 2.44 GHz into 250 fF (dB) | at least -2.5 (own row) | -1.56 | -1.71 | -1.59 | -1.46 |

The real-number model (doc/model.rst) takes its parameters at each corner from the same
extracted netlists, in code 0, in the model bench of the same run. The first four rows are the
model's or compare it with the transistors; the follower row comes from the bench's own
transient of the extracted circuit. Its rows:

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| model gain against the transistors' transient gain, difference (dB) | at most 1 | 0.07 | 0.07 | 0.07 | 0.11 |
| input IP3 from the model (dBm) | at least -10 (stretch) | -6.30 | -8.02 | -10.19 | -4.29 |
| model noise figure against .noise, difference (dB) | at most 0.3 (own row) | 0.07 | 0.08 | 0.05 | 0.06 |
| model gain at 2.44 GHz (dB) | at least 12 (own row) | 23.64 | 22.74 | 22.61 | 21.83 |
| follower's least current at the top tone level, share of idle | at least 0.2 (own row) | 0.38 | 0.41 | 0.26 | 0.52 |
| model gain in codes 0 to 3 against the transistors' .ac gain, largest difference (dB) | at most 1 (own row) | 0.004 | 0.006 | 0.009 | 0.002 |
| transistors' input P1dB, code 0, tone sweep (dBm) | printed | -19.75 | -19.95 | -22.09 | -17.46 |
| model input P1dB, codes 0 / 1 / 2 / 3 (dBm) | printed | -19.61 / -16.26 / -15.93 / -15.93 | -19.80 / -17.80 / -17.66 / -17.65 | -21.78 / -19.93 / -19.73 / -19.72 | -17.41 / -14.24 / -13.92 / -13.92 |
| model input P1dB in code 0 against the transistors', difference (dB) | at most 1 (own row) | 0.14 | 0.15 | 0.30 | 0.05 |

The datasheet, doc/datasheet.rst, gives every row with its corner and its source, the pins,
the supply current, the start-up and wake-up waveforms, the power-down figures, the gain, S11
and noise at each corner and the layout; it is generated from the sign-off run by `make
datasheet`. `signoff/pending` lists what is not met: S11 and the cascode current window at the crossings
named there (doc/crossings.rst).

## Tools

The project needs ngspice (45), the SKY130 kit under `$PDK_ROOT`, Icarus Verilog (12 or 13,
for the model and for lna_ctrl in the ctrl_cosim bench), Python 3 with pytest, numpy, klayout (the
klayout.db module draws the blocks) and matplotlib (the datasheet's plots), GNU make, the OpenROAD
flow scripts under `$FLOW_HOME` with Yosys, OpenROAD and KLayout (for lna_ctrl), and `signoff`, the project's
sign-off command, which also runs Magic and Netgen for DRC, LVS and extraction. Only the last
line of a `signoff run`, SIGNOFF PASS, is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list.

On a fresh machine these two commands set up and run everything:

```
make sim     # draws the four blocks, runs every bench at tt on them, then the results table
make test    # installs the Python packages, then the tests of the measurements, fits and model
```

`make gain` (and noise, sparam, startup, tran, interstage, bias_points, powerdown, gain_step,
steer_a, steer_b, steer_c, ctrl_cosim, model) runs one bench, at another corner with `CORNER=ss_hot`.
`make ctrl` runs the logic bench of lna_ctrl, which has no corner. `make steer-png` draws
the change from code 3 to code 0 at ss_cold into doc/steer_ss_cold.png (about 3 minutes). `make noise-table` prints each part's share of the noise
factor at ss_hot, and `make idle-table` each device's share of the supply current with en low
at ff, 85 C, 1.98 V, both on the schematic, since they name devices. `make crossings` runs the
whole circuit at the crossings of the specification's ranges, and the noise bench with 30
mismatch samples at the crossing of its highest figure (crossings/lna.toml, outside CI; about 7
minutes with `JOBS=6`; results in doc/crossings.rst). `make signoff` runs every
configuration in `signoff/`, as CI does in `.ci/run`. `make datasheet` then rebuilds doc/datasheet.rst and its plots from that run and
from curves at the four corners (`make datasheet-waves`, about two minutes, with the wake-up
waveform of the wake_wave bench). `make model-long`
runs the model's long two-tone sweep and noise sequence at the four corners (outside CI, about
20 minutes; results in doc/model.rst).

`make flow` takes lna_ctrl from rtl/lna_ctrl.sv through the stock flow (platform sky130hd,
flow/config.mk and flow/constraint.sdc) to a routed GDS in build/flow in about two minutes. It
prints what the flow bench prints under `signoff`: the detailed router's violations, those of
the kit's KLayout deck on the GDS, the worst setup and hold slack at the slow
(ss_100C_1v60) and fast (ff_n40C_1v95) libraries, the cell area, and the idle power and current
of the 1.8 V digital supply at tt_025C_1v80. The idle figures come from OpenROAD's power
analysis with every input held (rx_on and gain_code low, rst_n high), so only the clock
toggles.

## Tests

`tests/test_benches.py` runs each bench deck in plain ngspice on small circuits with known
answers from `tests/cases/` (a flat and a sloped gain, inputs of 100 ohm and with a series coil or
capacitor for S11 under the mixer load, a matched noisy resistor, a 6 dB pad and
two tees, start-up currents that settle, undershoot, overshoot, ring or never start, resistor
dividers for the operating point, a tone amplifier with and without its bias current through
Ls, controlled-source stand-ins for the core's ratio, the bias mirrors, the reference's start
and the follower, behavioural wake-ups from en that settle, overshoot, wake once or never), and
on broken netlists that must fail. `tests/test_steering.py` runs the gain_step, steer_a, steer_b and steer_c benches
on stand-ins of known answer: groups of exact, wide and narrow widths, codes whose match or
stability is worst at either end, current dips early or late in a change and outputs that
settle down or up, each worst found in both orders; a stand-in whose current dips only while
both pins of a group are low, which the bench's make-before-break order must not show; a dead
bias, which reads as a full dip, and a dead output, which gives no settling figure; and a
garbled netlist and one with no Ls, which must fail. `tests/test_ctrl_cosim.py` runs the
ctrl_cosim bench with lna_ctrl acting on stand-ins whose settling is known: a wake past ready,
which must read a negative margin, and tails of M1's current, vcas, vbuf and a line after chosen
breaks, each worst found in both orders, with ready at the product's counts and the gain steps
of wide and narrow groups. A dead bias reads -1000 us at every ready, and a failed compile and a
garbled netlist must fail. `tests/test_model.py` runs the model in
Icarus on parameter files of known answer (a band-pass, a cubic of known intercept, a known
noise density) and on missing, garbled and out-of-range ones that must stop it.
`tests/test_flow.py` checks the flow bench's readers on report excerpts: router logs with a
last count of 3 and 0 and one cut short, DRC databases with two items, none and a truncated
one, and timing, area and power reports with each slack table in both orders, and garbled,
unbounded, empty, unconstrained and missing entries that must fail.
`tests/test_fit.py` checks the band-pass, cubic and noise fits on synthetic data and the model
bench's transistor runs on kit-free stand-in circuits, and `tests/test_datasheet.py` the
datasheet's reader. `tests/test_ctrl.py` runs the ctrl bench on lna_ctrl, which must pass, and
on broken copies, which must fail: the break-before-make fault, each count halved and doubled,
the old side kept at the break, a code taken without its hold, a take left pending by a
power-down, the code registers clocked with en low, ready left high after en falls or at a wake,
and an output with no reset value. It also reads logs of known count, and garbled, doubled,
negative and truncated ones that must stop the bench, and a garbled or missing RTL file must
make the command fail. `tests/faults/` holds the planted faults that `signoff run` applies to a
copy of the project: a start-up device on the wrong node and a start-up hold device gated by en
instead of its inverse, each in cgm_ref's schematic and drawing alike, which the startup and
powerdown benches must show, a load coil ten times too large, which the model must show,
lna_ctrl breaking before it makes, which the ctrl bench must show (signoff/lna.toml), and a
replica gate drawn onto M1's gate bus (signoff/lna_core.toml).
