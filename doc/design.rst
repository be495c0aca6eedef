LNA design
==========

Figures here come from the extracted lna_core and lna_bias with the schematics of cgm_ref and
sf_buffer and the lumped coils, in the sign-off run ``make signoff`` at commit 1f4fbdb
(``signoff run`` on every configuration), unless another run is named beside them. The
clean-clone ``.ci/run`` at commit fba3f06, whose netlists differ only in a comment, gave the
same values. Figures
marked "schematic" come from ``signoff sim signoff/lna.toml ... --schematic`` at commit
3e8f893, which has the same netlists, and those marked as exploratory runs come from decks
that are not kept.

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
res_high_po offset, which leaves M1 0.40 to 0.50 V of drain voltage over the four corners
(0.40 V at ss_cold). A row of the project's own holds it at 0.35 V or more.

The replica fingers sit in M1's row. The replica is cascoded by 8 fingers at M2's current
density, with their gate on vcas, so its drain sits at M1's drain voltage. Its source returns
through four res_high_po in parallel, about 25 ohm, 16 times the 1.53 ohm DC resistance of Ls.
M1's source also carries 0.75 ohm of drawn metal that the copy does not, so M1 runs at 0.99
to 1.01 times 16 times the replica on the block alone (row m1_replica_ratio of
signoff/lna_core.toml), and the settled cascode current is 4.36 mA at tt.

The gate network is Cin = 0.81 pF (20 x 20 um), Lg = 4.0 nH and Ls = 1 nH. Lg resonates the
gate, and Cin then takes the real part to 50 ohm. The match is held a little off the noise
optimum: Lg of 3.95 nH gives S11 1.1 dB lower at ss_hot but NF 0.02 dB higher there.

The load tank is Ld = 2 nH with Ct = 1.47 pF (27 x 27 um) and Rq of about 400 ohm. In
exploratory runs the tank with Q = 10 alone gave 26 dB, which leaves less margin on mu and on
the later linearity rows. Rq sets 22.5 dB at tt and widens the band, so the band edges lose
at most 0.85 dB (ss_hot). Ct is set for the capacitance that the drawn core adds at out
(about 140 fF to s2 and 55 fF to vcas), so that the slow corners peak below the band and
ff_cold above it. The interstage coil Lm is 1.7 nH.

The buffer is an nfet_01v8_lvt follower (150 um) with a 40-finger sink of 2.4 mA at tt. The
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

Layout
------

Both drawn blocks are klayout.db scripts (layout/lna_core.py, layout/lna_bias.py) that
``make layout`` builds into build/gds/. Both pass the kit's KLayout deck and Magic's full
rules and match their schematics in ``signoff run signoff/lna_core.toml`` and
``signoff/lna_bias.toml``. The plots doc/lna_core.png and doc/lna_bias.png come from
doc/plot_layout.py (``make layout-png``).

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
kit's average current limits (tech LEF, 90 C) against 5.8 mA settled at the worst crossing.
The largest power-up peak before the wake clamp, 23.6 mA at ff, -40 C on a 100 ns ramp
(DR12), was inside that too, and each strip's two vias and met2 riser carry 0.58 and 0.81 mA
against the 0.37 mA a strip took at that peak. With the clamp the largest peak at any corner,
crossing or ramp is 9.7 mA.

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

What extraction changed
-----------------------

.. list-table:: Schematic against extracted, ``--schematic`` at commit 3e8f893 and the sign-off run, same netlists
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

Interstage coil
---------------

At 2.44 GHz the cascode node shunts little by hand estimate, so Lm can do no more than about
a dB. Lm = 1.7 nH keeps M1's drain gain at 1.31 to 1.73 in band and puts the d1 resonance
above the band (near 7.3 GHz in an exploratory sweep). The interstage bench compares it with Lm shorted at the same
bias. Its two figures are taken from M1's gate on, so the gate network does not enter them,
and both are rows of the project's own with a least value of 0.1 dB. M2's noise transfer is
taken from nets: a test current between out and s2, with Lm and with it shorted, against the
gain from the port to the load, so the figure holds on the extracted core, whose devices are
renumbered.

The whole amplifier is compared too. With Lm shorted the Miller load at the gate falls and the
gate network tuned for Lm is then off, so the bench also retunes it. Its retuned values (Lg =
4.8 nH, Cin = 0.76 pF) were chosen on the first schematic and were not chosen again after the
tank was centred, so the retuned arm no longer has the best match (S11 -10.9 dB at ff_cold).
No row reads it.

