Frequency model
===============

The frequency against code comes from a Verilog-A model of the DAC, the squarer and the two VDBAs,
fitted at each corner from block benches of the transistors. It gives the 256-code sweep (the
monotonic and step rows), the drift of a 27 C trim over -40 to 125 C, and the code that the trim
tries on the whole circuit. The models are in models/, compiled by OpenVAF (``make models``) into
build/models/, and onsetquad/frequency.py fits them for both the ``model`` and the ``trim``
commands.

Equations
---------

The DAC sums its selected bit currents, each a parameter fitted from ``dac_bits``, so a mismatch
sample's bit errors reach the curve as they are:

.. code-block:: text

   I_B = I_zero + sum over k of b_k I_bit,k

The squarer follows the square law with the residue that the translinear loop leaves, a constant and
a linear term that matter at low codes and a cubic term that bends the top of the range:

.. code-block:: text

   I_law = k I_B^2 / I_A + I_0 + c_1 I_B + c_3 I_B^3 / I_A^2
   I_T   = I_s ln(1 + exp(I_law / I_s))

Under mismatch the squarer's own offset can take the law through zero at a low code. The output
mirror then turns off smoothly and carries a few nA, and I_s, fitted to a second sweep over codes 1
to 48, describes that turn-off. Above code 48 it changes I_T by far less than 0.01%.

Each VDBA is a square-law pair into the capacitance C_z at z, followed by a source follower of gain
a_f with one pole f_p. The pair's small-signal transconductance follows the tail current with a
moderate-inversion factor G and a high-current term theta, which holds the frequency back near code
255, where the stack runs out of headroom:

.. code-block:: text

   g_m0 = k_gm sqrt(I_T) G(I_T / I_spec) / (1 + theta sqrt(I_T / 1 uA))
   G(x) = 2 sqrt(x) / (1 + sqrt(1 + 4 x))
   v_ov = v_ov,ref (I_T / I_ref) ^ e
   i_z  = g_m0 v_d sqrt(1 - v_d^2 / (4 v_ov^2))    for |v_d| < sqrt(2) v_ov, else g_m0 v_ov sign(v_d)

The damping model feeds g_d(vctrl) (w - vref) into z, and the AGC model is a PI controller on the
quadrature amplitude squared, (w1 - vref)^2 + (w2 - vref)^2 - A_set^2, that sets vctrl. With the
loop closed as in the top level, the phase condition of the two integrators gives exactly

.. code-block:: text

   2 pi f = g_m,DF(A) a_f / C_z        g_d = (2 pi f)^2 C_z / (2 pi f_p a_f)

where g_m,DF is the pair's describing-function transconductance at the amplitude A of w. The damping
only offsets the follower's lag, so the frequency does not depend on it. The compression r = g_m,DF
/ g_m0 is about 1 - 3 A^2 / (32 v_ov^2) for a small A. It is 2.5% at code 115 and 12% at code 48
at tt, where the pair nearly switches, and the curve of f against code is not a straight line
below code 100 for that reason.

Fit
---

Every figure below is fitted at the corner's process, supply and temperature, each time the
``model`` or ``trim`` command runs.

.. list-table::
   :header-rows: 1

   * - bench
     - analysis
     - gives
   * - ``dac_bits``
     - .op per bit
     - I_zero and the eight bit currents
   * - ``squarer_law``
     - DC sweeps of I_B over codes 48 to 255 and 1 to 48
     - k, I_0, c_1 and c_3, a least-squares fit in relative error over the first, and I_s, fitted in
       log error over the second
   * - ``loop_ac``
     - .op and .ac at codes 48, 115 and 255
     - the loop's small-signal frequency where the AGC would settle vctrl, the kick on vref, C_z,
       a_f and f_p
   * - ``vdba_pair``
     - DC sweep of the pair's input at codes 48, 115 and 255
     - the pair's compression at the set amplitude, as v_ov
   * - ``agc_set``
     - three short transients
     - the AGC block's set amplitude A_set

