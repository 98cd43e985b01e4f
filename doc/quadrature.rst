Phase path and quadrature
=========================

Each comparator compares its w against a low-pass copy of the same w (rhigh 0.5u/100u into a 40u by
40u cmim, about 0.8 us at tt), so the VDBA's dc offset never reaches the threshold. ph0 rises on the
rising crossing of w1 over wlp1 (out of the I comparator), ph2 on the falling crossing (its outb), and
ph1 and ph3 come the same way from w2. Every phase edge is therefore a crossing plus a delay, and the
quadrature error has three parts:

- the spacing of the sines' fundamentals, set by the two integrators;
- where each crossing sits against its fundamental, set by the harmonics of w and by the ripple and
  kick on the low-pass copy;
- the delay from each crossing to its phase, set by the comparator's offset and hysteresis, its two
  output paths and ls_down.

A threshold error moves the rising crossing one way and the falling crossing the other, so it shows as
a duty error of the comparator's pair of phases. At 150 mV and 2 MHz the sine's slope at its zero is
1.885 mV/ns, and 1 mV of threshold moves each edge by 0.53 ns (0.38 degrees).

Comparator
----------

The preamplifier is a PMOS pair (40u/2u, 5 uA) with rhigh loads of 360 kohm (1u/222u) and a gain of
about 18. Its well sits on avdd, because the tail follows w through every low half-cycle, and a well
on the tail would couple that half-wave into the low-pass copy. The half-wave's second harmonic moves
the falling crossing against the rising one (by 0.8 degrees at the fast corner while the well was on
the tail). An NMOS pair of twice the width on the same inputs, with its drains on avdd and a 0.5 uA
tail, takes the same overlap kick in the other half-cycle and cancels what is left. An Allstot stage (cross-coupled loads 1.4 times the diodes) gives the
hysteresis, and two matched current comparisons drive out and outb, so that the rise of out and the
rise of outb take mirror paths. ls_down is a cross-coupled shifter whose output inverters (3u/1.5u)
are large against the sequencer's uneven loads (about 30 fF on ph_raw0, which clocks the counter, and
11 fF on ph_raw2).

The ``comparator`` bench feeds a pure 150 mV sine through 5 kohm, with the low-pass copy of the top
level, into the comparator and ls_down with those loads. cmp_skew_ns is the delay of ph_raw0 after the
sine's rising zero against that of ph_raw2 after its falling zero, which is the ph0 to ph2 spacing
error that the phase path adds. cmp_offset_mv gives the same difference as a threshold at the input.

.. list-table:: ``comparator`` bench on the schematic
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - cmp_skew_ns
     - 0.14
     - 0.16
     - 0.10
   * - cmp_hyst_mv
     - 5.61
     - 3.05
     - 12.63
   * - cmp_delay_rise_ns
     - 31.76
     - 34.70
     - 30.41
   * - cmp_iq_ua
     - 20.0
     - 18.9
     - 22.2

Figures of ``osc``
------------------

The ``osc`` deck writes the low-pass copies beside its record, and the post script prints the parts
next to quad_error_deg.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - sine_error_deg
     - lag of w2's fundamental behind w1's, less 90 degrees (signed)
   * - crossing_error_deg
     - largest deviation from 90 degrees of the spacings of the four crossings of w1 and w2 over
       their low-pass copies (w1 rising, w2 rising, w1 falling, w2 falling)
   * - delay_ph0_ns to delay_ph3_ns
     - mean delay of each phase's rising edge after its crossing
   * - delay_error_deg
     - largest deviation from 90 degrees that the four delays alone put into the spacings

For example, at tt the fundamentals are 89.84 degrees apart, the crossings are up to 0.47 degrees off,
and the delays add up to 0.10 degrees, which together give a quadrature error of 0.55 degrees.

Results on the schematic
------------------------

