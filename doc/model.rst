LNA model
=========

The real-number model (model/lna.sv, module ``lna_model``) stands for the whole amplifier from
the incident wave of the 50 ohm port to the voltage across the 250 fF mixer load. It runs on a
fixed time step of 1/(32 x 2.44 GHz), 12.81 ps, and every step computes, in gain code c,

.. code-block:: text

   x[k] = a[k] + s_c g[k]               a: incident wave, g: seeded N(0, 1) sequence
   u[k] = x[k] + c3 x[k]^3
   v    = H(u)                          H: second-order band-pass
   w    = G_c v                         G_c: the code's gain against code 0
   y    = w / (1 + |w / L|^n)^(1/n)     L: output limit, n: knee order

with s_c = sqrt(S_c / (2 dt)), so that the added noise has the code's one-sided density S_c. H
is the band-pass (w0/q) s / (s^2 + (w0/q) s + w0^2) through the bilinear transform, prewarped at
its centre and scaled so that its gain at 2.44 GHz is the transistors' gain in code 0 there. The
noise is added before the cubic and the filter, so it is referred to the input as the noise
figure is. The ports are clk, en, gain_code[1:0], incident and rfout. With en low, or en or
gain_code unknown, the input is taken as 0 and the output is 0. A change of gain_code takes
effect at the next step: the model does not show the make-before-break transient, which the
steer benches cover on the transistors.

