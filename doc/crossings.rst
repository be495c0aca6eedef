Crossings
=========

The locked corners pair slow devices with high resistors and fast devices with low ones. The
specification's ranges (1.62 to 1.98 V, -40 to 85 C, resistors and capacitors low or high)
allow other pairings, and ``make crossings`` runs the whole circuit once at them: the gain,
noise, sparam, startup, bias_points, powerdown, tran, steer_a, steer_b and steer_c benches at
six crossings, the startup bench from 100 ns and 1 ms supply ramps at ss_cold and ff_cold, and
the noise bench with 30 fixed-seed mismatch samples at ss, 85 C, 1.62 V, res and cap low, the
crossing of the highest noise figure. Its corners live in crossings/lna.toml, which includes
signoff/lna.toml and which CI does not run.

The figures below come from ``JOBS=6 make crossings`` on the circuit of the commit that carries
this text, whose netlists and layouts are those of the sign-off run: the extracted lna_core,
lna_bias, cgm_ref and sf_buffer, the schematic of lna_steer and the lumped coils. The run took
7 min 15 s on 8 cores, which two other runs shared. Each steer_b and steer_c run took 74 to
98 s, each steer_a run 13 to 20 s, each tran run 23 to 28 s, the noise run with its samples
48 s and each startup run from a 1 ms ramp 319 to 332 s.

.. list-table:: Crossings, small signal and transient, extracted circuit
   :header-rows: 1

   * - crossing
     - process, temp, supply, res and cap
     - gain at 2.44 GHz / band least (dB)
     - NF (dB)
     - S11 worst, at 50 ohm / under the mixer load (dB)
     - mu least
     - M1 drain gain
     - transient gain (dB)
   * - ss_cold_low
     - ss, -40 C, 1.62 V, low
     - 22.02 / 21.07
     - 2.67
     - -17.8 / -17.6
     - 2.41
     - 1.56
     - 22.13
   * - ff_hot_low
     - ff, 85 C, 1.62 V, low
     - 21.82 / 20.84
     - 3.58
     - -18.2 / -17.8
     - 2.53
     - 1.57
     - 21.93
   * - ff_hot_high
     - ff, 85 C, 1.62 V, high
     - 23.27 / 22.64
     - 3.36
     - -11.4 / -11.5
     - 2.76
     - 1.40
     - 23.21
   * - ss_hot_low
     - ss, 85 C, 1.62 V, low
     - 22.10 / 21.11
     - 3.78
     - -16.9 / -16.8
     - 2.48
     - 1.56
     - 22.21
   * - ff_cold_high
     - ff, -40 C, 1.98 V, high
     - 23.77 / 23.25
     - 2.26
     - -10.8 / -10.9
     - 2.70
     - 1.42
     - 23.73
   * - ff_hot_low_1v98
     - ff, 85 C, 1.98 V, low
     - 21.84 / 20.85
     - 3.54
     - -17.6 / -17.4
     - 2.46
     - 1.58
     - 21.95

.. list-table:: Crossings, bias and start-up (10 us ramp unless named), extracted circuit
   :header-rows: 1

   * - crossing
     - cascode current (mA)
     - peak at power-up (mA)
     - supply at half the current (V)
     - settling after the ramp (us)
     - power (mW)
     - M1 drain (V)
   * - ss_cold_low
     - 4.33
     - 4.67
     - 1.42
     - 0.00
     - 11.66
     - 0.38
   * - ff_hot_low
     - 5.71
     - 5.73
     - 1.23
     - 0.00
     - 15.32
     - 0.43
   * - ff_hot_high
     - 4.38
     - 4.57
     - 1.23
     - 0.00
     - 11.60
     - 0.45
   * - ss_hot_low
     - 5.69
     - 5.69
     - 1.31
     - 0.00
     - 15.24
     - 0.45
   * - ff_cold_high
     - 3.46
     - 3.49
     - 1.41
     - 0.00
     - 11.29
     - 0.37
   * - ff_hot_low_1v98
     - 5.85
     - 5.87
     - 1.28
     - 0.00
     - 19.42
     - 0.50
   * - ss_cold, 100 ns ramp
     - 3.29
     - 4.21
     - 1.62
     - 1.67
     - 8.74
     - 
   * - ss_cold, 1 ms ramp
     - 3.29
     - 3.29
     - 1.20
     - 0.00
     - 8.74
     - 
   * - ff_cold, 100 ns ramp
     - 4.52
     - 4.53
     - 1.98
     - 0.63
     - 15.00
     - 
   * - ff_cold, 1 ms ramp
     - 4.52
     - 4.52
     - 1.16
     - 0.00
     - 15.00
     - 

