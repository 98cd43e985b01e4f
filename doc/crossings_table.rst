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
     - 1.702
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
     - 0.9879
     - 0.8445
     - 1.289
     - 1.095
   * - vdba_gm
     - h_gain_q
     - 0.9973
     - 0.8513
     - 1.29
     - 1.105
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
     - 142.4
     - 169.6
     - 139.9
     - 139.9
   * - agc
     - clamp_low_v
     - 0.7259
     - 0.8705
     - 0.724
     - 0.7446
   * - agc
     - clamp_high_v
     - 1.51
     - 1.765
     - 1.421
     - 1.433
   * - agc
     - vctrl_release_v
     - 0.9928
     - 1.171
     - 1.004
     - 1.005
   * - agc_loop
     - pm_deg
     - 66.09
     - 71.56
     - 69.6
     - 69.72
   * - agc_loop
     - xover_khz
     - 95.18
     - 118.3
     - 273.9
     - 267.3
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
     - failed
     - 32
   * - logic
     - glitches_before_good
     - 0
     - 0
     - failed
     - 0
   * - logic
     - reset_margin_ns
     - 72.52
     - 160.6
     - failed
     - 220.2
   * - logic
     - rail_rise_ns
     - 10
     - 8.167
     - failed
     - 11.07
   * - pd
     - i_avdd_ua
     - 0.03982
     - 0.05094
     - 0.004042
     - 0.004042
   * - pd
     - i_dvdd_ua
     - 0.08607
     - 0.1017
     - 2.002e-05
     - 2.002e-05
   * - pd
     - i_total_ua
     - 0.1259
     - 0.1527
     - 0.004062
     - 0.004062
   * - dc
     - w1_offset_mv
     - 6.375
     - 10.04
     - 593.6
     - failed
   * - dc
     - w2_offset_mv
     - -4.817
     - -7.126
     - 455.9
     - failed
   * - dc
     - vref_v
     - 1.447
     - 1.812
     - 1.394
     - failed
   * - wake
     - t_good_us
     - 19.13
     - 21.28
     - 15.15
     - 20.4
   * - wake
     - freq_error_pct
     - 0.0372
     - 0.04538
     - 0.09326
     - 0.04788
   * - wake
     - amp_settle_us
     - 13.61
     - 12.02
     - 8.274
     - 7.394
   * - wake
     - amp_final_mv
     - 145.2
     - 170.9
     - 140.1
     - 140.6
   * - wake
     - f_settled_mhz
     - 1.823
     - 1.519
     - 2.344
     - 1.931

Runs that failed:

- logic at ss_bcs: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.1184e-06, timestep = 2.5e-21: trouble with node "pd", tran simulation(s) aborted and 1 more; see build/crossings/sim/spec/logic/ss_bcs/run.log
- dc at ss_cold: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more; see build/crossings/sim/spec/dc/ss_cold/run.log
