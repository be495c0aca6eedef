LNA design
==========

Figures here come from the extracted lna_core, lna_bias, cgm_ref and sf_buffer, the schematic
of lna_steer and the lumped coils, in the sign-off run ``make signoff`` on the circuit and
benches of commit 1cdaf84 (``signoff run`` on every configuration), unless another run is named
beside them; this is called the sign-off run below. Its circuit differs from that of commit
4b72a79, whose clean-clone ``.ci/run`` gives the run times, only in the match (Cin, Lg and Lm).
Sections that compare with the circuit before the gain step name the earlier runs, chiefly the
sign-off run at commit 0d4d1e8. Figures marked "schematic" come from ``signoff sim
signoff/lna.toml ... --schematic`` at the commit named beside them, and those marked as
exploratory runs come from decks that are not kept.

Core
----

M1 is one row of 128 fingers of 3 um at L = 0.15 um (384 um), biased at 4.5 mA, where gm/Id
is near 13. In exploratory runs with ideal bias sources on an earlier netlist, M1 widths of
290 to 580 um at the same current moved the noise figure by about 0.15 dB. The first circuit
had 256 fingers of 1.5 um; Magic extracts one device per finger, so the fingers were doubled
in width to halve the transient's device count (doc/design_notes.rst). The replica is 8 of
M1's fingers, a ratio of 16, and takes 281 uA from lna_bias. M2 is 64 fingers of 12 um at
L = 0.18 um in four groups, A, B, C and D of 30, 18, 8 and 8 fingers, which steer the gain
(section Gain step); A, B and C each have a twin of equal width whose drain is on vdd. Before
the gain step M2 was 128 fingers of 6 um at L = 0.15 um. Its width lowers its gate-source
voltage, and its source capacitance, with the twins', is what the interstage coil tunes out.
The cascode gate is a diode at twice M2's current density over a res_high_po offset, which
leaves M1 0.38 to 0.47 V of drain voltage over the four corners (0.38 V at ss_cold and
ff_cold). A row of the project's own holds it at 0.35 V or more.

The replica fingers sit in M1's row. The replica is cascoded by 2 fingers of 12 um at
L = 0.18 um, twice M2's current density, with their gate on vcas, so its drain sits near M1's
drain voltage; at M2's own density DIBL left M1 short (doc/design_notes.rst). Its source returns
through four res_high_po in parallel, about 25 ohm, 16 times the 1.53 ohm DC resistance of Ls.
M1's source also carries 0.75 ohm of drawn metal that the copy does not, so M1 runs at 0.996
to 1.020 times 16 times the replica on the block alone (row m1_replica_ratio of
signoff/lna_core.toml, exploratory runs of the four corners; 1.019 in the sign-off run), and
the settled cascode current is 4.43 mA at tt.

The gate network is Cin = 0.81 pF (20 x 20 um), Lg = 3.8 nH and Ls = 1 nH. Lg resonates the
gate, and Cin then takes the real part to 50 ohm. The match is set between the noise figure at
the hot slow crossing and S11 in codes 1 to 3 at the slow corners (section Gain step). Before
the gain step it was the same Cin with Lg = 4.0 nH.

The load tank is Ld = 2 nH with Ct = 1.46 pF (26.85 x 26.85 um) and Rq of about 400 ohm. In
exploratory runs the tank with Q = 10 alone gave 26 dB, which leaves less margin on mu and on
the later linearity rows. Rq sets 23.3 dB at tt and widens the band, so the band edges lose
at most 0.98 dB (ff_cold). Ct is set for the capacitance that the drawn core adds at out and
for the drawn buffer's input, so that the slow corners peak below the band and ff_cold above
it: 2.38 GHz at ss_hot and ss_cold, 2.50 GHz at tt and 2.62 GHz at ff_cold in the gain curves
of ``make datasheet-waves`` on the circuit of commit 1cdaf84. The core before the gain step
put about 140 fF from out to s2 and 55 fF to vcas; the redrawn one has 37 fF to s2, and with
Ct unchanged the gain at tt rose from 22.5 to 23.3 dB. The interstage coil Lm is 2.0 nH, raised
from 1.7 nH for the capacitance that the twins and the groups switched off add at s2.

The buffer is an nfet_01v8_lvt follower (150 um) with a 40-finger sink of 2.2 mA at tt. The
lvt device lifts the output by about 0.09 V at ss_cold, which the sink needs for headroom.

Tank centring
-------------

