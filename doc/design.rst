LNA design
==========

Figures here come from the transistor schematic, in ``signoff run signoff/lna.toml`` or in the
``signoff sim`` run named beside them, unless they are marked as exploratory runs. No layout is
drawn yet.

Core
----

M1 is one row of 256 fingers of 1.5 um at L = 0.15 um (384 um), biased at 4.5 mA, where
gm/Id is near 13. In exploratory runs with ideal bias sources, which are not kept in the
repository, M1 widths of 290 to 580 um at the same current moved the noise figure by about
0.15 dB. The 256 short fingers give a replica of 8 fingers the ratio 32, which keeps the
bias branch at 140 uA. M2 is 256 fingers of 3 um. Its width lowers its gate-source voltage,
and its larger source capacitance is what the interstage coil tunes out. The cascode gate is a
diode at twice M2's current density over a res_high_po offset (about 0.44 V at tt by hand),
which leaves M1 0.40 to 0.49 V of drain voltage over the four corners (0.40 V at ss_cold, from
``signoff sim signoff/lna.toml bias_points``). A row of the project's own holds it at 0.35 V
or more.

The replica fingers sit in M1's row. The replica is cascoded by a device at M2's current
density, with its gate on vcas, so its drain sits at M1's drain voltage. Its source returns
through two res_high_po of about 50 ohm in parallel, 32 times the 1.53 ohm DC resistance of
Ls. The settled cascode current is 4.55 mA at tt against 32 x 140.6 uA = 4.50 mA.

The gate network is Cin = 0.70 pF, Lg = 4.4 nH and Ls = 1 nH. Lg resonates the gate, and
Cin then takes the real part to 50 ohm. In exploratory runs on this netlist at tt, the exact
match (Cin = 0.66 pF) gave S11 of -24 dB and 2.78 dB, and a larger Cin moved toward the noise
optimum (2.53 dB at S11 of -11 dB). Cin = 0.70 pF holds S11 near -18 dB at tt and -12 dB at
the slow corners.

The load tank is Ld = 2 nH with Ct = 1.68 pF and Rq of about 400 ohm. In the exploratory
runs the tank with Q = 10 alone gave 26 dB, which leaves less margin on mu and on the later
linearity rows. Rq sets 22.6 dB
at tt and widens the band, so the band edges lose at most 0.9 dB at ss_hot.

The buffer is an nfet_01v8_lvt follower (150 um) with a 40-finger sink of 2.4 mA at tt. The
lvt device lifts the output by about 0.09 V at ss_cold, which the sink needs for headroom.

Interstage coil
---------------

At 2.44 GHz the cascode node shunts little, because wC_s2 is about 0.15 of gm2 by hand
estimate, so Lm can do no more than a few tenths of a dB. Lm = 2 nH keeps M1's drain gain at 1.1 to 1.7 in band
and puts the d1 resonance above the band. The interstage bench compares it with Lm shorted
at the same bias. Its two figures are taken from M1's gate on, so the gate network does not
enter them, and both are rows of the project's own with a least value of 0.1 dB.

The whole amplifier is compared too. With Lm shorted the Miller load at the gate falls, and
the gate network tuned for Lm is then off. Retuned at tt (Lg = 4.8 nH, Cin = 0.76 pF) to the
same S11, the shorted design has 0.07 dB less noise figure and 1.2 dB less gain. The benefit
of Lm in this design is therefore gain, and not noise figure.

.. list-table:: Interstage bench, schematic, ``signoff sim signoff/lna.toml interstage``
   :header-rows: 1

   * - corner
     - gain from M1's gate, change (dB)
     - M2 noise at M1's gate, change (dB)
     - gain, with / shorted / retuned (dB)
     - NF, with / shorted / retuned (dB)
     - S11 in band, with / shorted / retuned (dB)
   * - tt
     - +0.43
     - -0.45
     - 22.60 / 21.21 / 21.44
     - 2.67 / 2.80 / 2.60
     - -18.7 / -15.2 / -20.2
   * - ss_hot
     - +0.61
     - -0.53
     - 19.53 / 18.09 / 18.29
     - 3.27 / 3.47 / 3.40
     - -12.2 / -17.1 / -17.9
   * - ss_cold
     - +0.58
     - -0.54
     - 19.71 / 18.30 / 18.49
     - 2.25 / 2.39 / 2.34
     - -12.2 / -17.7 / -17.9
   * - ff_cold
     - +0.19
     - -0.20
     - 22.86 / 21.41 / 21.79
     - 2.25 / 2.33 / 1.94
     - -21.5 / -10.8 / -18.2

Noise
-----

The noise figure is taken from ``.noise`` with the port resistor noiseless, and the port's
290 K noise is added to the input-referred density. The table gives each part's share of the
noise factor F - 1 at 2.44 GHz.

.. list-table:: Noise factor shares, schematic, ``make noise-table`` and the same bench at tt
   :header-rows: 1

   * - part
     - ss_hot
     - tt
   * - Lg loss
     - 0.398
     - 0.407
   * - M1
     - 0.369
     - 0.232
   * - buffer (follower and sink)
     - 0.112
     - 0.036
   * - M2
     - 0.098
     - 0.056
   * - tank (Ld loss and Rq)
     - 0.061
     - 0.045
   * - gate and source metal estimates
     - 0.040
     - 0.039
   * - Ls loss
     - 0.034
     - 0.029
   * - Lm loss
     - 0.004
     - 0.003
   * - rest (bias, supply)
     - 0.005
     - 0.003
   * - total F - 1
     - 1.121
     - 0.851
   * - noise figure (dB)
     - 3.27
     - 2.67

The shunt coil's loss is the largest term, as the plan expected. M1's share grows at ss_hot
with temperature and the lower gain. The ss_hot margin to 4.0 dB is 0.7 dB.

Bias and start-up
-----------------

cgm_ref is a beta multiplier with k = 8, lvt NMOS cascodes and an lvt PMOS mirror of L = 8 um,
trimmed for 20 uA at tt. Its current follows 1/R^2, and the high resistor corner at ss_cold
lowers the settled cascode current to 3.44 mA against 4.55 mA at tt. The gain there is still
19.7 dB because the reference holds gm rather than current. The start-up
circuit is one injecting device from the PMOS gate to vss, enabled while the NMOS gate is low.
With its drain on the wrong node the reference stays at zero at every corner, which is the
planted fault.

Over 10 mismatch samples at tt the settled cascode current spans 4.17 to 4.78 mA (sigma
0.21 mA) and the supply power 11.9 to 13.4 mW (``signoff sim signoff/lna.toml startup``).

Run times
---------

On 8 cores the whole ``signoff run signoff/lna.toml`` took 45 s for the spec check, all four
corners and the mismatch samples included. Single runs at tt with ``signoff sim``: gain 1.4 s
(with its 10 mismatch samples), noise 0.9 s, sparam 0.8 s, startup 1.8 s (with 10 samples),
interstage 0.9 s and tran 35 s, whose 10 ps step over 3.4 us is the longest run.