``loop_ac`` is the resonator of the top level with the AGC's output held by a source at vctrl and
the loop broken by a voltage source in series with the n input of the in-phase integrator, so that
every load stays in place. The closed loop's response 1/v(n_i) to that source is zero exactly at the
loop's natural frequency, whatever the loading at the break. A quadratic fitted to it near its
smallest value gives the pole, and a secant on vctrl moves the pole onto the jw axis, which is where
the AGC holds the loop. Two runs of two vctrl levels each are enough (the second pair 20 mV apart
about the first estimate), and the frequency is interpolated to zero damping between them. At code
115 one more .ac with a current into z1 gives C_z, and the follower's gain and pole come from w1
against z1.

g_m0 at each fitted code is 2 pi f_ss C_z / a_f, and k_gm, I_spec and theta are fitted through the
three codes. The pair's compression is taken from its DC transfer at the amplitude that the pair
really sees: its reference gate is a filtered copy of vref that the common source kicks, by about
4% of the signal at code 115, so the pair's input is that much smaller than w. The square-law v_ov
that gives the same compression at the set amplitude is fitted as a power of I_T.

The Verilog-A loop (benches/model_loop.sp) runs one transient of 40 periods at the model's code,
starting with w1 at the set amplitude and the AGC at its settled damping, and its frequency is
taken over the last ten periods. The model's sweep over all 256 codes uses the same equations in
Python, not 256 transients. At tt the transient and the equations agreed within 0.01% at codes 115
and 255 and within 0.22% at code 48, where the pair's harmonics are largest.

Parameters at the three corners
-------------------------------

From the ``model`` bench of the sign-off run of ``.ci/run`` in a fresh clone of commit b41d89c
(extracted VDBA and squarer, schematics elsewhere); the fits of commit 286e72b gave the same figures
to the digits shown, which had no I_s yet.

.. list-table:: fitted at the corner's own temperature
   :header-rows: 1

   * - parameter
     - tt
     - slow
     - fast
   * - I_B at code 255 (uA)
     - 12.049
     - 11.991
     - 12.092
   * - I_bit,7 (uA)
     - 6.0477
     - 6.0189
     - 6.0698
   * - k
     - 2.1549
     - 2.1148
     - 2.2297
   * - I_0 (nA)
     - 22.8
     - 32.2
     - 60.4
   * - c_1
     - 0.0125
     - 0.0059
     - 0.0000
   * - c_3
     - -0.0393
     - -0.0280
     - -0.0693
   * - I_s (nA)
     - 43.4
     - 17.4
     - 200 (the top of its fitted range)
   * - k_gm (A^0.5/V)
     - 0.03273
     - 0.03535
     - 0.02995
   * - I_spec (uA)
     - 0.550
     - 0.376
     - 0.966
   * - theta
     - 0.0247
     - 0.0219
     - 0.0307
   * - v_ov,ref (mV)
     - 316.4
     - 278.4
     - 373.8
   * - I_ref, I_T at code 115 (uA)
     - 6.372
     - 6.243
     - 6.522
   * - e
     - 0.490
     - 0.489
     - 0.486
   * - C_z (pF)
     - 5.372
     - 5.909
     - 4.857
   * - a_f
     - 0.9911
     - 0.9939
     - 0.9840
   * - f_p (MHz)
     - 62.5
     - 71.3
     - 50.1
   * - A_set (mV)
     - 154.5
     - 139.9
     - 168.9

I_T is the squarer's tail copy, which each VDBA mirrors 1:3.5 into its pair, so k_gm holds that
ratio. At tt the loop settled at vctrl 1.170, 1.219 and 1.300 V at codes 48, 115 and 255 (the whole
circuit settled at 1.16, 1.21 and 1.29 V in an earlier run, as the design failures record under
"Amplitude not held at code 255 at the fast corner"), and the kick left the
pair 0.979, 0.959 and 0.948 of w's amplitude.

Results
-------