The first drawn core kept the Ct of the schematic (29 x 29 um), and the capacitance of its
wiring at out pulled the tank below the band at every corner but ff_cold (DR16). Ct of 27 x 27
um alone centred it but took M1's drain gain past 2 at the hot fast crossings and S11 to -11.3
dB at ff_cold, because the higher load impedance raises M2's input impedance and the Miller
capacitance at M1's gate. Lm was therefore cut from 2 to 1.7 nH and the match retuned from Cin
= 0.70 pF and Lg = 4.1 nH. Ct of 27 um balances the worst in-band gain of the slow and fast
corners (in exploratory runs on the extracted core, 26.8 and 27.2 um gave 20.39 and 20.12 dB,
and 27.5 um, which puts tt's peak at 2.43 GHz, 19.93 dB), and Lm of 1.7 nH holds M1's drain
gain at 1.84 at the worst crossing, where 1.75 nH gave 1.87 and 1.5 nH cost 0.07 dB of noise
figure at ss_hot (exploratory runs). The attempts are in doc/design_notes.rst.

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
(exploratory runs). The figures after centring equal those of the sign-off run at commit 0d4d1e8,
before the gain step. Three rows of
the project's own hold the result at every corner: the least gain in band at 20 dB or more
(gain_band_centred) and S11 at -12 dB or less with both ports at 50 ohm (s11_margin) and under
the 250 fF mixer load (s11_mixer_load, the gain bench's s11_load_max_db). Mu at ff_cold fell
from 2.40 to 2.36. It follows Ct alone (2.38 at 28 um), and the match and Lm move it by less
than 0.002. The crossings held the same rows then; after the gain step S11 misses -12 dB at
the two crossings with the resistors and capacitors high (doc/crossings.rst). The model bench's tone levels
were lowered by 3 dB at the top, since the slow corners' higher gain left the follower short of
spare current at -23 dBm (doc/model.rst).

Drawing the buffer added about 9 fF at out (85 fF into the follower's gate at 2.44 GHz against
76 fF on the schematic), which moved the tank down again and took the worst in-band gain from
20.46 to 20.28 dB at ss_cold with Ct at 27 um. Ct of 26.85 um balances the corners again:
26.7, 26.8, 26.9 and 27 um gave a worst in-band gain of 20.34, 20.44, 20.45 and 20.28 dB
(``signoff sim signoff/lna.toml gain`` at the four corners on the drawn buffer, exploratory
runs before commit 760fa72), and 26.85 um gave 20.50 dB at ff_cold in the sign-off run at
commit 0d4d1e8 (21.10 dB after the gain step).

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
     - 4826
     - 282
     - 704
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

lna_core (4826 um2, lvs's figure; 4558 um2 with its dummies on the groups' end strips, 3199 um2
before the gain step) has M1's row at the bottom in five diffusions: 32 fingers, 4 replica
fingers, 64 fingers, 4 replica fingers and 32 fingers, so that the replica's two groups sit at
mirrored places about the row's centre. The dummy fingers between the diffusions and at the
row's ends, and those at the ends of M2's row and of the replica cascode, stand on diffusions of
their own with every terminal on vss: Magic gives a device whose gate, drain and source share
one net that net's whole junction area again, so dummies on a group's end strip had doubled s2's
extracted diffusion (section Noise). The dummies keep the poly pitch at each group's ends but no
longer extend its diffusion, so each group's end fingers sit at a diffusion edge. The extraction
gives no distances to the diffusion edge, so the stress that this puts on the end fingers, and
so on the replica's ratio and the steps of the gain code, is not simulated. Gates are strapped by poly
bars on both sides of the row, contacted at every strip position, under a met1 and met3 gate
bus on both sides. M2's row of 64 fingers of 12 um sits above M1's, with the replica cascode (2
fingers) at its right end; the four res_high_po of the Ls-drop copy sit beside the replica's
end, and a p+ tap ring surrounds the block. M2's row is built of finger pairs about their drain
strips, the groups and twins interleaved from the row's end to its centre (pair codes
aAbCaAdBaAcBaxbAXBaAdbaAcCaAbB in the script, lower case into out, upper case into vdd) and
mirrored about the centre, so that every group and twin has its centroid there. Its seven gate
lines (vcas, gout1 to gout3, gdump1 to gdump3) run on met1 on both sides of the row, vcas
innermost, since group D and the replica cascode share it. M2's drain strips are contacted at
four points and strapped on met2 (vdd) or met3 (out), with no li1 or met1 along them: full
straps beside s2's put 131 fF from out to s2, which the dump side took to ground in codes 1 to
3 and so moved the tank with the code; the drawn core has 37 fF. The 12 um fingers put
diffusion more than 15 um from the ring, so p+ tap stripes run under the s2 and out buses
(latch-up rule LU.2). Source and drain buses are met2 and met3, 3.5 um wide, which carry 33.6
mA at the kit's average current limits (tech LEF, 90 C) against 5.9 mA settled at the worst
crossing. The largest power-up peak before the wake clamp, 23.6 mA at ff, -40 C on a 100 ns
ramp (DR12), was inside that too, and each strip's two vias and met2 riser carry 0.58 and 0.81
mA against the 0.37 mA a strip took at that peak. With the clamp the largest peak at any
corner, crossing or ramp is 5.9 mA since the gain step (9.0 mA before it, and 9.7 mA before
cgm_ref and sf_buffer were drawn).

M1's gate and source metal resistances, which the capacitance-only extraction leaves out, are
computed in netlist/lna.spice from the drawn straps with the kit's sheet and contact
resistances: rgate = 2.0 ohm (1.92 ohm in the block: poly fingers 0.63, poly to the bars 0.25,
licon 0.61, mcon 0.04, buses 0.35, port link 0.04; and 0.1 ohm of feed from the match) and
rsource = 0.75 ohm (0.42 in the 67 source strips, 0.23 in the bus, 0.1 of feed). The hand
estimate before drawing was 1.5 and 0.3 ohm. M2's gate poly, which the extraction leaves out as
well, is about 268 ohm a 12 um finger contacted at both ends (distributed, 48.2 ohm/sq);
lna.spice puts it in series with each group's line as rgate_a to rgate_c_dump and rgate_d: 8.9,
14.9, 33.5 and 33.5 ohm for 30, 18, 8 and 8 fingers.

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

.. list-table:: cgm_ref and sf_buffer, schematic against extracted, ``signoff sim`` with a copy of signoff/lna.toml without their layout keys (``--samples 0``) at commit 4294449 and the sign-off run at commit 0d4d1e8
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

The third table is the circuit after the gain step: every block as its schematic against the
sign-off run, in which lna_core, lna_bias, cgm_ref and sf_buffer are extracted and lna_steer
is a schematic in both columns.

.. list-table:: After the gain step, every block schematic against the sign-off run, ``signoff sim signoff/lna.toml gain noise sparam interstage tran gain_step --schematic --samples 0`` on the circuit of this change
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - gain at 2.44 GHz (dB)
     - 22.22 / 23.65
     - 22.72 / 22.75
     - 22.62 / 22.61
     - 19.84 / 21.84
   * - gain in band, least (dB)
     - 21.16 / 22.92
     - 22.44 / 21.97
     - 22.35 / 21.87
     - 18.69 / 20.86
   * - noise figure (dB)
     - 3.13 / 3.00
     - 3.70 / 3.62
     - 2.57 / 2.51
     - 2.65 / 2.49
   * - S11 in band, worst, ports at 50 ohm (dB)
     - -8.4 / -14.5
     - -8.9 / -12.1
     - -9.2 / -12.0
     - -6.8 / -17.0
   * - Rollett mu, least
     - 2.82 / 2.59
     - 3.01 / 2.63
     - 2.91 / 2.60
     - 2.33 / 2.30
   * - transient gain (dB)
     - 22.34 / 23.71
     - 22.71 / 22.67
     - 22.60 / 22.54
     - 19.97 / 21.95
   * - M1's current in the tone bench (mA)
     - 4.45 / 4.45
     - 4.41 / 4.37
     - 3.35 / 3.31
     - 4.50 / 4.55
   * - step error, largest over codes 1 to 3 (dB)
     - 0.67 / 0.46
     - 0.31 / 0.22
     - 0.32 / 0.20
     - 0.58 / 0.40
   * - S11 in band, worst over the codes (dB)
     - -7.8 / -12.7
     - -8.0 / -10.2
     - -8.2 / -10.1
     - -6.5 / -15.3
   * - M2 noise at M1's gate, Lm against a short (dB)
     - 0.24 / 1.00
     - 0.49 / 1.14
     - 0.48 / 1.14
     - -0.12 / 0.53

As before, the match and Ct are set for the extracted core, so on the schematic the tank peaks
above the band and the match is off: S11 misses -8 dB at ff_cold and reaches -8.4 dB at tt,
and the rows are judged on the extracted core. The schematic's step error is larger at tt and
ff_cold (0.67 and 0.58 dB), the corners where its gain at 2.44 GHz falls furthest under the
extracted circuit's. lna_core's wiring at s2 is again what Lm tunes out: without it Lm's noise
benefit falls to 0.24 to 0.49 dB and turns to a loss at ff_cold. With the dummies on their own
diffusions the extracted noise figure lies 0.06 to 0.16 dB under the schematic's at every
corner (0.15 dB over it at ss_hot before, section Noise).

Interstage coil
---------------

At 2.44 GHz the cascode node shunts little by hand estimate, so Lm can do no more than about a
dB. Lm = 2.0 nH keeps M1's drain gain at 1.21 to 1.51 in band (row d1_gain, at most 2). Before
the gain step Lm was 1.7 nH, with the d1 resonance near 7.3 GHz in an exploratory sweep; the
twins and the off groups add capacitance at s2, which the larger coil takes in. The interstage
bench compares it with Lm shorted at the same bias. Its two figures are taken from M1's gate
on, so the gate network does not enter them, and both are rows of the project's own with a
least value of 0.1 dB. M2's noise transfer is taken from nets: a test current between out and
s2, with Lm and with it shorted, against the gain from the port to the load, so the figure
holds on the extracted core, whose devices are renumbered.

The whole amplifier is compared too. With Lm shorted the Miller load at the gate falls and the
gate network tuned for Lm is then off, so the bench also retunes it. The retuned arm takes
Lg = 4.6 nH and Cin = 0.86 pF, the least noise figure at ss_hot that keeps S11 under the mixer
load at -12 dB or less at every corner, the criterion of the design's own match, from a sweep
of Lg and Cin with Lm shorted on the extracted steered core (exploratory runs before commit
709796c). Before the gain step the arm was Lg = 4.4 nH and Cin = 0.96 pF, from a sweep of Lg
(3.6 to 5.0 nH) and Cin (0.66 to 1.16 pF) at commit 9903699, and before that it held values
chosen on the first schematic (4.8 nH, 0.76 pF), which gave S11 of -10.9 dB at ff_cold. No row
reads the arm.

.. list-table:: Interstage bench, extracted circuit, sign-off run
   :header-rows: 1

   * - corner
     - gain from M1's gate, change (dB)
     - M2 noise at M1's gate, change (dB)
     - gain, with / shorted / retuned (dB)
     - NF, with / shorted / retuned (dB)
     - S11 in band, with / shorted / retuned (dB)
   * - tt
     - +0.73
     - -1.00
     - 23.65 / 21.76 / 22.10
     - 3.00 / 3.29 / 2.93
     - -14.2 / -12.8 / -12.7
   * - ss_hot
     - +0.90
     - -1.14
     - 22.75 / 20.93 / 21.23
     - 3.62 / 4.03 / 3.79
     - -12.2 / -15.2 / -13.4
   * - ss_cold
     - +0.86
     - -1.14
     - 22.61 / 20.85 / 21.13
     - 2.51 / 2.80 / 2.62
     - -12.2 / -15.6 / -13.2
   * - ff_cold
     - +0.48
     - -0.53
     - 21.84 / 19.65 / 20.31
     - 2.49 / 2.69 / 2.13
     - -16.7 / -9.0 / -12.4

Against the retuned short, Lm gives 1.46 to 1.50 dB of gain at every corner and 0.25 dB of
noise figure at ss_hot, the binding corner, and 0.17 dB at ss_cold. At tt and ff_cold the
retuned short has the lower noise figure (by 0.02 and 0.33 dB), because its match sits nearer
the noise optimum there while the design's match is held for S11 across the corners and codes.
The S11 figures of this bench are taken under the mixer load.

Gain step
---------

A receiver backs the amplifier off for strong signals. Four codes set the gain: code 0 and
6.02, 12.04 and 18.06 dB below it, by steering M2's signal current into the load or into vdd.
M1, its bias and the input match are the same in every code. M2's 64 fingers form a unit of 8
fingers and four groups: A (30 fingers, nominally 4 units), B (18, 2 units), C and D (8 each, 1
unit). A, B and C each have a twin of equal width with its drain on vdd, and D always feeds the
load. Code 1 steers A into vdd, code 2 A and B, code 3 A, B and C, which leaves 34, 16 and 8 of
the 64 fingers in the load. Group A is two fingers short of its 4 units and B two over: with
half of M2 into vdd the dump side holds s2 near 1/gm, and the load side's output resistance
then loads the tank, which stepped code 1 about 1.2 dB too far at L = 0.15 um; L = 0.18 um and
the two fingers took it back (doc/design_notes.rst). The groups are interleaved along M2's row
in finger pairs, and the row is mirrored about its centre, so that gradients act on all alike.

Pins to_out1 to to_out3 and to_dump1 to to_dump3 (1.8 V CMOS) turn group k's load side and its
vdd side on while high. Each of the six gate lines (gout1 to gout3, gdump1 to gdump3) is an AC
ground at 2.44 GHz while it is on, decoupled by 5.2 pF a unit of M2, the share of vcas's 5 pF
that group D has, and never takes its charge from vcas (DR17). lna_steer gives each line:

- a copy of lna_bias's cascode branch, scaled to its group (20 uA, a diode of 1.71 um and an
  offset of 0.69 um of res_high_po, l = 45 um, a unit), fed from lna_bias's PMOS mirror gate
  (the port pmos_gate). The copies run whether or not their line is on: cutting a copy's
  current moved its gate charge and kicked pmos_gate, which also feeds M1's replica;
