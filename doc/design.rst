LNA design
==========

Figures here come from the extracted lna_core, lna_bias, cgm_ref and sf_buffer and the lumped
coils, in the sign-off run ``make signoff`` at commit 0d4d1e8 (``signoff run`` on every
configuration), unless another run is named beside them. The clean-clone ``.ci/run`` at commit
cb9e74f, which differs from it only in the datasheet, its generator and that generator's tests,
gave the same values. Figures marked "schematic" come from ``signoff sim signoff/lna.toml ...
--schematic`` at the commit named beside them, and those marked as exploratory runs come from
decks that are not kept.

Core
----

M1 is one row of 128 fingers of 3 um at L = 0.15 um (384 um), biased at 4.5 mA, where gm/Id
is near 13. In exploratory runs with ideal bias sources on an earlier netlist, M1 widths of
290 to 580 um at the same current moved the noise figure by about 0.15 dB. The first circuit
had 256 fingers of 1.5 um; Magic extracts one device per finger, so the fingers were doubled
in width to halve the transient's device count (doc/design_notes.rst). The replica is 8 of
M1's fingers, a ratio of 16, and takes 281 uA from lna_bias. M2 is 128 fingers of 6 um. Its
width lowers its gate-source voltage, and its larger source capacitance is what the
interstage coil tunes out. The cascode gate is a diode at twice M2's current density over a
res_high_po offset, which leaves M1 0.40 to 0.51 V of drain voltage over the four corners
(0.40 V at ss_cold). A row of the project's own holds it at 0.35 V or more.

The replica fingers sit in M1's row. The replica is cascoded by 8 fingers at M2's current
density, with their gate on vcas, so its drain sits at M1's drain voltage. Its source returns
through four res_high_po in parallel, about 25 ohm, 16 times the 1.53 ohm DC resistance of Ls.
M1's source also carries 0.75 ohm of drawn metal that the copy does not, so M1 runs at 0.99
to 1.01 times 16 times the replica on the block alone (row m1_replica_ratio of
signoff/lna_core.toml), and the settled cascode current is 4.39 mA at tt.

The gate network is Cin = 0.81 pF (20 x 20 um), Lg = 4.0 nH and Ls = 1 nH. Lg resonates the
gate, and Cin then takes the real part to 50 ohm. The match is held a little off the noise
optimum: Lg of 3.95 nH gives S11 1.1 dB lower at ss_hot but NF 0.02 dB higher there.

The load tank is Ld = 2 nH with Ct = 1.46 pF (26.85 x 26.85 um) and Rq of about 400 ohm. In
exploratory runs the tank with Q = 10 alone gave 26 dB, which leaves less margin on mu and on
the later linearity rows. Rq sets 22.5 dB at tt and widens the band, so the band edges lose
at most 0.85 dB (ss_hot). Ct is set for the capacitance that the drawn core adds at out
(about 140 fF to s2 and 55 fF to vcas) and for the drawn buffer's input, so that the slow
corners peak below the band and ff_cold above it. The interstage coil Lm is 1.7 nH.

The buffer is an nfet_01v8_lvt follower (150 um) with a 40-finger sink of 2.2 mA at tt. The
lvt device lifts the output by about 0.09 V at ss_cold, which the sink needs for headroom.

Tank centring
-------------

