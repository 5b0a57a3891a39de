=================
Hinro run records
=================

This file is written by tools/records.py (``make records``), which runs each
bench below through the sign-off's simulation (``signoff sim``), several
commands at once on at most 8 cores in all. Unless a run says
otherwise, the OTA core is simulated as drawn and extracted
(build/layout/hinro_core.mag, wiring capacitance) and the other cells from
their SPICE netlists. The runs take too long or are too narrow for CI, so
their results are kept here. A run that failed is listed with its message.
The sign-off's row lines read "met on the schematic" for every run here;
the cells each run took from their netlists are those its last line names
("Schematic of ..."), and in the runs of the extracted core hinro_core is
not among them.

1. Schematic and extracted core at the 5 corners
================================================

Each bench of the sign-off runs at its rows' corners twice: with the core's
schematic (``--schematic``) and with the extracted core, as CI runs it; cp,
which no row reads, and idd run at every sign-off corner. The
mismatch rows are 30 seeds of settle at ss_000C_1v71, each time on both
netlists. Each table gives the figures the bench printed and what the
sign-off found against the locked rows.

1.1 mismatch
------------

Schematic: ``signoff sim signoff/hinro.toml settle --corner ss_000C_1v71 --samples 30 --schematic -j 3 --out build/records/mismatch_schematic``, 952 s on 3 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - err_pct
     - sat_margin_mv
     - vout_min_v
   * - ss_000C_1v71
     - 0.0014804
     - 90.614
     - 0.69645
   * - ss_000C_1v71 mismatch
     - 0.00032415 to 0.0023535
     - 77.512 to 97.442
     - 0.68692 to 0.70413

- settle_g4: met on the schematic: 0.00148045 % (at most 0.1)
- mc_settle: met on the schematic: 0.00235351 % (at most 0.1) at ss_000C_1v71 sample 29; 30 values from 0.00032415 to 0.0023535
- mc_saturation: met on the schematic: 77.5122 mV (at least 0) at ss_000C_1v71 sample 5; 30 values from 77.512 to 97.442

Extracted: ``signoff sim signoff/hinro.toml settle --corner ss_000C_1v71 --samples 30 -j 3 --out build/records/mismatch_extracted``, 1617 s on 3 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - err_pct
     - sat_margin_mv
     - vout_min_v
   * - ss_000C_1v71
     - 0.0034883
     - 91.12
     - 0.69821
   * - ss_000C_1v71 mismatch
     - 0.0013594 to 0.0062528
     - 80.757 to 93.446
     - 0.68831 to 0.70693

- settle_g4: met on the schematic: 0.00348833 % (at most 0.1)
- mc_settle: met on the schematic: 0.0062528 % (at most 0.1) at ss_000C_1v71 sample 11; 30 values from 0.0013594 to 0.0062528
- mc_saturation: met on the schematic: 80.7572 mV (at least 0) at ss_000C_1v71 sample 18; 30 values from 80.757 to 93.446

1.2 settle
----------

Schematic: ``signoff sim signoff/hinro.toml settle --samples 0 --schematic -j 4 --out build/records/settle_schematic``, 127 s on 4 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - err_pct
     - sat_margin_mv
     - vout_min_v
   * - tt_025C_1v80
     - 0.0011748
     - 94.73
     - 0.69681
   * - ss_085C_1v71
     - 0.0018666
     - 82.069
     - 0.69654
   * - ff_000C_1v89
     - 0.00060414
     - 86.553
     - 0.65487
   * - ss_000C_1v71
     - 0.0014804
     - 90.614
     - 0.69645
   * - ss_085C_1v71_rclow
     - 0.0018795
     - 83.174
     - 0.697

- settle_g4: met on the schematic: 0.00187946 % (at most 0.1) at ss_085C_1v71_rclow; 5 values from 0.00060414 to 0.0018795

Extracted: ``signoff sim signoff/hinro.toml settle --samples 0 -j 4 --out build/records/settle_extracted``, 216 s on 4 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - err_pct
     - sat_margin_mv
     - vout_min_v
   * - tt_025C_1v80
     - 0.0030841
     - 96.723
     - 0.69874
   * - ss_085C_1v71
     - 0.0040115
     - 83.164
     - 0.69825
   * - ff_000C_1v89
     - 0.0019672
     - 87.396
     - 0.69907
   * - ss_000C_1v71
     - 0.0034883
     - 91.12
     - 0.69821
   * - ss_085C_1v71_rclow
     - 0.0042959
     - 84.477
     - 0.69906

- settle_g4: met on the schematic: 0.00429591 % (at most 0.1) at ss_085C_1v71_rclow; 5 values from 0.0019672 to 0.0042959

1.3 gain
--------

Schematic: ``signoff sim signoff/hinro.toml gain --samples 0 --schematic -j 4 --out build/records/gain_schematic``, 67 s on 4 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - gain
     - err_pct
     - offset_mv
   * - tt_025C_1v80
     - 3.9931
     - 0.17332
     - -0.015643
   * - ss_085C_1v71
     - 3.9918
     - 0.20631
     - -0.0081448
   * - ff_000C_1v89
     - 3.9932
     - 0.16928
     - -0.015993
   * - ss_000C_1v71
     - 3.9937
     - 0.15825
     - -0.010041
   * - ss_085C_1v71_rclow
     - 3.9905
     - 0.23714
     - -0.020415

- gain_err_g4: met on the schematic: 0.237137 % (at most 1) at ss_085C_1v71_rclow; 5 values from 0.15825 to 0.23714

Extracted: ``signoff sim signoff/hinro.toml gain --samples 0 -j 4 --out build/records/gain_extracted``, 131 s on 4 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - gain
     - err_pct
     - offset_mv
   * - tt_025C_1v80
     - 3.9907
     - 0.23115
     - 0.0077353
   * - ss_085C_1v71
     - 3.9897
     - 0.25827
     - 0.028444
   * - ff_000C_1v89
     - 3.9906
     - 0.23478
     - 0.0056882
   * - ss_000C_1v71
     - 3.9917
     - 0.20861
     - 0.004684
   * - ss_085C_1v71_rclow
     - 3.9879
     - 0.3022
     - 0.022589

- gain_err_g4: met on the schematic: 0.302203 % (at most 1) at ss_085C_1v71_rclow; 5 values from 0.20861 to 0.3022

1.4 dcgain
----------