- a transmission gate from the copy to the line (pfet 5 um and nfet 2 um a unit), driven by a
  NAND of the line's pin and en and an inverter, and a pull-down of 2 um a unit that empties
  the line within about 20 ns once it is off and holds it at vss;
- two pfets that join the copy to vcas, one gated by the line's own pin and one by the other
  side's pin. A settled copy is joined to vcas, so the copies' offsets (about 14 mV a unit)
  leave the lines, and vcas sits at their mean in every code. A new side's copy leaves vcas
  when its own pin rises, and the old side's at the same edge, so neither line draws on vcas
  until the break rejoins both.

The copies and the decoupling follow the nominal units (4, 2 and 1), not the trimmed groups,
so group B's line has 4.6 pF for each 8 of its 18 fingers, 12 % under the 5.2 pF of the rule,
and group A's 5.5 pF; no row shows a cost of that.

A change is made before it is broken: the new side of each moving group rises, and its old
side falls the make-to-break time later. The steer benches use 2.0 us, which the control logic
is to take as its count (64 clocks at 32 MHz). In exploratory runs of the schematic a new line
needed 1.57 us at ss_cold to come within 2 mV of its settled value. While both sides of a group
are on its signal current divides between them, so the gain during the make-to-break time lies
between the two codes (5.9 dB under code 0 at ss_cold with A, B and C on both sides, in the
plot below).