The first drawn core kept the Ct of the schematic (29 x 29 um), and the capacitance of its
wiring at out pulled the tank below the band at every corner but ff_cold (DR16). Ct of
27 x 27 um alone centred it but took M1's drain gain past 2 at the hot fast crossings and S11
to -11.3 dB at ff_cold, because the higher load impedance raises M2's input impedance and the
Miller capacitance at M1's gate. Lm was therefore cut from 2 to 1.7 nH and the match retuned
from Cin = 0.70 pF and Lg = 4.1 nH. Ct of 27 um balances the worst in-band gain of the slow
and fast corners (in exploratory runs on the extracted core, 26.8 and 27.2 um gave 20.39 and
20.12 dB, and 27.5 um, which puts tt's peak at 2.43 GHz, 19.93 dB), and Lm of 1.7 nH holds M1's drain gain at 1.84 at the worst
crossing, where 1.75 nH gave 1.87 and 1.5 nH cost 0.07 dB of noise figure at ss_hot (exploratory
runs). The
attempts are in doc/design_notes.rst.

.. list-table:: Before and after centring, extracted core, ``signoff sim signoff/lna.toml gain noise sparam interstage --samples 0`` at commits b5629c5 (before) and 93666d3 (after)
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - gain peak (GHz), exploratory sweep
     - 2.344 / 2.466
     - 2.240 / 2.355
     - 2.242 / 2.357
     - 2.465 / 2.597
   * - gain at 2.44 GHz (dB)
     - 21.56 / 22.49
     - 18.34 / 21.31
     - 18.35 / 21.28
     - 22.68 / 21.30
   * - gain in band, least (dB)
     - 20.83 / 22.14
     - 17.36 / 20.46
     - 17.38 / 20.45
     - 22.41 / 20.60
   * - noise figure (dB)
     - 2.94 / 2.80
     - 3.61 / 3.44
     - 2.52 / 2.39
     - 2.46 / 2.30
   * - S11 in band, worst, ports at 50 ohm (dB)
     - -17.9 / -16.1
     - -13.4 / -14.2
     - -13.2 / -14.1
     - -12.9 / -14.1
   * - S11 in band, worst, under the mixer load (dB)
     - -17.7 / -15.2
     - -13.6 / -14.5
     - -13.4 / -14.4
     - -12.3 / -13.7
   * - Rollett mu, least
     - 2.85 / 2.86
     - 2.99 / 3.00
     - 2.88 / 2.89
     - 2.40 / 2.36
   * - M1 drain gain in band, largest
     - 1.50 / 1.65
     - 1.10 / 1.31
     - 1.10 / 1.31
     - 1.86 / 1.73

The peak frequencies come from the same gain decks swept from 1.8 to 3.2 GHz in 1 MHz steps
(exploratory runs). The figures after centring equal those of the sign-off run. Three rows of
the project's own hold the result at every corner: the least gain in band at 20 dB or more
(gain_band_centred) and S11 at -12 dB or less with both ports at 50 ohm (s11_margin) and under
the 250 fF mixer load (s11_mixer_load, the gain bench's s11_load_max_db). Mu at ff_cold fell
from 2.40 to 2.36. It follows Ct alone (2.38 at 28 um), and the match and Lm move it by less
than 0.002. The crossings hold the same rows (doc/crossings.rst). The model bench's tone levels
were lowered by 3 dB at the top, since the slow corners' higher gain left the follower short of
spare current at -23 dBm (doc/model.rst).

Drawing the buffer added about 9 fF at out (85 fF into the follower's gate at 2.44 GHz against
76 fF on the schematic), which moved the tank down again and took the worst in-band gain from
20.46 to 20.28 dB at ss_cold with Ct at 27 um. Ct of 26.85 um balances the corners again:
26.7, 26.8, 26.9 and 27 um gave a worst in-band gain of 20.34, 20.44, 20.45 and 20.28 dB
(``signoff sim signoff/lna.toml gain`` at the four corners on the drawn buffer, exploratory
runs before commit 760fa72), and 26.85 um gives 20.50 dB at ff_cold in the sign-off run.

Layout
------

Every active block is drawn by a klayout.db script (layout/lna_core.py, layout/lna_bias.py,
layout/cgm_ref.py and layout/sf_buffer.py) that ``make layout`` builds into build/gds/. Each
passes the kit's KLayout deck and Magic's full rules and matches its schematic in ``signoff run
signoff/NAME.toml``, and each carries one row of the project's own on the block alone. The
plots doc/lna_core.png, doc/lna_bias.png, doc/cgm_ref.png and doc/sf_buffer.png come from
doc/plot_layout.py (``make layout-png``). Only the MIM capacitors, Rb, Rq and the lumped coils
of lna stay schematic, with the wire estimates between the blocks.

.. list-table:: Drawn blocks, sign-off run
   :header-rows: 1

   * - block
     - area (um2, lvs)
     - extracted devices
     - wiring capacitance (fF, pex)
   * - lna_core
     - 3199
     - 296
     - 603
   * - lna_bias
     - 2773
     - 99
     - 525
   * - cgm_ref
     - 4820
     - 60
     - 629
   * - sf_buffer
     - 661
     - 74
     - 89

.. image:: lna_core.png
   :width: 100%

lna_core (3199 um2, lvs's figure) has M1's row at the bottom in five diffusions: 32 fingers,
4 replica fingers, 64 fingers, 4 replica fingers and 32 fingers, so that the replica's two
groups sit at mirrored places about the row's centre. Every diffusion ends in dummy fingers
on its own source, and the row ends in two. Gates are strapped by poly bars on both sides of
the row, contacted at every strip position, under a met1 and met3 gate bus on both sides. M2's
row of 128 fingers sits above M1's, with the replica cascode at its right end; the four
res_high_po of the Ls-drop copy sit beside the replica's end, and a p+ tap ring surrounds
the block. Source and drain buses are met2 and met3, 3.5 um wide, which carry 33.6 mA at the
kit's average current limits (tech LEF, 90 C) against 5.9 mA settled at the worst crossing.
The largest power-up peak before the wake clamp, 23.6 mA at ff, -40 C on a 100 ns ramp
(DR12), was inside that too, and each strip's two vias and met2 riser carry 0.58 and 0.81 mA
against the 0.37 mA a strip took at that peak. With the clamp the largest peak at any corner,
crossing or ramp is 9.0 mA (9.7 mA before cgm_ref and sf_buffer were drawn).

M1's gate and source metal resistances, which the capacitance-only extraction leaves out,
are computed in netlist/lna.spice from the drawn straps with the kit's sheet and contact
resistances: rgate = 2.0 ohm (1.92 ohm in the block: poly fingers 0.63, poly to the bars
0.25, licon 0.61, mcon 0.04, buses 0.35, port link 0.04; and 0.1 ohm of feed from the
match) and rsource = 0.75 ohm (0.42 in the 67 source strips, 0.23 in the bus, 0.1 of feed).
The hand estimate before drawing was 1.5 and 0.3 ohm.

.. image:: lna_bias.png
   :width: 100%

lna_bias (2773 um2) has the PMOS mirrors in one array of four rows of finger pairs in an
n-well ringed by an n+ tap on vdd. The rows read, from the bottom, BRRRRRRRB, bRRRCPRRRR,
RRRRBCRRR and BRRRRRRRB (R replica, C cascode branch, B buffer sink, P the diode, b the
buffer's odd finger). The replica (28 pairs) and the cascode branch (2 pairs) share the
array's centroid exactly. The diode is one pair on the centre column, half a row (2.45 um)
below the centroid, and the sink's eleventh finger, which has no partner, moves the sink's
centroid 0.86 finger pitches (3.7 um) to the left of it; these two offsets were counted from
the script's row codes, not simulated. Every row ends in a dummy finger. The NMOS
fold below has its two diode units mirrored about the fold unit, with dummies at the ends,
and the cascode-gate diode sits beside its 45 um res_high_po offset. A p+ tap ring on vss
surrounds the block. On the block alone (``signoff sim signoff/lna_bias.toml mirror``) the
replica and the sink mirrors hold within 2 % of their finger ratios (14 and 2.75 times iref)
at every corner; the cascode branch is 12 % low at ss_hot and 9 % at ss_cold, where vcas
leaves its PMOS about 0.3 V at 1.62 V, and its offset resistor turns that into a cascode gate
lower by about 50 mV by hand, inside the m1_headroom row.

The power-down devices fit inside the existing rings, so the area is unchanged. The enable
inverter's pfet and the mirror pull-up are lvt devices in the spare slot at the left end of the
array's bottom row, which is already inside the lvtn and n-well and outside the matched
fingers. The inverter's nfet, the pull-downs of vrep, vcas and vbuf and the four units of the
wake clamp sit in one row above the offset resistor, clear of its rpm keep-out, where the vrep
trunk and the vcas and vbuf buses already pass. Each has a diffusion of its own, because two
short gates side by side would put their poly contact heads 60 nm apart. en and en_b run on
met2 between that row and the n-tap ring, and en is labelled on met2 in the top cell.

.. image:: cgm_ref.png
   :width: 100%

cgm_ref (4820 um2) has its PMOS mirrors in one array of two rows of 16 um fingers
(L = 8 um) in pairs on one drain, reading BCCA over ACCB (A xpdiode, B xpmirror, C xpout), so
the three share the array's centroid. Each row ends in a dummy on vdd, and an n-tap stripe
between the rows keeps every PMOS diffusion within 15 um of a tap. Below the array the beta
multiplier's pair is one row of 10 um fingers (L = 1 um): xwide's sixteen fingers in groups
of 4, 8 and 4 with xunit's two between them, mirrored about the row's centre, with a dummy on
wide_source at each side. The lvt cascodes form a second row in line with the pair, so nbias
and wide_drain run straight across both rows on met2. The res_high_po (l = 32.2 um) lies
straight under the rows, and the start-up and power-down devices sit right of the cascode
row, outside the matched rows. ncascode, the gate of the start-up pull-up, runs between lines
that stay still during power-up and climbs to the array outside the n-well, since charge
coupled into it from pbias and vdd delays the start. The start-up's hold capacitor (36 x
3.6 um MIM) lies along the bottom edge with only the substrate ring under it, its met3 plate on
vss screening the met4 plate on ncascode. The finger split changed with the drawing (xunit and
xwide now 10 um fingers, the PMOS 16 um), which took the extracted block from 89 fingers to 60
devices.

.. image:: sf_buffer.png
   :width: 100%

sf_buffer (661 um2) has the sink's 40 fingers (4 um, L = 0.5 um, one lna_bias sink diode
each) in one row at the bottom and the follower's 30 lvt fingers (5 um) in a row above it.
Each row ends in a dummy tied to its own rail. The out line (1.2 um of met2 and met3) runs
between the rows, so the sink drains and the follower sources reach it on short risers. The
sink's sources run down into the vss line and the follower's drains up into the vdd line, both
1.2 to 1.3 um wide, which carry 6.7 mA or more at the kit's average current limits (tech LEF,
90 C) against the follower's 2.3 mA at ff_cold. Each row's gates are contacted on the side
facing out only, so in meets out only where the follower bootstraps it, and in and vbuf leave
on met1 at the left end. The extraction adds 89 fF of wiring, 58 fF of it on out and about
9 fF effective at in. The follower's poly gate resistance is about 27 ohm by hand (30 fingers
of 33 squares contacted on one side, 17.9 ohm, and 29 poly contacts, 5.2 ohm, with the bar and
metal), which the models leave out. An ideal 27 ohm in series with the gate cost 0.009 dB of
gain at ss_cold and 0.035 dB of noise figure at ss_hot in a schematic run that is not kept, so
no resistor stands for it in lna.