Every row of the specification holds at the five crossings that the review asked for. The
noise figure is the closest: 3.78 dB at ss, 85 C, 1.62 V, res and cap low, against 4.0 dB, and
its 30 fixed-seed mismatch samples lie at 3.74 to 3.82 dB (sigma 0.023 dB), under the 3.85 dB
that DR27 sets there. Before the core's dummies were redrawn that crossing gave 3.99 dB, with
samples up to 4.05 dB (doc/design.rst, section Noise); it gave 4.10 dB with the first match of
the steered core (Cin 0.70 pF, Lg 4 nH, Lm 2.2 nH), which was retuned for it
(doc/design_notes.rst), and 3.53 dB before the gain step. The cascode current stays between
3.46 and 5.71 mA, inside its window of 3.15 to 5.85 mA, the largest M1 drain gain is 1.58
against 2 (ff, 85 C, 1.98 V, res low) and the least gain in band is 20.84 dB against the 20 dB
of the centred tank's row (ff, 85 C, 1.62 V, res low). The latest start is at 1.42 V (ss,
-40 C, res low), 150 mV under the 1.57 V of the row vdd_start.

Two rows of the project miss at crossings with the resistors and capacitors high. S11 is
-11.4 dB at the ports and -11.5 dB under the mixer load at ff, 85 C, 1.62 V, and -10.8 and
-10.9 dB at ff, -40 C, 1.98 V, against the -12 dB of the rows s11_margin and s11_mixer_load
(-11.8 and -11.2 dB at the ports before the dummies were redrawn, -13.3 dB before the gain
step). The specification's -8 dB and its stretch of -10 dB hold there. The noise figure at
the hot slow crossing and S11 in codes 1 to 3 at the slow corners bound the match from the
other sides (doc/design.rst, section Gain step, and the match trials in doc/design_notes.rst).
These misses are listed here and in signoff/pending (crossings_s11), and not mended.

ff_hot_low_1v98 is a sixth crossing, added as the largest current that the ranges allow. Its
supply takes 19.42 mW at 1.98 V, over the 15 mW that the specification sets at typical
conditions (the locked power row holds at tt, 13.22 mW, and ff_cold takes 15.00 mW). Its
cascode current (5.85 mA) and M1's current in the tran bench (5.89 mA) lie 0.1 and 0.7 % over
the 5.85 mA top of the project's window rows ibias_window and tran_bias. The crossings ff, 85
C, 1.62 V, res low and ss, 85 C, 1.62 V, res low also take more than 15 mW (15.32 and 15.24
mW), and the gain step added 0.5 to 0.7 mW there, most of it the 280 uA of lna_steer's copies.
These misses are listed here and in signoff/pending (crossings_bias_window) and not mended. The
window's ends stand 1.86 to 1 apart and the current over the corners and crossings spans 1.78
to 1, so a resistor trim alone would leave little margin either at ss_cold or at this crossing.
The gain, noise figure, S11, start-up, power-down and gain-change rows hold there.

