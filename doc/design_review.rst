Design review
=============

The plan was reviewed before any design work by readers who had no part in it, working concrete
cases through it by hand. Each finding below names what fixed the plan and the bench or test of this
project that shows the fix. Where that bench is part of later work, the row says so, and the row
stays in the pending list of the sign-off until the bench exists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - R1
     - With I_A = 10 uA, a 23 uA tail needs I_B beyond the squarer's cut-off at 2 I_A, so the frequency
       stops rising above code 151 and f(255) stays below 2.7 MHz.
     - breaks tune_top and monotonic
     - I_B at code 255 at most 1.2 I_A, with a copy gain of about 8 into each tail.
     - ``squarer`` block bench (codes 0 to 255: sq_err_max_pct against the fitted square law, which
       a cut-off branch would break) and the ``tune`` bench at every corner. The smallest loop current
       needs a probe of a device, which the extracted squarer no longer has, so it is not printed.
   * - R2
     - The model misses the pair's compression at 150 mV, so the best neighbour lands at 1.973 MHz at
       the slow corner.
     - breaks freq_trimmed
     - Fit g_m as a describing function at 2 MHz and the set amplitude, with the follower's gain and
       phase; the fit's own error at most 0.7%.
     - The ``trim`` command, which prints model_error_pct at every corner, and ``make model-check``,
       the model against the ``resonator`` bench at six codes from 48 to 255 at every corner
       (doc/model.rst). The Verilog-A model takes the pair's compression from a DC sweep of the pair at
       the set amplitude (``vdba_pair``), and the loop's frequency where the AGC would settle vctrl
       (see R14).
   * - R3
     - With vctrl held at a rail in power-down, the AGC winds up and the amplitude settles only after
       20 to 42 us.
     - breaks agc_settling and wake_frequency
     - Clamp the integrator's output to the damping range and preset vctrl at the clamp edge.
     - ``wake`` bench (amp_settle_us, amp_min_mv, amp_at_good_mv) and the ``agc`` block bench
       (clamp_low_v, clamp_high_v).
   * - R4
     - clk_good after 24 edges comes while the amplitude and so the frequency still move.
     - breaks wake_frequency
     - Count 32 edges.
     - ``wake`` bench (freq_error_pct) and the ``seq_cosim`` bench.
   * - R5
     - A fixed damping bias has too little authority at code 255, where the follower lags five times
       more, so the amplitude grows until the stack clips.
     - breaks the circuit at code 255
     - Bias the damping and the followers from squarer copies.
     - ``tune`` bench (amp_top_mv, vctrl_top_v and clamp_distance_top_mv, the distance of vctrl from
       the nearer AGC clamp, and the same at code 48).
   * - R6
     - The VDBA stack has no headroom window at code 255 with ordinary overdrives.
     - breaks tune_top
     - Tail 0.12 V, mirror 0.15 V and follower 0.2 V of overdrive at the 2 MHz code, and vref from a
       replica fed by a squarer copy.
     - The ``tune`` bench at every corner (headroom_top_mv, the smallest Vds - Vdsat of the tail, pair
       and mirror devices of both VDBAs over the settled cycles at code 255, held at least 0 by the
       project row headroom_top; headroom_bottom_mv at code 48). The ``headroom`` block bench prints
       the window at codes 115 and 255 with w held at vref; it runs outside CI, in ``make
       crossings`` and by hand.
   * - R7
     - The quadrature budget left out the mirror load's offset, a systematic offset and vref's
       impedance, about 4.1 degrees at mean plus 3 sigma.
     - breaks quadrature_mismatch
     - Each comparator compares its w against a low-pass copy of the same w, which removes the
       VDBA's part.
     - ``osc`` bench (quad_error_deg) with its 20 mismatch samples at tt, and the ``dc`` bench
       (w1 - vref and w2 - vref). The full sign-off run on the schematic gave 4.60 degrees at mean
       plus 3 sigma against 4, so quadrature_mismatch stands in the pending list.
   * - R8
     - One full-wave rectifier leaves a 2f ripple on vctrl and 0.4 to 0.8% HD3.
     - erodes the THD stretch row
     - Sum matched rectifiers of w1 and w2, and a ripple pole near four times the crossover.
     - ``agc`` block bench (ripple_mv), ``osc`` (vctrl_ripple_mv) and ``trim`` (thd_pct).
   * - R9
     - Tying the pins to avdd in power-down puts the chip's sink across the supply.
     - breaks pd_current for some sinks
     - Pull each input mirror's gate to avdd and tie the pin to vss.
     - ``pd`` bench, with the sink as a switched-off transistor and as a 5 Mohm shunt.
   * - R10
     - At low codes the squarer's output is a small difference of large currents, so a 1% copy error
       moves f(48) by tens of percent.
     - erodes tune_bottom
     - Form I_O1 - I_A at unit ratio with matched drain voltages before any gain.
     - ``squarer`` block bench (sq_err48_pct, sq_err115_pct).
   * - S1
     - Tuning to 4 MHz is given up away from the typical corner. At the slow corner the headroom window
       may close at code 255, and at the fast corner f(255) may fall under 4 MHz, while the tune rows
       are judged only at typical and the model's VDBA is fitted at one code.
     - hides a missed requirement
     - The tuning range is a requirement at every corner, so the project adds its own rows,
       tune_top_corners and tune_bottom_corners, for f(255) and f(48) on transistors at all three
       corners. The model's VDBA is to be fitted at several codes up to 255 when the model is built.
     - ``tune`` bench at every corner. The full sign-off run on the schematic of 2026-12-25 gave
       f(255) of 4.31 MHz at tt, 4.26 MHz at the slow corner and 4.10 MHz at the fast corner, and f(48)
       of 0.66, 0.69 and 0.61 MHz, all met. In the same run headroom_top_mv is -46 mV at the slow
       corner: a device of the VDBAs leaves saturation over part
       of the cycle at code 255, although f(255) still rises past 4 MHz. The VDBA was resized for it
       (R6 and the failure notes), and the project row headroom_top now holds headroom_top_mv at
       least 0 at every corner. The model is fitted at codes 48, 115 and 255 (R14). At the
       fast corner the amplitude at code 255 settled at about 191 mV, above the nominal code's 120 to
       180 mV, because the AGC's high clamp leaked into vctrl there (failure notes); with the high
       tap at 0.46 avdd it settles at 145.0 mV. In the run of .ci/run at commit 52ad3fd, f(255) is
       4.36, 4.35 and 4.20 MHz and headroom_top_mv 229, 64 and 413 mV at tt, slow and fast.
   * - R11
     - A replica of one detector cell at V_R cannot balance two quadrature cells, so the set point
       lands near 410 mV, or at sqrt(2) V_R with a doubled mirror.
     - breaks amplitude at every corner
     - The replica side carries two cells' zero-signal current, V_R comes from an avdd divider set
       about 3% high, and the output mirrors have low-voltage cascodes. V_R has since moved to a copy
       of iref across rppd (R22).
     - ``agc`` block bench (project rows agc_set_point, agc_set_point_supply and
       agc_set_point_samples); ``osc`` amp_mv at every corner (row amplitude).
   * - R12
     - The amplitude loop is type 2 with its zero and ripple pole 4.9 apart, and rhigh's temperature
       coefficient moves the zero, so the phase margin is 45, 42 and 31 degrees at tt, slow and fast;
       agc_loop typed its operating point and left vctrl unloaded.
     - breaks agc_stability, risks agc_settling
     - Zero resistor of rppd, zero and ripple pole placed for the crossover at every corner;
       agc_loop loads vctrl with both damping blocks and takes its operating point from the
       transistor blocks in its own deck.
     - ``agc_loop`` pm_deg at every corner (locked row agc_stability); ``wake`` amp_settle_us.
   * - R13
     - The 2.15 degrees of quadrature error at tt are systematic and lie after the resonator, in
       the rise paths of out and outb, which the old skew row did not compare.
     - breaks quadrature_mismatch
     - A skew row on out's rise against outb's rise, damping and AGC on their own filtered copies of
       vref, and osc printing each part of the error. With those parts apart, the rise paths differed
       by only 0.18 ns; the error came from the comparator's input pair, whose well on the tail gave
       the low-pass copy a half-wave kick that moved the falling crossing. The pair's well went to
       avdd with a kick-balance pair, and the down-shifter's outputs were made stronger for the
       uneven loads of ph_raw0 and ph_raw2.
     - ``osc`` (quad_error_deg with the sines' own error and each phase's delay) at every corner and
       over 20 samples; ``comparator`` cmp_skew_ns (row comparator_skew); ``make quadrature-split``,
       recorded in doc/quadrature.rst.
   * - R14
     - The model missed the fast corner by 3.2%, of which the pair's compression explains 1.1%;
       vdba_gm drove w's load as a plain capacitance and saw no kick on vref.
     - breaks freq_trimmed at fast and the 0.7% fit budget
     - The rest was found to be the loop's dependence on where the AGC settles vctrl (about 7% of
       frequency for 100 mV at tt), which a bench of one integrator at a fixed vctrl cannot see. The
       Verilog-A model's VDBA is fitted from ``loop_ac``, the top level's loop with every load in
       place, broken at one input, where vctrl is searched until the loop's pole sits on the jw axis
       (where the AGC settles it), at codes 48, 115 and 255, with the pair's compression from
       ``vdba_pair`` at the amplitude that the pair sees; the trim still tries the model's code and its
       two neighbours.
     - ``trim`` model_error_pct (row model_agreement) at every corner, and ``make model-check``, the
       model against the resonator at six codes per corner (doc/model.rst).
   * - R15
     - The whole sign-off needs about 265 CPU minutes of whole-circuit runs before extraction, past
       the 40-minute plan.
     - misses the CI budget
     - Whole-circuit runs at reltol 1e-3, shown by a run at both settings; osc stops 7.5 us after
       clk_good and the trim's runs at 20 us; the drawn cells' parallel fingers merged for
       simulation.
     - CI's wall and CPU time, printed by .ci/run.
   * - R16
     - No bench takes the switched logic rail through a release, because the whole-circuit benches
       run the logic as XSPICE gates on an ideal dvdd.
     - leaves the header, the rail's rise and the reset hold untested
     - The ``logic`` bench runs the header, the reset hold, the down-shifters and the sequencer's
       standard cells at transistor level through a release with real-edged phases.
     - ``logic`` at every corner: rows logic_wake_count (32 edges to clk_good), logic_wake_glitches
       (no pulse on ph[3:0] before it) and logic_reset_hold (the reset outlasts the rail's rise); the
       ``pd`` bench prints each supply's part of the power-down current.
   * - R17
     - The 20 osc samples at tt settled between 120.0 and 182.8 mV, because each detector cell's
       signal term is a small difference of its larger currents.
     - breaks amplitude in a real part
     - Detector cells and replica sized for matching.
     - Project row amplitude_samples: osc amp_mv within 120 to 180 mV in every one of the 20
       samples.

Review of the modes beyond the specification
--------------------------------------------

A second review, before the tracking I_A and the spread spectrum are built, read the specification,
the plan's section on the modes beyond it and the built circuits, by hand on the charge-based MOS
equations. R18 to R20 belong to the modes and are covered by the tracking-I_A and spread-spectrum
steps of the plan, which are not built yet. R21 and R22 are covered by what is built now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - R18
     - Tracking I_A with a flat V_X does not cancel the drift: the S and 4S devices' V_GS difference
       carries a weak-inversion term that grows with temperature, and the pair's compression changes
       as its overdrive scales with 1 / mu, so f moves about -6% and +9% over -40 to 125 C. The
       plan's formula also lacked the factor 2 of g_m = 2 sqrt(K I_D).
     - breaks the tracking mode's drift budget
     - V_X with a positive coefficient of about +700 ppm/K (rppd with some rsil), set from a block
       bench of ia_gen driving one VDBA's g_m at -40, 27 and 125 C; formula corrected.
     - The tracking-I_A step of the plan (not built yet): ia_gen's block bench at every corner at the
       three temperatures, the model's drift in tracking mode, and the transistor drift run.
   * - R19
     - In tracking mode I_A falls to about 0.62 of its 27 C value at 125 C and by R_X squared at the
       bcs passives, so the squarer's weak branch leaves its range at the top codes.
     - breaks the square law and the top codes in tracking mode
     - The range rule holds at the product of 125 C, bcs R_X and the spread's top level; the DAC's
       scale stays and the 2 MHz code moves up, or I_A and the squarer are sized for it.
     - The tracking-I_A step of the plan (not built yet): the squarer bench in tracking mode at the
       fast corner, 125 C and the spread's top level, printing the weak branch's current.
   * - R20
     - A 0.25% step spread of 8% stepped at 32 kHz gives about 4.5 dB, not 12.5 dB, because the
       modulation is faster than the 9 kHz resolution bandwidth.
     - the spread mode misses its purpose
     - A centre spread of about 10% in 0.625% steps at 32 kHz, judged from a model record of at least
       1 ms through a sliding 9 kHz Gaussian filter, on against off.
     - The spread-spectrum step of the plan (not built yet): the model bench at every corner,
       printing the peak reduction at the fundamental.
   * - R21
     - The new modes' rows do not fit the sign-off time: the 23 whole-circuit osc runs alone took
       about a third of the CPU time, and drift, supply, jitter and the tracking trim would add about
       23 more whole-circuit transients.
     - breaks the 40-minute CI limit
     - osc, tune and trim start near the settled oscillation with the sequencer's count preset, and
       wake keeps the start from power-down at every corner; drift, supply and jitter on transistors
       are make targets with recorded results.
     - CI's wall and CPU time, printed by .ci/run (failure notes, sign-off over 40 minutes, with the
       CPU time of each bench before and after); ``make drift``, ``make supply`` and ``make jitter``,
       recorded in doc/drift.rst, doc/supply.rst and doc/jitter.rst.
   * - R22
     - V_R followed avdd, so the amplitude did, and the pair's compression offset part of a larger
       positive term of unknown source: +2.0% per volt at tt.
     - breaks the supply-sensitivity budget of 0.5% per volt
     - Split the parts by runs with one cause held; V_R = I_r R_V from an unscaled copy of iref across
       rppd; then cut the positive term at its source.
     - Project rows agc_set_point, agc_set_point_supply (3.0 and 3.6 V at every corner) and
       agc_set_point_samples on the ``agc`` bench; ``make supply`` with its split, recorded in
       doc/supply.rst. The set point now holds within 0.3 mV over 3.0 to 3.6 V at tt, but the
       positive term stands alone at +3.45% per volt at code 119: vref's tie to avdd through the
       VDBA's mirror load, the iref and ia pins and the squarer's copies. Three attempts at it are
       recorded there and in the failure notes, and the budget is not met.

Block benches outside CI
------------------------

Some block benches that cover the findings above carry no row, so the sign-off does not run them.
``headroom``, ``dac_bits``, ``vdba_gm``, ``damp`` and ``dc`` run in ``make crossings`` at the four
corner crossings, and doc/crossings.rst keeps their figures; they can be run at the sign-off's own
corners with ``signoff sim signoff/onset_quad.toml BENCH``. ``squarer`` carries the project row
squarer_law, and ``agc`` and ``agc_loop`` carry rows of their own.
