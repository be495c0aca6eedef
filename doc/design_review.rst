Design review
=============

The plan was reviewed before design work by reading and hand calculation. DR1 to DR8 come from
the first review, DR9 and DR10 from a second one, DR11 to DR15 from the review of the first
circuit, DR16 from the review of the drawn core, DR17 to DR24 from the review of the modes plan
(power-down, the gain step and their logic), DR25 and DR26 from the review of the power-down
landing and DR27 and DR28 from the review of the gain step's margins. Each entry gives the
failing case, its severity, the fix taken and the test or run that covers it. Figures for DR1 to DR15 are from
the extracted lna_core and lna_bias in ``signoff sim signoff/lna.toml ... --corner
tt,ss_hot,ss_cold,ff_cold`` at commit a16072a, and those for DR16 onwards from the sign-off
run at commit 0d4d1e8, before the gain step, unless another run is named; doc/design.rst gives
the figures of the sign-off run after the gain step.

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
     - Row d1_gain (at most 2, every corner): 1.10 to 1.86, and up to 1.95 at the crossings
       (doc/crossings.rst). mu_min at every corner on a 5 MHz grid: at least 2.40. Comparison with Lm shorted in the interstage bench and
       in doc/design.rst. After the tank was centred (DR16, sign-off run): 1.31 to 1.73, and
       1.84 at the crossings; mu at least 2.36.
   * - DR2
     - The shunt gate coil of Q = 10 cannot reach the planned efficiency, and its loss
       divides every later noise term, so NF at ss_hot reaches 3.7 to 3.9 dB.
     - serious
     - NF at ss_hot is the binding row. M1 runs at 4.5 mA and the match is held slightly
       toward the noise optimum.
     - nf_244 at all four corners: 3.61 dB at ss_hot, 3.72 dB at the worst crossing. Noise
       contribution table at ss_hot in doc/design.rst (``make noise-table``, schematic): Lg
       0.43 of F - 1 = 1.24. After the tank was centred (DR16, sign-off run): 3.44 dB at
       ss_hot and 3.53 dB at the worst crossing.
   * - DR3
     - The load tank and buffer noise was undercounted, so at 14 to 18 dB of gain NF at
       ss_hot reached 3.9 to 4.3 dB.
     - serious
     - Gain of 21.6 dB at tt and 17.4 dB at the worst band edge. The tank is de-Q'd by Rq
       only as far as the band edges need.
     - nf_244 at ss_hot and the noise table: tank 0.07 and buffer 0.12 of F - 1.
   * - DR4
     - A reference held in its zero-current state reads 0 % error, so bias_settle passes
       with a dead or stuck reference.
     - serious
     - The start-up bench takes the settled value as the mean of the last microsecond,
       prints its slope, and reports 100 % when the current is under half of 4.5 mA.
     - The planted start-up fault (tests/faults/startup_wrong_node.patch, in cgm_ref's
       schematic and drawing since the reference is drawn) fails bias_settle in the faults
       check. Row ibias_window (3.15 to 5.85 mA, every corner): 3.23 to 4.50 mA, and 3.23 to
       4.52 mA with every block drawn. The dead-reference test case in tests/test_benches.py,
       and the dead-reference case of cgm_ref's own start bench.
   * - DR5
     - A one-finger replica in another cell moves M1's current 10 to 17 % per sigma, so a
       mismatch sample can take the power past 15 mW.
     - serious
     - The replica is 8 of M1's fingers, in two groups at mirrored places in M1's row
       (layout/lna_core.py). Power at tt is 12.6 mW.
     - power_mm and gain_244_mm over 10 samples at each corner: power at most 14.72 mW
       (ff_cold), gain at least 18.03 dB (ss_cold). Spread of the settled current at tt 4.07
       to 4.46 mA (sigma 0.12 mA).
   * - DR6
     - The DC resistance of Ls lifts M1's source 7 mV at 4.5 mA, and M1 runs 8 to 21 %
       below 32 times the replica.
     - minor
     - The replica's source returns through four res_high_po of about 25 ohm in parallel, 16
       times Ls's 1.53 ohm (ratio 16 since the core was re-fingered).
     - Row m1_replica_ratio of lna_core alone, with Ls and the drawn source metal (2.28 ohm):
       0.99 to 1.01 at the four corners.
   * - DR7
     - A -40 dBm tone needs a 10 ps step from time zero, so a transient behind a 10 us ramp
       takes minutes on the schematic and far longer extracted.
     - serious
     - The tran bench ramps the supply in 1 us and starts the tone at 3 us. The start-up
       bench carries no tone. The model's power sweep is one transient of 73.8 ns from the
       operating point, with five tone levels.
     - Run times in doc/design.rst: tran 626 to 640 s a corner on the extracted core in
       the clean-clone CI run (36 to 42 s on the schematic), under its 25-minute time-out;
       the whole CI run took 11 min 48 s on 8 cores. From a 1 us ramp the current settles
       within 1 % in at most 1.86 us after the ramp, so the tone at 3 us was kept. The model
       bench, transient and model together, takes 60 to 63 s a corner in the sign-off run
       (doc/datasheet.rst), and the model fault reruns it at the four corners.
   * - DR8
     - The buffer's sink slews into 250 fF below the level that the plan claimed.
     - minor
     - The claim is dropped, and the model bench's top level is -23 dBm, where the follower
       keeps at least a fifth of its idle current at every corner.
     - The model bench prints top_level_dbm, follower_idle_ma and follower_min_ma, and the
       project's row follower_spare holds the least over the idle current at 0.2 or more:
       0.28 to 0.49 over the four corners, 0.34 at ss_cold (``signoff sim signoff/lna.toml
       model`` at commit 5c5aca9, from the bench's transistor transient). A sweep to -18 dBm
       in exploratory runs of model/transistors.py put the fifth at about -20.8 dBm at
       ss_cold and -21.9 dBm at ff_cold. IIP3 is reported from the model,
       -6.6 to -4.1 dBm, above the stretch row's -10 dBm.
   * - DR9
     - The gate resistance estimate omitted gate straps, contacts and source metal, which
       can add about 0.17 to F at 85 C and take NF past 4.0 dB once drawn.
     - serious
     - lna carries M1's gate and source metal computed from the drawn core with the kit's
       sheet and contact resistances: rgate 2.0 ohm and rsource 0.75 ohm, with the sum
       beside them in netlist/lna.spice (the estimate before drawing was 1.5 and 0.3 ohm).
     - nf_244 includes both (0.08 of F - 1 at ss_hot, schematic noise table): 3.61 dB at
       ss_hot.
   * - DR10
     - Every row and sizing rule could pass with Lm doing nothing, since the plan bounds Lm
       only from above.
     - serious
     - Two rows of the project's own compare Lm with a short at the same bias, both taken
       from M1's gate on so that the gate network does not enter them.
     - Rows lm_core_gain and lm_m2_noise (at least 0.1 dB, every corner): 0.49 to 0.90 dB
       and 1.02 to 1.06 dB. A retuned whole-amplifier comparison in doc/design.rst.
   * - DR11
     - At ss, 85 C, 1.62 V with res and cap low, a crossing that CI does not run, the
       settled cascode current was 5.88 mA, outside the 3.15 to 5.85 mA window.
     - serious
     - cgm_ref's resistor set again, first for the schematic (l = 34 um) and then for the
       extracted core (l = 32.8 um), so that the window holds at every corner and crossing.
       The constant-gm reference's current follows 1/R^2, so the corners and crossings span
       a ratio of 1.80 against the window's 1.86; the setting balances the two ends.
     - ``make crossings`` (doc/crossings.rst): 5.52 mA at that crossing, 3.23 to 5.82 mA
       over all corners and crossings. Row ibias_window at the four corners. The power at
       ff, 85 C, 1.98 V, res low, 18.47 mW, is over 15 mW; the specification sets power at
       typical conditions, and that crossing is listed there, not mended. With cgm_ref drawn
       (l = 32.2 um, crossings run at commit 4294449) that crossing gives 5.57 mA, the span is
       3.23 to 5.90 mA (a ratio of 1.83), and ff, 85 C, 1.98 V, res low reads 5.90 mA, over
       the window by 0.9 %; it is listed in doc/crossings.rst and not mended.
   * - DR12
     - During power-up the cascode current peaks at 2.3 to 3.05 times its settled value,
       nothing printed it, and the start-up comment said under 3 times.
     - serious
     - The start-up bench prints ibias_peak_ma. The strap widths of the drawn core are
       weighed against the largest peak, and the comments give the measured range.
     - ibias_peak_ma at every corner: 9.6 to 15.1 mA (2.3 to 3.8 times) on the 10 us ramp,
       up to 23.6 mA (5.3 times) on a 100 ns ramp at ff_cold, which the met2 and met3 buses
       (33.6 mA at the kit's average limits) and each strip's vias (0.58 mA against 0.37 mA)
       carry. Known-answer tests for the peak in tests/test_benches.py. The wake clamp added
       for DR18 also lowers this peak: 6.7 to 8.6 mA at the corners in the sign-off run and at
       most 9.7 mA at the crossings and ramps, and with every block drawn 6.6 to 8.3 mA and
       9.0 mA.
   * - DR13
     - At ss_cold the reference started only when the ramp passed about 1.51 V, and no
       figure showed the margin under 1.62 V.
     - serious
     - The start-up bench prints vdd_start_v, the supply at which the cascode current first
       reaches half its settled value, and a row of the project's own holds it at 1.57 V or
       less.
     - Row vdd_start at every corner: 1.29 to 1.49 V; at most 1.48 V at the crossings.
       Known-answer tests for a glitch, a bump and a current present from time zero. With
       every block drawn and the start-up's hold capacitor: 1.26 to 1.38 V, and at most 1.39 V
       at the crossings; the drawn reference without that capacitor had reached 1.54 V at
       ss_cold.
   * - DR14
     - After a 1 us ramp the gain at the slow corners was still 0.5 to 0.6 dB high 1.1 to
       1.2 us after the ramp, and the quoted time constant came from a deck that was not kept.
     - serious
     - The start-up bench prints settle_us, the time after the ramp's end from which the
       cascode current stays within 1 % of its settled value.
     - settle_us at every corner (0 to 0.27 us on the 10 us ramp), on the 100 ns ramps in
       the crossings (1.94 us at ss_cold, 1.20 us at ff_cold) and from a 1 us ramp (1.10 to
       1.86 us, ``--at ramp=1e-6``). Known-answer tests with the last excursion above and
       below the band.
   * - DR15
     - The interstage and per-part noise benches named schematic devices, which extraction
       renumbers, so lm_m2_noise could not be measured on the extracted core.
     - serious
     - M2's noise transfer comes from an .ac test current between out and s2, with Lm and
       with it shorted, at the same bias; the per-part table stays a schematic run that says
       so (``make noise-table``).
     - Both Lm rows met on the extracted core at every corner (0.49 to 0.90 dB and 1.02 to
       1.06 dB). Known-answer test on a tee of known transfers (tests/cases/interstage_tee.spice).
   * - DR16
     - The load tank peaked below the band at every corner but ff_cold, because the drawn core
       adds capacitance at out that Ct was not retuned for. The slow corners lost 3.5 dB at the
       band edge (17.4 dB worst in band) and NF at ss_hot was 3.61 dB.
     - serious
     - Ct of 27 x 27 um (1.47 pF), so that the slow corners peak below the band and the fast
       ones above. Lm went from 2 to 1.7 nH to hold M1's drain gain, and the match was retuned
       (Cin 0.81 pF, Lg 4.0 nH). The change is recorded in doc/design.rst.
     - Rows of the project's own at every corner: gain_band_centred (at least 20 dB),
       s11_margin and s11_mixer_load (at most -12 dB at the ports and under the mixer load),
       with d1_gain, mu_min and nf_244. Worst in band 20.45 dB, NF at ss_hot
       3.44 dB, S11 -14.1 dB and -13.7 dB under the mixer load, M1's
       drain gain 1.73 at most and 1.84 at the crossings (doc/crossings.rst).
   * - DR17
     - Switching a decoupled steering line onto vcas pulls vcas and M1's drain down.
     - serious
     - Each of M2's six gate lines is charged from its own copy of the cascode bias in
       lna_steer, scaled to its group. A copy is joined to vcas only while its group is
       settled, so a new line never draws on vcas, and the copies' offsets leave the lines.
     - Rows steer_ibias_dip (at most 10 %) and steer_vcas (at most 20 mV) of the steer bench,
       every ordered pair of codes at every corner, in the clean-clone ``.ci/run`` at commit
       4227561: 0.41 to 0.78 % and 4.6 to 5.7 mV. The failing case itself, the lines joined
       straight to vcas, gave an 848 mV dip of vcas and a 51 % dip of M1's current at ss_cold
       for 0 to 3 in an exploratory schematic run whose deck is not kept. Since the bench was
       split, rows steer_a_ibias_dip to steer_c_ibias_dip and steer_a_vcas to steer_c_vcas:
       0.37 to 0.81 % and 2.5 to 5.7 mV (sign-off run of the commit that split it).
   * - DR18
     - A 2 us wake-up budget could not hold at ss_cold, where a 100 ns supply ramp already
       settled only 1.94 us after the supply was up.
     - serious
     - The budget is 5 us. A clamp from vrep to vcas in lna_bias keeps the replica's current
       from running M1's gate up while vcas charges, which shortened the wake at ss_cold from
       2.0 to 1.7 us and cut M1's peak while waking from 15 to 25 mA to 5 to 7 mA.
     - Rows wake and wake2 (at most 5 us, every corner) on the powerdown bench: 1.17 to 1.67 us
       with every block drawn (sign-off run at commit 0d4d1e8), and 0.97 to 2.27 us with the
       gain step's lna_steer, whose line copies join vcas in code 0 (sign-off run on the
       circuit of commit 1cdaf84). The bench also runs at the crossings (doc/crossings.rst).
       lna_ctrl counts 128 clocks (4.0 us) from en to ready; with the logic acting, ready
       rises 1.75 to 3.06 us after the wake has settled (row ready_margin, ctrl_cosim bench,
       sign-off run).
   * - DR19
     - In codes 1 to 3 of the gain step, Ld would carry only the load side's share of M1's
       current, so a current read at Ld shows a correct change as a dip.
     - serious
     - The steer and powerdown benches read M1's current at Ls, which lies outside the core and
       carries M1's current alone.
     - steer bench (row steer_ibias_dip, read at Ls, clean-clone run at 4227561), since split
       into steer_a, steer_b and steer_c (rows steer_a_ibias_dip to steer_c_ibias_dip), the
       ctrl_cosim bench, and the powerdown bench (wake, wake2, wake_peak_ma). Known-answer tests in tests/test_steering.py and
       tests/test_benches.py; a stand-in with no Ls must fail in both.
   * - DR20
     - The logic's break-before-make fault is not caught by the steer bench.
     - serious
     - lna_ctrl makes each change before it breaks it, by a make-to-break count of 64 clocks
       (2.0 us, the steer benches' time). Its self-checking bench asserts on every clock that
       each group has a side on and that each break comes exactly that count after its make.
     - The planted patch tests/faults/ctrl_break_before_make.patch (a [[fault]] of
       signoff/lna.toml) fails the row ctrl_failures; tests/test_ctrl.py runs it and 13
       broken copies of lna_ctrl, each of which must fail the ctrl bench.
   * - DR21
     - gain_code synchronised bit by bit passes through a wrong code.
     - serious
     - A synchronised code is taken only when three samples in a row agree, that is once it
       has held for two clocks, and the flow bounds the skew of the two bits' wires to 10 ns.
     - The self-checking bench changes the bits one and two clocks apart in both orders for 1
       to 2 and 2 to 1, and 0 to 3 and back, and asserts that no other code reaches the lines
       (row ctrl_failures, 0).
   * - DR22
     - The idle budget left out lna_ctrl's clocked flip-flops, about 6 uA at 32 MHz.
     - minor
     - The idle rows cover the analog supply of lna alone. While en is low every register of
       lna_ctrl but the rx_on synchroniser, the flip-flop that marks en's rising edge and
       ready holds its value through its enable, and runs from a clock gated by en through a
       latch and an AND gate.
     - The flow bench's power report at tt with every input held and en low: 24.7 uW, 13.7 uA
       on the 1.8 V digital supply, against 72.2 uW with the clock reaching every flip-flop
       (flow bench in an exploratory run on an earlier cut of lna_ctrl without the gate,
       not kept). Timing met at both corners with the gate (sign-off run).
   * - DR23
     - More fingers at M2 would lengthen the extracted tran bench by far more than 30 %.
     - minor
     - M2 and its twins are drawn with 12 um fingers, 120 against the old 128, and the
       extracted lna_core has 282 devices against 296.
     - The redrawn core alone lengthened the tran bench by 0.8 %, but lna_steer (78
       transistors, schematic) takes it 21 % over the time before the gain step (119 s against
       98 s at tt, both run together on one machine), against a budget of 10 %. This is missed
       and was listed in signoff/pending. In the clean-clone run at 4227561 the tran bench took
       135 to 144 s a corner against its 10-minute time-out. Since it reads 60 periods from 30
       ns (DR28) it takes 22.5 s at tt against 19.2 s for the same deck on the circuit before
       the gain step (commit cc06547, run together on one machine), 17 % over, and 16 to 18 s
       a corner in the clean-clone run at bec7475; the budget was set against the 98 s that the
       bench then took, so the row left signoff/pending (doc/design.rst, section Gain step).
   * - DR24
     - The 85 C leakage check ran at ss_hot, the least leaky of the locked corners.
     - minor
     - The idle current is also taken at ff, 85 C, 1.98 V (ff_cold with its temperature set
       to 85 C).
     - Row idle_ff_hot (at most 10 uA): 0.137 uA, 0.084 uA before the gain step. Row idle (at
       most 1 uA at tt): 0.0029 uA (sign-off run on the circuit of commit 1cdaf84). The leakage
       paths are listed in doc/design.rst.
   * - DR25
     - On a clean clone on another 8-core machine the tran bench, which stepped at 10 ps through
       a 1 us supply ramp and 2 us of settling before its tone, had not finished after its
       25-minute time-out at any corner, so CI failed after 31 min 43 s.
     - serious
     - The tran bench starts from the operating point with its tone from 20 ns and reads the
       last 100 ns of 0.42 us. It prints M1's current at Ls, which the new row tran_bias holds to
       the cascode window. Every bench's time-out is at least three times its longest run in
       the clean-clone CI run.
     - The clean-clone ``.ci/run`` at commit cb9e74f took 7 min 14 s on 8 cores, the tran
       bench 108 to 118 s a corner against its time-out of 10 minutes (run-time table in
       doc/design.rst).
       Row tran_bias at every corner: 3.25 to 4.55 mA. Known-answer tests of the bench with and
       without a bias current through Ls, and a stand-in with no Ls must fail.
   * - DR26
     - A cubic with the model's IIP3 puts the input P1dB near -13.4 dBm at tt, where a
       transistor sweep compresses 1 dB near -18.3 dBm.
     - minor
     - The cause was found by a tone sweep of the extracted circuit at tt (an exploratory
       copy of the model bench's transient, not kept): the tank node out
       stays within 0.06 dB of its small-signal gain up to -18 dBm, while the follower's
       current reaches zero in each period from -20 dBm on and rfout stops near 0.56 V. The
       model gains an output limiter whose limit and knee order are fitted at each corner to a
       transistor sweep from -25 to -13 dBm, and reports its input P1dB in every code.
     - Row p1db_model_agree (own, at most 1 dB): the model's P1dB in code 0 against the
       transistors' sweep, 0.05 to 0.30 dB at the four corners (0.14 dB at tt, -19.61 against
       -19.75 dBm, sign-off run); doc/model.rst. Known-answer tests of the limit
       fit, the compression point and the model's P1dB in tests/test_fit.py and
       tests/test_model.py.
   * - DR27
     - With 30 fixed-seed mismatch samples the extracted noise figure at ss_hot was 3.88 dB
       (samples 3.76 to 3.99 dB), and at ss, 85 C, 1.62 V, res and cap low 3.99 dB with samples
       up to 4.05 dB, past 4.0 dB; the locked rows judge mismatch at tt only. The gain step had
       doubled M2's share of F - 1 at ss_hot (0.127 to 0.258, schematic).
     - serious
     - On the schematic M2's share comes from the twins' and off groups' capacitance at s2 (3.53
       dB with the twins left out against 3.73 dB); the extracted excess over the schematic was
       the dummies on s2's end strip, which Magic gave s2's whole junction area again. Every
       dummy now stands on a diffusion of its own on vss, and s2 extracts as drawn; the match
       is kept after trials of Lm, Cin and Lg (doc/design_notes.rst). The project's row
       nf_244_mismatch holds each of 30 samples at ss_hot to 4.0 dB, and ``make crossings``
       runs the noise bench with 30 samples at ss, 85 C, 1.62 V, res and cap low.
     - Sign-off run of this change: 3.62 dB at ss_hot, samples 3.55 to 3.68 dB (row
       nf_244_mismatch); step errors at most 0.46 dB, S11 in every code at most -10.1 dB at
       ss_cold. ``JOBS=6 make crossings`` on the same circuit: 3.78 dB at ss, 85 C, 1.62 V,
       res and cap low, samples 3.74 to 3.82 dB (doc/crossings.rst). Noise shares before and
       after in doc/design.rst, section Noise.
   * - DR28
     - A clean clone of 84b8df3 on a machine three times slower took 34 min 32 s; the tran
       bench ran 508 to 600 s against its 10-minute time-out and the steer bench 861 to 910 s
       against 20 minutes.
     - serious
     - The tran bench reads 60 periods from 30 ns, once its output has settled; the steer
       bench's twelve changes are split over steer_a, steer_b and steer_c, each from the
       operating point of its first code, with a hold of 0.3 us and a 20 ps step in the tone
       windows; the model bench draws 2^19 noise samples and measures each level over 26
       periods. Every time-out is at least six times the bench's longest clean-clone run, and
       every fault reruns a bench of under a minute a corner.
     - The clean-clone CI run at commit d7c42f4: 6 min 28 s on 8 cores, the longest bench
       (steer_c) 77 s a corner against its 15 minutes; with the modes' logic, at commit
       bec7475, 10 min 43 s, the longest bench (ctrl_cosim) 127 s a corner against 15 minutes; each bench's longest run beside its time-out in doc/design.rst, section Run
       times.
   * - layout fault
     - A replica finger group drawn with M1's gate: its gate strap joins M1's gate bus and
       not the replica's vrep line, a slip a designer could make in the script's group list.
     - serious
     - LVS compares the drawn core with its schematic in ``signoff run
       signoff/lna_core.toml``.
     - The planted patch tests/faults/replica_gate_on_m1.patch (a [[fault]] of
       signoff/lna_core.toml, built with ``python3 layout/lna_core.py``) fails lvs.
   * - model fault
     - A load coil entered ten times too large (20 nH for 2 nH), a slip a designer could make
       in netlist/lna.spice, which the model must show.
     - serious
     - The model bench fits the model from the transistors at each corner, and the project's
       row gain_model holds the model's gain at 2.44 GHz at 12 dB or more.
     - The planted patch tests/faults/load_coil_ten_times.patch (a [[fault]] of
       signoff/lna.toml) fails gain_model: 5.5 dB at ss_cold on a patched copy, and the
       faults check passed in ``make signoff`` at commit 5c5aca9 (49 s for this fault and
       the start-up fault at the four corners).
   * - power-down fault
     - The start-up hold device of cgm_ref gated by en in place of its inverse, in the
       schematic and the drawing alike, a slip a designer could make, so the start-up is held
       off whether en is high or low.
     - serious
     - The powerdown bench counts a wake whose settled current stays under half the design
       value as 1 ms.
     - The planted patch tests/faults/startup_hold_on_en.patch (a [[fault]] of
       signoff/lna.toml, built with ``python3 layout/cgm_ref.py``) fails the row wake: 1000 us at
       every corner in the faults check of the sign-off run at commit 0d4d1e8.
