Design review
=============

The plan was reviewed before design work by reading and hand calculation. DR1 to DR8 come
from the first review, DR9 and DR10 from a second one. Each entry gives the failing case, its
severity, the fix taken and the test or run that covers it. Figures are from the schematic in
``signoff run signoff/lna.toml`` unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - Lm tuned to a high impedance at d1 makes M1's drain gain 3 to 14, and the inductive
       drain load gives the gate a negative conductance, so S11 exceeds 0 dB and mu falls
       below zero.
     - serious
     - Lm = 2 nH, sized for a drain gain of at most 2 in band with the d1 resonance above the
       band. The gate network was tuned with the Miller load in place.
     - Row d1_gain (at most 2, every corner): 1.12 to 1.64. mu_min at every corner on a
       5 MHz grid: at least 2.36. Comparison with Lm shorted in the interstage bench and
       in doc/design.rst.
   * - DR2
     - The shunt gate coil of Q = 10 cannot reach the planned efficiency, and its loss
       divides every later noise term, so NF at ss_hot reaches 3.7 to 3.9 dB.
     - serious
     - NF at ss_hot is the binding row. M1 runs at 4.5 mA and the match is held slightly
       toward the noise optimum.
     - nf_244 at all four corners: 3.27 dB at ss_hot. Noise contribution table at ss_hot in
       doc/design.rst (``make noise-table``): Lg 0.40 of F - 1 = 1.12.
   * - DR3
     - The load tank and buffer noise was undercounted, so at 14 to 18 dB of gain NF at
       ss_hot reached 3.9 to 4.3 dB.
     - serious
     - Gain of 22.6 dB at tt and 18.6 dB at the worst band edge. The tank is de-Q'd by Rq
       only as far as the band edges need.
     - nf_244 at ss_hot and the noise table: tank 0.06 and buffer 0.11 of F - 1.
   * - DR4
     - A reference held in its zero-current state reads 0 % error, so bias_settle passes
       with a dead or stuck reference.
     - serious
     - The start-up bench takes the settled value as the mean of the last microsecond,
       prints its slope, and reports 100 % when the current is under half of 4.5 mA.
     - The planted start-up fault (tests/faults/startup_wrong_node.patch) fails bias_settle
       in the faults check. Row ibias_window (3.15 to 5.85 mA, every corner): 3.44 to
       4.61 mA. The dead-reference test case in tests/test_benches.py.
   * - DR5
     - A one-finger replica in another cell moves M1's current 10 to 17 % per sigma, so a
       mismatch sample can take the power past 15 mW.
     - serious
     - The replica is 8 of M1's fingers in M1's row. Power at tt is 12.8 mW.
     - power_mm and gain_244_mm over 10 samples: power 11.9 to 13.4 mW, gain at least
       22.4 dB. Spread of the settled current 4.17 to 4.78 mA (sigma 0.21 mA), from
       ``signoff sim signoff/lna.toml startup``.
   * - DR6
     - The DC resistance of Ls lifts M1's source 7 mV at 4.5 mA, and M1 runs 8 to 21 %
       below 32 times the replica.
     - minor
     - The replica's source returns through about 50 ohm, 32 times Ls's 1.53 ohm.
     - Row ibias_window: 4.55 mA at tt against 32 x 140.6 uA = 4.50 mA.
   * - DR7
     - A -40 dBm tone needs a 10 ps step from time zero, so a transient behind a 10 us ramp
       takes minutes on the schematic and far longer extracted.
     - serious
     - The tran bench ramps the supply in 1 us and starts the tone at 3 us. The start-up
       bench carries no tone.
     - Run times in doc/design.rst: tran 35 s at one corner, the whole spec check 45 s on
       8 cores. The extracted run time is not measured yet.
   * - DR8
     - The buffer's sink slews into 250 fF below the level that the plan claimed.
     - minor
     - Belongs to the model's single-tone levels.
     - Not covered yet. The model and its bench are on the pending list.
   * - DR9
     - The gate resistance estimate omitted gate straps, contacts and source metal, which
       can add about 0.17 to F at 85 C and take NF past 4.0 dB once drawn.
     - serious
     - lna carries 1.5 ohm at M1's gate (poly, contacts, straps and feed, 0.73 ohm doubled)
       and 0.3 ohm of source metal. Both are to be recomputed from the drawn geometry.
     - nf_244 includes both (0.04 of F - 1 at ss_hot). The values from the drawn core are
       on the pending list (gate_metal_from_layout).
   * - DR10
     - Every row and sizing rule could pass with Lm doing nothing, since the plan bounds Lm
       only from above.
     - serious
     - Two rows of the project's own compare Lm with a short at the same bias, both taken
       from M1's gate on so that the gate network does not enter them.
     - Rows lm_core_gain and lm_m2_noise (at least 0.1 dB, every corner): 0.19 to 0.61 dB
       and 0.20 to 0.54 dB. A retuned whole-amplifier comparison in doc/design.rst.