The limit y stands for the source follower. A tone sweep of the extracted circuit at tt (an
exploratory copy of the model bench's transient, levels -40 to -14 dBm) showed the tank node
out within 0.06 dB of its small-signal gain up to -18 dBm while rfout lost 0.37, 0.86 and 1.76 dB
at -22, -20 and -18 dBm. The follower's drain current reached zero in each period from -20 dBm
on: the sink (2.2 mA at tt) cannot pull 250 fF down as fast as the output swings, so the
compression is the buffer's and not the core's, and rfout's amplitude stops near 0.56 V. The
limiter follows that sweep within 0.05 dB from -26 to -14 dBm with n = 5 and L = 0.47 V (a fit of
the exploratory sweep). The model bench fits L and n at each corner: n from 2, 3, 4, 5, 6, 8 and
10, and L by golden-section search for each n, the pair of least squared dB error kept.
The Gaussian sequence is a combined linear congruential generator with Box-Muller, run in
reals, because Icarus' ``$dist_normal`` returns integers whose variance came out 6 % low over
half a million draws in an exploratory run.

Parameters
----------

Every parameter comes from a file that the model bench writes at each corner
(``lna_model.par`` in the bench's run folder). The model reads it from the plusarg
``+params=PATH`` and stops with ``$fatal`` on a missing file, a missing, repeated or unknown
name, a value that is not a finite number or one outside the range below. model/params.py
reads and writes the same format with the same checks.

.. list-table::
   :header-rows: 1

   * - name
     - meaning
     - source
   * - time_step_s
     - model time step, 32 samples a 2.44 GHz period
     - fixed in model/bench.py
   * - gain_db
     - gain from the incident wave to the mixer load at gain_freq_hz
     - .ac at the corner
   * - gain_freq_hz
     - frequency at which gain_db holds, 2.44 GHz
     - fixed
   * - centre_hz, q
     - centre and quality of the band-pass
     - fit to .ac from 2.36 to 2.52 GHz, held to gain_db at 2.44 GHz
   * - c3_per_v2
     - third-order coefficient on the incident wave (1/V^2)
     - fit to the tone levels of one transient
   * - noise_v2_per_hz
     - input-referred noise density S_n = (F - 1) k 290 K 50 ohm (V^2/Hz)
     - .noise at 2.44 GHz
   * - seed
     - seed of the model's Gaussian sequence
     - fixed, 1
   * - gain_db_code1 to gain_db_code3
     - gain at gain_freq_hz in codes 1 to 3
     - .ac at the corner with the code's steering pins
   * - noise_v2_per_hz_code1 to noise_v2_per_hz_code3
     - input-referred noise density in codes 1 to 3
     - .noise at 2.44 GHz with the code's steering pins
   * - out_limit_v, out_knee_order
     - output limit L (V) and knee order n
     - fit to a second tone sweep, -40 and -25 to -13 dBm in 2 dB steps

The ranges are: a positive time step, gain_freq_hz and centre_hz between 0 and half the sample
rate, q above 0, every noise density 0 or more, an output limit above 0, a knee order of 1 or more, and a seed that is a
whole number from 0 to 2^31 - 1.

Model bench
-----------

The bench ``model`` of signoff/lna.toml is the command ``python3 model/bench.py``. At each
corner it simulates the configured netlists (the extracted lna_core, lna_bias, cgm_ref and
sf_buffer) through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` with the project's
netlist/lna.spice and coil model, with the kit's ngspice init (model/transistors.py):

* the operating point, .ac from 2.36 to 2.52 GHz in 33 points, and .noise at 2.44 GHz, with the
  circuits of the gain and noise benches. A cascode current under half its 4.5 mA design value
  stops the bench.
* one transient from the operating point at a constant supply, with a 2.44 GHz tone at -40,
  -33, -30, -28 and -27 dBm. Each level lasts 26 periods (10.66 ns), starts on a whole period
  and is measured over its last 10 periods by a least-squares fit of the tone: at ss_hot, the
  slowest corner, the output is within 0.01 dB of its settled amplitude after 16 periods and
  within 0.001 dB after 20. The run is 53.3 ns at a 10 ps step, so no tone sits behind a
  supply ramp.
* .ac and .noise once more in each of codes 1 to 3, with the code's steering pins.
* a second transient in code 0 with the tone at -40 dBm and from -25 to -13 dBm in 2 dB steps,
  which brackets 1 dB of compression at every corner. Its gains give the transistors' input
  P1dB (linear interpolation of the loss against the -40 dBm gain) and the output limit L and
  knee order n, fitted so that the model's tone amplitudes through the cubic and the limiter
  match the sweep's in the least-squares sense.

model/fit.py then fits the band-pass (damped Gauss-Newton on the dB error), c3 from the gain
at the five levels (g1 (1 + 0.75 c3 A^2) by least squares) and the noise density, and
model/bench.py writes the parameter file. model/icarus.py compiles the model with
``iverilog -g2012`` and runs it in vvp: a -40 dBm tone at 2.44 GHz (2^14
samples), two tones one bin either side of 2.44 GHz (9.5 MHz apart) at 35 dB under the
intercept that c3 implies, with the noise densities set to 0 (at 25 dB the limiter's
higher-order products moved the result by 0.38 dB at ss_cold, at 35 dB by 0.01 dB), the
source's own noise
sequence (k 290 K 50 ohm) through the model with and without its noise (2^19 samples each; with seed 1 the first 2^19
samples read within 0.015 dB of all 2^20 at every corner). A model with its noise density at 0
draws no noise samples. The noise figure is the ratio of the two output powers. In each code
the model then runs a -40 dBm tone for its gain and tones in 1 dB steps on 2^12 samples, from 8
dB under the level at which the limiter or the cubic alone would compress, until the gain has
fallen 1 dB; the input P1dB is interpolated between the last two levels. model/measure.py holds the
measurements. The bench prints:

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
     - row
   * - gain_error_db
     - magnitude of the model's gain at 2.44 GHz less the transistors' transient gain at
       -40 dBm
     - model_gain_agree, at most 1 dB
   * - iip3_dbm
     - input IP3 per tone from the model's two-tone run
     - iip3_model, stretch, at least -10 dBm
   * - nf_error_db
     - magnitude of the model's noise figure less the .noise figure
     - nf_model_agree (own), at most 0.3 dB
   * - gain_model_db
     - the model's gain at 2.44 GHz
     - gain_model (own), at least 12 dB
   * - follower_spare
     - the follower's least drain current during the -27 dBm level over its idle current
     - follower_spare (own), at least 0.2
   * - gain_code_error_db
     - largest magnitude over codes 0 to 3 of the model's gain less the transistors' .ac gain
     - gain_model_codes (own), at most 1 dB
   * - p1db_error_db
     - magnitude of the model's input P1dB in code 0 less the transistors'
     - p1db_model_agree (own), at most 1 dB
   * - gain_ac_db, gain_tran_low_db, nf_noise_db, nf_model_db, centre_ghz, band_q,
       band_misfit_db, c3_per_v2, iip3_fit_dbm, top_level_dbm, follower_idle_ma,
       follower_min_ma, ibias_ma, gain_ac_code0_db to gain_ac_code3_db, gain_model_code0_db to
       gain_model_code3_db, p1db_model_code0_dbm to p1db_model_code3_dbm, p1db_tran_dbm,
       p1db_model_dbm, out_limit_v, out_knee_order
     - the figures behind the rows
     -

The top level keeps the buffer's sink from slewing into the mixer load. Before the load tank
was centred, a sweep of the same transient to -18 dBm (exploratory runs of
model/transistors.py on the extracted core at commit 5c5aca9) put the follower's least current
at a fifth of its idle value at about -20.8 dBm at ss_cold and -21.9 dBm at ff_cold, and the
top level was -23 dBm. Centring gave the slow corners 2.9 dB more gain, and at -23 dBm the
follower then kept only 0.15 of its idle current at ss_cold, so every level above -40 dBm was
lowered and the top level is now -26 dBm. There the follower kept 0.35 (ss_cold) to 0.55
(ff_cold) of its idle current with the schematic buffer (sign-off run at commit 1f4fbdb), and
keeps 0.27 to 0.50 on the drawn buffer, whose wiring adds capacitance at out (sign-off run at
commit 0d4d1e8). Redrawing the core's dummies raised the gain at ss_cold by 0.6 dB and the
follower's share at -26 dBm fell to 0.19 there, so the top level is now -27 dBm, where it keeps
0.26 at ss_cold and 0.52 at ff_cold (``signoff sim signoff/lna.toml model --corner
ss_cold`` and ``--corner ff_cold`` on the circuit of this change). The extracted buffer comes back as 30 renumbered follower fingers, so the bench
finds them by their nets (an lvt nfet between vdd and out) and sums their currents. At 35 dB
under the intercept the model's two-tone figure lay within 0.01 dB of the intercept fitted to
the five levels at ss_cold with a knee of order 5 (``signoff sim signoff/lna.toml model --corner
ss_cold`` and a run of model/icarus.py on its parameter file); with the knee fitted at each
corner the two lie within 0.10 dB at every corner in the sign-off run (-10.19 against -10.09 dBm
at ss_cold, where the knee came out at order 4).

In codes 2 and 3 the input P1dB stays near that of code 1 (at ss_cold -21.8, -19.9, -19.7 and
-19.7 dBm in codes 0 to 3, sign-off run), because the output is small enough there that the cubic on the input
compresses first. The cubic stands for the whole chain's low-level compression, which the
transistors show at -40 to -27 dBm; whether M1 alone compresses at -20 dBm in code 3 was not
simulated.

The fault ``tests/faults/load_coil_ten_times.patch`` enters Ld as 20 nH. The model bench then
fits a gain of 6.0 dB at ss_cold and at most 9.8 dB at any corner, and ``signoff run`` sees
gain_model fail (faults check of the sign-off run at commit 0d4d1e8).

Results
-------

The figures of the four corners in the sign-off run are in doc/datasheet.rst. With the codes and
the compression sweep the bench takes 79 to 83 s a corner in the sign-off run of the commit that
carries this text, against 33 s before them. Earlier figures below name their runs. In the clean-clone CI run at commit cb9e74f, on the same netlists, the
bench took 62 to 65 s a corner, most of it the two noise sequences, and the faults check, which
reruns this fault, the start-up fault and the power-down fault at the four corners, took
125 s.

The model's gain agrees with the transistors within 0.09 dB. The transient at a 10 ps step
reads 0.09 dB under the .ac gain at ss_hot and ss_cold, where 2.44 GHz lies above the fitted
centre (2.36 GHz), and 0.02 to 0.08 dB over it at tt and ff_cold, where it lies below (2.47 and
2.58 GHz), because the trapezoidal rule pulls the resonance down (doc/design_notes.rst), and
the model follows .ac.

After the gain step the model runs in code 0. In the sign-off run on the circuit of commit
1cdaf84 (extracted core, lna_steer as schematic) its gain agrees with the transistors within
0.11 dB and its noise figure within 0.07 dB; the intercepts are -6.10, -7.53, -9.71 and
-4.54 dBm at tt, ss_hot, ss_cold and ff_cold, and the follower keeps 0.34, 0.39, 0.23 and 0.47
of its idle current at the top level. The gain of the slow corners rose by about 0.7 dB with
the gain step, and at ss_cold the follower's least current fell from 0.27 and the intercept
from -8.89 dBm. The model takes no gain code yet. The bench took 56 to 57 s a corner in the
clean-clone run at commit 4b72a79, whose circuit differs only in the match.

The intercept comes from single-tone compression. The transistors' own two-tone intercept can
differ from it, because second-order products mix back otherwise with two tones; no two-tone
transient of the transistors was run. The model has no memory besides its band-pass, no
supply or temperature terms and a white noise density, so it holds at its corner and near the
band only.

Long runs
---------

``make model-long`` runs the model bench at the four corners and then ``python3 -m
model.long`` on their parameter files: a two-tone sweep from -50 to -15 dBm a tone (2^15
samples a level, noise off) and a noise sequence of 2^24 samples, with the standard error
over 16 blocks. These records are too long for CI.

The run on the parameter files of the sign-off run at commit 1f4fbdb (``python3 -m model.long
build/signoff/lna/spec/model``, the second step of ``make model-long``) took 1123 s for the four
corners. It was not repeated on the four drawn blocks. There the intercepts that c3 implies are
-4.41, -6.67, -8.89 and -2.82 dBm at tt, ss_hot, ss_cold and ff_cold (sign-off run at commit
0d4d1e8), lower than below by 0.45 to 1.55 dB. The drawn buffer accounts for most of that: on
it alone, before the reference was drawn, the model bench gave -8.87 dBm at ss_cold
(exploratory run), which points to its wiring capacitance at out. The intercept holds at the value that c3 implies up to -30 dBm a tone, within
0.07 dB, and the products rise 3 dB for every dB of the tones; from -25 dBm on the tones' own
compression lowers the measured intercept. The long noise sequence agrees with .noise within
0.003 dB at every corner.

Input IP3 per tone (dBm) against the level of each tone (dBm), noise off, 2^15 samples a level:

=========  =======  =======  ======  =====
level      ff_cold  ss_cold  ss_hot  tt
=========  =======  =======  ======  =====
-50        -2.37    -7.34    -5.53   -3.71
-45        -2.37    -7.34    -5.53   -3.71
-40        -2.37    -7.34    -5.54   -3.71
-35        -2.38    -7.36    -5.55   -3.72
-30        -2.39    -7.41    -5.58   -3.74
-25        -2.44    -7.56    -5.68   -3.80
-20        -2.60    -8.10    -6.02   -4.02
-15        -3.15    -10.47   -7.33   -4.80
from c3    -2.37    -7.34    -5.53   -3.71
IM3 slope  3.000    3.000    3.000   3.000
=========  =======  =======  ======  =====

Noise figure of 2^24 samples, seed 1, with its standard error over 16 blocks:

=======  ==============  =============  ===================
corner   .noise NF (dB)  model NF (dB)  standard error (dB)
=======  ==============  =============  ===================
ff_cold  2.296           2.299          0.006
ss_cold  2.387           2.385          0.008
ss_hot   3.443           3.442          0.009
tt       2.800           2.803          0.007
=======  ==============  =============  ===================
