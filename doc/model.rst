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

   I_T = k I_B^2 / I_A + I_0 + c_1 I_B + c_3 I_B^3 / I_A^2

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
     - DC sweep of I_B over codes 48 to 255
     - k, I_0, c_1 and c_3, a least-squares fit in relative error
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

From ``signoff sim signoff/onset_quad.toml model --corner CORNER --samples 0`` on commit
PLACEHOLDER_COMMIT (extracted VDBA and squarer, schematics elsewhere).

PLACEHOLDER_PARAMETERS

Results
-------

PLACEHOLDER_RESULTS
