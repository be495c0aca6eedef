Crossings
=========

The locked corners pair slow devices with high resistors and fast devices with low ones. The
specification's ranges (1.62 to 1.98 V, -40 to 85 C, resistors and capacitors low or high)
allow other pairings, and ``make crossings`` runs the whole circuit once at them: the gain,
noise, sparam, startup, bias_points, powerdown and tran benches at six crossings, and the
startup bench from 100 ns and 1 ms supply ramps at ss_cold and ff_cold. Its corners live in
crossings/lna.toml, which includes signoff/lna.toml and which CI does not run.

The figures below come from ``JOBS=3 make crossings`` at commit 3e8f893: the extracted
lna_core and lna_bias, the schematics of cgm_ref and sf_buffer and the lumped coils, as in
sign-off. The run took about 29 minutes on 8 cores with a sign-off run beside it; each tran
run took 12 to 13 minutes.

.. list-table:: Crossings, small signal and transient, extracted core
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
     - 21.37 / 20.66
     - 2.49
     - -17.5 / -16.9
     - 2.51
     - 1.63
     - 21.45
   * - ff_hot_low
     - ff, 85 C, 1.62 V, low
     - 21.09 / 20.47
     - 3.31
     - -14.0 / -13.5
     - 2.64
     - 1.84
     - 21.15
   * - ff_hot_high
     - ff, 85 C, 1.62 V, high
     - 21.45 / 20.75
     - 3.15
     - -14.6 / -14.9
     - 3.18
     - 1.52
     - 21.37
   * - ss_hot_low
     - ss, 85 C, 1.62 V, low
     - 21.49 / 20.76
     - 3.53
     - -18.1 / -17.3
     - 2.70
     - 1.63
     - 21.57
   * - ff_cold_high
     - ff, -40 C, 1.98 V, high
     - 22.39 / 21.77
     - 2.11
     - -13.3 / -13.4
     - 3.01
     - 1.52
     - 22.33
   * - ff_hot_low_1v98
     - ff, 85 C, 1.98 V, low
     - 21.27 / 20.61
     - 3.25
     - -14.0 / -13.5
     - 2.54
     - 1.83
     - 21.35

.. list-table:: Crossings, bias and start-up (10 us ramp unless named), extracted core
   :header-rows: 1

   * - crossing
     - cascode current (mA)
     - peak at power-up (mA)
     - supply at half the current (V)
     - settling after the ramp (us)
     - power (mW)
     - M1 drain (V)
   * - ss_cold_low
     - 4.26
     - 9.66
     - 1.45
     - 0.00
     - 11.17
     - 0.40
   * - ff_hot_low
     - 5.62
     - 5.73
     - 1.19
     - 0.00
     - 14.54
     - 0.53
   * - ff_hot_high
     - 4.31
     - 5.00
     - 1.20
     - 0.00
     - 11.00
     - 0.55
   * - ss_hot_low
     - 5.53
     - 7.03
     - 1.26
     - 0.00
     - 14.47
     - 0.48
   * - ff_cold_high
     - 3.44
     - 4.62
     - 1.44
     - 0.00
     - 10.78
     - 0.46
   * - ff_hot_low_1v98
     - 5.82
     - 5.87
     - 1.23
     - 0.00
     - 18.48, over 15
     - 0.61
   * - ss_cold, 100 ns ramp
     - 3.23
     - 6.82
     - 1.62, see below
     - 1.66
     - 8.37
     - 
   * - ss_cold, 1 ms ramp
     - 3.23
     - 3.23
     - 1.21
     - 0.00
     - 8.37
     - 
   * - ff_cold, 100 ns ramp
     - 4.50
     - 5.20
     - 1.98, see below
     - 1.14
     - 14.32
     - 
   * - ff_cold, 1 ms ramp
     - 4.50
     - 4.50
     - 1.17
     - 0.00
     - 14.32
     -

Every row of the specification and of the project holds at the five crossings that the
review asked for. The cascode current stays between 3.23 and 5.62 mA, inside its window of
3.15 to 5.85 mA. The least noise margin is 0.47 dB (ss, 85 C, res low, 3.53 dB), the largest
M1 drain gain is 1.84 against 2 (ff, 85 C, 1.62 V, res low) and the least gain in band is
20.47 dB against the 20 dB of the centred tank's row. The worst S11 is -13.3 dB at the ports
and -13.4 dB under the mixer load (ff, -40 C, 1.98 V, high), against the -12 dB of the
project's rows.

ff_hot_low_1v98 is a sixth crossing, added as the largest current that the ranges allow. Its
supply takes 18.48 mW at 1.98 V, over the 15 mW that the specification sets at typical
conditions (the locked power row holds at all four corners, 14.31 mW at ff_cold). It is
listed here and not mended: 15 mW at 1.98 V would leave 7.6 mA for the whole circuit at the
highest current that the constant-gm reference gives, and lowering that current would take
the slow corners out of the window. Its cascode current, 5.82 mA, is inside the window.

On a 100 ns ramp the supply is at its full value before the reference starts, so the start
voltage printed is the settled supply and the row vdd_start reads as missed there. That row
is set on the 10 us ramp, where the start voltage is at most 1.46 V at every corner and
crossing. The 100 ns ramps give the longest settling (1.66 us at ss_cold). The clamp from vrep
to vcas in lna_bias keeps the power-up peak at 9.66 mA or less at every crossing and ramp,
where it reached 23.6 mA on a 100 ns ramp at ff_cold before the clamp.

.. list-table:: Crossings, power-down, extracted core
   :header-rows: 1

   * - crossing
     - idle current (nA)
     - wake-up (us)
     - second wake-up (us)
     - M1 peak while waking (mA)
     - settled M1 current (mA)
   * - ss_cold_low
     - 1.1
     - 1.21
     - 1.21
     - 9.14
     - 4.28
   * - ff_hot_low
     - 81
     - 1.23
     - 1.23
     - 5.65
     - 5.65
   * - ff_hot_high
     - 81
     - 1.38
     - 1.38
     - 4.39
     - 4.33
   * - ss_hot_low
     - 9.6
     - 1.38
     - 1.38
     - 7.11
     - 5.56
   * - ff_cold_high
     - 0.74
     - 1.42
     - 1.41
     - 3.77
     - 3.46
   * - ff_hot_low_1v98
     - 84
     - 1.03
     - 1.04
     - 5.89
     - 5.86

The power-down rows hold at every crossing: the idle current is 84 nA at most, at 85 C with
fast devices, and each wake-up takes 1.54 us at most. The run above printed these figures, but
at ss_cold_low, ss_hot_low and ff_cold_high signoff refused the idle rows' sub-nanoampere
figures as printed without their unit's prefix, so the powerdown bench now lists idle_ua as
printed (doc/design_notes.rst). ``signoff sim crossings/lna.toml powerdown`` at those three
crossings at commit 1f4fbdb gave the same figures with the rows met. Each crossing also ran
the row idle_ff_hot, which sets the temperature to 85 C (at most 84 nA and 1.54 us over the
six).

The first crossings run, on the schematic before the core was drawn (``crossings/run.sh
--schematic`` at commit 3a87d3c), found the case of DR11 mended by the trim of cgm_ref's
resistor (5.52 mA at ss, 85 C, res low); the resistor was then set again for the extracted
core (doc/design_notes.rst). The run at commit a16072a, before the tank was centred, had the
largest M1 drain gain at 1.95 (ff, 85 C, 1.98 V, res low) and the least gain in band at
17.84 dB (ff, 85 C, 1.62 V, res high).
