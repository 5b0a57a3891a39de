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
   * - settle.err_pct, 30 seeds (mc_settle)
     - at most 0.1 %
     - 
     - 
     - 
     - 0.0003198 to 0.001604 / 0.001291 to 0.005276
   * - settle.sat_margin_mv, 30 seeds (mc_saturation)
     - at least 0 mV
     - 
     - 
     - 
     - 77.82 to 97.68 / 81.73 to 94.35
   * - settle.vout_min_v, 30 seeds
     - 
     - 
     - 
     - 
     - 0.687 to 0.705 / 0.6885 to 0.7077
   * - settle.err_pct (settle_g4)
     - at most 0.1 %
     - 0.000931 / 0.003009
     - 0.001375 / 0.003708
     - 0.0005212 / 0.002213
     - 0.001039 / 0.003051
   * - settle.sat_margin_mv
     - 
     - 96.36 / 98.16
     - 83.61 / 84.5
     - 89.05 / 89.63
     - 91.23 / 91.96
   * - settle.vout_min_v
     - 
     - 0.6971 / 0.6992
     - 0.6968 / 0.6987
     - 0.6579 / 0.6995
     - 0.697 / 0.6989
   * - gain.gain
     - 
     - 3.992 / 3.989
     - 3.99 / 3.987
     - 3.992 / 3.988
     - 3.993 / 3.99
   * - gain.err_pct (gain_err_g4)
     - at most 1 %
     - 0.2074 / 0.2843
     - 0.2511 / 0.3209
     - 0.2057 / 0.2928
     - 0.1875 / 0.2545
   * - gain.offset_mv
     - 
     - -0.02336 / 0.006133
     - -0.02552 / 0.01697
     - -0.02265 / 0.0049
     - -0.01895 / -0.00197
   * - dcgain.vocm_err_mv
     - 
     - 0.3347 / 2.17
     - 0.05859 / 1.814
     - 0.7701 / 2.715
     - 0.1353 / 1.915
   * - dcgain.a0_db (dc_gain)
     - at least 60 dB
     - 71.78 / 70.25
     - 69.73 / 68.62
     - 72.67 / 70.81
     - 71.86 / 70.51
   * - dcgain.a_swing_db
     - 
     - 69.94 / 68.66
     - 65.75 / 65.01
     - 71.26 / 69.64
     - 70.42 / 69.24
   * - pm_diff.vocm_err_mv
     - 
     - 0.3347 / 2.17
     - 0.05859 / 1.814
     - 0.7701 / 2.715
     - 0.1353 / 1.915
   * - pm_diff.pm_deg (pm_diff_g1)
     - at least 60 deg
     - 77.04 / 76.05
     - 80.58 / 78.84
     - 74.79 / 74.27
     - 81.03 / 79.08
   * - pm_diff.ugf_mhz
     - 
     - 194.9 / 175.2
     - 171.1 / 153.4
     - 213.2 / 191.4
     - 214.1 / 190.1
   * - pm_cmfb.vocm_err_mv
     - 
     - -0.4423 / 1.441
     - -0.6908 / 1.062
     - -0.3007 / 1.726
     - -0.2272 / 1.607
   * - pm_cmfb.pm_deg (pm_cmfb)
     - at least 45 deg
     - 93.83 / 99.1
     - 94.19 / 98.56
     - 94.08 / 100.2
     - 95.94 / 99.94
   * - pm_cmfb.ugf_mhz
     - 
     - 44.32 / 36.78
     - 39.04 / 32.27
     - 47.24 / 39.34
     - 45.65 / 37.6
   * - idd.isupply
     - 
     - -0.0005301 / -0.000534
     - -0.0005305 / -0.0005325
     - -0.0005302 / -0.0005362
     - -0.0005291 / -0.0005309
   * - idd.idd_ma (idd_tt)
     - at most 1.1 mA
     - 0.5301 / 0.534
     - 0.5305 / 0.5325
     - 0.5302 / 0.5362
     - 0.5291 / 0.5309
   * - idd.qvocm
     - 
     - 1.334e-13 / 1.428e-13
     - 7.966e-14 / 2.454e-13
     - 1.62e-13 / 1.643e-13
     - -8.229e-14 / -3.218e-14
   * - idd.ivocm_ua
     - 
     - -0.1334 / -0.1428
     - -0.07966 / -0.2454
     - -0.162 / -0.1643
     - 0.08229 / 0.03218
   * - func.err_pct (function_tt, function)
     - at most 1.5 %
     - 0.11 / 0.16
     - 0.1348 / 0.1804
     - 0.1075 / 0.1615
     - 0.0982 / 0.1393
   * - startup.tenth
     - 
     - 0.2999 / 0.2998
     - 0.2998 / 0.2998
     - 0.2999 / 0.2998
     - 0.2999 / 0.2998
   * - startup.settled
     - 
     - 0.2999 / 0.2998
     - 0.2998 / 0.2998
     - 0.2999 / 0.2998
     - 0.2999 / 0.2998
   * - startup.err_pct (startup)
     - at most 0.1 %
     - 3.366e-05 / 9.914e-05
     - 7.996e-05 / 0.0001166
     - 5.921e-05 / 2.787e-06
     - 0.0002858 / 0.0004542
   * - cp.units_ff
     - 
     - 999.8 / 999.8
     - 1142 / 1142
     - 868.6 / 868.6
     - 1142 / 1142
   * - cp.cp_ff
     - 
     - 345.4 / 383.4
     - 342.4 / 381.6
     - 344.3 / 381.2
     - 353.1 / 391.8
   * - model.settle_err_pct
     - 
     - 1.903e-05 / 7.439e-05
     - 0.0003755 / 0.0009868
     - 1.839e-06 / 1.032e-05
     - 4.794e-05 / 0.000141
   * - model.tran_err_pct
     - 
     - 0.0002872 / 0.001208
     - 0.0006464 / 0.0008058
     - 0.0002354 / 0.001194
     - 9.212e-05 / 0.0006751
   * - model.agree_pct (model_agree)
     - at most 0.02 %
     - 0.0002682 / 0.001133
     - 0.0002709 / 0.000181
     - 0.0002336 / 0.001184
     - 4.418e-05 / 0.0005341
   * - model.agree_1pct
     - 
     - 0.1059 / 0.09367
     - 0.1258 / 0.1302
     - 0.1272 / 0.09887
     - 0.002966 / 0.01678
   * - model.agree_01pct
     - 
     - 0.01396 / 0.01258
     - 0.02092 / 0.02186
     - 0.0149 / 0.01168
     - 0.002949 / 0.00646
   * - model.noise_in_uv (noise_in_g4)
     - at most 150 uV
     - 136.4 / 136.2
     - 141.2 / 139.7
     - 140.2 / 140.7
     - 127.1 / 125.3
   * - model.sfdr_db (sfdr_model)
     - at least 66 dB
     - 92.36 / 92.08
     - 83.62 / 83.37
     - 95.24 / 94.93
     - 94.9 / 94.63
   * - model.gain_err_pct
     - 
     - 0.2182 / 0.2519
     - 0.2793 / 0.3114
     - 0.1994 / 0.2357
     - 0.2072 / 0.2415
   * - model.gain_sigma_pct
     - 
     - 0.02624 / 0.02624
     - 0.02624 / 0.02624
     - 0.02624 / 0.02624
     - 0.02624 / 0.02624
