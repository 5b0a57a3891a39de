.. This table is written by tools/records.py (make records) from the runs
.. of doc/records.rst section 1. Each cell is schematic / extracted.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt_025C_1v80
     - ss_085C_1v71
     - ff_000C_1v89
     - ss_000C_1v71
     - ss_085C_1v71_rclow
   * - settle.err_pct, 30 seeds (mc_settle)
     - at most 0.1 %
     - 
     - 
     - 
     - 0.0003397 to 0.002364 / 0.001465 to 0.006979
     - 
   * - settle.sat_margin_mv, 30 seeds (mc_saturation)
     - at least 0 mV
     - 
     - 
     - 
     - 76.51 to 97.44 / 68.88 to 97.89
     - 
   * - settle.vout_min_v, 30 seeds
     - 
     - 
     - 
     - 
     - 0.6845 to 0.704 / 0.6904 to 0.7036
     - 
   * - settle.err_pct (settle_g4)
     - at most 0.1 %
     - 0.001182 / 0.003343
     - 0.001855 / 0.004098
     - 0.0005994 / 0.002342
     - 0.001506 / 0.003658
     - 0.001869 / 0.004397
   * - settle.sat_margin_mv
     - 
     - 93.54 / 97.24
     - 82.06 / 83.08
     - 85.33 / 87.53
     - 90.61 / 91.8
     - 83.18 / 84.38
   * - settle.vout_min_v
     - 
     - 0.6948 / 0.6992
     - 0.6964 / 0.6987
     - 0.6305 / 0.6997
     - 0.6963 / 0.6984
     - 0.6969 / 0.6995
   * - gain.gain
     - 
     - 3.993 / 3.991
     - 3.992 / 3.99
     - 3.993 / 3.991
     - 3.994 / 3.992
     - 3.991 / 3.988
   * - gain.err_pct (gain_err_g4)
     - at most 1 %
     - 0.1723 / 0.2268
     - 0.2049 / 0.2601
     - 0.1692 / 0.2289
     - 0.1577 / 0.2084
     - 0.2354 / 0.2982
   * - gain.offset_mv
     - 
     - -0.01948 / -0.1117
     - -0.01295 / -0.1078
     - -0.01783 / -0.2499
     - -0.01326 / -0.04125
     - -0.02654 / -0.1398
   * - dcgain.vocm_err_mv
     - 
     - 0.4889 / 2.487
     - 0.2238 / 2.187
     - 0.9286 / 3.1
     - 0.2238 / 2.071
     - 0.3794 / 2.589
   * - dcgain.a0_db (dc_gain)
     - at least 60 dB
     - 71.82 / 70.27
     - 69.78 / 68.66
     - 72.71 / 70.82
     - 71.89 / 70.52
     - 69.59 / 68.29
   * - dcgain.a_swing_db
     - 
     - 69.96 / 68.66
     - 65.82 / 65.09
     - 71.27 / 69.61
     - 70.4 / 69.22
     - 65.64 / 64.78
   * - pm_diff.vocm_err_mv
     - 
     - 0.4889 / 2.487
     - 0.2238 / 2.187
     - 0.9286 / 3.1
     - 0.2238 / 2.071
     - 0.3794 / 2.589
   * - pm_diff.pm_deg (pm_diff_g1)
     - at least 60 deg
     - 75.73 / 75.21
     - 79.63 / 77.34
     - 73.11 / 73.76
     - 79.83 / 76.83
     - 76.38 / 74.93
   * - pm_diff.ugf_mhz
     - 
     - 214.5 / 173.1
     - 187.6 / 150.2
     - 236.6 / 189.9
     - 236.9 / 184.9
     - 201.9 / 158.4
   * - pm_cmfb.vocm_err_mv
     - 
     - -0.1976 / 2.031
     - -0.4093 / 1.738
     - -0.05666 / 2.476
     - -0.08675 / 1.869
     - -0.3207 / 2.135
   * - pm_cmfb.pm_deg (pm_cmfb)
     - at least 45 deg
     - 95.8 / 100.7
     - 95.78 / 99.78
     - 96.42 / 102.1
     - 97.67 / 101.2
     - 95.31 / 100.8
   * - pm_cmfb.ugf_mhz
     - 
     - 43.01 / 33.35
     - 38.06 / 29.61
     - 45.6 / 35.22
     - 44.43 / 34.54
     - 39.8 / 29.77
   * - idd.isupply
     - 
     - -0.0005295 / -0.0005415
     - -0.00053 / -0.0005397
     - -0.0005296 / -0.0005441
     - -0.0005284 / -0.000538
     - -0.00053 / -0.0005396
   * - idd.idd_ma (idd_tt)
     - at most 1.1 mA
     - 0.5295 / 0.5415
     - 0.53 / 0.5397
     - 0.5296 / 0.5441
     - 0.5284 / 0.538
     - 0.53 / 0.5396
   * - idd.qvocm
     - 
     - 1.351e-13 / 1.726e-13
     - 2.965e-14 / 7.161e-13
     - 1.617e-13 / 2.247e-13
     - -1.547e-13 / -1.376e-13
     - 1.032e-13 / 1.846e-13
   * - idd.ivocm_ua
     - 
     - -0.1351 / -0.1726
     - -0.02965 / -0.7161
     - -0.1617 / -0.2246
     - 0.1547 / 0.1376
     - -0.1032 / -0.1845
   * - func.supply
     - 
     - 1.8 / 1.8
     - 1.71 / 1.71
     - 1.89 / 1.89
     - 1.71 / 1.71
     - 1.71 / 1.71
   * - func.p1_fall
     - 
     - 4.483e-07 / 4.485e-07
     - 4.483e-07 / 4.486e-07
     - 4.482e-07 / 4.484e-07
     - 4.484e-07 / 4.486e-07
     - 4.483e-07 / 4.486e-07
   * - func.p1d_fall
     - 
     - 4.492e-07 / 4.499e-07
     - 4.495e-07 / 4.504e-07
     - 4.489e-07 / 4.495e-07
     - 4.495e-07 / 4.505e-07
     - 4.495e-07 / 4.504e-07
   * - func.p2_rise
     - 
     - 4.513e-07 / 4.516e-07
     - 4.514e-07 / 4.518e-07
     - 4.513e-07 / 4.515e-07
     - 4.514e-07 / 4.518e-07
     - 4.514e-07 / 4.518e-07
   * - func.p1d_delay_ns
     - 
     - 0.9187 / 1.396
     - 1.199 / 1.82
     - 0.7163 / 1.079
     - 1.171 / 1.825
     - 1.2 / 1.821
   * - func.p2_gap_ns
     - 
     - 2.138 / 1.693
     - 1.884 / 1.302
     - 2.325 / 1.994
     - 1.898 / 1.29
     - 1.884 / 1.302
   * - func.err_pct (function_tt, function)
     - at most 1.5 %
     - 0.09293 / 0.1215
     - 0.1144 / 0.1421
     - 0.08898 / 0.1386
     - 0.08246 / 0.1054
     - 0.1275 / 0.1613
   * - startup.tenth
     - 
     - 0.2999 / 0.2998
     - 0.2999 / 0.2998
     - 0.2999 / 0.2998
     - 0.2999 / 0.2998
     - 0.2998 / 0.2998
   * - startup.settled
     - 
     - 0.2999 / 0.2998
     - 0.2999 / 0.2998
     - 0.2999 / 0.2998
     - 0.2999 / 0.2998
     - 0.2998 / 0.2998
   * - startup.err_pct (startup)
     - at most 0.1 %
     - 7.151e-05 / 0.0001841
     - 0.0001349 / 0.0002891
     - 6.169e-05 / 5.098e-05
     - 0.0004068 / 0.0006654
     - 5.809e-05 / 8.723e-05
   * - cp.units_ff
     - 
     - 1490 / 1490
     - 1694 / 1694
     - 1300 / 1300
     - 1694 / 1694
     - 1300 / 1300
   * - cp.cp_ff
     - 
     - 345.3 / 494.7
     - 342 / 492.5
     - 344.2 / 492.5
     - 352.5 / 502.5
     - 333.1 / 481.9
   * - model.settle_err_pct
     - 
     - 8.927e-06 / 0.00011
     - 0.0002761 / 0.00168
     - 5.694e-07 / 1.428e-05
     - 2.706e-05 / 0.0002328
     - 2.794e-05 / 0.0003477
   * - model.tran_err_pct
     - 
     - 0.0001957 / 0.001006
     - 0.0005516 / 0.001178
     - 0.0001541 / 0.001038
     - 3.625e-05 / 0.0006396
     - 0.0004486 / 0.00144
   * - model.agree_pct (model_agree)
     - at most 0.02 %
     - 0.0001867 / 0.0008959
     - 0.0002755 / 0.0005022
     - 0.0001535 / 0.001024
     - 9.192e-06 / 0.0004068
     - 0.0004206 / 0.001093
   * - model.agree_1pct
     - 
     - 0.03052 / 0.08056
     - 0.04434 / 0.04622
     - 0.06867 / 0.07984
     - 0.03345 / 0.1178
     - 0.08332 / 0.02527
   * - model.agree_01pct
     - 
     - 0.004893 / 0.006314
     - 0.0101 / 0.0001143
     - 0.008251 / 0.006959
     - 0.001065 / 0.009223
     - 0.014 / 0.001762
   * - model.noise_in_uv (noise_in_g4)
     - at most 150 uV
     - 116.3 / 116.6
     - 122.4 / 120.9
     - 117.9 / 119.4
     - 110.9 / 108.8
     - 138.8 / 138
   * - model.noise_converter_uv
     - 
     - 22.73 / 22.74
     - 23.51 / 23.52
     - 23.16 / 23.17
     - 20.52 / 20.53
     - 26.54 / 26.55
   * - model.noise_with_converter_uv
     - 
     - 118.5 / 118.8
     - 124.6 / 123.1
     - 120.2 / 121.6
     - 112.8 / 110.7
     - 141.3 / 140.5
   * - model.sfdr_db (sfdr_model)
     - at least 66 dB
     - 93.21 / 92.55
     - 84.44 / 83.86
     - 96.18 / 95.45
     - 95.64 / 94.98
     - 83.84 / 83.17
   * - model.gain_err_pct
     - 
     - 0.201 / 0.2583
     - 0.2594 / 0.3159
     - 0.1816 / 0.2414
     - 0.1932 / 0.251
     - 0.2621 / 0.3296
   * - model.gain_sigma_pct
     - 
     - 0.02142 / 0.02142
     - 0.02142 / 0.02142
     - 0.02142 / 0.02142
     - 0.02142 / 0.02142
     - 0.02142 / 0.02142
