LNA design
==========

Figures here come from the extracted lna_core and lna_bias with the schematics of cgm_ref and
sf_buffer and the lumped coils, in ``signoff sim signoff/lna.toml gain noise sparam startup
tran interstage bias_points --corner tt,ss_hot,ss_cold,ff_cold`` at commit a16072a, unless
another run is named beside them. Figures marked "schematic" come from the same command with
``--schematic``, and those marked as exploratory runs come from decks that are not kept.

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
to 1.01 times 16 times the replica on the block alone (``signoff sim signoff/lna_core.toml
ratio``), and the settled cascode current is 4.35 mA at tt.

The gate network is Cin = 0.70 pF, Lg = 4.1 nH and Ls = 1 nH. Lg resonates the gate, and Cin
then takes the real part to 50 ohm. Lg was 4.4 nH on the schematic; the extracted gate
capacitance moved the match to S11 = -11.6 dB at tt, and 4.1 nH brings it back to -17.9 dB
at tt and -12.9 dB at worst (ff_cold), at a cost of 0.06 dB of noise figure at ss_hot, found
in a sweep of Lg and Cin at the four corners (exploratory runs).

The load tank is Ld = 2 nH with Ct = 1.68 pF and Rq of about 400 ohm. In exploratory runs the
tank with Q = 10 alone gave 26 dB, which leaves less margin on mu and on the later linearity
rows. Rq sets 21.6 dB at tt and widens the band, so the band edges lose at most 1.0 dB at
ss_hot.

The buffer is an nfet_01v8_lvt follower (150 um) with a 40-finger sink of 2.4 mA at tt. The
lvt device lifts the output by about 0.09 V at ss_cold, which the sink needs for headroom.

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
The power-up peak, 23.6 mA at ff, -40 C on a 100 ns ramp (DR12), is inside that too, and
each strip's two vias and met2 riser carry 0.58 and 0.81 mA against the 0.37 mA a strip
takes at that peak.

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

What extraction changed
-----------------------

.. list-table:: Schematic against extracted, ``--schematic`` and the run above, same netlists
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - gain at 2.44 GHz (dB)
     - 22.21 / 21.56
     - 19.51 / 18.34
     - 19.51 / 18.35
     - 22.17 / 22.68
   * - noise figure (dB)
     - 2.94 / 2.94
     - 3.50 / 3.61
     - 2.44 / 2.52
     - 2.54 / 2.46
   * - S11 in band, worst (dB)
     - -12.4 / -17.9
     - -12.0 / -13.4
     - -12.5 / -13.2
     - -10.0 / -12.9
   * - transient gain (dB)
     - 22.18 / 21.48
     - 19.41 / 18.23
     - 19.42 / 18.24
     - 22.25 / 22.69
   * - cascode current (mA)
     - 4.35 / 4.35
     - 4.25 / 4.22
     - 3.26 / 3.23
     - 4.45 / 4.50
   * - M2 noise at M1's gate, Lm against a short (dB)
     - 0.18 / 1.06
     - 0.31 / 1.02
     - 0.32 / 1.04
     - -0.21 / 1.04

The schematic carries Lg = 4.1 nH, set for the extracted core, so its match is off by the
gate capacitance that extraction adds. The wiring of the drawn core adds capacitance at s2
(M1's drain bus and M2's source bus), which is what Lm tunes out: on the schematic, which has
no wire loads in lna_core any more, Lm's noise benefit falls to 0.18 dB at tt and turns to a
loss of 0.21 dB at ff_cold. The rows are judged on the extracted core, where it is 1.02 to
1.06 dB.

Interstage coil
---------------

At 2.44 GHz the cascode node shunts little by hand estimate, so Lm can do no more than about
a dB. Lm = 2 nH keeps M1's drain gain at 1.1 to 1.9 in band and puts the d1 resonance above
the band. The interstage bench compares it with Lm shorted at the same bias. Its two figures
are taken from M1's gate on, so the gate network does not enter them, and both are rows of the
project's own with a least value of 0.1 dB. M2's noise transfer is taken from nets: a test
current between out and s2, with Lm and with it shorted, against the gain from the port to
the load, so the figure holds on the extracted core, whose devices are renumbered.

The whole amplifier is compared too. With Lm shorted the Miller load at the gate falls and the
gate network tuned for Lm is then off; the bench also retunes it (Lg = 4.8 nH, Cin = 0.76 pF,
values chosen on the first schematic).