.. list-table:: Interstage bench, extracted core, sign-off run
   :header-rows: 1

   * - corner
     - gain from M1's gate, change (dB)
     - M2 noise at M1's gate, change (dB)
     - gain, with / shorted / retuned (dB)
     - NF, with / shorted / retuned (dB)
     - S11 in band, with / shorted / retuned (dB)
   * - tt
     - +0.60
     - -1.04
     - 22.49 / 21.38 / 21.42
     - 2.80 / 2.96 / 2.81
     - -15.2 / -22.4 / -11.9
   * - ss_hot
     - +0.73
     - -0.97
     - 21.31 / 20.04 / 20.18
     - 3.44 / 3.70 / 3.65
     - -14.5 / -23.3 / -13.8
   * - ss_cold
     - +0.70
     - -0.98
     - 21.28 / 20.05 / 20.17
     - 2.39 / 2.57 / 2.54
     - -14.4 / -24.3 / -13.5
   * - ff_cold
     - +0.43
     - -0.71
     - 21.30 / 20.02 / 20.19
     - 2.30 / 2.40 / 2.08
     - -13.7 / -14.2 / -10.9

On the extracted core Lm gives 1.07 to 1.13 dB of gain against the retuned short and, at
ss_hot, 0.21 dB of noise figure against it. The S11 figures of this bench are taken under the mixer
load.

Noise
-----

The noise figure is taken from ``.noise`` with the port resistor noiseless, and the port's
290 K noise is added to the input-referred density. The per-part table names devices, so it is
a schematic run (``make noise-table`` at commit 3e8f893, and the same bench at tt with
``--schematic`` at commit 1f4fbdb, the same netlists); the extracted noise figure at ss_hot is 0.07 dB above the schematic one.

.. list-table:: Noise factor shares, schematic
   :header-rows: 1

   * - part
     - ss_hot
     - tt
   * - Lg loss
     - 0.370
     - 0.375
   * - M1
     - 0.410
     - 0.267
   * - M2
     - 0.129
     - 0.069
   * - buffer (follower and sink)
     - 0.066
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
     - 1.174
     - 0.913
   * - noise figure (dB)
     - 3.37
     - 2.82

The shunt coil's loss and M1 are the largest terms, as the plan expected. M1's share grows at
ss_hot with temperature. Centring the tank raised the gain at ss_hot by 3 dB, which halved the
buffer's share there (0.115 before). The ss_hot margin to 4.0 dB on the extracted core is
0.56 dB, and 0.47 dB at the crossing ss, 85 C, res low (doc/crossings.rst).

Bias and start-up
-----------------

cgm_ref is a beta multiplier with k = 8, lvt NMOS cascodes and an lvt PMOS mirror of L = 8 um,
giving about 19.5 uA at tt. Its current follows 1/R^2, and its resistor (l = 32.8 um) is set
so that the cascode current of the extracted core sits near the middle of its window over the
corners and crossings: 3.23 mA at ss_cold and 5.62 mA at ff, 85 C, 1.62 V, res low, against
3.15 to 5.85 mA. The gain at ss_cold is still 21.3 dB because the reference holds gm rather
than current. Over 10 mismatch samples a corner (``signoff sim signoff/lna.toml gain startup
--corner tt,ss_hot,ss_cold,ff_cold`` at commit 3e8f893) the settled current spans 4.08 to
4.63 mA at tt and 2.98 to 3.48 mA at ss_cold. The window row is set on the corners alone, and
the sign-off judges the gain and power rows on every sample at tt. The largest ff_cold sample
takes 15.06 mW, over the 15 mW that the specification sets at the typical corner; it is
recorded and not mended, like the 18.48 mW of the hottest fast crossing (doc/crossings.rst).

The start-up circuit is one injecting device from the PMOS gate to vss, enabled while the
NMOS gate is low. With its drain on the wrong node the reference stays at zero at every
corner, which is a planted fault.

While the supply ramps, vrep comes up before vcas. The replica is cascoded by vcas, so until
the 20 uA branch has charged the 5 pF of Ccas the replica's 281 uA cannot flow through it and
runs vrep towards vdd, and M1's gate follows through Rb. Before the clamp this gave a peak of
2.3 to 3.8 times the settled current at the corners (up to 23.6 mA on a 100 ns ramp at
ff_cold). Four nfets in lna_bias, diode-connected from vrep to vcas, now pass the replica's
current into Ccas while vcas is low. Settled, vcas lies 0.37 to 0.54 V above vrep, so the
clamp is reverse-biased and leaks under a picoampere a unit at ff, 85 C (exploratory runs).
The start voltage stays at least 160 mV under 1.62 V at every corner and crossing (row
vdd_start, at most 1.57 V).