.. list-table:: ``osc`` at the nominal code
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - quad_error_deg
     - 0.546
     - 0.362
     - 0.979
   * - sine_error_deg
     - -0.159
     - -0.024
     - -0.552
   * - crossing_error_deg
     - 0.469
     - 0.318
     - 0.936
   * - delay_ph0_ns
     - 37.45
     - 38.90
     - 39.47
   * - delay_ph1_ns
     - 37.35
     - 38.81
     - 39.32
   * - delay_ph2_ns
     - 37.30
     - 38.80
     - 39.23
   * - delay_ph3_ns
     - 37.31
     - 38.84
     - 39.18
   * - delay_error_deg
     - 0.103
     - 0.061
     - 0.193

The systematic error is now mostly the sines' own. At the fast corner w2's fundamental lags w1's by
89.45 degrees, and w2's second harmonic (0.57%) moves its falling crossing against its rising one
by about 0.6 degrees. Both come from the resonator, which also still settles at 198 mV there.

Mismatch
--------

``make quadrature-split`` runs ``osc`` at tt over mismatch samples and writes a table of each sample's
quadrature error beside its parts: the sines' spacing error, each comparator's duty error (delay of
ph0 less that of ph2, and of ph1 less ph3, in degrees) and the delay of the Q comparator against the I
one. One run of 10 samples (signoff's first ten seeds) gave the following.

.. list-table:: ``make quadrature-split``, 10 samples at tt, schematic
   :header-rows: 1

   * - part
     - mean (deg)
     - sigma (deg)
   * - quad_error_deg
     - 1.101
     - 0.861
   * - sines' spacing (sine_error_deg)
     - -0.186
     - 0.149
   * - crossings (crossing_error_deg)
     - 0.490
     - 0.134
   * - I comparator duty error
     - 0.002
     - 0.818
   * - Q comparator duty error
     - -0.059
     - 1.297
   * - Q delay against I
     - -0.076
     - 0.240

The same run put quad_error_deg at 3.68 degrees at mean plus 3 sigma, under the 4 degree limit, but
the sigma of 0.86 degree is above the 0.7 degree that the budget allows. Nearly all of the spread is
the comparators' threshold error. The integrators and the low-pass copies add about 0.15 degree.

The sign-off's own 20 samples of ``osc`` at tt hold the same parts, so the split can be read from
their records with ``python3 scripts/quadrature_split.py build/signoff/onset_quad/spec/osc``. The full
sign-off run of commit c008466 (extracted core, the settled start, the AGC's V_R from a copy of iref)
gave the following; the whole table of samples is printed by the script.

.. list-table:: 20 samples at tt, extracted core, sign-off run of commit c008466
   :header-rows: 1

   * - part
     - mean (deg)
     - sigma (deg)
   * - quad_error_deg
     - 0.969
     - 0.454
   * - sines' spacing (sine_error_deg)
     - 0.027
     - 0.164
   * - crossings (crossing_error_deg)
     - 0.591
     - 0.086
   * - phases' delays (delay_error_deg)
     - 0.749
     - 0.391
   * - I comparator duty error
     - 0.201
     - 0.617
   * - Q comparator duty error
     - -0.079
     - 0.751
   * - Q delay against I
     - 0.107
     - 0.245

quad_error_deg is 2.33 degrees at mean plus 3 sigma, and its sigma of 0.45 degree is inside the
0.7 degree budget. The comparators' duty errors are still the largest spread, and partly cancel in
the quadrature error. ``make quadrature-split`` (10 samples, schematic) was not run again on this
circuit.

The comparator bench over 20 samples at tt gives the threshold error as cmp_offset_mv with a sigma of
1.21 mV, against the budget of 1.2 mV. A sensitivity run on a scratch copy of the bench,
with 1 mV in series with each gate in turn, splits the threshold-voltage mismatch at each edge into
0.40 ns from the input pair, 0.29 ns from the Allstot stage and 0.19 ns from the output stages, 0.53 ns
(1.0 mV) together. The attempts to lower it are listed with the design failures.