.. list-table:: Interstage bench, extracted core
   :header-rows: 1

   * - corner
     - gain from M1's gate, change (dB)
     - M2 noise at M1's gate, change (dB)
     - gain, with / shorted / retuned (dB)
     - NF, with / shorted / retuned (dB)
     - S11 in band, with / shorted / retuned (dB)
   * - tt
     - +0.71
     - -1.06
     - 21.56 / 19.94 / 20.23
     - 2.94 / 3.16 / 2.88
     - -17.7 / -13.1 / -14.9
   * - ss_hot
     - +0.90
     - -1.02
     - 18.34 / 16.56 / 16.74
     - 3.61 / 3.98 / 3.87
     - -13.6 / -18.3 / -14.4
   * - ss_cold
     - +0.86
     - -1.04
     - 18.35 / 16.63 / 16.79
     - 2.52 / 2.78 / 2.70
     - -13.4 / -18.8 / -14.1
   * - ff_cold
     - +0.49
     - -1.04
     - 22.68 / 21.27 / 21.62
     - 2.46 / 2.59 / 2.07
     - -12.3 / -10.9 / -12.3

On the extracted core Lm gives 1.1 to 1.6 dB of gain against the retuned short and, at ss_hot, 0.26 dB of noise figure
against the retuned short.

Noise
-----

The noise figure is taken from ``.noise`` with the port resistor noiseless, and the port's
290 K noise is added to the input-referred density. The per-part table names devices, so it is
a schematic run (``make noise-table`` and the same bench at tt with ``--schematic``, at commit
a16072a); the extracted noise figure at ss_hot is 0.11 dB above the schematic one.

.. list-table:: Noise factor shares, schematic
   :header-rows: 1

   * - part
     - ss_hot
     - tt
   * - Lg loss
     - 0.433
     - 0.444
   * - M1
     - 0.372
     - 0.247
   * - M2
     - 0.122
     - 0.068
   * - buffer (follower and sink)
     - 0.115
     - 0.040
   * - gate and source metal
     - 0.076
     - 0.074
   * - tank (Ld loss and Rq)
     - 0.066
     - 0.051
   * - Ls loss
     - 0.043
     - 0.039
   * - Lm loss
     - 0.004
     - 0.003
   * - rest (bias, supply)
     - 0.006
     - 0.003
   * - total F - 1
     - 1.237
     - 0.969
   * - noise figure (dB)
     - 3.50
     - 2.94

The shunt coil's loss is the largest term, as the plan expected. M1's share grows at ss_hot
with temperature and the lower gain. The ss_hot margin to 4.0 dB on the extracted core is
0.39 dB, and 0.28 dB at the crossing ss, 85 C, res low (doc/crossings.rst).

Bias and start-up
-----------------

cgm_ref is a beta multiplier with k = 8, lvt NMOS cascodes and an lvt PMOS mirror of L = 8 um,
giving about 19.5 uA at tt. Its current follows 1/R^2, and its resistor (l = 32.8 um) is set
so that the cascode current of the extracted core sits near the middle of its window over the
corners and crossings: 3.23 mA at ss_cold and 5.61 mA at ff, 85 C, 1.62 V, res low, against
3.15 to 5.85 mA. The gain at ss_cold is still 18.4 dB because the reference holds gm rather
than current. Over 10 mismatch samples a corner the settled current spans 4.07 to 4.46 mA at
tt and 2.96 to 3.32 mA at ss_cold; the window row is set on the corners alone, and the gain
and power rows, which are judged on every sample, hold.

The start-up circuit is one injecting device from the PMOS gate to vss, enabled while the
NMOS gate is low. With its drain on the wrong node the reference stays at zero at every
corner, which is the planted fault.

.. list-table:: Start-up bench, extracted core, 10 us supply ramp
   :header-rows: 1

   * - corner
     - settled current (mA)
     - peak at power-up (mA)
     - supply at half the current (V)
     - settling after the ramp (us)
     - power (mW)
   * - tt
     - 4.35
     - 11.64
     - 1.36
     - 0
     - 12.55
   * - ss_hot
     - 4.22
     - 9.57
     - 1.29
     - 0
     - 10.92
   * - ss_cold
     - 3.23
     - 12.41
     - 1.49
     - 0.27
     - 8.36
   * - ff_cold
     - 4.50
     - 15.13
     - 1.46
     - 0
     - 14.31

The peak comes 2.3 to 3.8 times the settled current at the four corners (1.6 to 4.3 times at
the crossings), because vrep comes up before vcas and
Rb with Cbg then holds M1's gate above vrep for a few tenths of a microsecond. In
exploratory runs of the start-up deck on the schematic at ff_cold, with more nets saved and
not kept, the peak came with vrep at 0.81 V, M1's gate at 1.00 V and vcas at 0.96 V against
1.19 V settled, and the reference's own output device overshot 2.6 times its settled current
on a 100 ns ramp. The start voltage stays at least 130 mV under
1.62 V at every corner and crossing (row vdd_start, at most 1.57 V).

The tran bench ramps the supply in 1 us and starts its tone at 3 us. From a 1 us ramp
(``signoff sim signoff/lna.toml startup --at ramp=1e-6``) the cascode current stays within 1 %
of its settled value from 1.39 us after the ramp's end at tt, 1.82 us at ss_hot, 1.86 us at
ss_cold and 1.10 us at ff_cold, with peaks of 14.3 to 22.5 mA, so the tone cannot start much
earlier and the bench's settling was kept.