Schematic: ``signoff sim signoff/hinro.toml dcgain --samples 0 --schematic -j 4 --out build/records/dcgain_schematic``, 59 s on 4 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - vocm_err_mv
     - a0_db
     - a_swing_db
   * - tt_025C_1v80
     - 0.5401
     - 71.821
     - 69.957
   * - ss_085C_1v71
     - 0.27519
     - 69.779
     - 65.817
   * - ff_000C_1v89
     - 0.95271
     - 72.711
     - 71.265
   * - ss_000C_1v71
     - 0.2025
     - 71.884
     - 70.397
   * - ss_085C_1v71_rclow
     - 0.41996
     - 69.583
     - 65.637

- dc_gain: met on the schematic: 69.5827 dB (at least 60) at ss_085C_1v71_rclow; 5 values from 69.583 to 72.711

Extracted: ``signoff sim signoff/hinro.toml dcgain --samples 0 -j 4 --out build/records/dcgain_extracted``, 144 s on 4 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - vocm_err_mv
     - a0_db
     - a_swing_db
   * - tt_025C_1v80
     - 2.3308
     - 70.279
     - 68.547
   * - ss_085C_1v71
     - 2.0334
     - 68.664
     - 65.093
   * - ff_000C_1v89
     - 2.8796
     - 70.829
     - 69.623
   * - ss_000C_1v71
     - 1.9838
     - 70.523
     - 69.232
   * - ss_085C_1v71_rclow
     - 2.4134
     - 68.291
     - 64.774

- dc_gain: met on the schematic: 68.2913 dB (at least 60) at ss_085C_1v71_rclow; 5 values from 68.291 to 70.829

1.5 pm_diff
-----------

Schematic: ``signoff sim signoff/hinro.toml pm_diff --samples 0 --schematic -j 4 --out build/records/pm_diff_schematic``, 39 s on 4 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - vocm_err_mv
     - pm_deg
     - ugf_mhz
   * - tt_025C_1v80
     - 0.5401
     - 75.778
     - 209.12
   * - ss_085C_1v71
     - 0.27519
     - 79.368
     - 182.75
   * - ff_000C_1v89
     - 0.95271
     - 73.343
     - 230.53
   * - ss_000C_1v71
     - 0.2025
     - 79.416
     - 229.68
   * - ss_085C_1v71_rclow
     - 0.41996
     - 76.248
     - 196.09

- pm_diff_g1: met on the schematic: 73.3426 deg (at least 60) at ff_000C_1v89; 5 values from 73.343 to 79.416

Extracted: ``signoff sim signoff/hinro.toml pm_diff --samples 0 -j 4 --out build/records/pm_diff_extracted``, 91 s on 4 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - vocm_err_mv
     - pm_deg
     - ugf_mhz
   * - tt_025C_1v80
     - 2.3308
     - 74.612
     - 189.08
   * - ss_085C_1v71
     - 2.0334
     - 77.464
     - 164.64
   * - ff_000C_1v89
     - 2.8796
     - 72.673
     - 208.15
   * - ss_000C_1v71
     - 1.9838
     - 77.323
     - 204.78
   * - ss_085C_1v71_rclow
     - 2.4134
     - 74.667
     - 174.91

- pm_diff_g1: met on the schematic: 72.6729 deg (at least 60) at ff_000C_1v89; 5 values from 72.673 to 77.464

1.6 pm_cmfb
-----------

Schematic: ``signoff sim signoff/hinro.toml pm_cmfb --samples 0 --schematic -j 4 --out build/records/pm_cmfb_schematic``, 39 s on 4 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - vocm_err_mv
     - pm_deg
     - ugf_mhz
   * - tt_025C_1v80
     - -0.16699
     - 95.381
     - 42.634
   * - ss_085C_1v71
     - -0.36254
     - 95.436
     - 37.719
   * - ff_000C_1v89
     - 0.05337
     - 95.927
     - 45.194
   * - ss_000C_1v71
     - -0.1018
     - 97.278
     - 44.088
   * - ss_085C_1v71_rclow
     - -0.29099
     - 94.921
     - 39.47

- pm_cmfb: met on the schematic: 94.921 deg (at least 45) at ss_085C_1v71_rclow; 5 values from 94.921 to 97.278

Extracted: ``signoff sim signoff/hinro.toml pm_cmfb --samples 0 -j 4 --out build/records/pm_cmfb_extracted``, 100 s on 4 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - vocm_err_mv
     - pm_deg
     - ugf_mhz
   * - tt_025C_1v80
     - 1.7023
     - 100.89
     - 35.111
   * - ss_085C_1v71
     - 1.3944
     - 100.04
     - 31.007
   * - ff_000C_1v89
     - 2.0181
     - 102.23
     - 37.299
   * - ss_000C_1v71
     - 1.7226
     - 101.52
     - 36.107
   * - ss_085C_1v71_rclow
     - 1.7286
     - 100.92
     - 31.462

- pm_cmfb: met on the schematic: 100.038 deg (at least 45) at ss_085C_1v71; 5 values from 100.04 to 102.23

1.7 idd
-------

Schematic: ``signoff sim signoff/hinro.toml idd --samples 0 --corner tt_025C_1v80,ss_085C_1v71,ff_000C_1v89,ss_000C_1v71,ss_085C_1v71_rclow --schematic -j 4 --out build/records/idd_schematic``, 117 s on 4 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - isupply
     - idd_ma
     - qvocm
     - ivocm_ua
   * - tt_025C_1v80
     - -0.00053001
     - 0.53001
     - 1.3587e-13
     - -0.13587
   * - ss_085C_1v71
     - -0.00053051
     - 0.53051
     - 3.0705e-14
     - -0.030705
   * - ff_000C_1v89
     - -0.00053011
     - 0.53011
     - 1.636e-13
     - -0.1636
   * - ss_000C_1v71
     - -0.00052895
     - 0.52895
     - -1.5419e-13
     - 0.15419
   * - ss_085C_1v71_rclow
     - -0.00053046
     - 0.53046
     - 1.0524e-13
     - -0.10524

- idd_tt: met on the schematic: 0.530511 mA (at most 1.1) at ss_085C_1v71; 5 values from 0.52895 to 0.53051

