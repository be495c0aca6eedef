Crossings
=========

The locked corners pair slow devices with high resistors and fast devices with low ones. The
specification's ranges (1.62 to 1.98 V, -40 to 85 C, resistors and capacitors low or high)
allow other pairings, and ``make crossings`` runs the whole circuit once at them: the gain,
noise, sparam, startup, bias_points and tran benches at six crossings, and the startup bench
from 100 ns and 1 ms supply ramps at ss_cold and ff_cold. Its corners live in
crossings/lna.toml, which includes signoff/lna.toml and which CI does not run.

The figures below come from ``JOBS=4 make crossings`` at commit a16072a: the extracted
lna_core and lna_bias, the schematics of cgm_ref and sf_buffer and the lumped coils, as in
sign-off. The run took about 22 minutes on 8 cores with other runs beside it; each tran run
took 11 to 12 minutes, a 1 ms ramp 3.5 to 4 minutes.

.. list-table:: Crossings, small signal and transient, extracted core
   :header-rows: 1

   * - crossing
     - process, temp, supply, res and cap
     - gain at 2.44 GHz / band least (dB)
     - NF (dB)
     - S11 worst (dB)
     - mu least
     - M1 drain gain
     - transient gain (dB)
   * - ss_cold_low
     - ss, -40 C, 1.62 V, low
     - 22.30 / 22.16
     - 2.65
     - -15.3
     - 2.55
     - 1.72
     - 22.30
   * - ff_hot_low
     - ff, 85 C, 1.62 V, low
     - 22.02 / 21.89
     - 3.51
     - -12.7
     - 2.68
     - 1.94
     - 22.02
   * - ff_hot_high
     - ff, 85 C, 1.62 V, high
     - 18.77 / 17.84
     - 3.33
     - -13.3
     - 3.16
     - 1.15
     - 18.66
   * - ss_hot_low
     - ss, 85 C, 1.62 V, low
     - 22.42 / 22.25
     - 3.72
     - -15.8
     - 2.69
     - 1.72
     - 22.42
   * - ff_cold_high
     - ff, -40 C, 1.98 V, high
     - 19.73 / 18.76
     - 2.24
     - -12.4
     - 3.01
     - 1.22
     - 19.61
   * - ff_hot_low_1v98
     - ff, 85 C, 1.98 V, low
     - 22.45 / 22.25
     - 3.46
     - -12.7
     - 2.58
     - 1.95
     - 22.46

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
     - 4.25
     - 12.66
     - 1.46
     - 0
     - 11.16
     - 0.40
   * - ff_hot_low
     - 5.61
     - 9.18
     - 1.20
     - 0
     - 14.53
     - 0.53
   * - ff_hot_high
     - 4.31
     - 9.67
     - 1.22
     - 0
     - 11.00
     - 0.54
   * - ss_hot_low
     - 5.52
     - 9.10
     - 1.27
     - 0
     - 14.46
     - 0.48
   * - ff_cold_high
     - 3.43
     - 14.66
     - 1.48
     - 0
     - 10.77
     - 0.46
   * - ff_hot_low_1v98
     - 5.82
     - 10.07
     - 1.25
     - 0
     - 18.47, over 15
     - 0.61
   * - ss_cold, 100 ns ramp
     - 3.23
     - 14.30
     - 1.62, see below
     - 1.94
     - 8.36
     -
   * - ss_cold, 1 ms ramp
     - 3.23
     - 3.23
     - 1.21
     - 0
     - 8.36
     -
   * - ff_cold, 100 ns ramp
     - 4.50
     - 23.61
     - 1.98, see below
     - 1.20
     - 14.31
     -
   * - ff_cold, 1 ms ramp
     - 4.50
     - 4.50
     - 1.17
     - 0
     - 14.31
     -

Every row of the specification and of the project holds at the five crossings that the
review asked for: the cascode current stays between 3.23 and 5.61 mA, inside its window of
3.15 to 5.85 mA, the least noise margin is 0.28 dB (ss, 85 C, res low) and the largest M1
drain gain is 1.94 against 2 (ff, 85 C, res low).

ff_hot_low_1v98 is a sixth crossing, added as the largest current that the ranges allow. Its
supply takes 18.47 mW at 1.98 V, over the 15 mW that the specification sets at typical
conditions (the locked power row holds at all four corners, 14.31 mW at ff_cold). It is
listed here and not mended: 15 mW at 1.98 V would leave 7.6 mA for the whole circuit at the
highest current that the constant-gm reference gives, and lowering that current would take
the slow corners out of the window. Its cascode current, 5.82 mA, is inside the window.

On a 100 ns ramp the supply is at its full value before the reference starts, so the start
voltage printed is the settled supply: the row vdd_start is set on the 10 us ramp, where the
start voltage is at most 1.48 V at every corner and crossing. The 100 ns ramps show the
largest power-up peaks (23.6 mA at ff_cold) and the longest settling (1.94 us at ss_cold).

The first crossings run, on the schematic before the core was drawn (``crossings/run.sh
--schematic`` at commit 3a87d3c), found the case of DR11 mended by the trim of cgm_ref's
resistor (5.52 mA at ss, 85 C, res low); the resistor was then set again for the extracted
core (doc/design_notes.rst).
