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
     - 0.0003241 to 0.002354 / 0.001359 to 0.006253
     - 
   * - settle.sat_margin_mv, 30 seeds (mc_saturation)
     - at least 0 mV
     - 
     - 
     - 
     - 77.51 to 97.44 / 80.76 to 93.45
     - 
   * - settle.vout_min_v, 30 seeds
     - 
     - 
     - 
     - 
     - 0.6869 to 0.7041 / 0.6883 to 0.7069
     - 
   * - settle.err_pct (settle_g4)
     - at most 0.1 %
     - 0.001175 / 0.003084
     - 0.001867 / 0.004012
     - 0.0006041 / 0.001967
     - 0.00148 / 0.003488
     - 0.00188 / 0.004296
   * - settle.sat_margin_mv
     - 
     - 94.73 / 96.72
     - 82.07 / 83.16
     - 86.55 / 87.4
     - 90.61 / 91.12
     - 83.17 / 84.48
   * - settle.vout_min_v
     - 
     - 0.6968 / 0.6987
     - 0.6965 / 0.6983
     - 0.6549 / 0.6991
     - 0.6965 / 0.6982
     - 0.697 / 0.6991
   * - gain.gain
     - 
     - 3.993 / 3.991
     - 3.992 / 3.99
     - 3.993 / 3.991
     - 3.994 / 3.992
     - 3.99 / 3.988
   * - gain.err_pct (gain_err_g4)
     - at most 1 %
     - 0.1733 / 0.2311
     - 0.2063 / 0.2583
     - 0.1693 / 0.2348
     - 0.1583 / 0.2086
     - 0.2371 / 0.3022
   * - gain.offset_mv
     - 
     - -0.01564 / 0.007735
     - -0.008145 / 0.02844
     - -0.01599 / 0.005688
     - -0.01004 / 0.004684
     - -0.02041 / 0.02259
   * - dcgain.vocm_err_mv
     - 
     - 0.5401 / 2.331
     - 0.2752 / 2.033
     - 0.9527 / 2.88
     - 0.2025 / 1.984
     - 0.42 / 2.413
   * - dcgain.a0_db (dc_gain)
     - at least 60 dB
     - 71.82 / 70.28
     - 69.78 / 68.66
     - 72.71 / 70.83
     - 71.88 / 70.52
     - 69.58 / 68.29
   * - dcgain.a_swing_db
     - 
     - 69.96 / 68.55
     - 65.82 / 65.09
     - 71.27 / 69.62
     - 70.4 / 69.23
     - 65.64 / 64.77
   * - pm_diff.vocm_err_mv
     - 
     - 0.5401 / 2.331
     - 0.2752 / 2.033
     - 0.9527 / 2.88
     - 0.2025 / 1.984
     - 0.42 / 2.413
   * - pm_diff.pm_deg (pm_diff_g1)
     - at least 60 deg
     - 75.78 / 74.61
     - 79.37 / 77.46
     - 73.34 / 72.67
     - 79.42 / 77.32
     - 76.25 / 74.67
   * - pm_diff.ugf_mhz
     - 
     - 209.1 / 189.1
     - 182.8 / 164.6
     - 230.5 / 208.2
     - 229.7 / 204.8
     - 196.1 / 174.9
   * - pm_cmfb.vocm_err_mv
     - 
     - -0.167 / 1.702
     - -0.3625 / 1.394
     - 0.05337 / 2.018
     - -0.1018 / 1.723
     - -0.291 / 1.729
   * - pm_cmfb.pm_deg (pm_cmfb)
     - at least 45 deg
     - 95.38 / 100.9
     - 95.44 / 100
     - 95.93 / 102.2
     - 97.28 / 101.5
     - 94.92 / 100.9
   * - pm_cmfb.ugf_mhz
     - 
     - 42.63 / 35.11
     - 37.72 / 31.01
     - 45.19 / 37.3
     - 44.09 / 36.11
     - 39.47 / 31.46
   * - idd.isupply
     - 
     - -0.00053 / -0.0005339
     - -0.0005305 / -0.0005326
     - -0.0005301 / -0.0005361
     - -0.000529 / -0.0005308
     - -0.0005305 / -0.0005326
   * - idd.idd_ma (idd_tt)
     - at most 1.1 mA
     - 0.53 / 0.5339
     - 0.5305 / 0.5326
     - 0.5301 / 0.5361
     - 0.529 / 0.5308
     - 0.5305 / 0.5326
   * - idd.qvocm
     - 
     - 1.359e-13 / 1.409e-13
     - 3.071e-14 / 3.115e-14
     - 1.636e-13 / 1.531e-13
     - -1.542e-13 / -1.032e-13
     - 1.052e-13 / 1.259e-13
   * - idd.ivocm_ua
     - 
     - -0.1359 / -0.1409
     - -0.0307 / -0.03115
     - -0.1636 / -0.1531
     - 0.1542 / 0.1032
     - -0.1052 / -0.1259
   * - func.err_pct (function_tt, function)
     - at most 1.5 %
     - 0.09217 / 0.1318
     - 0.1138 / 0.1497
     - 0.08874 / 0.1323
     - 0.08183 / 0.1126
     - 0.1268 / 0.1703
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
     - 8.29e-05 / 0.0001379
     - 0.0001455 / 0.0001819
     - 0.0001277 / 2.087e-05
     - 0.0004172 / 0.000551
     - 4.688e-05 / 6.983e-05
   * - cp.units_ff
     - 
     - 1490 / 1490
     - 1694 / 1694
     - 1300 / 1300
     - 1694 / 1694
     - 1300 / 1300
   * - cp.cp_ff
     - 
     - 345.3 / 383.3
     - 342 / 381.1
     - 344.2 / 381.1
     - 352.4 / 391.2
     - 333.1 / 370.6
   * - model.settle_err_pct
     - 
     - 9.977e-06 / 3.584e-05
     - 0.000292 / 0.0007397
     - 6.496e-07 / 3.403e-06
     - 2.873e-05 / 8.505e-05
     - 3.032e-05 / 0.0001144
   * - model.tran_err_pct
     - 
     - 0.0002007 / 0.0008213
     - 0.0005636 / 0.0005224
     - 0.0001597 / 0.0007557
     - 3.988e-05 / 0.0004874
     - 0.000444 / 0.001336
   * - model.agree_pct (model_agree)
     - at most 0.02 %
     - 0.0001907 / 0.0007855
     - 0.0002716 / 0.0002173
     - 0.000159 / 0.0007523
     - 1.115e-05 / 0.0004023
     - 0.0004137 / 0.001222
   * - model.agree_1pct
     - 
     - 0.007156 / 0.01409
     - 0.03352 / 0.01823
     - 0.04096 / 0.009405
     - 0.0488 / 0.06916
     - 0.07102 / 0.05198
   * - model.agree_01pct
     - 
     - 0.002701 / 0.0006485
     - 0.009234 / 0.007441
     - 0.005976 / 0.0006163
     - 0.002239 / 0.003745
     - 0.01302 / 0.01033
   * - model.noise_in_uv (noise_in_g4)
     - at most 150 uV
     - 116.2 / 115
     - 122.3 / 119.8
     - 117.8 / 117.4
     - 110.9 / 108
     - 138.7 / 136.1
   * - model.noise_converter_uv
     - 
     - 22.73 / 22.74
     - 23.51 / 23.51
     - 23.16 / 23.16
     - 20.52 / 20.52
     - 26.54 / 26.55
   * - model.noise_with_converter_uv
     - 
     - 118.4 / 117.2
     - 124.6 / 122.1
     - 120.1 / 119.6
     - 112.8 / 109.9
     - 141.2 / 138.6
   * - model.sfdr_db (sfdr_model)
     - at least 66 dB
     - 93.21 / 92.99
     - 84.43 / 84.23
     - 96.19 / 95.94
     - 95.64 / 95.42
     - 83.83 / 83.62
   * - model.gain_err_pct
     - 
     - 0.2014 / 0.2315
     - 0.26 / 0.2886
     - 0.182 / 0.2141
     - 0.1936 / 0.2241
     - 0.2627 / 0.2966
   * - model.gain_sigma_pct
     - 
     - 0.02142 / 0.02142
     - 0.02142 / 0.02142
     - 0.02142 / 0.02142
     - 0.02142 / 0.02142
     - 0.02142 / 0.02142