Extracted: ``signoff sim signoff/hinro.toml idd --samples 0 --corner tt_025C_1v80,ss_085C_1v71,ff_000C_1v89,ss_000C_1v71,ss_085C_1v71_rclow -j 4 --out build/records/idd_extracted``, 194 s on 4 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - isupply
     - idd_ma
     - qvocm
     - ivocm_ua
   * - tt_025C_1v80
     - -0.00053393
     - 0.53393
     - 1.4086e-13
     - -0.14086
   * - ss_085C_1v71
     - -0.0005326
     - 0.5326
     - 3.1149e-14
     - -0.031149
   * - ff_000C_1v89
     - -0.00053613
     - 0.53613
     - 1.5311e-13
     - -0.15312
   * - ss_000C_1v71
     - -0.00053079
     - 0.53079
     - -1.032e-13
     - 0.1032
   * - ss_085C_1v71_rclow
     - -0.00053259
     - 0.53259
     - 1.2594e-13
     - -0.12594

- idd_tt: met on the schematic: 0.536132 mA (at most 1.1) at ff_000C_1v89; 5 values from 0.53079 to 0.53613

1.8 func
--------

Schematic: ``signoff sim signoff/hinro.toml func --samples 0 --schematic -j 4 --out build/records/func_schematic``, 127 s on 4 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - err_pct
   * - tt_025C_1v80
     - 0.092169
   * - ss_085C_1v71
     - 0.11375
   * - ff_000C_1v89
     - 0.088744
   * - ss_000C_1v71
     - 0.081831
   * - ss_085C_1v71_rclow
     - 0.12676

- function_tt: met on the schematic: 0.0921694 % (at most 1.5)
- function: met on the schematic: 0.126757 % (at most 1.5) at ss_085C_1v71_rclow; 5 values from 0.081831 to 0.12676

Extracted: ``signoff sim signoff/hinro.toml func --samples 0 -j 4 --out build/records/func_extracted``, 245 s on 4 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - err_pct
   * - tt_025C_1v80
     - 0.13182
   * - ss_085C_1v71
     - 0.14971
   * - ff_000C_1v89
     - 0.13233
   * - ss_000C_1v71
     - 0.11257
   * - ss_085C_1v71_rclow
     - 0.1703

- function_tt: met on the schematic: 0.131816 % (at most 1.5)
- function: met on the schematic: 0.170297 % (at most 1.5) at ss_085C_1v71_rclow; 5 values from 0.11257 to 0.1703

1.9 startup
-----------

Schematic: ``signoff sim signoff/hinro.toml startup --samples 0 --schematic -j 4 --out build/records/startup_schematic``, 262 s on 4 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - tenth
     - settled
     - err_pct
   * - tt_025C_1v80
     - 0.29988
     - 0.29988
     - 8.2903e-05
   * - ss_085C_1v71
     - 0.29985
     - 0.29985
     - 0.00014546
   * - ff_000C_1v89
     - 0.29988
     - 0.29988
     - 0.00012767
   * - ss_000C_1v71
     - 0.29987
     - 0.29987
     - 0.00041722
   * - ss_085C_1v71_rclow
     - 0.29983
     - 0.29983
     - 4.6879e-05

- startup: met on the schematic: 0.00041722 % (at most 0.1) at ss_000C_1v71; 5 values from 4.6879e-05 to 0.00041722

Extracted: ``signoff sim signoff/hinro.toml startup --samples 0 -j 4 --out build/records/startup_extracted``, 510 s on 4 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - tenth
     - settled
     - err_pct
   * - tt_025C_1v80
     - 0.29983
     - 0.29983
     - 0.00013791
   * - ss_085C_1v71
     - 0.29981
     - 0.29981
     - 0.00018188
   * - ff_000C_1v89
     - 0.29983
     - 0.29983
     - 2.0869e-05
   * - ss_000C_1v71
     - 0.29983
     - 0.29983
     - 0.00055102
   * - ss_085C_1v71_rclow
     - 0.29979
     - 0.29979
     - 6.9825e-05

- startup: met on the schematic: 0.000551017 % (at most 0.1) at ss_000C_1v71; 5 values from 2.0869e-05 to 0.00055102

1.10 cp
-------

Schematic: ``signoff sim signoff/hinro.toml cp --samples 0 --corner tt_025C_1v80,ss_085C_1v71,ff_000C_1v89,ss_000C_1v71,ss_085C_1v71_rclow --schematic -j 4 --out build/records/cp_schematic``, 38 s on 4 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - units_ff
     - cp_ff
   * - tt_025C_1v80
     - 1490
     - 345.31
   * - ss_085C_1v71
     - 1694.2
     - 341.96
   * - ff_000C_1v89
     - 1300.1
     - 344.21
   * - ss_000C_1v71
     - 1694.2
     - 352.45
   * - ss_085C_1v71_rclow
     - 1300.1
     - 333.07


Extracted: ``signoff sim signoff/hinro.toml cp --samples 0 --corner tt_025C_1v80,ss_085C_1v71,ff_000C_1v89,ss_000C_1v71,ss_085C_1v71_rclow -j 4 --out build/records/cp_extracted``, 93 s on 4 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - units_ff
     - cp_ff
   * - tt_025C_1v80
     - 1490
     - 383.3
   * - ss_085C_1v71
     - 1694.2
     - 381.13
   * - ff_000C_1v89
     - 1300.1
     - 381.12
   * - ss_000C_1v71
     - 1694.2
     - 391.24
   * - ss_085C_1v71_rclow
     - 1300.1
     - 370.55


1.11 model
----------

Schematic: ``signoff sim signoff/hinro.toml model --samples 0 --schematic -j 4 --out build/records/model_schematic``, 175 s on 4 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - settle_err_pct
     - tran_err_pct
     - agree_pct
     - agree_1pct
     - agree_01pct
     - noise_in_uv
     - noise_converter_uv
     - noise_with_converter_uv
     - sfdr_db
     - gain_err_pct
     - gain_sigma_pct
   * - tt_025C_1v80
     - 9.9769e-06
     - 0.00020066
     - 0.00019068
     - 0.0071564
     - 0.0027007
     - 116.2
     - 22.73
     - 118.41
     - 93.213
     - 0.20141
     - 0.021423
   * - ss_085C_1v71
     - 0.000292
     - 0.0005636
     - 0.0002716
     - 0.033519
     - 0.0092341
     - 122.32
     - 23.507
     - 124.56
     - 84.429
     - 0.25996
     - 0.021423
   * - ff_000C_1v89
     - 6.4962e-07
     - 0.00015969
     - 0.00015904
     - 0.04096
     - 0.0059759
     - 117.81
     - 23.156
     - 120.07
     - 96.188
     - 0.18199
     - 0.021423
   * - ss_000C_1v71
     - 2.8725e-05
     - 3.9878e-05
     - 1.1153e-05
     - 0.048802
     - 0.0022387
     - 110.88
     - 20.515
     - 112.76
     - 95.636
     - 0.19356
     - 0.021423
   * - ss_085C_1v71_rclow
     - 3.0324e-05
     - 0.00044405
     - 0.00041373
     - 0.071023
     - 0.013024
     - 138.67
     - 26.536
     - 141.19
     - 83.829
     - 0.26273
     - 0.021423