Every figure in this section is from the model. The ``model`` bench at each corner, without
mismatch:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - monotonic
     - 1
     - 1
     - 1
   * - step_max_pct
     - 1.038
     - 1.039
     - 1.009
   * - trim_code (at the corner)
     - 119
     - 118
     - 123
   * - drift_pct (code trimmed at 27 C)
     - 16.18 (code 119)
     - 16.52 (code 134)
     - 16.40 (code 105)
   * - f at the drift code, -40 / 27 / 125 C (MHz)
     - 2.283 / 2.002 / 1.679
     - 2.286 / 2.004 / 1.673
     - 2.277 / 1.995 / 1.668
   * - Verilog-A transient at trim_code (MHz)
     - 2.0023
     - 1.9914
     - 1.9972
   * - transient against the equations
     - 0.006%
     - 0.007%
     - 0.005%
   * - CPU time of the run
     - 107 s
     - 115 s
     - 104 s

The drift is mostly the mobility's: the trimmed frequency rises by 14% at -40 C and falls by 16% at
125 C at every corner, which the on-chip I_A that tracks mobility is meant to cancel later.

Against the transistors
~~~~~~~~~~~~~~~~~~~~~~~

The model against the ``resonator`` bench of the last full sign-off run (commit 3c14bf4), the two
VDBAs in their loop with damping, AGC, comparators and wire loads:

.. list-table:: model against the resonator bench, in MHz and percent
   :header-rows: 1

   * - code
     - tt
     - slow
     - fast
   * - 48
     - 0.6235 / 0.6293, -0.92%
     - 0.6372 / 0.6435, -0.98%
     - 0.5916 / 0.5942, -0.44%
   * - 115
     - 1.9277 / 1.9189, +0.46%
     - 1.9358 / 1.9279, +0.41%
     - 1.8519 / 1.8417, +0.55%
   * - 140
     - 2.3891 / 2.3785, +0.45%
     - 2.3949 / 2.3882, +0.28%
     - 2.3017 / 2.2879, +0.60%
   * - 255
     - 4.3583 / 4.3536, +0.11%
     - 4.3677 / 4.3598, +0.18%
     - 4.1962 / 4.1881, +0.19%

The model stands about 0.5% high near 2 MHz at every corner. Most of that is the amplitude: the
model compresses the pair at the AGC block's set point (154.5 mV at tt), while the resonator settles
at 165 mV at code 115 (186 mV at the fast corner), and the extra compression at the loop's own
amplitude is 0.3 to 0.45% of frequency. Why the loop's amplitude rises above the set point, and
with the code, is not found yet. At code 48 the model is about 1% low, where the compression is 12%
and the square-law shape of the describing function is least exact.

