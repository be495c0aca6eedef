Design notes
============

Failures met while building the first circuit, drawing its core and fitting its model, each with its cause
and fix.

Core and benches
----------------

Noise figure 0.2 dB high
   Cause: ngspice takes ``temp=16.85`` on a resistor instance as an offset from the circuit
   temperature, so the port resistor ran at 317 K. Fix: the port resistor is noiseless and its
   290 K noise is added to the input-referred density. A test case with a matched resistor at
   16.85 C checks for exactly 3.01 dB.

M1 20 to 40 % short of 32 times the replica
   Cause: the diode-connected replica sat at a drain voltage of 0.65 to 0.79 V and M1 at 0.34
   to 0.48 V, and DIBL at L = 0.15 um made the difference. Fix: the replica is cascoded by a
   device at M2's current density with its gate on vcas.

Lm raised the noise figure
   Cause: in exploratory runs Lm of 3 to 4 nH gave a drain gain of 2 to 4, and the Miller term
   cut the real part of the gate impedance from 34 to 10 ohm, so the match needed a higher Q
   and Lg lost more. Fix: Lm = 2 nH with a drain gain of 1.1 to 1.6, and the gate network
   tuned with it.

Gain of 26 dB and more
   Cause: a tank of Q = 10 alone is about 300 ohm at 2.44 GHz. Fix: Ld = 2 nH with Rq of about
   400 ohm, 22.6 dB at tt.

S-parameter operating point fell back to a transient one
   Cause: a DC block between port 1 and rfin left rfin with no DC path, since Cin blocks DC
   too. Fix: port 1 connects to rfin directly.

Bias current read with the wrong sign
   Cause: the load coil's branch current runs from out to vdd. Fix: the bench negates it, and
   the test cases instantiate the coil in the product's orientation.

Reference and bias
------------------

cgm_ref stuck in a low state at ss_cold
   Cause: a pfet_01v8 mirror with a threshold near 1.15 V at ss_cold settled at 0.46 uA at
   1.62 V. Fix: pfet_01v8_lvt mirror.

cgm_ref moved 3.5 % over the supply range
   Cause: low output resistance of the wide NMOS even at L = 2 um. Fix: lvt NMOS cascodes and
   PMOS of L = 8 um, 0.9 % at tt.

cgm_ref started late or stuck
   Cause: injecting into the NMOS gate tripped the start-up sense on the injected current,
   about 18 pF of mirror gate held the PMOS gate on the ramp, and injection through a source
   follower stuck at ss_cold. Fix: one small device sinks from the PMOS gate to vss.

cgm_ref overshoot on a 100 ns ramp
   Cause: an injector of w = 4 um, l = 1 um gave 490 uA at ff_cold. Fix: w = 0.42 um,
   l = 2 um, which holds the peak under 3 times the settled current.

Kit model error on a long narrow pfet
   Cause: a pfet of w = 0.42 um, l = 20 um gives a negative Pclm at ss. Fix: l = 8 um for the
   start-up pull-up.

Bias mirror ratio 5.5 % low
   Cause: an nf = 2 diode against an nf = 1 output differ through nf-dependent model terms.
   Fix: identical nf = 1 units, repeated.

Replica current moved 3.7 % over the supply range
   Cause: mirrors of L = 2 um. Fix: L = 4 um on both NMOS and PMOS, 2 % or less.

Bias fold out of saturation at 1.62 V
   Cause: pfet_01v8 needs a source-gate voltage of 1.28 to 1.37 V at 5 uA. Fix:
   pfet_01v8_lvt.

M1's gate settled in 440 ns at hot corners
   Cause: 8 um PMOS fingers put 12 pF on the mirror gate. Fix: 4 um fingers.

M1's drain voltage 0.28 V at ss_cold
   Cause: a 15 kohm offset under the vcas diode gave 0.28 V at ss_cold with low resistors in a
   block bench, and after M2 was widened to 768 um a diode at M2's new current density gave
   0.28 V at ss_cold in the whole circuit. Fix: the diode stays at twice M2's density and the
   offset is l = 45 um (about 0.44 V at tt), which leaves M1 0.40 to 0.49 V.

Drawing and extraction
----------------------