.. list-table:: Start-up bench, extracted core, 10 us supply ramp, sign-off run
   :header-rows: 1

   * - corner
     - settled current (mA)
     - peak at power-up (mA)
     - supply at half the current (V)
     - settling after the ramp (us)
     - power (mW)
   * - tt
     - 4.36
     - 7.25
     - 1.33
     - 0
     - 12.56
   * - ss_hot
     - 4.22
     - 6.65
     - 1.27
     - 0
     - 10.93
   * - ss_cold
     - 3.23
     - 8.57
     - 1.46
     - 0.06
     - 8.37
   * - ff_cold
     - 4.50
     - 7.32
     - 1.43
     - 0
     - 14.32

The tran bench ramps the supply in 1 us and starts its tone at 3 us. From a 1 us ramp
(``signoff sim signoff/lna.toml startup --at ramp=1e-6`` at commit 1f4fbdb) the cascode
current stays within 1 % of its settled value from 1.15 us after the ramp's end at tt, 1.35 us
at ss_hot, 1.58 us at ss_cold and 0.96 us at ff_cold, with peaks of 5.1 to 6.8 mA, so the tone
at 3 us starts after the bias has settled.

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
value at 0.41 us and vcas at 0.55 us, and vcas is within 1 % at 1.30 us. The clamp holds M1's
gate to 1.01 V at its peak against 0.85 V settled, so M1's current peaks at 6.7 mA at 0.74 us
and then settles with M1's gate through Rb and Cbg, the last quantity within 1 % at 1.63 us.
These times come from the wake_wave bench at ss_cold on the extracted core (``make
datasheet-waves`` at commit 3e8f893), which agrees with the powerdown bench's 1.67 us. Without
the clamp vrep ran to 1.61 V and M1's gate to 1.49 V at ss_cold (schematic at commit e9204da),
and M1's current peaked at 15 to 25 mA over the corners (extracted, ``signoff sim
signoff/lna.toml powerdown`` at commit 0b30260).

.. image:: datasheet_wake.png

Every bench drives en through 1 kohm, the driver's output resistance. The startup,
startup_wave and tran benches ramp it with the supply, and the powerdown and wake_wave benches
give it 1 ns edges. The small-signal benches (gain, noise, sparam, interstage, bias_points and
the curve benches) and the model bench, whose runs start from an operating point, hold it at
the supply, since an operating point has no edge.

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

.. list-table:: Powerdown bench, extracted core, sign-off run
   :header-rows: 1

   * - corner
     - idle current (nA)
     - wake-up (us)
     - second wake-up (us)
     - peak M1 current (mA)
     - settled M1 current (mA)
   * - tt
     - 2.9
     - 1.33
     - 1.32
     - 5.01
     - 4.38
   * - ss_hot
     - 9.2
     - 1.52
     - 1.51
     - 5.30
     - 4.24
   * - ss_cold
     - 1.1
     - 1.67
     - 1.67
     - 6.82
     - 3.25
   * - ff_cold
     - 0.73
     - 1.13
     - 1.13
     - 5.19
     - 4.53
   * - ff_cold at 85 C
     - 84
     - 1.03
     - 1.04
     - 5.89
     - 5.86

The rows hold the idle current to 1 uA at tt and to 10 uA at ff, 85 C, 1.98 V, and each wake-up
to 5 us at every corner. At ff, 85 C the idle current flows mostly through the replica's
mirror (46 nA into the vrep pull-down), then the sink bias mirror (9 nA), the reference's
output device into the fold (7 nA), M2 (4.5 nA), the mirror pull-up and the reference's own
mirror (about 4 nA each) and the start-up branch through its opened supply device (1.5 nA).
These come from device currents saved in a copy of the bench on the schematic at commit
e9204da, before the clamp, which leaves the idle current unchanged to three digits. The supply
device is of minimum width for that reason, which took the start-up branch down from 5.3 nA.
The lvt mirror pull-up has l = 1 um, which cut its leakage into the diode from 38 nA to 4 nA.

A planted fault gates the start-up hold device by en instead of its inverse, so the reference
stays at zero after en rises and both wake-up rows read 1000 us at every corner.

Run times
---------

In the sign-off run at commit 1f4fbdb, with nothing else running on 8 cores, each run's deck
against its log on the extracted core: the model bench 56 to 59 s and tran 646 to 657 s a
corner, whose 10 ps step over 3.4 us is the longest run; its time-out is 25 minutes. The tran
time is the reference for the later gain step (DR23): it was 626 to 640 s at commit 0bacf73,
before lna_bias gained its power-down devices and clamp. The spec check of signoff/lna.toml,
with its mismatch samples, took 673 s and the faults check 103 s. The clean-clone ``.ci/run``
at commit fba3f06 took 15 min 32 s, with a long model run beside it for most of that time: the
spec check 735 s, tran 688 to 707 s a corner, startup and powerdown 8 to 16 s, and gain, noise,
sparam, interstage and bias_points 1 to 6 s. On the schematic the
tran bench took 53 to 58 s a corner (``--schematic`` at commit e9204da).