- noise_in_g4: met on the schematic: 138.671 uV (at most 150) at ss_085C_1v71_rclow; 5 values from 110.88 to 138.67
- model_agree: met on the schematic: 0.000413728 % (at most 0.02) at ss_085C_1v71_rclow; 5 values from 1.1153e-05 to 0.00041373
- sfdr_model: met on the schematic: 83.8289 dB (at least 66) at ss_085C_1v71_rclow; 5 values from 83.829 to 96.188
- agree_01pct: met on the schematic: 0.0130235 % (at most 0.02) at ss_085C_1v71_rclow; 5 values from 0.0022387 to 0.013024

Extracted: ``signoff sim signoff/hinro.toml model --samples 0 -j 4 --out build/records/model_extracted``, 307 s on 4 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - settle_err_pct
     - tran_err_pct
     - agree_pct
     - agree_1pct
     - agree_01pct
     - noise_in_uv
     - noise_converter_uv
     - noise_with_converter_uv
     - sfdr_db
     - gain_err_pct
     - gain_sigma_pct
   * - tt_025C_1v80
     - 3.5838e-05
     - 0.00082133
     - 0.00078549
     - 0.014095
     - 0.00064852
     - 115.02
     - 22.737
     - 117.25
     - 92.986
     - 0.23146
     - 0.021423
   * - ss_085C_1v71
     - 0.0007397
     - 0.00052244
     - 0.00021726
     - 0.018225
     - 0.0074407
     - 119.78
     - 23.514
     - 122.07
     - 84.227
     - 0.28856
     - 0.021423
   * - ff_000C_1v89
     - 3.4026e-06
     - 0.00075572
     - 0.00075232
     - 0.0094054
     - 0.0006163
     - 117.36
     - 23.163
     - 119.63
     - 95.938
     - 0.21411
     - 0.021423
   * - ss_000C_1v71
     - 8.5048e-05
     - 0.00048738
     - 0.00040233
     - 0.069163
     - 0.0037446
     - 107.99
     - 20.521
     - 109.92
     - 95.418
     - 0.22415
     - 0.021423
   * - ss_085C_1v71_rclow
     - 0.00011436
     - 0.0013364
     - 0.001222
     - 0.051975
     - 0.010331
     - 136.07
     - 26.545
     - 138.64
     - 83.621
     - 0.29658
     - 0.021423

- noise_in_g4: met on the schematic: 136.074 uV (at most 150) at ss_085C_1v71_rclow; 5 values from 107.99 to 136.07
- model_agree: met on the schematic: 0.00122203 % (at most 0.02) at ss_085C_1v71_rclow; 5 values from 0.00021726 to 0.001222
- sfdr_model: met on the schematic: 83.6205 dB (at least 66) at ss_085C_1v71_rclow; 5 values from 83.621 to 95.938
- agree_01pct: met on the schematic: 0.0103308 % (at most 0.02) at ss_085C_1v71_rclow; 5 values from 0.0006163 to 0.010331

2. pm_sweep at tt_025C_1v80
===========================

Differential loop at gain 1 with the converter switch as a resistor from a short to 1 kOhm (DR-2).
The run was ``signoff sim records/hinro_records.toml pm_sweep --corner tt_025C_1v80 --samples 0 --at rswitch=0.01,100,300,1000 -j 1 --out build/records/run0_pm_sweep_tt_025C_1v80``, 187 s on 1 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - vocm_err_mv
     - pm_deg
     - ugf_mhz
   * - rswitch=0.01
     - 2.3165
     - 69.181
     - 200.02
   * - rswitch=100.0
     - 2.322
     - 72.236
     - 200.8
   * - rswitch=300.0
     - 2.3199
     - 77.326
     - 208.67
   * - rswitch=1000.0
     - 2.303
     - 77.336
     - 280.05

3. pm_sweep at ss_000C_1v71
===========================

The same sweep at the slow, cold corner.
The run was ``signoff sim records/hinro_records.toml pm_sweep --corner ss_000C_1v71 --samples 0 --at rswitch=0.01,100,300,1000 -j 1 --out build/records/run1_pm_sweep_ss_000C_1v71``, 182 s on 1 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - vocm_err_mv
     - pm_deg
     - ugf_mhz
   * - rswitch=0.01
     - 1.876
     - 65.344
     - 200.95
   * - rswitch=100.0
     - 1.8898
     - 69.017
     - 201.76
   * - rswitch=300.0
     - 1.9026
     - 74.844
     - 211.55
   * - rswitch=1000.0
     - 1.9119
     - 71.846
     - 295.17

4. cm_kick at ff_000C_1v89
==========================

A common-mode charge kick on the outputs in phase 1 at the fast, cold corner (DR-5).
The run was ``signoff sim records/hinro_records.toml cm_kick --corner ff_000C_1v89 --samples 0 -j 1 --out build/records/run2_cm_kick_ff_000C_1v89``, 326 s on 1 cores.

.. list-table::
   :header-rows: 1

   * - cm_peak_mv
     - cm_settle_ns
     - cm_overshoot_pct
     - cm_baseline_mv
   * - 17.654
     - 5
     - 5.309
     - 0.00021105

5. servo_kick at ff_000C_1v89
=============================

A 20 fC kick on the CMFB servo's vcmb in a held phase 1, fast and cold: undershoot shows the servo loop's margin.
The run was ``signoff sim records/hinro_records.toml servo_kick --corner ff_000C_1v89 --samples 0 -j 1 --out build/records/run3_servo_kick_ff_000C_1v89``, 101 s on 1 cores.

.. list-table::
   :header-rows: 1

   * - base
     - peak
     - low
     - recover
     - kick_mv
     - undershoot_pct
     - recover_ns
   * - 0.79889
     - 0.80657
     - 0.79889
     - 1.022e-06
     - 7.6808
     - 0
     - 21.95

6. servo_kick at ss_000C_1v71
=============================

The same kick at the slow, cold corner.
The run was ``signoff sim records/hinro_records.toml servo_kick --corner ss_000C_1v71 --samples 0 -j 1 --out build/records/run4_servo_kick_ss_000C_1v71``, 94 s on 1 cores.