Transient bench far too long on the extracted core
   Cause: Magic extracts one device per finger, and M1 and M2 as 256 fingers of 1.5 and 3 um
   came to 512 devices; on a copy split that way the first 0.2 us of the tran bench took 102 s,
   about half an hour for its 3.4 us.
   Fix: M1 as 128 fingers of 3 um and M2 as 128 of 6 um (296 extracted devices with the
   replica, its cascode and the dummies), the replica ratio 16 in place of 32, and the tran
   bench's time-out raised to 25 minutes. Its settling was not shortened, since the start-up
   bench shows the current still moving 1 to 2 us after a fast ramp.

Ls-drop resistor failed DRC after Magic read it back
   Cause: a res_high_po body of l = 0.5 um came back from Magic as 0.34 um, under poly.1a.
   Fix: l = 0.52 um on the schematic and in the drawing.

Dummies did not match the schematic
   Cause: the schematic tied the row-end dummies to vss, but drawn on the end strips of their
   group they sit on that group's source. Fix: the schematic's dummies have gate, drain and
   source on the group's source net (s, vrs, s2, repd), which LVS drops as shorted devices.

Noise-part bench fails on the extracted core
   Cause: it names devices (onoise.m.xdut.xcore.xm1...), and extraction renumbers them. Fix:
   the per-part table stays a schematic run (``make noise-table``, ``--schematic``); no row
   uses it, so ``signoff run`` leaves it out. The interstage rows take M2's noise from a test
   current between out and s2 instead.

S11 of -11.6 dB at tt after extraction
   Cause: the extracted gate capacitance and the gate metal from the drawn core (2.0 ohm in
   place of 1.5) moved the match: the real part at the port was 79 ohm with Lg = 4.4 nH.
   Fix: Lg = 4.1 nH, which brings S11 to -12.9 dB or better at the four corners and costs
   0.06 dB of noise figure at ss_hot (3.61 dB).

Cascode current under its window at ss_cold after extraction
   Cause: the reference trimmed down to 19 uA for the crossing at ss, 85 C, res low, and the
   extracted core's 0.75 ohm of source metal, left 3.11 mA at ss_cold against 3.15. Fix:
   cgm_ref's resistor at l = 32.8 um, which puts the corners and crossings between 3.23 and
   5.82 mA.

Model
-----

Model bench read the gain 0.23 dB low at ff_cold
   Cause: the command bench ran ngspice without the kit's init, so ``ngbehavior=hsa`` was
   off and the devices with ``nf`` (the buffer, the reference) were read otherwise than in the
   sign-off decks, 22.45 dB against 22.68 dB at ff_cold. Fix: model/transistors.py writes the
   kit's ngspice init (``libs.tech/ngspice/spinit``) as ``.spiceinit`` in its run folder, and
   fails when the kit has none. The model bench's .ac gain now equals gain_244_db at every
   corner.

Model noise figure scattered by 0.08 dB
   Cause: the fitted band-pass has a Q of 5 to 7, so a record of 2^18 samples holds few
   independent samples. Over eight seeds at ff_cold the model's noise figure spread 0.08 dB
   against the 0.3 dB of the nf_model_agree row. Fix: 2^20 samples, which spread 0.034 dB
   and add about 20 s a corner.

Model did not compile in Icarus 12
   Cause: Debian's Icarus 12, which .ci/run installs where none is on the path, has no
   ``continue``, no whole-array assignment and crashes on a byte written into a string.
   Fix: the parameter reader in model/lna.sv avoids the three; the model's tests pass in
   Icarus 12 and 13.

Transient gain 0.1 dB under the .ac gain
   Cause: the trapezoidal rule at a 10 ps step pulls the tank's resonance down by about
   (w h)^2 / 12, 0.2 %, which lowers the gain where 2.44 GHz lies above the tank's centre
   (tt, ss_hot, ss_cold) and raises it a little at ff_cold. At 5 ps the tt offset fell from
   0.080 to 0.021 dB at twice the run time. Not changed: the model is fitted to .ac, and the
   offset is 0.12 dB at most against the 1 dB of model_gain_agree.

Tone run refused with nine levels
   Cause: the transient's stop time is written to nine digits, and the check that the run
   reached it allowed a relative 1e-9, so a longer exploratory sweep ended a hair short and
   was refused. Fix: the check allows a thousandth of a period.
