.. Written by scripts/crossings_table.py from the output of make crossings; do not edit.

.. list-table::
   :header-rows: 1

   * - bench
     - figure
     - ff_hot_3v0
     - ff_wcs
     - ss_bcs
     - ss_cold
   * - dac_bits
     - ib_zero_ua
     - 0.000171
     - 0.0001857
     - 1.924e-08
     - 1.924e-08
   * - dac_bits
     - ib_full_ua
     - 12.01
     - 12.09
     - 11.99
     - 11.99
   * - squarer
     - sq_k
     - 2.15
     - 2.167
     - 2.096
     - 2.096
   * - squarer
     - sq_err_max_pct
     - 6.644
     - 7.887
     - 4.801
     - 4.801
   * - squarer
     - sq_err115_pct
     - 1.703
     - 2.137
     - 1.191
     - 1.191
   * - headroom
     - margin115_mv
     - 572.4
     - 803.5
     - 391.2
     - 383.1
   * - headroom
     - margin255_mv
     - 245.4
     - 479.3
     - 151
     - 146.5
   * - headroom
     - tail255_mv
     - 245.4
     - 479.3
     - 151
     - 146.5
   * - headroom
     - mirror255_mv
     - 382
     - 738.2
     - 232.4
     - 236.9
   * - vdba_gm
     - h_gain_i
     - 0.9882
     - 0.8444
     - 1.288
     - 1.095
   * - vdba_gm
     - h_gain_q
     - 0.9969
     - 0.8514
     - 1.291
     - 1.106
   * - vdba_gm
     - f_osc_mhz
     - 1.985
     - 1.696
     - 2.579
     - 2.201
   * - damp
     - gd_min_us
     - -12.38
     - -13.6
     - -17.54
     - -17.54
   * - damp
     - gd_max_us
     - 13.44
     - 12.5
     - 17.55
     - 17.55
   * - damp
     - vctrl_zero_v
     - 0.9988
     - 1.199
     - 0.9993
     - 0.9996
   * - damp
     - ipd_na
     - 1.527
     - 2.228
     - 0.132
     - 0.132
   * - agc
     - amp_set_mv
     - 139.7
     - 169.5
     - 133.5
     - 160.1
   * - agc
     - clamp_low_v
     - 0.7275
     - 0.8709
     - 0.7264
     - 0.739
   * - agc
     - clamp_high_v
     - 1.627
     - 1.904
     - 1.538
     - 1.542
   * - agc
     - vctrl_release_v
     - 0.9699
     - 1.122
     - 0.9998
     - 0.9994
   * - agc_loop
     - pm_deg
     - 65.17
     - 71.31
     - 69.68
     - 68.52
   * - agc_loop
     - xover_khz
     - 95.46
     - 118.8
     - 261.5
     - 303.2
   * - comparator
     - cmp_hyst_mv
     - 12.73
     - 8.031
     - 4.489
     - 3.054
   * - comparator
     - cmp_skew_ns
     - 0.09
     - 0.09
     - 0.15
     - 0.14
   * - comparator
     - cmp_delay_rise_ns
     - 29.4
     - 37.02
     - 25.68
     - 34.7
   * - level
     - lsu_delay_ns
     - 2.77
     - 2.128
     - 2.635
     - 2.635
   * - level
     - lsd_delay_ns
     - 0.7961
     - 0.6999
     - 0.9231
     - 0.9231
   * - level
     - ls_static_na
     - 50.66
     - 60.26
     - 0.06934
     - 0.06934
   * - logic
     - edges_to_good
     - 32
     - 32
     - 32
     - 32
   * - logic
     - glitches_before_good
     - 0
     - 0
     - 0
     - 0
   * - logic
     - reset_margin_ns
     - 72.5
     - 160.6
     - 107.8
     - 220.2
   * - logic
     - rail_rise_ns
     - 9.981
     - 8.154
     - 10.57
     - 11.05
   * - pd
     - i_avdd_ua
     - 0.0399
     - 0.05125
     - 0.00409
     - 0.00409
   * - pd
     - i_dvdd_ua
     - 0.08607
     - 0.1017
     - 2.002e-05
     - 2.002e-05
   * - pd
     - i_total_ua
     - 0.126
     - 0.153
     - 0.00411
     - 0.00411
   * - dc
     - w1_offset_mv
     - 6.382
     - 10.06
     - 561.5
     - failed
   * - dc
     - w2_offset_mv
     - -4.824
     - -7.131
     - -221.6
     - failed
   * - dc
     - vref_v
     - 1.448
     - 1.813
     - 1.416
     - failed
   * - wake
     - t_good_us
     - 19.17
     - 21.7
     - 15.1
     - 20.38
   * - wake
     - freq_error_pct
     - 0.03655
     - 0.04015
     - 0.08396
     - 0.04607
   * - wake
     - amp_settle_us
     - 13.65
     - 11.78
     - 8.239
     - 6.198
   * - wake
     - amp_final_mv
     - 142
     - 174.2
     - 135.4
     - 162.8
   * - wake
     - f_settled_mhz
     - 1.825
     - 1.518
     - 2.348
     - 1.914

Runs that failed:

- dc at ss_cold: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more; see build/crossings/sim/spec/dc/ss_cold/run.log