What extraction changed
-----------------------

The first table compares the whole circuit on the schematics of lna_core and lna_bias with the
same circuit on their extraction, both with cgm_ref and sf_buffer as schematics, as they were
before those two were drawn.

.. list-table:: lna_core and lna_bias, schematic against extracted, ``--schematic`` at commit 3e8f893 and the sign-off run at commit 1f4fbdb, same netlists
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - gain at 2.44 GHz (dB)
     - 21.70 / 22.49
     - 21.65 / 21.31
     - 21.59 / 21.28
     - 19.96 / 21.30
   * - noise figure (dB)
     - 2.82 / 2.80
     - 3.37 / 3.44
     - 2.34 / 2.39
     - 2.37 / 2.30
   * - S11 in band, worst (dB)
     - -11.9 / -16.1
     - -11.3 / -14.2
     - -11.7 / -14.1
     - -9.8 / -14.1
   * - transient gain (dB)
     - 21.78 / 22.51
     - 21.63 / 21.22
     - 21.57 / 21.19
     - 20.08 / 21.38
   * - cascode current (mA)
     - 4.36 / 4.36
     - 4.26 / 4.22
     - 3.27 / 3.23
     - 4.46 / 4.50
   * - M2 noise at M1's gate, Lm against a short (dB)
     - 0.19 / 1.04
     - 0.36 / 0.97
     - 0.36 / 0.98
     - -0.17 / 0.71
   * - wake-up from en (us)
     - 1.29 / 1.33
     - 1.43 / 1.52
     - 1.61 / 1.67
     - 1.12 / 1.13

