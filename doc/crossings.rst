Crossings
=========

The locked corners pair slow devices with high resistors and fast devices with low ones. The
specification's ranges (1.62 to 1.98 V, -40 to 85 C, resistors and capacitors low or high)
allow other pairings, and ``make crossings`` runs the whole circuit once at them: the gain,
noise, sparam, startup, bias_points, powerdown and tran benches at six crossings, and the
startup bench from 100 ns and 1 ms supply ramps at ss_cold and ff_cold. Its corners live in
crossings/lna.toml, which includes signoff/lna.toml and which CI does not run.

The figures below come from ``JOBS=4 make crossings`` at commit 4294449, whose netlists and
layouts are those of the sign-off run: the extracted lna_core, lna_bias, cgm_ref and sf_buffer
and the lumped coils, as in sign-off. The run took 7 min 10 s on 8 cores with nothing else
running. Each tran run took 113 to 118 s from the operating point, and each startup run from a
1 ms ramp about 270 s.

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
     - 21.28 / 20.55
     - 2.49
     - -17.4 / -16.7
     - 2.41
     - 1.64
     - 21.35
   * - ff_hot_low
     - ff, 85 C, 1.62 V, low
     - 21.03 / 20.40
     - 3.30
     - -13.9 / -13.4
     - 2.53
     - 1.85
     - 21.10
   * - ff_hot_high
     - ff, 85 C, 1.62 V, high
     - 21.53 / 20.85
     - 3.13
     - -14.7 / -15.0
     - 2.76
     - 1.54
     - 21.46
   * - ss_hot_low
     - ss, 85 C, 1.62 V, low
     - 21.43 / 20.68
     - 3.53
     - -18.0 / -17.2
     - 2.48
     - 1.64
     - 21.51
   * - ff_cold_high
     - ff, -40 C, 1.98 V, high
     - 22.44 / 21.85
     - 2.11
     - -13.3 / -13.4
     - 2.69
     - 1.54
     - 22.38
   * - ff_hot_low_1v98
     - ff, 85 C, 1.98 V, low
     - 21.21 / 20.54
     - 3.24
     - -13.9 / -13.5
     - 2.48
     - 1.84
     - 21.28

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
     - 4.24
     - 9.01
     - 1.39
     - 0.00
     - 11.09
     - 0.40
   * - ff_hot_low
     - 5.69
     - 5.77
     - 1.19
     - 0.00
     - 14.77
     - 0.54
   * - ff_hot_high
     - 4.38
     - 5.02
     - 1.18
     - 0.00
     - 11.20
     - 0.55
   * - ss_hot_low
     - 5.57
     - 7.07
     - 1.26
     - 0.00
     - 14.55
     - 0.48
   * - ff_cold_high
     - 3.46
     - 5.54
     - 1.36
     - 0.00
     - 10.89
     - 0.46
   * - ff_hot_low_1v98
     - 5.90, over 5.85
     - 5.91
     - 1.23
     - 0.00
     - 18.78, over 15
     - 0.62
   * - ss_cold, 100 ns ramp
     - 3.23
     - 6.27
     - 1.62, see below
     - 1.60
     - 8.31
     - 
   * - ss_cold, 1 ms ramp
     - 3.23
     - 3.23
     - 1.20
     - 0.00
     - 8.31
     - 
   * - ff_cold, 100 ns ramp
     - 4.52
     - 5.52
     - 1.98, see below
     - 1.17
     - 14.44
     - 
   * - ff_cold, 1 ms ramp
     - 4.52
     - 4.52
     - 1.16
     - 0.00
     - 14.44
     -

Every row of the specification holds at the five crossings that the review asked for, and so
does every row of the project. The cascode current stays between 3.46 and 5.69 mA, inside its
window of 3.15 to 5.85 mA. The least noise margin is 0.47 dB (ss, 85 C, res low, 3.53 dB), the
largest M1 drain gain is 1.85 against 2 (ff, 85 C, 1.62 V, res low) and the least gain in band
is 20.40 dB against the 20 dB of the centred tank's row (the same crossing). The worst S11 is
-13.3 dB at the ports and -13.4 dB under the mixer load (ff, -40 C, 1.98 V, high), against the
-12 dB of the project's rows. The latest start is at 1.39 V (ss, -40 C, res low), 180 mV under
the 1.57 V of the row vdd_start.

ff_hot_low_1v98 is a sixth crossing, added as the largest current that the ranges allow. Its
supply takes 18.78 mW at 1.98 V, over the 15 mW that the specification sets at typical
conditions (the locked power row holds at all four corners, 14.44 mW at ff_cold). Its cascode
current (5.90 mA) and M1's current in the tran bench (5.94 mA) lie 0.9 and 1.5 % over the
5.85 mA top of the project's window rows ibias_window and tran_bias. The run at commit 3e8f893,
with the schematic reference, gave 5.82 mA there. The drawn reference's finger split and the
resistor trim that followed it (doc/design_notes.rst) raised the hot currents by about 1.3 %
against the cold ones. Both misses are listed here and not mended. The window's ends stand
1.86 to 1 apart and the current over the corners and crossings spans 1.83 to 1, so a resistor
trim alone would leave under 1 % of margin either at ss_cold or at this crossing. Holding
15 mW at 1.98 V would leave 7.6 mA for the whole circuit at this current, and lowering the
current would take the slow corners out of the window. The gain, noise figure, S11, start-up
and power-down rows hold there.

On a 100 ns ramp the supply is at its full value before the reference starts, so the start
voltage printed is the settled supply and the row vdd_start reads as missed there. That row
is set on the 10 us ramp, where the start voltage is at most 1.39 V at every corner and
crossing. The 100 ns ramps give the longest settling (1.60 us at ss_cold). The clamp from vrep
to vcas in lna_bias keeps the power-up peak at 9.01 mA or less at every crossing and ramp,
where it reached 23.6 mA on a 100 ns ramp at ff_cold before the clamp.

.. list-table:: Crossings, power-down, extracted circuit
   :header-rows: 1

   * - crossing
     - idle current (nA)
     - wake-up (us)
     - second wake-up (us)
     - M1 peak while waking (mA)
     - settled M1 current (mA)
   * - ss_cold_low
     - 1.4
     - 1.24
     - 1.29
     - 9.28
     - 4.27
   * - ff_hot_low
     - 81
     - 1.08
     - 1.07
     - 5.73
     - 5.73
   * - ff_hot_high
     - 81
     - 1.53
     - 1.54
     - 4.52
     - 4.40
   * - ss_hot_low
     - 9.8
     - 1.35
     - 1.36
     - 7.18
     - 5.60
   * - ff_cold_high
     - 0.91
     - 1.41
     - 1.42
     - 3.86
     - 3.47
   * - ff_hot_low_1v98
     - 84
     - 1.17
     - 1.18
     - 6.13
     - 5.93

The power-down rows hold at every crossing: the idle current is 84 nA at most, at 85 C with
fast devices, and each wake-up takes 1.54 us at most. Each crossing also ran the row
idle_ff_hot, which sets the temperature to 85 C (at most 84 nA and 1.59 us over the six).

The first crossings run, on the schematic before the core was drawn (``crossings/run.sh
--schematic`` at commit 3a87d3c), found the case of DR11 mended by the trim of cgm_ref's
resistor (5.52 mA at ss, 85 C, res low); the resistor was then set again for the extracted
core (doc/design_notes.rst). The run at commit a16072a, before the tank was centred, had the
largest M1 drain gain at 1.95 (ff, 85 C, 1.98 V, res low) and the least gain in band at
17.84 dB (ff, 85 C, 1.62 V, res high).