.. list-table::
   :header-rows: 1

   * - base
     - peak
     - low
     - recover
     - kick_mv
     - undershoot_pct
     - recover_ns
   * - 0.58435
     - 0.591
     - 0.58418
     - 1.0147e-06
     - 6.6547
     - 2.5366
     - 14.744

7. servo_kick at tt_025C_1v80
=============================

The same kick at the typical corner.
The run was ``signoff sim records/hinro_records.toml servo_kick --corner tt_025C_1v80 --samples 0 -j 1 --out build/records/run5_servo_kick_tt_025C_1v80``, 96 s on 1 cores.

.. list-table::
   :header-rows: 1

   * - base
     - peak
     - low
     - recover
     - kick_mv
     - undershoot_pct
     - recover_ns
   * - 0.73432
     - 0.74159
     - 0.73432
     - 1.02e-06
     - 7.2711
     - 0
     - 19.975

8. servo_kick at ss_085C_1v71
=============================

The same kick at the slow, hot corner.
The run was ``signoff sim records/hinro_records.toml servo_kick --corner ss_085C_1v71 --samples 0 -j 1 --out build/records/run6_servo_kick_ss_085C_1v71``, 94 s on 1 cores.

.. list-table::
   :header-rows: 1

   * - base
     - peak
     - low
     - recover
     - kick_mv
     - undershoot_pct
     - recover_ns
   * - 0.72959
     - 0.7366
     - 0.72944
     - 1.0209e-06
     - 7.0125
     - 2.0406
     - 20.877

9. servo_kick at ss_085C_1v71_rclow
===================================

The same kick at the slow, hot corner with the kit's low resistor and capacitor corner.
The run was ``signoff sim records/hinro_records.toml servo_kick --corner ss_085C_1v71_rclow --samples 0 -j 1 --out build/records/run7_servo_kick_ss_085C_1v71_rclow``, 106 s on 1 cores.

.. list-table::
   :header-rows: 1

   * - base
     - peak
     - low
     - recover
     - kick_mv
     - undershoot_pct
     - recover_ns
   * - 0.72957
     - 0.73817
     - 0.72949
     - 1.0199e-06
     - 8.6007
     - 0.99527
     - 19.938

10. servo_gain at tt_025C_1v80
==============================

The CMFB servo's vcmb and the output CM after the gain code changes from 4 to 1 and back, clocked, at the typical corner (R-11).
The run was ``signoff sim records/hinro_records.toml servo_gain --corner tt_025C_1v80 --samples 0 -j 1 --out build/records/run8_servo_gain_tt_025C_1v80``, 270 s on 1 cores.

.. list-table::
   :header-rows: 1

   * - cm_startup_periods
     - vcmb_step_4to1_mv
     - vcmb_peak_4to1_mv
     - cm_step_4to1_mv
     - cm_first_4to1_mv
     - cm_overshoot_4to1_pct
     - cm_recover_4to1_periods
     - vcmb_step_1to4_mv
     - vcmb_peak_1to4_mv
     - cm_step_1to4_mv
     - cm_first_1to4_mv
     - cm_overshoot_1to4_pct
     - cm_recover_1to4_periods
   * - 7
     - 0.0017835
     - 0.0017835
     - 0.63235
     - -0.10288
     - 0.20206
     - 1
     - -0.0018218
     - 0.0018218
     - -0.6338
     - 0.12136
     - 0.09452
     - 1

11. servo_gain at ss_085C_1v71
==============================

The same code changes at the slow, hot corner.
The run was ``signoff sim records/hinro_records.toml servo_gain --corner ss_085C_1v71 --samples 0 -j 1 --out build/records/run9_servo_gain_ss_085C_1v71``, 270 s on 1 cores.

.. list-table::
   :header-rows: 1

   * - cm_startup_periods
     - vcmb_step_4to1_mv
     - vcmb_peak_4to1_mv
     - cm_step_4to1_mv
     - cm_first_4to1_mv
     - cm_overshoot_4to1_pct
     - cm_recover_4to1_periods
     - vcmb_step_1to4_mv
     - vcmb_peak_1to4_mv
     - cm_step_1to4_mv
     - cm_first_1to4_mv
     - cm_overshoot_1to4_pct
     - cm_recover_1to4_periods
   * - 9
     - 0.0015703
     - 0.0015703
     - 0.63068
     - -0.16954
     - 0.79841
     - 1
     - -4.2129e-05
     - 0.0013364
     - -0.64963
     - 0.18935
     - 0.33686
     - 1

12. servo_gain at ff_000C_1v89
==============================

The same code changes at the fast, cold corner.
The run was ``signoff sim records/hinro_records.toml servo_gain --corner ff_000C_1v89 --samples 0 -j 1 --out build/records/run10_servo_gain_ff_000C_1v89``, 269 s on 1 cores.

.. list-table::
   :header-rows: 1

   * - cm_startup_periods
     - vcmb_step_4to1_mv
     - vcmb_peak_4to1_mv
     - cm_step_4to1_mv
     - cm_first_4to1_mv
     - cm_overshoot_4to1_pct
     - cm_recover_4to1_periods
     - vcmb_step_1to4_mv
     - vcmb_peak_1to4_mv
     - cm_step_1to4_mv
     - cm_first_1to4_mv
     - cm_overshoot_1to4_pct
     - cm_recover_1to4_periods
   * - 6
     - 0.0019879
     - 0.0022641
     - 0.87739
     - -0.10995
     - 0
     - 1
     - -0.0018619
     - 0.0019661
     - -0.86137
     - 0.085801
     - 2.8083
     - 0

13. servo_gain at ss_000C_1v71
==============================

The same code changes at the slow, cold corner.
The run was ``signoff sim records/hinro_records.toml servo_gain --corner ss_000C_1v71 --samples 0 -j 1 --out build/records/run11_servo_gain_ss_000C_1v71``, 279 s on 1 cores.

.. list-table::
   :header-rows: 1

   * - cm_startup_periods
     - vcmb_step_4to1_mv
     - vcmb_peak_4to1_mv
     - cm_step_4to1_mv
     - cm_first_4to1_mv
     - cm_overshoot_4to1_pct
     - cm_recover_4to1_periods
     - vcmb_step_1to4_mv
     - vcmb_peak_1to4_mv
     - cm_step_1to4_mv
     - cm_first_1to4_mv
     - cm_overshoot_1to4_pct
     - cm_recover_1to4_periods
   * - 8
     - 0.0057454
     - 0.0057454
     - 0.26276
     - -0.052732
     - 2.1486
     - 0
     - -0.0057766
     - 0.005777
     - -0.26631
     - 0.056565
     - 1.2979
     - 0