The schematic carries the match and Ct set for the extracted core, so its match is off by the
gate capacitance that extraction adds, and its tank, without the wiring capacitance at out,
peaks above the band (ff_cold loses 1.3 dB at 2.44 GHz). The wiring of the drawn core also adds
capacitance at s2 (M1's drain bus and M2's source bus), which is what Lm tunes out: on the
schematic, which has no wire loads in lna_core any more, Lm's noise benefit falls to 0.19 dB at
tt and turns to a loss of 0.17 dB at ff_cold. The rows are judged on the extracted core, where
it is 0.71 to 1.04 dB.

Drawing cgm_ref and sf_buffer moved the whole circuit less. The second table holds lna_core and
lna_bias extracted in both columns and changes only the view of the reference and the buffer,
on the same netlists (Ct already at 26.85 um and the start-up's hold capacitor in place).

.. list-table:: cgm_ref and sf_buffer, schematic against extracted, ``signoff sim`` with a copy of signoff/lna.toml without their layout keys (``--samples 0``) at commit 4294449 and the sign-off run
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - gain at 2.44 GHz (dB)
     - 22.47 / 22.46
     - 21.56 / 21.41
     - 21.49 / 21.34
     - 21.16 / 21.21
   * - gain in band, least (dB)
     - 22.06 / 22.08
     - 20.75 / 20.57
     - 20.71 / 20.52
     - 20.45 / 20.50
   * - noise figure (dB)
     - 2.79 / 2.79
     - 3.42 / 3.43
     - 2.38 / 2.39
     - 2.30 / 2.29
   * - S11 in band, worst, ports at 50 ohm (dB)
     - -15.7 / -15.9
     - -14.2 / -14.2
     - -14.1 / -14.1
     - -14.0 / -14.0
   * - S11 in band, worst, under the mixer load (dB)
     - -14.8 / -15.0
     - -14.6 / -14.6
     - -14.4 / -14.4
     - -13.6 / -13.6
   * - Rollett mu, least
     - 2.85 / 2.59
     - 3.00 / 2.63
     - 2.90 / 2.59
     - 2.35 / 2.32
   * - supply power (mW)
     - 12.66 / 12.66
     - 11.06 / 11.00
     - 8.38 / 8.31
     - 14.33 / 14.44
   * - cascode current (mA)
     - 4.39 / 4.39
     - 4.27 / 4.26
     - 3.24 / 3.23
     - 4.51 / 4.52
   * - supply at half the cascode current (V)
     - 1.24 / 1.30
     - 1.22 / 1.26
     - 1.33 / 1.38
     - 1.30 / 1.37
   * - wake-up from en (us)
     - 1.35 / 1.39
     - 1.51 / 1.56
     - 1.59 / 1.62
     - 1.16 / 1.17
   * - transient gain (dB)
     - 22.50 / 22.49
     - 21.48 / 21.32
     - 21.41 / 21.25
     - 21.24 / 21.28

The drawn buffer loads the tank with its wiring at out and in, which Ct takes in, and costs the
slow corners 0.15 dB of gain at 2.44 GHz. Mu falls by 0.03 to 0.37, since the wiring at out
couples the output to vdd and vss, and stays at 2.32 or more. The drawn reference starts
47 to 66 mV later on the supply ramp, because its wiring couples pbias and vdd into the
start-up pull-up's gate; without the hold capacitor the drawing had taken the start voltage
to 1.54 V at ss_cold against the row's 1.57 V (doc/design_notes.rst). The noise figure, S11,
the cascode current and the wake-up move by 0.01 dB, 0.3 dB, 0.02 mA and 0.06 us or less.

Interstage coil
---------------

At 2.44 GHz the cascode node shunts little by hand estimate, so Lm can do no more than about
a dB. Lm = 1.7 nH keeps M1's drain gain at 1.33 to 1.73 in band and puts the d1 resonance
above the band (near 7.3 GHz in an exploratory sweep). The interstage bench compares it with Lm shorted at the same
bias. Its two figures are taken from M1's gate on, so the gate network does not enter them,
and both are rows of the project's own with a least value of 0.1 dB. M2's noise transfer is
taken from nets: a test current between out and s2, with Lm and with it shorted, against the
gain from the port to the load, so the figure holds on the extracted core, whose devices are
renumbered.

The whole amplifier is compared too. With Lm shorted the Miller load at the gate falls and the
gate network tuned for Lm is then off, so the bench also retunes it. The retuned arm takes
Lg = 4.4 nH and Cin = 0.96 pF, the least noise figure at ss_hot that keeps S11 under the mixer
load at -12 dB or less at every corner, the criterion of the design's own match. They were
chosen from a sweep of Lg (3.6 to 5.0 nH) and Cin (0.66 to 1.16 pF) with Lm shorted on the
extracted core at the four corners (exploratory runs at commit 9903699). Over that sweep the
shorted circuit's noise figure at ss_hot is 3.57 dB at the least, and the pairs that give it
leave S11 at -10.1 to -10.7 dB at ff_cold. Before this retune the arm held values chosen on the
first schematic (4.8 nH, 0.76 pF), which gave S11 of -10.9 dB at ff_cold. No row reads the
arm.

.. list-table:: Interstage bench, extracted circuit, sign-off run
   :header-rows: 1

   * - corner
     - gain from M1's gate, change (dB)
     - M2 noise at M1's gate, change (dB)
     - gain, with / shorted / retuned (dB)
     - NF, with / shorted / retuned (dB)
     - S11 in band, with / shorted / retuned (dB)
   * - tt
     - +0.60
     - -1.05
     - 22.46 / 21.36 / 21.39
     - 2.79 / 2.95 / 2.71
     - -15.0 / -22.6 / -14.6
   * - ss_hot
     - +0.73
     - -0.98
     - 21.41 / 20.15 / 20.23
     - 3.43 / 3.68 / 3.56
     - -14.6 / -23.6 / -15.6
   * - ss_cold
     - +0.70
     - -0.99
     - 21.34 / 20.11 / 20.19
     - 2.39 / 2.57 / 2.47
     - -14.4 / -24.6 / -15.5
   * - ff_cold
     - +0.43
     - -0.70
     - 21.21 / 19.93 / 19.98
     - 2.29 / 2.40 / 1.98
     - -13.6 / -14.2 / -12.2

Against the retuned short, Lm gives 1.07 to 1.23 dB of gain at every corner and 0.13 dB of
noise figure at ss_hot, the binding corner, and 0.08 dB at ss_cold. At tt and ff_cold the
retuned short has the lower noise figure (by 0.08 and 0.31 dB), because its match sits nearer
the noise optimum there while the design's match is held for S11 across the corners. The S11
figures of this bench are taken under the mixer load.

Noise
-----

The noise figure is taken from ``.noise`` with the port resistor noiseless, and the port's
290 K noise is added to the input-referred density. The per-part table names devices, so it is
a schematic run (``signoff sim signoff/lna.toml noise_parts --corner tt,ss_hot --schematic`` at
commit 0d4d1e8, the ss_hot half of which is ``make noise-table``). The extracted noise figure at
ss_hot is 0.08 dB above the schematic one.

.. list-table:: Noise factor shares, schematic
   :header-rows: 1

   * - part
     - ss_hot
     - tt
   * - Lg loss
     - 0.370
     - 0.375
   * - M1
     - 0.407
     - 0.266
   * - M2
     - 0.127
     - 0.069
   * - buffer (follower and sink)
     - 0.063
     - 0.034
   * - gate and source metal
     - 0.074
     - 0.069
   * - tank (Ld loss and Rq)
     - 0.074
     - 0.056
   * - Ls loss
     - 0.044
     - 0.038
   * - Lm loss
     - 0.003
     - 0.003
   * - rest (bias, supply)
     - 0.003
     - 0.003
   * - total F - 1
     - 1.165
     - 0.911
   * - noise figure (dB)
     - 3.35
     - 2.81

The shunt coil's loss and M1 are the largest terms, as the plan expected. M1's share grows at
ss_hot with temperature. Centring the tank raised the gain at ss_hot by 3 dB, which halved the
buffer's share there (0.115 before). The ss_hot margin to 4.0 dB on the extracted circuit is
0.57 dB, and 0.47 dB at the crossing ss, 85 C, res low (doc/crossings.rst).

Bias and start-up
-----------------

cgm_ref is a beta multiplier with k = 8, lvt NMOS cascodes and an lvt PMOS mirror of L = 8 um,
giving 19.9 uA at tt. Its current follows 1/R^2, and its resistor (l = 32.2 um) is set so that
the cascode current of the extracted circuit sits near the middle of its window over the
corners: 3.23 mA at ss_cold and 4.52 mA at ff_cold against 3.15 to 5.85 mA. The resistor was
32.8 um before the drawing, whose 10 um NMOS fingers lowered iref by 1.1 % at tt and 1.8 % at
ss_cold. At the crossings the current spans 3.46 mA (ff, -40 C, 1.98 V, res high) to 5.69 mA (ff,
85 C, 1.62 V, res low) and reaches 5.90 mA at ff, 85 C, 1.98 V, res low, 0.9 % over the
window (doc/crossings.rst). The gain at ss_cold is
still 21.3 dB because the reference holds gm rather than current. Over 10 mismatch samples a
corner (``signoff sim signoff/lna.toml gain startup --corner tt,ss_hot,ss_cold,ff_cold`` at
commit 8380930) the settled current spans 4.08 to 4.81 mA at tt and 2.96 to 3.61 mA at ss_cold.
The window row is set on the corners alone, and the sign-off judges the gain and power rows on
every sample at tt. Two ff_cold samples take more than 15 mW (the largest 15.48 mW), over the
15 mW that the specification sets at the typical corner. They are recorded and not mended, like
the 18.78 mW of the hottest fast crossing (doc/crossings.rst).

The start-up circuit is one injecting device from the PMOS gate to vss, enabled while the
NMOS gate is low. Its weak pull-up has ncascode as its gate, and a MIM of 36 x 3.6 um (about
270 fF) holds ncascode to vss while the supply ramps, against the 18 fF of wiring from pbias
and vdd that the drawing put on it (doc/design_notes.rst). With the injector's drain on the
wrong node the reference stays at zero at every corner, which is a planted fault in the
schematic and the drawing alike.

While the supply ramps, vrep comes up before vcas. The replica is cascoded by vcas, so until
the 20 uA branch has charged the 5 pF of Ccas the replica's 281 uA cannot flow through it and
runs vrep towards vdd, and M1's gate follows through Rb. Before the clamp this gave a peak of
2.3 to 3.8 times the settled current at the corners (up to 23.6 mA on a 100 ns ramp at
ff_cold). Four nfets in lna_bias, diode-connected from vrep to vcas, now pass the replica's
current into Ccas while vcas is low. Settled, vcas lies 0.37 to 0.54 V above vrep, so the
clamp is reverse-biased and leaks under a picoampere a unit at ff, 85 C (exploratory runs).
The start voltage stays at least 235 mV under 1.62 V at every corner and crossing (row
vdd_start, at most 1.57 V).

.. list-table:: Start-up bench, extracted circuit, 10 us supply ramp, sign-off run
   :header-rows: 1

   * - corner
     - settled current (mA)
     - peak at power-up (mA)
     - supply at half the current (V)
     - settling after the ramp (us)
     - power (mW)
   * - tt
     - 4.39
     - 7.27
     - 1.30
     - 0
     - 12.66
   * - ss_hot
     - 4.26
     - 6.64
     - 1.26
     - 0
     - 11.00
   * - ss_cold
     - 3.23
     - 8.31
     - 1.38
     - 0
     - 8.31
   * - ff_cold
     - 4.52
     - 7.84
     - 1.37
     - 0
     - 14.44

The tran bench starts from the operating point with the supply and en at their settled
values. Its -40 dBm tone starts at 20 ns and the gain is read over the last 100 ns of 0.42 us,
once the tank and the match have settled. It prints M1's current at Ls beside the gain, and a
row of the project's own (tran_bias) holds that current to the cascode window, so an operating
point that ngspice found in a wrong or dead state is a miss rather than a pass. The current
(4.41, 4.29, 3.25 and 4.55 mA) lies 0.5 to 0.7 % above the startup bench's settled value,
which is read at Ld, whose DC drop drives a small share of the cascode current through Rq. The start-up from a ramp is shown by the startup and powerdown benches, whose runs
need no small step. The locked description of the row tran_gain_typ still names a supply ramp,
as the bench did before (doc/design_notes.rst).

Power-down
----------

The pin en (1.8 V CMOS, high to amplify) is the last port of lna, cgm_ref and lna_bias, and
each of those blocks inverts it locally. With en low, cgm_ref holds pbias at vdd and nbias at
vss, so the zero-current state is its only one, and its start-up is held off twice: the start
node is held at vss and the pull-up's supply is opened, which also keeps the pull-up from
drawing current. lna_bias holds its PMOS mirror gate at vdd and pulls vrep, vcas and vbuf to
vss, so M1's gate discharges through Rb (within 1 mV in 0.7 us in exploratory runs of the
block), and M2 and the buffer sink are off. sf_buffer has no en pin. With its sink off the
follower draws only leakage (3.3 nA at ff, 85 C, schematic at commit e9204da) and holds rfout
up, at 1.20 V at ss_cold, 1.56 V at tt and 1.91 V at ff, 85 C. A pull-down at rfout would load
the mixer node with its drain junction.