Power-down
----------

The pin en (1.8 V CMOS, high to amplify) is the last port of lna, cgm_ref and lna_bias, and
each of those blocks inverts it locally. With en low, cgm_ref holds pbias at vdd and nbias at
vss, so the zero-current state is its only one, and its start-up is held off twice: the start
node is held at vss and the pull-up's supply is opened, which also keeps the pull-up from
drawing current. lna_bias holds its PMOS mirror gate at vdd and pulls vrep, vcas and vbuf to
vss, so M1's gate discharges through Rb, and M2 and the buffer sink are off. sf_buffer has no
en pin. With its sink off the follower draws only leakage (3.3 nA at ff, 85 C) and holds rfout
up, at 1.20 V at ss_cold, 1.56 V at tt and 1.91 V at ff, 85 C. A pull-down at rfout would load
the mixer node with its drain junction.

When en rises with the supply settled, the reference starts from its own start-up circuit as
at power-up. At ss_cold the pull-up lifts the start node within 0.1 us, the reference is
within 1 % at 0.64 us and the mirror gate at 1.1 us. The replica is cascoded by vcas, which
charges the 5 pF of Ccas from the 20 uA branch (half way at 0.81 us, within 1 % at 1.45 us),
so until then the replica's mirror drives vrep towards vdd (1.61 V at its peak). M1's gate
follows through Rb to 1.49 V, M1's current peaks at 14.8 mA once M2 conducts, and M1's gate
then settles through Rb and Cbg, within 1 % at 1.57 us. M1's current is the last quantity to
settle, at 1.94 us. The same overdrive gives the peak at power-up in the start-up bench.

The powerdown bench ramps the supply in 1 us with en low, raises en at 4 us, lowers it at
12 us and raises it again at 20 us, each edge 1 ns long from a 1 kohm driver, and stops at
28 us. idle_ua is the mean supply current over the last 4 us of the low period, wake_us and
wake2_us run from each rising edge of en (at half the supply) to the last sample at which M1's
current (at Ls), vcas or vbuf lies outside 1 % of its mean over the last microsecond of that
high period. A wake whose settled current is under half the design value of 4.5 mA counts as
1 ms. Each corner runs in about 2 s on the schematic.

.. list-table:: Powerdown bench, schematic, ``signoff sim signoff/lna.toml powerdown --corner tt,ss_hot,ss_cold,ff_cold --schematic`` at commit e9204da
   :header-rows: 1

   * - corner
     - idle current (nA)
     - wake-up (us)
     - second wake-up (us)
     - peak M1 current (mA)
     - settled M1 current (mA)
   * - tt
     - 4.2
     - 1.56
     - 1.55
     - 18.8
     - 4.37
   * - ss_hot
     - 9.5
     - 1.97
     - 1.97
     - 15.1
     - 4.27
   * - ss_cold
     - 2.2
     - 1.94
     - 1.94
     - 14.8
     - 3.28
   * - ff_cold
     - 2.1
     - 1.21
     - 1.20
     - 24.9
     - 4.48
   * - ff_cold at 85 C
     - 82
     - 1.25
     - 1.24
     - 22.1
     - 5.81

The rows hold the idle current to 1 uA at tt and to 10 uA at ff, 85 C, 1.98 V, and each wake-up
to 5 us at every corner. At ff, 85 C the idle current flows mostly through the replica's
mirror (46 nA into the vrep pull-down), then the sink bias mirror (9 nA), the reference's
output device into the fold (7 nA), M2 (4.5 nA) and the start-up branch through its opened
supply device (1.5 nA), from device currents saved in a copy of the bench. The supply device is
of minimum width for that reason, which took the start-up branch down from 5.3 nA. The planted fault gates the
start-up hold device by en instead of its inverse, so the reference stays at zero after en
rises and both wake-up rows fail at every corner.

Run times
---------

From the clean-clone ``.ci/run`` on 8 cores at commit 0bacf73 (the same netlists and layout as
a16072a), each run's deck against its log, extracted core: gain, noise and bias_points 1 s a
run, sparam and interstage 1 to 2 s, startup 5 to 6 s, and tran 626 to 640 s a corner, whose
10 ps step over 3.4 us across 385 extracted devices is the longest run; its time-out is 25
minutes. The spec check of signoff/lna.toml, with its mismatch samples, took 653 s and the
whole ``.ci/run`` 11 min 48 s. On the schematic the tran bench took 36 to 42 s a corner
(``crossings/run.sh --schematic``). With the model bench (60 to 63 s a corner, in parallel
with the tran bench) and its tests, the clean-clone ``.ci/run`` at commit b0bf099 took
13 min 13 s, of which the spec check of signoff/lna.toml 657 s.