On a 100 ns ramp the supply is at its full value before the reference starts, so the start
voltage printed is the settled supply and the row vdd_start reads as missed there. That row
is set on the 10 us ramp, where the start voltage is at most 1.42 V at every corner and
crossing. The 100 ns ramps give the longest settling (1.67 us at ss_cold). The clamp from vrep
to vcas in lna_bias and the line copies of lna_steer keep the power-up peak at 5.87 mA or less
at every crossing and ramp (9.01 mA before the gain step), where it reached 23.6 mA on a 100 ns
ramp at ff_cold before the clamp.

.. list-table:: Crossings, power-down, extracted circuit
   :header-rows: 1

   * - crossing
     - idle current (nA)
     - wake-up (us)
     - second wake-up (us)
     - M1 peak while waking (mA)
     - settled M1 current (mA)
   * - ss_cold_low
     - 1.5
     - 1.61
     - 1.67
     - 4.87
     - 4.35
   * - ff_hot_low
     - 126.7
     - 1.86
     - 1.87
     - 7.49
     - 5.74
   * - ff_hot_high
     - 126.7
     - 2.02
     - 2.02
     - 6.17
     - 4.39
   * - ss_hot_low
     - 10.7
     - 2.01
     - 2.02
     - 5.72
     - 5.72
   * - ff_cold_high
     - 1.5
     - 1.52
     - 1.50
     - 3.62
     - 3.47
   * - ff_hot_low_1v98
     - 135.6
     - 1.59
     - 1.58
     - 7.00
     - 5.89

The power-down rows hold at every crossing: the idle current is 136 nA at most, at 85 C with
fast devices, and each wake-up takes 2.02 us at most. Each crossing also ran the row
idle_ff_hot, which sets the temperature to 85 C (at most 136 nA over the six).

.. list-table:: Crossings, gain changes (steer_a, steer_b and steer_c benches), extracted core with lna_steer as schematic
   :header-rows: 1

   * - crossing
     - M1's current (mA)
     - largest fall of M1's current, steer_a / steer_b / steer_c (%)
     - vcas, largest distance, steer_a / steer_b / steer_c (mV)
     - settling after the break, 0 to 3 / 3 to 0 (ns)
   * - ss_cold_low
     - 4.35
     - 0.53 / 0.49 / 0.53
     - 2.8 / 5.0 / 5.0
     - 4.0 / 2.3
   * - ff_hot_low
     - 5.74
     - 0.59 / 0.68 / 0.71
     - 4.6 / 7.6 / 7.6
     - 4.0 / 2.3
   * - ff_hot_high
     - 4.39
     - 0.53 / 0.61 / 0.64
     - 3.8 / 6.2 / 6.2
     - 4.5 / 3.4
   * - ss_hot_low
     - 5.72
     - 0.48 / 0.49 / 0.53
     - 4.1 / 6.7 / 6.7
     - 3.3 / 2.8
   * - ff_cold_high
     - 3.47
     - 0.53 / 0.69 / 0.71
     - 3.3 / 3.7 / 3.4
     - 3.7 / 2.6
   * - ff_hot_low_1v98
     - 5.89
     - 0.66 / 0.78 / 0.81
     - 5.4 / 8.9 / 8.9
     - 3.8 / 1.9

The gain changes hold at every crossing: M1's current falls by 0.81 % at most (ff, 85 C,
1.98 V, res low), vcas moves 8.9 mV at most there, and the output settles within 5 ns of the
break, against the rows' 10 %, 20 mV and 0.2 us.

The first crossings run, on the schematic before the core was drawn (``crossings/run.sh
--schematic`` at commit 3a87d3c), found the case of DR11 mended by the trim of cgm_ref's
resistor (5.52 mA at ss, 85 C, res low); the resistor was then set again for the extracted
core (doc/design_notes.rst). The run at commit a16072a, before the tank was centred, had the
largest M1 drain gain at 1.95 (ff, 85 C, 1.98 V, res low) and the least gain in band at
17.84 dB (ff, 85 C, 1.62 V, res high).