When en rises with the supply settled, the reference starts from its own start-up circuit as at
power-up. At ss_cold the pull-up lifts the start node within 0.1 us and the reference is within
1 % at about 0.64 us (schematic at commit e9204da, before the clamp). vbuf reaches half its
value at 0.42 us and vcas at 0.53 us, and vcas is within 1 % at 1.15 us. The clamp holds M1's
gate to 0.97 V at its peak against 0.85 V settled, so M1's current peaks at 6.2 mA at 0.71 us
and then settles with M1's gate through Rb and Cbg, the last quantity within 1 % at 1.62 us.
These times come from the wake_wave bench at ss_cold on the extracted circuit (``make
datasheet-waves`` at commit 0d4d1e8), which agrees with the powerdown bench's 1.62 us. Without
the clamp vrep ran to 1.61 V and M1's gate to 1.49 V at ss_cold (schematic at commit e9204da),
and M1's current peaked at 15 to 25 mA over the corners (extracted, ``signoff sim
signoff/lna.toml powerdown`` at commit 0b30260).

.. image:: datasheet_wake.png

Every bench drives en through 1 kohm, the driver's output resistance. The startup and
startup_wave benches ramp it with the supply, and the powerdown and wake_wave benches give it
1 ns edges. The small-signal benches (gain, noise, sparam, interstage, bias_points and the
curve benches), the tran bench and the model bench, whose runs start from an operating point,
hold it at the supply, since an operating point has no edge.