The ``trim`` command with this model (``signoff sim signoff/onset_quad.toml trim --corner CORNER
--samples 0`` on commit ed4462a) gave:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - model's code, best code
     - 119, 119
     - 118, 119
     - 123, 124
   * - freq_mhz (transistors, best code)
     - 1.9949
     - 2.0026
     - 2.0067
   * - model_error_pct (Verilog-A transient against the whole circuit at the model's code)
     - 0.372
     - 0.365
     - 0.429
   * - fit_error_pct (against the resonator at that code)
     - 0.459
     - 0.392
     - 0.563
   * - CPU time of the run
     - 14.6 min
     - 14.8 min
     - 14.0 min

At the fast corner the soft turn-off's fit stops at the top of its range: at 125 C the squarer's
low-code tail stands above its law, more than a turn-off of 200 nA explains. It moves the tail at
code 48 by about 0.04% and less above.

The trim has since stopped running the resonator at its code for fit_error_pct, to save CPU time
in the sign-off; ``make model-check`` compares the model with the resonator over the whole range.

Over mismatch
~~~~~~~~~~~~~

A sample fits at the corner's temperature alone and prints no drift, since the drift row has no
samples; it takes about 36 CPU seconds. In the sign-off run of ``.ci/run`` at commit b41d89c the 20
samples at tt gave monotonic 1 in every sample and step_max_pct from 1.026 to 1.286%. The run before
it, at commit d072221, without the squarer's soft turn-off, gave monotonic 0 in 13 of the 20 samples,
each at codes 0 to 5 (design failure notes, "Model not monotonic at the lowest codes over mismatch
samples").

``make model-mismatch`` runs the same bench over 200 samples at tt. Its run at commit 98457ea
(``MODEL_JOBS=5``) finished 198 samples: every one monotonic, and step_max_pct from 0.950 to 1.286%
(mean 1.077%, sigma 0.060%, so mean plus 3 sigma 1.26%), the largest in sample 9. Two samples
stopped in the fit, because the search for the pair's overdrive did not reach below A / sqrt(2); it
has been widened since (design failure notes, "Model fit stopped in two of 200 mismatch samples").

Its run at commit c008466 (``MODEL_JOBS=3``, the AGC's V_R from a copy of iref) finished 198 of the
200 samples: every one monotonic, and step_max_pct from 0.950 to 1.305% (mean 1.072%, sigma 0.059%, so
mean plus 3 sigma 1.25%), the largest in sample 198. Samples 111 and 135 stopped in the first round
of the loop search at code 48, whose band held no pole (design failure notes, "Model's loop search
found no pole at code 48 in two of 200 samples").

``make model-check`` runs the ``resonator`` bench 30 us long (10 us of window) at codes 48, 80,
115, 140, 200 and 255 at every corner, against a model run at each corner. Its run (model at commit
98457ea, resonator at commit f75f6c7, the same bench and circuits) gave the model within 1% of the
transistors over the whole range:

.. list-table:: resonator against the model, in MHz and percent
   :header-rows: 1

   * - corner
     - code
     - resonator
     - model
     - model error %
   * - fast
     - 48
     - 0.5942
     - 0.5916
     - -0.44
   * - fast
     - 80
     - 1.1969
     - 1.2001
     - +0.27
   * - fast
     - 115
     - 1.8467
     - 1.8517
     - +0.27
   * - fast
     - 140
     - 2.2934
     - 2.3015
     - +0.35
   * - fast
     - 200
     - 3.3130
     - 3.3250
     - +0.37
   * - fast
     - 255
     - 4.1881
     - 4.1963
     - +0.20
   * - slow
     - 48
     - 0.6435
     - 0.6372
     - -0.97
   * - slow
     - 80
     - 1.2667
     - 1.2714
     - +0.37
   * - slow
     - 115
     - 1.9311
     - 1.9358
     - +0.24
   * - slow
     - 140
     - 2.3919
     - 2.3949
     - +0.13
   * - slow
     - 200
     - 3.4516
     - 3.4512
     - -0.01
   * - slow
     - 255
     - 4.3596
     - 4.3677
     - +0.19
   * - tt
     - 48
     - 0.6293
     - 0.6235
     - -0.92
   * - tt
     - 80
     - 1.2567
     - 1.2591
     - +0.19
   * - tt
     - 115
     - 1.9231
     - 1.9277
     - +0.24
   * - tt
     - 140
     - 2.3834
     - 2.3891
     - +0.24
   * - tt
     - 200
     - 3.4401
     - 3.4465
     - +0.19
   * - tt
     - 255
     - 4.3537
     - 4.3583
     - +0.10

The model stands 0.1 to 0.4% high from code 80 up and about 0.4 to 1% low at code 48.

Limits of the model
~~~~~~~~~~~~~~~~~~~

The squarer's law is fitted from code 48 up, and below it only its turn-off is fitted, so the law's
residue is extrapolated there. Its linear term is held at zero or above so that the tail cannot fall
with I_B below the sweep (the fits at -40 C and 125 C of some corners gave a negative one). In a
sample whose squarer offset is negative the lowest codes give a tail of a few nA and a model
frequency of a few hertz, which still rises at every code; whether the loop starts at all there is
not simulated. The pair's compression
is a square-law shape fitted at one amplitude, so the model follows a change of amplitude only
through that shape.