The gain_step bench sets the pins in each code and runs .ac, .sp and .noise. Its rows hold the
step error (each code's gain at 2.44 GHz against 6.02, 12.04 and 18.06 dB under code 0) to
1 dB, S11 in every code to -10 dB across the band and Rollett mu in every code to 1.5 from 0.1
to 10 GHz, at every corner.

.. list-table:: Gain codes, gain_step bench, extracted core with lna_steer as schematic, sign-off run
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - gain at 2.44 GHz, codes 0 / 1 / 2 / 3 (dB)
     - 23.65 / 17.45 / 11.15 / 5.38
     - 22.75 / 16.73 / 10.49 / 4.75
     - 22.61 / 16.58 / 10.37 / 4.66
     - 21.84 / 15.81 / 9.39 / 3.52
   * - step under code 0, codes 1 / 2 / 3 (dB)
     - 6.20 / 12.50 / 18.27
     - 6.02 / 12.26 / 18.00
     - 6.04 / 12.24 / 17.95
     - 6.02 / 12.44 / 18.31
   * - step error, largest (dB)
     - 0.46
     - 0.22
     - 0.20
     - 0.40
   * - noise figure, codes 0 / 1 / 2 / 3 (dB)
     - 3.00 / 5.29 / 8.54 / 12.06
     - 3.62 / 6.31 / 9.89 / 13.64
     - 2.51 / 4.67 / 7.88 / 11.48
     - 2.49 / 4.42 / 7.38 / 10.74
   * - S11 in band, worst, codes 0 / 1 / 2 / 3 (dB)
     - -14.5 / -13.2 / -12.8 / -12.7
     - -12.1 / -10.6 / -10.3 / -10.2
     - -12.0 / -10.6 / -10.2 / -10.1
     - -17.0 / -15.9 / -15.4 / -15.3
   * - Rollett mu, least over the codes
     - 2.59
     - 2.63
     - 2.60
     - 2.30

M1's noise divides between the two sides as its signal does, so the step alone does not raise
the noise figure; what does is the noise of the load side, the tank and the buffer, which stays
while the signal in the load falls. Codes 1, 2 and 3 raise the noise figure by 2.4, 5.7 and
9.3 dB at tt, against steps of 6.2, 12.5 and 18.3 dB. The dump side changes the load on s2 in
codes 1 to 3, which moves M1's input impedance through its drain: S11 rises to -10.4 dB in code
3 at the slow corners and falls at ff_cold. Lm was raised from 1.7 to 2.0 nH for the twins'
capacitance at s2, and the match sits between two limits (doc/design_notes.rst): a larger Lg
or Lm, or a smaller Cin, lowers the noise figure but takes S11 in codes 1 to 3 past -10 dB at
ss_cold, and the other way the noise figure at ss, 85 C, 1.62 V with the resistors and
capacitors low passes 4 dB (3.99 dB there, doc/crossings.rst). Code 0's rows of the
specification hold as before, but with less margin: NF 3.88 dB at ss_hot against 3.43 dB
before the gain step, the largest cost of the change. Most of it is M2's: its share of the
noise factor at ss_hot rose from 0.127 to 0.258 (schematic, section Noise).

The lines' step accuracy depends on the line voltages: a line 14 mV from vcas moves its
group's current against group D's. In a 50-sample mismatch run of a scratch deck, not kept,
on an earlier version of the join (a latch for each group instead of the two pfets), joining
the settled copies to vcas cut the spread of code 3's step from a sigma of 1.08 dB to about
0.12 dB. With the final join, 20 mismatch samples at tt (a copy of signoff/lna.toml whose row
gain_step_error takes 20 samples, ``signoff sim ... gain_step --corner tt --samples 20`` on the
circuit of commit 1cdaf84, extracted core) give steps of 6.21, 12.51 and 18.29 dB on average
with sigmas of 0.06, 0.08 and 0.12 dB, and a largest step error of 0.63 dB. No row of the
sign-off judges mismatch on the steps.

Three benches run the twelve ordered pairs of codes side by side, each from the operating point
of its first code and each change made before it is broken: steer_a runs 0 1 0 2 0, steer_b
0 3 1 2 1 with a -40 dBm tone in a window around the break of 0 to 3, and steer_c 1 3 2 3 0
with the tone around the break of 3 to 0. Each change lasts the make-to-break time and a hold
of 0.3 us after the break: M1's current and vcas peak within 13 ns of a break and are back
within 0.06 % and 0.22 mV of their settled values 0.3 us after it at ss_cold, the slowest
corner. The tone window opens 10 ns before the break and reads 0.24 us after it, so that a
settling time past the rows' 0.2 us is read as such. ngspice's step is held at 20 ps in the
window by gated 7.5 GHz sines on their own loads, since with the tone alone its step of about
75 ps read code 3's gain 1.8 dB high; against a 10 ps step the level reads within 0.25 dB and
the settling time within 0.5 ns at tt and ss_cold, and the bench runs in 70 s in place of
113 s (``signoff sim signoff/lna.toml steer_b`` and ``steer_c`` at tt and ss_cold). Each row of
the single steer bench is now a row for each bench that reads it: the dip and vcas rows for
steer_a, steer_b and steer_c, the settling rows for steer_b and steer_c. M1's current is read at
Ls, which carries M1's current alone in every code (DR19); a current read at Ld would show a
correct change as a dip.

.. list-table:: Gain changes, steer_a, steer_b and steer_c benches, extracted core with lna_steer as schematic, sign-off run
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - M1's current, settled (mA)
     - 4.45
     - 4.37
     - 3.31
     - 4.55
   * - largest fall of M1's current during a change, steer_a / steer_b / steer_c (%, rows at most 10)
     - 0.51 / 0.55 / 0.58
     - 0.41 / 0.40 / 0.43
     - 0.46 / 0.37 / 0.40
     - 0.62 / 0.78 / 0.81
   * - largest distance of vcas from its settled value, steer_a / steer_b / steer_c (mV, rows at most 20)
     - 3.5 / 5.5 / 5.5
     - 3.4 / 5.7 / 5.7
     - 2.5 / 4.7 / 4.7
     - 4.0 / 4.6 / 4.6
   * - settling of the output after the break, 0 to 3 (steer_b) / 3 to 0 (steer_c) (ns, rows at most 200)
     - 3.9 / 2.8
     - 4.7 / 3.6
     - 3.9 / 3.0
     - 3.9 / 1.5

.. image:: steer_ss_cold.png

The plot is 3 to 0 at ss_cold from the steer_wave bench (``make steer-png``, drawn by
doc/plot_steer.py), steer_c's last change with the same edges and make-to-break time.
The load sides rise at 0.1 us and gout1 charges from its copy in about 1.5 us. While every
group conducts on both sides M1's current is 2.2 % higher; vcas rises 3 mV at the make and
settles 2 mV under its first value while the new lines charge. At the break the twins' lines
empty, M1's current falls back with a dip of 0.4 % under its settled value, vcas moves 5 mV,
both recover over about 0.2 us, and the output amplitude goes from the mixed level to code 0's
within 5 ns.

The gain step cost the extracted tran bench 21 % more run time than before it (119 s against
98 s at tt, run together on one machine), against a budget of 10 % of the tran bench's run time
before the modes (DR23); the redrawn core alone cost 0.8 % and lna_steer's 78 transistors the
rest. Three recorded attempts gave +34 % (a copy for every unit and a latch for each join), +30 %
(a copy a line) and +21 % (the two-pfet join, built). The tran bench now reads 60 periods from
30 ns (section Run times) and takes 22.5 s at tt; the same deck on the circuit before the gain
step (commit cc06547, its steering pins left out) took 19.2 s, the two run together on one
machine. lna_steer still costs the bench 17 % on equal terms, but the bench takes less than a
quarter of the 98 s against which the budget was set, so the row tran_run_time_budget is no
longer in signoff/pending.

Noise
-----

The noise figure is taken from ``.noise`` with the port resistor noiseless, and the port's
290 K noise is added to the input-referred density. The per-part table names devices, so it is
a schematic run: ``signoff sim signoff/lna.toml noise_parts --corner tt,ss_hot --schematic`` on
the circuit of this change (the ss_hot half is ``make noise-table``), beside the same run on the circuit of
commit 84b8df3, before the dummies were redrawn (run at commit 1cdaf84, whose netlists 84b8df3
kept but for comments), and at commit 0d4d1e8, before the gain step.

.. list-table:: Noise factor shares, schematic, now / 84b8df3 / before the gain step
   :header-rows: 1

   * - part
     - ss_hot
     - tt
   * - Lg loss
     - 0.394 / 0.394 / 0.370
     - 0.400 / 0.400 / 0.375
   * - M1
     - 0.428 / 0.428 / 0.407
     - 0.291 / 0.291 / 0.266
   * - M2
     - 0.243 / 0.258 / 0.127
     - 0.141 / 0.149 / 0.069
   * - buffer (follower and sink)
     - 0.052 / 0.053 / 0.063
     - 0.028 / 0.028 / 0.034
   * - gate and source metal
     - 0.084 / 0.085 / 0.074
     - 0.080 / 0.080 / 0.069
   * - tank (Ld loss and Rq)
     - 0.073 / 0.074 / 0.074
     - 0.057 / 0.058 / 0.056
   * - Ls loss
     - 0.050 / 0.051 / 0.044
     - 0.044 / 0.045 / 0.038
   * - Lm loss
     - 0.004 / 0.004 / 0.003
     - 0.003 / 0.003 / 0.003
   * - rest (bias, supply, steering)
     - 0.013 / 0.015 / 0.003
     - 0.010 / 0.011 / 0.003
   * - total F - 1
     - 1.342 / 1.361 / 1.165
     - 1.055 / 1.065 / 0.911
   * - noise figure (dB)
     - 3.70 / 3.73 / 3.35
     - 3.13 / 3.15 / 2.81

The shunt coil's loss and M1 are the largest terms, as the plan expected. M1's share grows at
ss_hot with temperature. Centring the tank raised the gain at ss_hot by 3 dB, which halved the
buffer's share there (0.115 before). The gain step doubled M2's share: M2 runs at L = 0.18 um
with the twins' and the off groups' junction and overlap capacitance at s2, which lowers the
impedance that Lm and s2 present to M2's noise. In trials on the schematic of 84b8df3 at
ss_hot, code 0, the noise figure was 3.73 dB as landed, 3.53 dB with the twins left out, 3.57
dB with M2 and its twins at L = 0.15 um and 3.47 dB with that and Lm at 3 nH, where S11 at
ss_cold rose to -9.5 dB in code 0 and -8.1 dB in code 3 before any retune of the match.

The schematic figure moved little, but the extracted one was 0.15 dB above it: 3.88 dB at
ss_hot, with 30 fixed-seed mismatch samples from 3.76 to 3.99 dB, and up to 4.05 dB at ss,
85 C, 1.62 V, res and cap low (DR27). The dummies at the ends of M2's row were drawn with gate,
drain and source on s2's end strip, and Magic gives such a device its net's whole junction
area again: s2 extracted with 226 um^2 of diffusion over the drawn 212 um^2. With every dummy
on a diffusion of its own on vss (section Layout, doc/design_notes.rst) s2 extracts as drawn,
and in the sign-off run of this change the extracted noise figure is 3.62 dB at ss_hot, 0.08 dB
under the schematic's, with its 30 samples (row nf_244_mismatch, at most 4.0 dB) from 3.55 to
3.68 dB. The step rows and S11 in every code hold with the match as it was (Cin 20 um, Lg
3.8 nH, Lm 2.0 nH); the match trials after the redraw are in doc/design_notes.rst. The ss_hot
margin to 4.0 dB on the extracted circuit is 0.38 dB, and the crossings are in
doc/crossings.rst.

Bias and start-up
-----------------

cgm_ref is a beta multiplier with k = 8, lvt NMOS cascodes and an lvt PMOS mirror of L = 8 um,
giving 19.9 uA at tt. Its current follows 1/R^2, and its resistor (l = 32.2 um) is set so that
the cascode current of the extracted circuit sits near the middle of its window over the
corners: 3.29 mA at ss_cold and 4.52 mA at ff_cold against 3.15 to 5.85 mA. The resistor was
32.8 um before the drawing, whose 10 um NMOS fingers lowered iref by 1.1 % at tt and 1.8 % at
ss_cold. At the crossings the current spans 3.46 mA (ff, -40 C, 1.98 V, res high) to 5.73 mA (ff,
85 C, 1.62 V, res low) and reaches 5.85 mA at ff, 85 C, 1.98 V, res low, 0.1 % over the
window (doc/crossings.rst). The gain at ss_cold is still 22.0 dB because the reference holds gm
rather than current. Over 10 mismatch samples a corner (``signoff sim signoff/lna.toml gain
startup --corner tt,ss_hot,ss_cold,ff_cold`` on the circuit of commit 1cdaf84) the settled
current spans 4.08 to 4.65 mA at tt and 2.96 to 3.48 mA at ss_cold (4.08 to 4.81 and 2.96 to
3.61 mA before the gain step, at commit 8380930). The window row is set on the corners alone,
and the sign-off judges the gain and power rows on every sample at tt. Seven of the ten
ff_cold samples take more than 15 mW (the largest 15.58 mW; two of ten, 15.48 mW, before the
gain step), over the 15 mW that the specification sets at the typical corner, where the
largest sample takes 13.68 mW. They are recorded and not mended, like the hottest fast
crossing (doc/crossings.rst).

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
The start voltage stays at least 200 mV under 1.62 V at every corner and crossing (row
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
     - 4.43
     - 4.44
     - 1.35
     - 0
     - 13.22
   * - ss_hot
     - 4.35
     - 4.36
     - 1.31
     - 0
     - 11.53
   * - ss_cold
     - 3.29
     - 4.57
     - 1.42
     - 0
     - 8.74
   * - ff_cold
     - 4.52
     - 4.53
     - 1.41
     - 0
     - 15.00

Before the gain step the peak at power-up was 6.6 to 8.3 mA and the start voltage 1.26 to
1.38 V (sign-off run at commit 0d4d1e8). In code 0 every line copy of lna_steer is joined to
vcas, so vcas charges from fourteen units of copies besides its own branch while the supply
ramps, which is the likely reason that the replica waits less for its cascode. The start
voltage rose by 40 to 50 mV; its cause was not studied. Power at ff_cold is
15.00 mW, against the 15 mW that the specification sets at the typical corner only.

The tran bench starts from the operating point with the supply and en at their settled values.
Its -40 dBm tone starts at 20 ns and the gain is read over the last 100 ns of 0.42 us, once the
tank and the match have settled. It prints M1's current at Ls beside the gain, and a row of the
project's own (tran_bias) holds that current to the cascode window, so an operating point that
ngspice found in a wrong or dead state is a miss rather than a pass. The current (4.45, 4.37,
3.31 and 4.55 mA) lies 0.4 to 0.7 % above the startup bench's settled value, which is read at
Ld, whose DC drop drives a small share of the cascode current through Rq. The start-up from a
ramp is shown by the startup and powerdown benches, whose runs need no small step. The locked
description of the row tran_gain_typ still names a supply ramp, as the bench did before
(doc/design_notes.rst).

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
value at 0.53 us and vcas at 0.73 us; vcas now also charges the load-side lines of lna_steer
through their copies, and is within 1 % at 1.76 us, the last of the three. The clamp holds
M1's gate to 1.05 V at its peak against 0.86 V settled, while vcas is still low, and M1's
current peaks at 4.2 mA at 0.94 us before it settles with M1's gate through Rb and Cbg, within
1 % at 1.71 us. These times come from the wake_wave bench at ss_cold on the extracted circuit
(``make datasheet-waves`` on the circuit of commit 1cdaf84), which agrees with the powerdown
bench's 1.76 us. Before the gain step vcas was within 1 % at 1.15 us, M1's current peaked at
6.2 mA and the wake took 1.62 us (commit 0d4d1e8). Without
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
     - 1.66
     - 1.67
     - 4.45
     - 4.45
   * - ss_hot
     - 10.7
     - 2.27
     - 2.27
     - 4.37
     - 4.37
   * - ss_cold
     - 1.5
     - 1.76
     - 1.83
     - 4.23
     - 3.31
   * - ff_cold
     - 1.6
     - 0.95
     - 0.98
     - 4.55
     - 4.55
   * - ff_cold at 85 C
     - 136
     - 1.59
     - 1.58
     - 7.00
     - 5.89

Before the gain step the wake-up took 1.17 to 1.67 us and M1 peaked at 4.9 to 6.3 mA while
waking (sign-off run at commit 0d4d1e8). In code 0 the line copies of lna_steer are joined to
vcas, and the load-side lines with their 5.2 pF a unit hang on those copies, so vcas now
settles with about 36 pF more on it; the wake at ss_hot is 2.27 us against the row's 5 us.
At ff, 85 C, 1.98 V M1 settles at 5.89 mA, above the 5.85 mA of the cascode window, which the
rows judge at the locked corners only; the crossings give the same case (doc/crossings.rst).

The rows hold the idle current to 1 uA at tt and to 10 uA at ff, 85 C, 1.98 V, and each wake-up
to 5 us at every corner. The idle current by device comes from the idle_parts bench, which
names devices and so runs on the schematic (``make idle-table`` on the circuit of commit
1cdaf84): at ff, 85 C, 1.98 V it gives 124 nA against the extracted circuit's 137 nA.

.. list-table:: Supply current with en low by device, ff, 85 C, 1.98 V, schematic
   :header-rows: 1

   * - device
     - current (nA)
   * - replica mirror (xreplicasource), into the vrep pull-down
     - 45.8
   * - lna_steer's six line copies (their l = 4 um lvt sources)
     - 45.0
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
     - 2.2
   * - start-up branch, through its opened supply device (xstart_enable)
     - 1.5
   * - follower
     - 0.7
   * - lna_steer's gates and switches
     - 0.1
   * - the rest (inverters, diodes, junctions)
     - 1.0
   * - total
     - 124.0

lna_steer's copies hang from pmos_gate, which xoff_mirror holds at vdd with en low, so they
leak as lna_bias's own mirrors do; they take the idle current at ff, 85 C from 78 to 124 nA on
the schematic, inside the 10 uA row. Before the gain step the table's total was 78.2 nA.

The start-up supply device is of minimum width to keep its leakage low, which took the start-up
branch down from 5.3 nA. The lvt mirror pull-up has l = 1 um, which cut its leakage into the
diode from 38 nA to 4 nA.

A planted fault gates the start-up hold device by en instead of its inverse, so the reference
stays at zero after en rises and both wake-up rows read 1000 us at every corner.

Control logic
-------------

lna_ctrl (rtl/lna_ctrl.sv) turns the receiver's registers into the IP's seven pins. rx_on and
each bit of gain_code pass two flip-flops, and en follows the synchronised rx_on at once. The
two bits of gain_code can resolve on different clocks, so a change from 1 to 2 could pass
through 3 or 0 for a clock (DR21). A synchronised code is therefore taken only when three
samples in a row agree, and the flow bounds the skew of the two bits' wires to 10 ns. A change
turns on the new side of every moving group, and the old side goes off 64 clocks (2.0 us)
later, the make-to-break time that the steer benches use. ready falls at the make and rises
again 16 clocks (0.5 us) after the break, and after a wake it rises 128 clocks (4.0 us) after
en. Each count is set with margin over the transistor benches: the slowest wake is 2.27 us
(powerdown bench, ss_hot), the slowest new line is within 2 mV of vcas after 1.57 us (ss_cold),
and M1's current and vcas are back within 0.06 % and 0.22 mV 0.3 us after a break.

While en is low every register but the rx_on synchroniser, en's edge flag and ready holds
through its enable and runs from a clock gated by en, a latch that is open while clk is low and
an AND gate. On a wake the code samples are refilled from the code on the lines, so only fresh
samples can move them. A change may run during a wake, and ready then waits for both counts;
the steer benches made their changes with the bias settled, so a break before the bias has
settled has not been simulated on its own.

The ctrl bench runs a reset test, which counts output bits that are x or z in reset and for 400
clocks after it, and a self-checking bench of 35,436 clocks around lna_ctrl and the model. On
every clock it asserts that each group has a side on, that each break comes exactly 64 clocks
after its make, that no code is taken midway when the bits change one or two clocks apart,
that ready rises exactly when its counts allow and that the held registers do not move with en
low. In each settled code it runs lna_model on a fast clock of its own with a -40 dBm tone and
checks its gain against the code's within 0.1 dB (24 checks). Both print 0 failures (rows
ctrl_failures and ctrl_unknown), and the planted break-before-make fault fails the first.

The stock OpenROAD flow (flow/run.py, platform sky130hd, corners slow and fast with a 5 %
derate, the clock tree of clkbuf_2 and clkbuf_4) routes lna_ctrl with no violation of the
router or of the kit's KLayout deck. In the flow bench of the sign-off run, with each output
loaded by 40 fF, the worst setup and hold slack are 8.83 and 0.65 ns at ss, 100 C, 1.60 V and
9.67 and 0.16 ns at ff, -40 C, 1.95 V, the cells cover 2108 um2, and with en low the block draws
24.7 uW (13.7 uA) from the 1.8 V digital supply at tt. The setup figure is the 10 ns bound on the
asynchronous inputs' wires; the register paths had about 18.6 ns in an exploratory run of the
flow before the clock gate.

Control logic acting
--------------------

The ctrl_cosim bench runs the whole circuit with lna_ctrl (``rtl/lna_ctrl.sv``) at its product
counts. The control section compiles the logic and a small wrapper (``benches/ctrl_cosim.sv``),
which gives d_cosim one input and one output vector, with Icarus Verilog before the run. The
clock, reset, rx_on and gain code come from sources with 0.2 ns edges. Each of the seven pins is
driven by the transistors of the kit's sky130_fd_sc_hd__buf_2, so the edge and the output
resistance into the pin's own load are the cell's. Into a bare 37 fF at tt the cell's 20 to 80 %
edges and delay come within 10 % of the kit's Liberty tables. At the pins the bench reads en
rising in 0.29 ns at tt and 0.46 ns at ss_cold.

The run starts from the operating point with en low. rx_on rises at 0.2 us, en follows on the
second clock edge, and ready rises 128 clocks after en. The gain code then goes 0, 3, 0, 1 and 2
every 3 us. Ready falls when a change is taken and rises 84 clocks after the first clock edge
past it, 16 clocks after the break. A -40 dBm tone is read over 40 periods in each code, in a
window that ends 20 ns before the next change. The margin of each ready rise is the time from
the last sample at which M1's current (at Ls) or vbuf is outside 1 % of its settled value, or
vcas or a line is further than 1 % of vcas from its own, to ready rising.

.. list-table:: lna_ctrl acting, ctrl_cosim bench, extracted blocks with lna_steer as schematic, sign-off run
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - margin after the wake (us)
     - 2.36
     - 1.75
     - 2.21
     - 3.06
   * - least margin after a change, of 0 to 3, 3 to 0, 0 to 1 and 1 to 2 (us, row at least 0)
     - 0.487
     - 0.477
     - 0.483
     - 0.492
   * - steps of codes 1, 2 and 3 against code 0 (dB)
     - 6.20 / 12.48 / 18.23
     - 5.96 / 12.21 / 17.97
     - 5.98 / 12.19 / 17.92
     - 6.04 / 12.44 / 18.30
   * - step error, largest, the return to code 0 included (dB, row at most 1)
     - 0.44
     - 0.17
     - 0.15
     - 0.40
   * - run time (s)
     - 135
     - 131
     - 131
     - 129

After a change the last sample outside is the old side's lines draining through their
pull-downs, 8 ns (ff_cold) to 23 ns (ss_hot) after the break, while at ss_cold M1's current
leaves its 1 % band for a few nanoseconds at the break alone. So the margin is the 16 clocks
from break to ready less that drain. The wake margin is ready's 128 clocks less the wake-up of
the powerdown bench. ngspice holds trtol at 1 for the whole circuit when XSPICE devices are
present. The bench sets it back to 7 (``set xtrtol=7``), which cut the run at tt from 200 to
134 s. The margins moved by under 1 ns and the steps by under 0.04 dB at tt and ss_cold, and each
gain reads within 0.21 dB of the run at trtol 1. The bench's time-out is 15 minutes.

Run times
---------

The clean-clone ``.ci/run`` at commit bec7475 took 10 min 43 s on 8 cores with an empty HOME and
nothing else running: the tests 170 s, the layouts a few seconds, the sign-off of lna about 7.5
minutes (its spec check 296 s with the mismatch samples, its faults check 152 s for four faults)
and each drawn block's own sign-off 5 to 7 s. The table gives each bench's run at each corner in
that run, from its deck to the end of its log, on the extracted circuit, and its time-out. Every
time-out is at least six times the bench's longest run there: ctrl_cosim, at 127 s, has 15
minutes (7.1 times), the flow bench, at 106 s, and the model bench, at 78 s, 15 minutes each.
The faults rerun the model, startup, powerdown and ctrl benches.

.. list-table:: Bench run times, clean-clone CI run at commit bec7475
   :header-rows: 1

   * - bench
     - tt (s)
     - ss_hot (s)
     - ss_cold (s)
     - ff_cold (s)
     - time-out (minutes)
   * - ctrl_cosim
     - 126.9
     - 125.6
     - 125.7
     - 124.9
     - 15
   * - flow (command, no corner)
     - 105.6
     - 
     - 
     - 
     - 15
   * - model (command)
     - 76.6
     - 77.2
     - 78.0
     - 76.4
     - 15
   * - steer_b
     - 71.3
     - 70.3
     - 69.5
     - 72.0
     - 15
   * - steer_c
     - 66.4
     - 72.1
     - 69.4
     - 64.0
     - 15
   * - gain_step
     - 22.9
     - 23.0
     - 23.7
     - 25.2
     - 30
   * - tran
     - 18.0
     - 16.5
     - 16.8
     - 16.0
     - 10
   * - powerdown (ff_cold at 85 C, 11.5 s)
     - 11.0
     - 12.9
     - 12.9
     - 11.5
     - 30
   * - steer_a
     - 9.8
     - 9.3
     - 10.6
     - 10.4
     - 5
   * - startup (mismatch samples up to 10.0 s)
     - 8.6
     - 8.4
     - 8.6
     - 8.6
     - 60
   * - interstage
     - 2.8
     - 2.4
     - 2.2
     - 3.9
     - 30
   * - sparam
     - 2.6
     - 2.7
     - 2.6
     - 3.0
     - 30
   * - gain (mismatch samples up to 1.5 s)
     - 1.5
     - 1.5
     - 1.4
     - 1.5
     - 30
   * - noise (30 samples at ss_hot, up to 1.2 s each)
     - 1.2
     - 1.3
     - 1.2
     - 1.3
     - 30
   * - bias_points
     - 1.2
     - 1.3
     - 1.1
     - 1.3
     - 30
   * - ctrl (command, no corner)
     - 1.2
     - 
     - 
     - 
     - 2
   * - cgm_ref start (block alone)
     - 1.0
     - 1.0
     - 0.9
     - 1.0
     - 30
   * - lna_core ratio, lna_bias mirror, sf_buffer gain (blocks alone)
     - 0.6 or less
     - 0.6 or less
     - 0.6 or less
     - 0.6 or less
     - 30

Before the modes' logic, at commit d7c42f4, the clean-clone run took 6 min 28 s, the model bench
49 s a corner. A clean clone of 84b8df3 took 13 min 23 s on this machine and 34 min 32 s on one
about three times slower, where the tran bench ran 508 to 600 s against its 10-minute time-out
and the single steer bench 861 to 910 s against 20 minutes (DR28). The tran bench read the last
100 ns of 0.42 us. It now reads 60 periods from 30 ns: its output is within 0.02 dB of its final
amplitude by 25 ns and M1's current within 0.1 % of its final value by 21 ns at ss_cold and
ss_hot, the slowest corners, and the new window reads the gain within 0.004 dB of the old one.
The steer bench's twelve changes run in three benches side by side (section Gain step), and the
model bench draws 2^19 noise samples in place of 2^20 and measures each tone level over 26
periods in place of 36 (doc/model.rst). Before the gain step the clean-clone run at commit
cb9e74f took 7 min 14 s, with the tran bench at 108 to 118 s a corner.
The tran bench is the reference for the gain step (DR23). Before it started from the operating
point it took 646 to 707 s a corner from a supply ramp with lna_core and lna_bias drawn
(sign-off run at commit 1f4fbdb and the clean-clone CI run at commit fba3f06). The 1 ms supply
ramps of the crossings take about 320 s a run outside CI (doc/crossings.rst).