The plot comes from the wake_wave bench (``make datasheet-waves``, drawn by
doc/datasheet_plots.py) at the four corners: the supply is held at the corner's value with en
low, and en rises at 2 us with a 1 ns edge through 1 kohm.

The powerdown bench ramps the supply in 1 us with en low, raises en at 4 us, lowers it at
12 us and raises it again at 20 us, each edge 1 ns long from a 1 kohm driver, and stops at
28 us. idle_ua is the mean supply current over the last 4 us of the low period. wake_us and
wake2_us run from each rising edge of en (at half the supply) to the last sample at which M1's
current (at Ls), vcas or vbuf lies outside 1 % of its mean over the last microsecond of that
high period. A wake whose settled current is under half the design value of 4.5 mA counts as
1 ms. Each corner runs in about 10 s on the extracted core.

.. list-table:: Powerdown bench, extracted circuit, sign-off run
   :header-rows: 1

   * - corner
     - idle current (nA)
     - wake-up (us)
     - second wake-up (us)
     - peak M1 current (mA)
     - settled M1 current (mA)
   * - tt
     - 3.2
     - 1.39
     - 1.38
     - 4.87
     - 4.41
   * - ss_hot
     - 9.7
     - 1.56
     - 1.56
     - 5.13
     - 4.28
   * - ss_cold
     - 1.4
     - 1.62
     - 1.67
     - 6.26
     - 3.24
   * - ff_cold
     - 0.91
     - 1.17
     - 1.17
     - 5.48
     - 4.55
   * - ff_cold at 85 C
     - 84
     - 1.17
     - 1.18
     - 6.13
     - 5.93