14. servo_gain at ss_085C_1v71_rclow
====================================

The same code changes at the slow, hot corner with the low resistor and capacitor corner.
The run was ``signoff sim records/hinro_records.toml servo_gain --corner ss_085C_1v71_rclow --samples 0 -j 1 --out build/records/run12_servo_gain_ss_085C_1v71_rclow``, 278 s on 1 cores.

.. list-table::
   :header-rows: 1

   * - cm_startup_periods
     - vcmb_step_4to1_mv
     - vcmb_peak_4to1_mv
     - cm_step_4to1_mv
     - cm_first_4to1_mv
     - cm_overshoot_4to1_pct
     - cm_recover_4to1_periods
     - vcmb_step_1to4_mv
     - vcmb_peak_1to4_mv
     - cm_step_1to4_mv
     - cm_first_1to4_mv
     - cm_overshoot_1to4_pct
     - cm_recover_1to4_periods
   * - 9
     - 0.0040843
     - 0.0040956
     - 0.68861
     - -0.1364
     - 1.6074
     - 1
     - -0.003825
     - 0.0039714
     - -0.69265
     - 0.16246
     - 0.65949
     - 1

15. settle at ss_085C_1v71, 30 seeds
====================================

Settling and saturation margin in 30 mismatch seeds at the slow, hot corner, outside the locked mismatch corner (R-1).
The run was ``signoff sim records/hinro_records.toml settle --corner ss_085C_1v71 --samples 30 -j 3 --out build/records/run13_settle_ss_085C_1v71``, 1344 s on 3 cores.

.. list-table::
   :header-rows: 1

   * - err_pct
     - sat_margin_mv
     - vout_min_v
   * - 0.0040115
     - 83.164
     - 0.69825
   * - 0.0015174 to 0.008129
     - 55.628 to 85.502
     - 0.68648 to 0.70942

- settle_g4: met on the schematic: 0.00401146 % (at most 0.1)
- mc_settle: met on the schematic: 0.00812901 % (at most 0.1) at ss_085C_1v71 sample 11; 30 values from 0.0015174 to 0.008129
- mc_saturation: met on the schematic: 55.6276 mV (at least 0) at ss_085C_1v71 sample 16; 30 values from 55.628 to 85.502

16. settle at ff_000C_1v89, 30 seeds
====================================

The same 30 seeds at the fast, cold corner, where the servo's offset moves the output CM most (A-1).
The run was ``signoff sim records/hinro_records.toml settle --corner ff_000C_1v89 --samples 30 -j 3 --out build/records/run14_settle_ff_000C_1v89``, 1327 s on 3 cores.

.. list-table::
   :header-rows: 1

   * - err_pct
     - sat_margin_mv
     - vout_min_v
   * - 0.0019672
     - 87.396
     - 0.69907
   * - 0.00046152 to 0.0037712
     - 74.713 to 98.62
     - 0.68214 to 0.71275

- settle_g4: met on the schematic: 0.00196717 % (at most 0.1)
- mc_settle: met on the schematic: 0.00377119 % (at most 0.1) at ff_000C_1v89 sample 11; 30 values from 0.00046152 to 0.0037712
- mc_saturation: met on the schematic: 74.7125 mV (at least 0) at ff_000C_1v89 sample 10; 30 values from 74.713 to 98.62

17. gm_recycling at tt_025C_1v80
================================

The OTA's Gm at gain 1 in a held phase 2, with the PMOS pair driven through Cc and with its gates at AC ground at the same bias.
The run was ``signoff sim records/hinro_records.toml gm_recycling --corner tt_025C_1v80 --samples 0 -j 1 --out build/records/run15_gm_recycling_tt_025C_1v80``, 51 s on 1 cores.

.. list-table::
   :header-rows: 1

   * - gm_ms
     - gm_grounded_ms
     - gain_pct
   * - 3.6932
     - 3.0609
     - 20.661

18. gm_recycling at ss_085C_1v71
================================

The same two reads at the slow, hot corner.
The run was ``signoff sim records/hinro_records.toml gm_recycling --corner ss_085C_1v71 --samples 0 -j 1 --out build/records/run16_gm_recycling_ss_085C_1v71``, 48 s on 1 cores.

.. list-table::
   :header-rows: 1

   * - gm_ms
     - gm_grounded_ms
     - gain_pct
   * - 3.2654
     - 2.6881
     - 21.473

19. gm_recycling at ff_000C_1v89
================================

The same two reads at the fast, cold corner.
The run was ``signoff sim records/hinro_records.toml gm_recycling --corner ff_000C_1v89 --samples 0 -j 1 --out build/records/run17_gm_recycling_ff_000C_1v89``, 54 s on 1 cores.

.. list-table::
   :header-rows: 1

   * - gm_ms
     - gm_grounded_ms
     - gain_pct
   * - 3.914
     - 3.2654
     - 19.864

20. gm_recycling at ss_000C_1v71
================================

The same two reads at the slow, cold corner.
The run was ``signoff sim records/hinro_records.toml gm_recycling --corner ss_000C_1v71 --samples 0 -j 1 --out build/records/run18_gm_recycling_ss_000C_1v71``, 47 s on 1 cores.

.. list-table::
   :header-rows: 1

   * - gm_ms
     - gm_grounded_ms
     - gain_pct
   * - 3.8662
     - 3.1814
     - 21.525

21. gm_recycling at ss_085C_1v71_rclow
======================================

The same two reads at the slow, hot corner with the low resistor and capacitor corner.
The run was ``signoff sim records/hinro_records.toml gm_recycling --corner ss_085C_1v71_rclow --samples 0 -j 1 --out build/records/run19_gm_recycling_ss_085C_1v71_rclow``, 45 s on 1 cores.

.. list-table::
   :header-rows: 1

   * - gm_ms
     - gm_grounded_ms
     - gain_pct
   * - 3.2242
     - 2.6876
     - 19.966

22. gain_open at tt_025C_1v80
=============================

Gain and offset at gain 4 read 2 ns after phase 2 falls, with the converter switch open, and their shift from the read before it opens: what the converter's own sampling must cancel (R-3).
The run was ``signoff sim records/hinro_records.toml gain_open --corner tt_025C_1v80 --samples 0 -j 1 --out build/records/run20_gain_open_tt_025C_1v80``, 76 s on 1 cores.

.. list-table::
   :header-rows: 1

   * - gain
     - err_pct
     - offset_mv
     - gain_shift_pct
     - offset_shift_mv
   * - 4.1974
     - 4.9353
     - 0.0095033
     - 5.1785
     - 0.0017679