The rows hold the idle current to 1 uA at tt and to 10 uA at ff, 85 C, 1.98 V, and each wake-up
to 5 us at every corner. The idle current by device comes from the idle_parts bench, which
names devices and so runs on the schematic (``make idle-table`` at commit 0d4d1e8): at ff,
85 C, 1.98 V it gives 78 nA against the extracted circuit's 84 nA.

.. list-table:: Supply current with en low by device, ff, 85 C, 1.98 V, schematic
   :header-rows: 1

   * - device
     - current (nA)
   * - replica mirror (xreplicasource), into the vrep pull-down
     - 45.8
   * - sink bias mirror (xbuffersource), into the vbuf pull-down
     - 9.0
   * - reference output device (xpout), into the fold
     - 7.4
   * - mirror pull-up (xoff_mirror), into the diode
     - 4.4
   * - reference mirror (xpmirror)
     - 3.7
   * - cascode branch mirror (xcascodesource)
     - 3.3
   * - M2
     - 1.8
   * - start-up branch, through its opened supply device (xstart_enable)
     - 1.5
   * - follower
     - 0.7
   * - the rest (inverters, diodes, junctions)
     - 0.6
   * - total
     - 78.2

The start-up supply device is of minimum width for that reason, which took the start-up
branch down from 5.3 nA. The lvt mirror pull-up has l = 1 um, which cut its leakage into the
diode from 38 nA to 4 nA.