23. gain_open at ss_085C_1v71
=============================

The same read at the slow, hot corner.
The run was ``signoff sim records/hinro_records.toml gain_open --corner ss_085C_1v71 --samples 0 -j 1 --out build/records/run21_gain_open_ss_085C_1v71``, 73 s on 1 cores.

.. list-table::
   :header-rows: 1

   * - gain
     - err_pct
     - offset_mv
     - gain_shift_pct
     - offset_shift_mv
   * - 4.171
     - 4.2742
     - 0.032551
     - 4.5442
     - 0.0041069

24. gain_open at ff_000C_1v89
=============================

The same read at the fast, cold corner.
The run was ``signoff sim records/hinro_records.toml gain_open --corner ff_000C_1v89 --samples 0 -j 1 --out build/records/run22_gain_open_ff_000C_1v89``, 72 s on 1 cores.

.. list-table::
   :header-rows: 1

   * - gain
     - err_pct
     - offset_mv
     - gain_shift_pct
     - offset_shift_mv
   * - 4.2359
     - 5.8969
     - 0.0047446
     - 6.1461
     - -0.00094366

25. gain_open at ss_000C_1v71
=============================

The same read at the slow, cold corner.
The run was ``signoff sim records/hinro_records.toml gain_open --corner ss_000C_1v71 --samples 0 -j 1 --out build/records/run23_gain_open_ss_000C_1v71``, 68 s on 1 cores.

.. list-table::
   :header-rows: 1

   * - gain
     - err_pct
     - offset_mv
     - gain_shift_pct
     - offset_shift_mv
   * - 4.1386
     - 3.466
     - 0.0089093
     - 3.6823
     - 0.0042253

26. gain_open at ss_085C_1v71_rclow
===================================

The same read at the slow, hot corner with the low resistor and capacitor corner.
The run was ``signoff sim records/hinro_records.toml gain_open --corner ss_085C_1v71_rclow --samples 0 -j 1 --out build/records/run24_gain_open_ss_085C_1v71_rclow``, 68 s on 1 cores.

.. list-table::
   :header-rows: 1

   * - gain
     - err_pct
     - offset_mv
     - gain_shift_pct
     - offset_shift_mv
   * - 4.2166
     - 5.4157
     - 0.026948
     - 5.7352
     - 0.0043594

27. Crossings
=============

Each block's shortest bench is run once at each crossing of the
specification's ranges that the sign-off corners leave out. Each table
gives the figures and what the sign-off found against the locked rows.

27.1 ff_085C_1v71
-----------------

Fast devices, hot, low supply, low passives. The runs were:

- ``signoff sim records/hinro_records.toml dcgain --corner ff_085C_1v71 --samples 0 -j 1 --out build/records/crossing_dcgain_ff_085C_1v71``, 70 s
- ``signoff sim records/hinro_records.toml pm_cmfb --corner ff_085C_1v71 --samples 0 -j 1 --out build/records/crossing_pm_cmfb_ff_085C_1v71``, 46 s
- ``signoff sim records/hinro_records.toml pm_diff --corner ff_085C_1v71 --samples 0 -j 1 --out build/records/crossing_pm_diff_ff_085C_1v71``, 48 s
- ``signoff sim records/hinro_records.toml gain --corner ff_085C_1v71 --samples 0 -j 1 --out build/records/crossing_gain_ff_085C_1v71``, 78 s
- ``signoff sim records/hinro_records.toml func --corner ff_085C_1v71 --samples 0 -j 1 --out build/records/crossing_func_ff_085C_1v71``, 141 s
- ``signoff sim records/hinro_records.toml model --corner ff_085C_1v71 --samples 0 -j 1 --out build/records/crossing_model_ff_085C_1v71``, 174 s

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Figures
     - Locked rows
   * - core
     - dcgain
     - vocm_err_mv 2.775, a0_db 68.77, a_swing_db 65.905
     - dc_gain met on the schematic: 68.7704 dB (at least 60)
   * - core
     - pm_cmfb
     - vocm_err_mv 1.1662, pm_deg 101.87, ugf_mhz 32.356
     - pm_cmfb met on the schematic: 101.871 deg (at least 45)
   * - loop
     - pm_diff
     - vocm_err_mv 2.775, pm_deg 74.136, ugf_mhz 176.44
     - pm_diff_g1 met on the schematic: 74.1356 deg (at least 60)
   * - sampling network and clocks
     - gain
     - gain 3.9882, err_pct 0.29419, offset_mv 0.028777
     - gain_err_g4 met on the schematic: 0.294191 % (at most 1)
   * - whole amplifier
     - func
     - err_pct 0.16704
     - function_tt met on the schematic: 0.167045 % (at most 1.5); function met on the schematic: 0.167045 % (at most 1.5)
   * - model
     - model
     - settle_err_pct 6.5683e-05, tran_err_pct 0.0018001, agree_pct 0.0017344, agree_1pct 0.037612, agree_01pct 0.007129, noise_in_uv 134.04, noise_converter_uv 26.54, noise_with_converter_uv 136.65, sfdr_db 85.634, gain_err_pct 0.27854, gain_sigma_pct 0.021423
     - noise_in_g4 met on the schematic: 134.043 uV (at most 150); model_agree met on the schematic: 0.00173442 % (at most 0.02); sfdr_model met on the schematic: 85.6336 dB (at least 66)

27.2 ss_000C_1v71_rclow
-----------------------

Slow devices, cold, low supply, low passives. The runs were:

- ``signoff sim records/hinro_records.toml dcgain --corner ss_000C_1v71_rclow --samples 0 -j 1 --out build/records/crossing_dcgain_ss_000C_1v71_rclow``, 89 s
- ``signoff sim records/hinro_records.toml pm_cmfb --corner ss_000C_1v71_rclow --samples 0 -j 1 --out build/records/crossing_pm_cmfb_ss_000C_1v71_rclow``, 60 s
- ``signoff sim records/hinro_records.toml pm_diff --corner ss_000C_1v71_rclow --samples 0 -j 1 --out build/records/crossing_pm_diff_ss_000C_1v71_rclow``, 58 s
- ``signoff sim records/hinro_records.toml gain --corner ss_000C_1v71_rclow --samples 0 -j 1 --out build/records/crossing_gain_ss_000C_1v71_rclow``, 91 s
- ``signoff sim records/hinro_records.toml func --corner ss_000C_1v71_rclow --samples 0 -j 1 --out build/records/crossing_func_ss_000C_1v71_rclow``, 151 s
- ``signoff sim records/hinro_records.toml model --corner ss_000C_1v71_rclow --samples 0 -j 1 --out build/records/crossing_model_ss_000C_1v71_rclow``, 158 s

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Figures
     - Locked rows
   * - core
     - dcgain
     - vocm_err_mv 2.1331, a0_db 70.126, a_swing_db 68.851
     - dc_gain met on the schematic: 70.1263 dB (at least 60)
   * - core
     - pm_cmfb
     - vocm_err_mv 1.8563, pm_deg 102.25, ugf_mhz 36.557
     - pm_cmfb met on the schematic: 102.253 deg (at least 45)
   * - loop
     - pm_diff
     - vocm_err_mv 2.1331, pm_deg 74.104, ugf_mhz 215.08
     - pm_diff_g1 met on the schematic: 74.1038 deg (at least 60)
   * - sampling network and clocks
     - gain
     - gain 3.9904, err_pct 0.24099, offset_mv 0.00095848
     - gain_err_g4 met on the schematic: 0.240985 % (at most 1)
   * - whole amplifier
     - func
     - err_pct 0.13046
     - function_tt met on the schematic: 0.130457 % (at most 1.5); function met on the schematic: 0.130457 % (at most 1.5)
   * - model
     - model
     - settle_err_pct 8.5733e-06, tran_err_pct 0.00087701, agree_pct 0.00086844, agree_1pct 0.027388, agree_01pct 0.00081138, noise_in_uv 122.26, noise_converter_uv 23.167, noise_with_converter_uv 124.43, sfdr_db 94.79, gain_err_pct 0.23036, gain_sigma_pct 0.021423
     - noise_in_g4 met on the schematic: 122.256 uV (at most 150); model_agree met on the schematic: 0.000868442 % (at most 0.02); sfdr_model met on the schematic: 94.7901 dB (at least 66)

27.3 ff_000C_1v89_rchigh
------------------------

Fast devices, cold, high supply, high passives. The runs were:

- ``signoff sim records/hinro_records.toml dcgain --corner ff_000C_1v89_rchigh --samples 0 -j 1 --out build/records/crossing_dcgain_ff_000C_1v89_rchigh``, 93 s
- ``signoff sim records/hinro_records.toml pm_cmfb --corner ff_000C_1v89_rchigh --samples 0 -j 1 --out build/records/crossing_pm_cmfb_ff_000C_1v89_rchigh``, 55 s
- ``signoff sim records/hinro_records.toml pm_diff --corner ff_000C_1v89_rchigh --samples 0 -j 1 --out build/records/crossing_pm_diff_ff_000C_1v89_rchigh``, 51 s
- ``signoff sim records/hinro_records.toml gain --corner ff_000C_1v89_rchigh --samples 0 -j 1 --out build/records/crossing_gain_ff_000C_1v89_rchigh``, 70 s
- ``signoff sim records/hinro_records.toml func --corner ff_000C_1v89_rchigh --samples 0 -j 1 --out build/records/crossing_func_ff_000C_1v89_rchigh``, 136 s
- ``signoff sim records/hinro_records.toml model --corner ff_000C_1v89_rchigh --samples 0 -j 1 --out build/records/crossing_model_ff_000C_1v89_rchigh``, 162 s

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Figures
     - Locked rows
   * - core
     - dcgain
     - vocm_err_mv 2.3956, a0_db 71.263, a_swing_db 70.039
     - dc_gain met on the schematic: 71.2625 dB (at least 60)
   * - core
     - pm_cmfb
     - vocm_err_mv 1.6191, pm_deg 100.95, ugf_mhz 36.976
     - pm_cmfb met on the schematic: 100.949 deg (at least 45)
   * - loop
     - pm_diff
     - vocm_err_mv 2.3956, pm_deg 74.648, ugf_mhz 193.29
     - pm_diff_g1 met on the schematic: 74.6483 deg (at least 60)
   * - sampling network and clocks
     - gain
     - gain 3.9919, err_pct 0.2035, offset_mv 0.0043593
     - gain_err_g4 met on the schematic: 0.203496 % (at most 1)
   * - whole amplifier
     - func
     - err_pct 0.11596
     - function_tt met on the schematic: 0.115963 % (at most 1.5); function met on the schematic: 0.115963 % (at most 1.5)
   * - model
     - model
     - settle_err_pct 3.5107e-05, tran_err_pct 0.00037874, agree_pct 0.00034363, agree_1pct 0.06259, agree_01pct 0.0044512, noise_in_uv 102.86, noise_converter_uv 20.518, noise_with_converter_uv 104.89, sfdr_db 96.583, gain_err_pct 0.20891, gain_sigma_pct 0.021423
     - noise_in_g4 met on the schematic: 102.864 uV (at most 150); model_agree met on the schematic: 0.000343631 % (at most 0.02); sfdr_model met on the schematic: 96.5833 dB (at least 66)

28. Bench times
===============

Wall time of each bench of section 1 at its rows' corners, each corner or
seed one ngspice process on one core, with other records runs sharing the
machine. A time is that of the whole command, netlisting included.

.. list-table::
   :header-rows: 1

   * - Bench
     - Core
     - Seconds
     - Cores
   * - mismatch
     - schematic
     - 952
     - 3
   * - mismatch
     - extracted
     - 1617
     - 3
   * - settle
     - schematic
     - 127
     - 4
   * - settle
     - extracted
     - 216
     - 4
   * - gain
     - schematic
     - 67
     - 4
   * - gain
     - extracted
     - 131
     - 4
   * - dcgain
     - schematic
     - 59
     - 4
   * - dcgain
     - extracted
     - 144
     - 4
   * - pm_diff
     - schematic
     - 39
     - 4
   * - pm_diff
     - extracted
     - 91
     - 4
   * - pm_cmfb
     - schematic
     - 39
     - 4
   * - pm_cmfb
     - extracted
     - 100
     - 4
   * - idd
     - schematic
     - 117
     - 4
   * - idd
     - extracted
     - 194
     - 4
   * - func
     - schematic
     - 127
     - 4
   * - func
     - extracted
     - 245
     - 4
   * - startup
     - schematic
     - 262
     - 4
   * - startup
     - extracted
     - 510
     - 4
   * - cp
     - schematic
     - 38
     - 4
   * - cp
     - extracted
     - 93
     - 4
   * - model
     - schematic
     - 175
     - 4
   * - model
     - extracted
     - 307
     - 4