A planted fault gates the start-up hold device by en instead of its inverse, so the reference
stays at zero after en rises and both wake-up rows read 1000 us at every corner.

Run times
---------

The clean-clone ``.ci/run`` at commit cb9e74f (every block drawn, the tran bench from the
operating point) took 7 min 14 s on 8 cores with an empty HOME and nothing else running: the
tests 135 s, the layouts a few seconds, the sign-off of lna 268 s (its spec check 143 s with the
mismatch samples, its faults check 125 s for three faults at four corners) and each drawn
block's own sign-off 5 to 6 s. The table gives each bench's run a corner in that run, from its
deck to the end of its log, on the extracted circuit, and its time-out.

.. list-table:: Bench run times, clean-clone CI run at commit cb9e74f
   :header-rows: 1

   * - bench
     - tt (s)
     - ss_hot (s)
     - ss_cold (s)
     - ff_cold (s)
     - time-out (minutes)
   * - tran
     - 116
     - 118
     - 115
     - 108
     - 10
   * - model (command)
     - 64
     - 62
     - 65
     - 62
     - 10
   * - startup (mismatch samples up to 12.5 s)
     - 10.5
     - 10.2
     - 11.2
     - 10.9
     - 60
   * - powerdown (ff_cold at 85 C, 10.7 s)
     - 11.1
     - 10.6
     - 10.6
     - 9.1
     - 30
   * - sparam
     - 4.0
     - 3.4
     - 3.2
     - 3.8
     - 30
   * - interstage
     - 2.0
     - 2.9
     - 2.3
     - 3.7
     - 30
   * - gain (mismatch samples up to 2.1 s)
     - 1.9
     - 2.1
     - 2.1
     - 1.9
     - 30
   * - noise
     - 1.7
     - 1.6
     - 1.7
     - 1.5
     - 30
   * - bias_points
     - 1.2
     - 1.3
     - 1.2
     - 1.3
     - 30
   * - cgm_ref start (block alone)
     - 1.1
     - 1.5
     - 1.7
     - 1.2
     - 30
   * - lna_core ratio, lna_bias mirror, sf_buffer gain (blocks alone)
     - 0.7 or less
     - 0.7 or less
     - 1.0 or less
     - 1.0 or less
     - 30

The tran bench's longest run is a fifth of its time-out and the model bench's a ninth. Every
other bench's is under a hundredth of its time-out.
The tran bench is the reference for the gain step (DR23). Before it started from the operating
point it took 646 to 707 s a corner from a supply ramp with lna_core and lna_bias drawn (sign-off
run at commit 1f4fbdb and the clean-clone CI run at commit fba3f06), and from the operating point
on those two blocks alone about 104 to 111 s (``signoff sim signoff/lna.toml tran`` at commit
3bfe184, tt and ss_cold). Drawing cgm_ref and sf_buffer took the extracted circuit from 395 to
529 devices. The 1 ms supply ramps of the crossings take about 270 s a run outside CI
(doc/crossings.rst).
