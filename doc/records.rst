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

1. Schematic and extracted core at the four corners
===================================================

Each bench of the sign-off runs at its rows' corners twice: with the core's
schematic (``--schematic``) and with the extracted core, as CI runs it; cp,
which no row reads, and idd run at the four sign-off corners. The
mismatch rows are 30 seeds of settle at ss_000C_1v71, each time on both
netlists. Each table gives the figures the bench printed and what the
sign-off found against the locked rows.

1.1 mismatch
------------

Schematic: ``signoff sim signoff/hinro.toml settle --corner ss_000C_1v71 --samples 30 --schematic -j 3 --out /tmp/w/records/mismatch_schematic``, 966 s on 3 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - err_pct
     - sat_margin_mv
     - vout_min_v
   * - ss_000C_1v71
     - 0.0010391
     - 91.226
     - 0.697
   * - ss_000C_1v71 mismatch
     - 0.00031984 to 0.0016039
     - 77.82 to 97.68
     - 0.68702 to 0.70502

- settle_g4: met on the schematic: 0.00103914 % (at most 0.1)
- mc_settle: met on the schematic: 0.00160392 % (at most 0.1) at ss_000C_1v71 sample 29; 30 values from 0.00031984 to 0.0016039
- mc_saturation: met on the schematic: 77.8197 mV (at least 0) at ss_000C_1v71 sample 5; 30 values from 77.82 to 97.68

Extracted: ``signoff sim signoff/hinro.toml settle --corner ss_000C_1v71 --samples 30 -j 3 --out /tmp/w/records/mismatch_extracted``, 2092 s on 3 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - err_pct
     - sat_margin_mv
     - vout_min_v
   * - ss_000C_1v71
     - 0.0030506
     - 91.963
     - 0.69888
   * - ss_000C_1v71 mismatch
     - 0.0012915 to 0.0052756
     - 81.732 to 94.352
     - 0.68855 to 0.70767

- settle_g4: met on the schematic: 0.00305056 % (at most 0.1)
- mc_settle: met on the schematic: 0.00527561 % (at most 0.1) at ss_000C_1v71 sample 11; 30 values from 0.0012915 to 0.0052756
- mc_saturation: met on the schematic: 81.7316 mV (at least 0) at ss_000C_1v71 sample 18; 30 values from 81.732 to 94.352

1.2 settle
----------

Schematic: ``signoff sim signoff/hinro.toml settle --samples 0 --schematic -j 4 --out /tmp/w/records/settle_schematic``, 84 s on 4 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - err_pct
     - sat_margin_mv
     - vout_min_v
   * - tt_025C_1v80
     - 0.000931
     - 96.357
     - 0.69712
   * - ss_085C_1v71
     - 0.0013745
     - 83.612
     - 0.69685
   * - ff_000C_1v89
     - 0.00052118
     - 89.049
     - 0.65793
   * - ss_000C_1v71
     - 0.0010391
     - 91.226
     - 0.697

- settle_g4: met on the schematic: 0.00137452 % (at most 0.1) at ss_085C_1v71; 4 values from 0.00052118 to 0.0013745

Extracted: ``signoff sim signoff/hinro.toml settle --samples 0 -j 4 --out /tmp/w/records/settle_extracted``, 191 s on 4 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - err_pct
     - sat_margin_mv
     - vout_min_v
   * - tt_025C_1v80
     - 0.0030091
     - 98.161
     - 0.69917
   * - ss_085C_1v71
     - 0.0037081
     - 84.502
     - 0.69868
   * - ff_000C_1v89
     - 0.0022129
     - 89.634
     - 0.69952
   * - ss_000C_1v71
     - 0.0030506
     - 91.963
     - 0.69888

- settle_g4: met on the schematic: 0.00370807 % (at most 0.1) at ss_085C_1v71; 4 values from 0.0022129 to 0.0037081

1.3 gain
--------

Schematic: ``signoff sim signoff/hinro.toml gain --samples 0 --schematic -j 4 --out /tmp/w/records/gain_schematic``, 51 s on 4 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - gain
     - err_pct
     - offset_mv
   * - tt_025C_1v80
     - 3.9917
     - 0.20742
     - -0.023359
   * - ss_085C_1v71
     - 3.9899
     - 0.25113
     - -0.025518
   * - ff_000C_1v89
     - 3.9918
     - 0.20575
     - -0.022651
   * - ss_000C_1v71
     - 3.9925
     - 0.18752
     - -0.018954

- gain_err_g4: met on the schematic: 0.251134 % (at most 1) at ss_085C_1v71; 4 values from 0.18752 to 0.25113

Extracted: ``signoff sim signoff/hinro.toml gain --samples 0 -j 4 --out /tmp/w/records/gain_extracted``, 91 s on 4 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - gain
     - err_pct
     - offset_mv
   * - tt_025C_1v80
     - 3.9886
     - 0.2843
     - 0.0061334
   * - ss_085C_1v71
     - 3.9872
     - 0.32085
     - 0.016973
   * - ff_000C_1v89
     - 3.9883
     - 0.29282
     - 0.0049001
   * - ss_000C_1v71
     - 3.9898
     - 0.25451
     - -0.0019701

- gain_err_g4: met on the schematic: 0.320853 % (at most 1) at ss_085C_1v71; 4 values from 0.25451 to 0.32085

1.4 dcgain
----------

Schematic: ``signoff sim signoff/hinro.toml dcgain --samples 0 --schematic -j 4 --out /tmp/w/records/dcgain_schematic``, 25 s on 4 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - vocm_err_mv
     - a0_db
     - a_swing_db
   * - tt_025C_1v80
     - 0.33469
     - 71.784
     - 69.944
   * - ss_085C_1v71
     - 0.058591
     - 69.726
     - 65.753
   * - ff_000C_1v89
     - 0.77014
     - 72.675
     - 71.26
   * - ss_000C_1v71
     - 0.13527
     - 71.865
     - 70.423

- dc_gain: met on the schematic: 69.7263 dB (at least 60) at ss_085C_1v71; 4 values from 69.726 to 72.675

Extracted: ``signoff sim signoff/hinro.toml dcgain --samples 0 -j 4 --out /tmp/w/records/dcgain_extracted``, 60 s on 4 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - vocm_err_mv
     - a0_db
     - a_swing_db
   * - tt_025C_1v80
     - 2.1703
     - 70.252
     - 68.659
   * - ss_085C_1v71
     - 1.814
     - 68.622
     - 65.012
   * - ff_000C_1v89
     - 2.7146
     - 70.805
     - 69.635
   * - ss_000C_1v71
     - 1.9148
     - 70.509
     - 69.241

- dc_gain: met on the schematic: 68.622 dB (at least 60) at ss_085C_1v71; 4 values from 68.622 to 70.805

1.5 pm_diff
-----------

Schematic: ``signoff sim signoff/hinro.toml pm_diff --samples 0 --schematic -j 4 --out /tmp/w/records/pm_diff_schematic``, 20 s on 4 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - vocm_err_mv
     - pm_deg
     - ugf_mhz
   * - tt_025C_1v80
     - 0.33469
     - 77.039
     - 194.86
   * - ss_085C_1v71
     - 0.058591
     - 80.58
     - 171.05
   * - ff_000C_1v89
     - 0.77014
     - 74.789
     - 213.17
   * - ss_000C_1v71
     - 0.13527
     - 81.032
     - 214.11

- pm_diff_g1: met on the schematic: 74.789 deg (at least 60) at ff_000C_1v89; 4 values from 74.789 to 81.032

Extracted: ``signoff sim signoff/hinro.toml pm_diff --samples 0 -j 4 --out /tmp/w/records/pm_diff_extracted``, 52 s on 4 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - vocm_err_mv
     - pm_deg
     - ugf_mhz
   * - tt_025C_1v80
     - 2.1703
     - 76.045
     - 175.2
   * - ss_085C_1v71
     - 1.814
     - 78.845
     - 153.37
   * - ff_000C_1v89
     - 2.7146
     - 74.273
     - 191.36
   * - ss_000C_1v71
     - 1.9148
     - 79.075
     - 190.07

- pm_diff_g1: met on the schematic: 74.2731 deg (at least 60) at ff_000C_1v89; 4 values from 74.273 to 79.075

1.6 pm_cmfb
-----------

Schematic: ``signoff sim signoff/hinro.toml pm_cmfb --samples 0 --schematic -j 4 --out /tmp/w/records/pm_cmfb_schematic``, 21 s on 4 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - vocm_err_mv
     - pm_deg
     - ugf_mhz
   * - tt_025C_1v80
     - -0.44227
     - 93.829
     - 44.322
   * - ss_085C_1v71
     - -0.69083
     - 94.188
     - 39.039
   * - ff_000C_1v89
     - -0.30072
     - 94.081
     - 47.242
   * - ss_000C_1v71
     - -0.2272
     - 95.938
     - 45.654

- pm_cmfb: met on the schematic: 93.829 deg (at least 45) at tt_025C_1v80; 4 values from 93.829 to 95.938

Extracted: ``signoff sim signoff/hinro.toml pm_cmfb --samples 0 -j 4 --out /tmp/w/records/pm_cmfb_extracted``, 56 s on 4 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - vocm_err_mv
     - pm_deg
     - ugf_mhz
   * - tt_025C_1v80
     - 1.4406
     - 99.101
     - 36.78
   * - ss_085C_1v71
     - 1.0615
     - 98.558
     - 32.267
   * - ff_000C_1v89
     - 1.7255
     - 100.15
     - 39.342
   * - ss_000C_1v71
     - 1.6065
     - 99.944
     - 37.597

- pm_cmfb: met on the schematic: 98.558 deg (at least 45) at ss_085C_1v71; 4 values from 98.558 to 100.15

1.7 idd
-------

Schematic: ``signoff sim signoff/hinro.toml idd --samples 0 --corner tt_025C_1v80,ss_085C_1v71,ff_000C_1v89,ss_000C_1v71 --schematic -j 4 --out /tmp/w/records/idd_schematic``, 64 s on 4 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - isupply
     - idd_ma
     - qvocm
     - ivocm_ua
   * - tt_025C_1v80
     - -0.00053011
     - 0.53011
     - 1.3336e-13
     - -0.13336
   * - ss_085C_1v71
     - -0.00053052
     - 0.53052
     - 7.9665e-14
     - -0.079665
   * - ff_000C_1v89
     - -0.00053024
     - 0.53024
     - 1.6196e-13
     - -0.16196
   * - ss_000C_1v71
     - -0.00052909
     - 0.52909
     - -8.2289e-14
     - 0.082289

- idd_tt: met on the schematic: 0.530522 mA (at most 1.1) at ss_085C_1v71; 4 values from 0.52909 to 0.53052

Extracted: ``signoff sim signoff/hinro.toml idd --samples 0 --corner tt_025C_1v80,ss_085C_1v71,ff_000C_1v89,ss_000C_1v71 -j 4 --out /tmp/w/records/idd_extracted``, 119 s on 4 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - isupply
     - idd_ma
     - qvocm
     - ivocm_ua
   * - tt_025C_1v80
     - -0.000534
     - 0.534
     - 1.428e-13
     - -0.1428
   * - ss_085C_1v71
     - -0.00053249
     - 0.53249
     - 2.454e-13
     - -0.2454
   * - ff_000C_1v89
     - -0.00053623
     - 0.53623
     - 1.643e-13
     - -0.1643
   * - ss_000C_1v71
     - -0.00053089
     - 0.53089
     - -3.218e-14
     - 0.032181

- idd_tt: met on the schematic: 0.536234 mA (at most 1.1) at ff_000C_1v89; 4 values from 0.53089 to 0.53623

1.8 func
--------

Schematic: ``signoff sim signoff/hinro.toml func --samples 0 --schematic -j 4 --out /tmp/w/records/func_schematic``, 79 s on 4 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - err_pct
   * - tt_025C_1v80
     - 0.11001
   * - ss_085C_1v71
     - 0.13479
   * - ff_000C_1v89
     - 0.10752
   * - ss_000C_1v71
     - 0.098199

- function_tt: met on the schematic: 0.110011 % (at most 1.5)
- function: met on the schematic: 0.134789 % (at most 1.5) at ss_085C_1v71; 4 values from 0.098199 to 0.13479

Extracted: ``signoff sim signoff/hinro.toml func --samples 0 -j 4 --out /tmp/w/records/func_extracted``, 152 s on 4 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - err_pct
   * - tt_025C_1v80
     - 0.15998
   * - ss_085C_1v71
     - 0.18043
   * - ff_000C_1v89
     - 0.16146
   * - ss_000C_1v71
     - 0.13928

- function_tt: met on the schematic: 0.159983 % (at most 1.5)
- function: met on the schematic: 0.180425 % (at most 1.5) at ss_085C_1v71; 4 values from 0.13928 to 0.18043

1.9 startup
-----------

Schematic: ``signoff sim signoff/hinro.toml startup --samples 0 --schematic -j 4 --out /tmp/w/records/startup_schematic``, 149 s on 4 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - tenth
     - settled
     - err_pct
   * - tt_025C_1v80
     - 0.29985
     - 0.29985
     - 3.3657e-05
   * - ss_085C_1v71
     - 0.29982
     - 0.29982
     - 7.9962e-05
   * - ff_000C_1v89
     - 0.29985
     - 0.29985
     - 5.9211e-05
   * - ss_000C_1v71
     - 0.29985
     - 0.29985
     - 0.00028583

- startup: met on the schematic: 0.000285832 % (at most 0.1) at ss_000C_1v71; 4 values from 3.3657e-05 to 0.00028583

Extracted: ``signoff sim signoff/hinro.toml startup --samples 0 -j 4 --out /tmp/w/records/startup_extracted``, 285 s on 4 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - tenth
     - settled
     - err_pct
   * - tt_025C_1v80
     - 0.2998
     - 0.2998
     - 9.9137e-05
   * - ss_085C_1v71
     - 0.29977
     - 0.29977
     - 0.00011658
   * - ff_000C_1v89
     - 0.29978
     - 0.29978
     - 2.7869e-06
   * - ss_000C_1v71
     - 0.29979
     - 0.2998
     - 0.00045423

- startup: met on the schematic: 0.00045423 % (at most 0.1) at ss_000C_1v71; 4 values from 2.7869e-06 to 0.00045423

1.10 cp
-------

Schematic: ``signoff sim signoff/hinro.toml cp --samples 0 --corner tt_025C_1v80,ss_085C_1v71,ff_000C_1v89,ss_000C_1v71 --schematic -j 4 --out /tmp/w/records/cp_schematic``, 22 s on 4 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - units_ff
     - cp_ff
   * - tt_025C_1v80
     - 999.82
     - 345.43
   * - ss_085C_1v71
     - 1141.8
     - 342.4
   * - ff_000C_1v89
     - 868.58
     - 344.28
   * - ss_000C_1v71
     - 1141.8
     - 353.05


Extracted: ``signoff sim signoff/hinro.toml cp --samples 0 --corner tt_025C_1v80,ss_085C_1v71,ff_000C_1v89,ss_000C_1v71 -j 4 --out /tmp/w/records/cp_extracted``, 47 s on 4 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - units_ff
     - cp_ff
   * - tt_025C_1v80
     - 999.82
     - 383.41
   * - ss_085C_1v71
     - 1141.8
     - 381.56
   * - ff_000C_1v89
     - 868.58
     - 381.18
   * - ss_000C_1v71
     - 1141.8
     - 391.83


1.11 model
----------

Schematic: ``signoff sim signoff/hinro.toml model --samples 0 --schematic -j 4 --out /tmp/w/records/model_schematic``, 125 s on 4 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - settle_err_pct
     - tran_err_pct
     - agree_pct
     - agree_1pct
     - agree_01pct
     - noise_in_uv
     - sfdr_db
     - gain_err_pct
     - gain_sigma_pct
   * - tt_025C_1v80
     - 1.9029e-05
     - 0.00028719
     - 0.00026817
     - 0.10594
     - 0.013962
     - 136.38
     - 92.355
     - 0.21815
     - 0.026243
   * - ss_085C_1v71
     - 0.00037554
     - 0.00064643
     - 0.00027089
     - 0.12581
     - 0.020917
     - 141.19
     - 83.624
     - 0.27935
     - 0.026243
   * - ff_000C_1v89
     - 1.839e-06
     - 0.00023542
     - 0.00023358
     - 0.12723
     - 0.014896
     - 140.2
     - 95.236
     - 0.19941
     - 0.026243
   * - ss_000C_1v71
     - 4.7938e-05
     - 9.2123e-05
     - 4.4185e-05
     - 0.0029661
     - 0.0029488
     - 127.11
     - 94.899
     - 0.20718
     - 0.026243

- noise_in_g4: met on the schematic: 141.191 uV (at most 150) at ss_085C_1v71; 4 values from 127.11 to 141.19
- model_agree: met on the schematic: 0.000270894 % (at most 0.02) at ss_085C_1v71; 4 values from 4.4185e-05 to 0.00027089
- sfdr_model: met on the schematic: 83.6235 dB (at least 66) at ss_085C_1v71; 4 values from 83.624 to 95.236

Extracted: ``signoff sim signoff/hinro.toml model --samples 0 -j 4 --out /tmp/w/records/model_extracted``, 226 s on 4 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - settle_err_pct
     - tran_err_pct
     - agree_pct
     - agree_1pct
     - agree_01pct
     - noise_in_uv
     - sfdr_db
     - gain_err_pct
     - gain_sigma_pct
   * - tt_025C_1v80
     - 7.4394e-05
     - 0.0012075
     - 0.0011331
     - 0.093671
     - 0.012584
     - 136.17
     - 92.078
     - 0.25192
     - 0.026243
   * - ss_085C_1v71
     - 0.00098676
     - 0.00080576
     - 0.000181
     - 0.13024
     - 0.021864
     - 139.74
     - 83.374
     - 0.31143
     - 0.026243
   * - ff_000C_1v89
     - 1.0317e-05
     - 0.0011944
     - 0.0011841
     - 0.098873
     - 0.01168
     - 140.71
     - 94.933
     - 0.23571
     - 0.026243
   * - ss_000C_1v71
     - 0.00014104
     - 0.0006751
     - 0.00053406
     - 0.01678
     - 0.00646
     - 125.26
     - 94.63
     - 0.24151
     - 0.026243

- noise_in_g4: met on the schematic: 140.711 uV (at most 150) at ff_000C_1v89; 4 values from 125.26 to 140.71
- model_agree: met on the schematic: 0.00118409 % (at most 0.02) at ff_000C_1v89; 4 values from 0.000181 to 0.0011841
- sfdr_model: met on the schematic: 83.3745 dB (at least 66) at ss_085C_1v71; 4 values from 83.374 to 94.933

2. pm_sweep at tt_025C_1v80
===========================

Differential loop at gain 1 with the converter switch as a resistor from a short to 1 kOhm (DR-2).
The run was ``signoff sim records/hinro_records.toml pm_sweep --corner tt_025C_1v80 --samples 0 --at rswitch=0.01,100,300,1000 -j 1 --out /tmp/w/records/run0_pm_sweep_tt_025C_1v80``, 175 s on 1 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - vocm_err_mv
     - pm_deg
     - ugf_mhz
   * - rswitch=0.01
     - 2.1445
     - 70.897
     - 185.81
   * - rswitch=100.0
     - 2.1486
     - 73.803
     - 186.4
   * - rswitch=300.0
     - 2.1478
     - 78.784
     - 192.86
   * - rswitch=1000.0
     - 2.1313
     - 80.574
     - 256.99

3. pm_sweep at ss_000C_1v71
===========================

The same sweep at the slow, cold corner.
The run was ``signoff sim records/hinro_records.toml pm_sweep --corner ss_000C_1v71 --samples 0 --at rswitch=0.01,100,300,1000 -j 1 --out /tmp/w/records/run1_pm_sweep_ss_000C_1v71``, 172 s on 1 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - vocm_err_mv
     - pm_deg
     - ugf_mhz
   * - rswitch=0.01
     - 1.7967
     - 67.36
     - 188.1
   * - rswitch=100.0
     - 1.8109
     - 70.867
     - 188.78
   * - rswitch=300.0
     - 1.8243
     - 76.608
     - 197.24
   * - rswitch=1000.0
     - 1.8342
     - 75.293
     - 275.3

4. cm_kick at ff_000C_1v89
==========================

A common-mode charge kick on the outputs in phase 1 at the fast, cold corner (DR-5).
The run was ``signoff sim records/hinro_records.toml cm_kick --corner ff_000C_1v89 --samples 0 -j 1 --out /tmp/w/records/run2_cm_kick_ff_000C_1v89``, 491 s on 1 cores.

.. list-table::
   :header-rows: 1

   * - cm_peak_mv
     - cm_settle_ns
     - cm_overshoot_pct
     - cm_baseline_mv
   * - 17.654
     - 5
     - 5.3054
     - 0.00027408

5. servo_kick at ff_000C_1v89
=============================

A 20 fC kick on the CMFB servo's vcmb in a held phase 1, fast and cold: undershoot shows the servo loop's margin.
The run was ``signoff sim records/hinro_records.toml servo_kick --corner ff_000C_1v89 --samples 0 -j 1 --out /tmp/w/records/run3_servo_kick_ff_000C_1v89``, 163 s on 1 cores.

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
     - 1.0219e-06
     - 7.6808
     - 0
     - 21.947

6. servo_kick at ss_000C_1v71
=============================

The same kick at the slow, cold corner.
The run was ``signoff sim records/hinro_records.toml servo_kick --corner ss_000C_1v71 --samples 0 -j 1 --out /tmp/w/records/run4_servo_kick_ss_000C_1v71``, 131 s on 1 cores.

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
     - 2.5381
     - 14.745

7. settle at ss_085C_1v71, 30 seeds
===================================

Settling and saturation margin in 30 mismatch seeds at the slow, hot corner, outside the locked mismatch corner (R-1).
The run was ``signoff sim records/hinro_records.toml settle --corner ss_085C_1v71 --samples 30 -j 3 --out /tmp/w/records/run5_settle_ss_085C_1v71``, 1889 s on 3 cores.

.. list-table::
   :header-rows: 1

   * - err_pct
     - sat_margin_mv
     - vout_min_v
   * - 0.0037081
     - 84.502
     - 0.69868
   * - 0.0018871 to 0.0070325
     - 57.249 to 85.753
     - 0.68647 to 0.70999

- settle_g4: met on the schematic: 0.00370807 % (at most 0.1)
- mc_settle: met on the schematic: 0.0070325 % (at most 0.1) at ss_085C_1v71 sample 11; 30 values from 0.0018871 to 0.0070325
- mc_saturation: met on the schematic: 57.249 mV (at least 0) at ss_085C_1v71 sample 16; 30 values from 57.249 to 85.753

8. settle at ff_000C_1v89, 30 seeds
===================================

The same 30 seeds at the fast, cold corner, where the servo's offset moves the output CM most (A-1).
The run was ``signoff sim records/hinro_records.toml settle --corner ff_000C_1v89 --samples 30 -j 3 --out /tmp/w/records/run6_settle_ff_000C_1v89``, 1685 s on 3 cores.

.. list-table::
   :header-rows: 1

   * - err_pct
     - sat_margin_mv
     - vout_min_v
   * - 0.0022129
     - 89.634
     - 0.69952
   * - 0.00069669 to 0.0038795
     - 76.532 to 98.665
     - 0.6828 to 0.71319

- settle_g4: met on the schematic: 0.00221291 % (at most 0.1)
- mc_settle: met on the schematic: 0.00387946 % (at most 0.1) at ff_000C_1v89 sample 11; 30 values from 0.00069669 to 0.0038795
- mc_saturation: met on the schematic: 76.5321 mV (at least 0) at ff_000C_1v89 sample 10; 30 values from 76.532 to 98.665

9. gm_recycling at tt_025C_1v80
===============================

The OTA's Gm at gain 1 in a held phase 2, with the PMOS pair driven through Cc and with its gates at AC ground at the same bias.
The run was ``signoff sim records/hinro_records.toml gm_recycling --corner tt_025C_1v80 --samples 0 -j 1 --out /tmp/w/records/run7_gm_recycling_tt_025C_1v80``, 55 s on 1 cores.

.. list-table::
   :header-rows: 1

   * - gm_ms
     - gm_grounded_ms
     - gain_pct
   * - 3.6928
     - 3.0606
     - 20.658

10. gm_recycling at ss_085C_1v71
================================

The same two reads at the slow, hot corner.
The run was ``signoff sim records/hinro_records.toml gm_recycling --corner ss_085C_1v71 --samples 0 -j 1 --out /tmp/w/records/run8_gm_recycling_ss_085C_1v71``, 54 s on 1 cores.

.. list-table::
   :header-rows: 1

   * - gm_ms
     - gm_grounded_ms
     - gain_pct
   * - 3.2645
     - 2.6875
     - 21.471

11. gm_recycling at ff_000C_1v89
================================

The same two reads at the fast, cold corner.
The run was ``signoff sim records/hinro_records.toml gm_recycling --corner ff_000C_1v89 --samples 0 -j 1 --out /tmp/w/records/run9_gm_recycling_ff_000C_1v89``, 59 s on 1 cores.

.. list-table::
   :header-rows: 1

   * - gm_ms
     - gm_grounded_ms
     - gain_pct
   * - 3.9138
     - 3.2653
     - 19.86

12. gm_recycling at ss_000C_1v71
================================

The same two reads at the slow, cold corner.
The run was ``signoff sim records/hinro_records.toml gm_recycling --corner ss_000C_1v71 --samples 0 -j 1 --out /tmp/w/records/run10_gm_recycling_ss_000C_1v71``, 53 s on 1 cores.

.. list-table::
   :header-rows: 1

   * - gm_ms
     - gm_grounded_ms
     - gain_pct
   * - 3.8659
     - 3.1812
     - 21.523

13. gain_open at tt_025C_1v80
=============================

Gain and offset at gain 4 read 2 ns after phase 2 falls, with the converter switch open, and their shift from the read before it opens: what the converter's own sampling must cancel (R-3).
The run was ``signoff sim records/hinro_records.toml gain_open --corner tt_025C_1v80 --samples 0 -j 1 --out /tmp/w/records/run11_gain_open_tt_025C_1v80``, 88 s on 1 cores.

.. list-table::
   :header-rows: 1

   * - gain
     - err_pct
     - offset_mv
     - gain_shift_pct
     - offset_shift_mv
   * - 4.1951
     - 4.8777
     - 0.0069082
     - 5.1767
     - 0.00077477

14. gain_open at ss_085C_1v71
=============================

The same read at the slow, hot corner.
The run was ``signoff sim records/hinro_records.toml gain_open --corner ss_085C_1v71 --samples 0 -j 1 --out /tmp/w/records/run12_gain_open_ss_085C_1v71``, 87 s on 1 cores.

.. list-table::
   :header-rows: 1

   * - gain
     - err_pct
     - offset_mv
     - gain_shift_pct
     - offset_shift_mv
   * - 4.1682
     - 4.2058
     - 0.018766
     - 4.5412
     - 0.0017935

15. gain_open at ff_000C_1v89
=============================

The same read at the fast, cold corner.
The run was ``signoff sim records/hinro_records.toml gain_open --corner ff_000C_1v89 --samples 0 -j 1 --out /tmp/w/records/run13_gain_open_ff_000C_1v89``, 84 s on 1 cores.

.. list-table::
   :header-rows: 1

   * - gain
     - err_pct
     - offset_mv
     - gain_shift_pct
     - offset_shift_mv
   * - 4.2333
     - 5.8336
     - 0.0035927
     - 6.1444
     - -0.0013074

16. gain_open at ss_000C_1v71
=============================

The same read at the slow, cold corner.
The run was ``signoff sim records/hinro_records.toml gain_open --corner ss_000C_1v71 --samples 0 -j 1 --out /tmp/w/records/run14_gain_open_ss_000C_1v71``, 79 s on 1 cores.

.. list-table::
   :header-rows: 1

   * - gain
     - err_pct
     - offset_mv
     - gain_shift_pct
     - offset_shift_mv
   * - 4.1367
     - 3.4175
     - 0.0008845
     - 3.6814
     - 0.0028546

17. Crossings
=============

Each block's shortest bench is run once at each crossing of the
specification's ranges that the four sign-off corners leave out. Each table
gives the figures and what the sign-off found against the locked rows.

17.1 ff_085C_1v71
-----------------

Fast devices, hot, low supply, low passives. The runs were:

- ``signoff sim records/hinro_records.toml dcgain --corner ff_085C_1v71 --samples 0 -j 1 --out /tmp/w/records/crossing_dcgain_ff_085C_1v71``, 57 s
- ``signoff sim records/hinro_records.toml pm_cmfb --corner ff_085C_1v71 --samples 0 -j 1 --out /tmp/w/records/crossing_pm_cmfb_ff_085C_1v71``, 48 s
- ``signoff sim records/hinro_records.toml pm_diff --corner ff_085C_1v71 --samples 0 -j 1 --out /tmp/w/records/crossing_pm_diff_ff_085C_1v71``, 48 s
- ``signoff sim records/hinro_records.toml gain --corner ff_085C_1v71 --samples 0 -j 1 --out /tmp/w/records/crossing_gain_ff_085C_1v71``, 111 s
- ``signoff sim records/hinro_records.toml func --corner ff_085C_1v71 --samples 0 -j 1 --out /tmp/w/records/crossing_func_ff_085C_1v71``, 156 s

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Figures
     - Locked rows
   * - core
     - dcgain
     - vocm_err_mv 2.3346, a0_db 68.703, a_swing_db 65.814
     - dc_gain met on the schematic: 68.7026 dB (at least 60)
   * - core
     - pm_cmfb
     - vocm_err_mv 0.53921, pm_deg 99.906, ugf_mhz 34.055
     - pm_cmfb met on the schematic: 99.9058 deg (at least 45)
   * - loop
     - pm_diff
     - vocm_err_mv 2.3346, pm_deg 75.71, ugf_mhz 162.28
     - pm_diff_g1 met on the schematic: 75.71 deg (at least 60)
   * - sampling network and clocks
     - gain
     - gain 3.9853, err_pct 0.36816, offset_mv 0.030516
     - gain_err_g4 met on the schematic: 0.36816 % (at most 1)
   * - whole amplifier
     - func
     - err_pct 0.20571
     - function_tt met on the schematic: 0.205711 % (at most 1.5); function met on the schematic: 0.205711 % (at most 1.5)

17.2 ss_000C_1v71_rclow
-----------------------

Slow devices, cold, low supply, low passives. The runs were:

- ``signoff sim records/hinro_records.toml dcgain --corner ss_000C_1v71_rclow --samples 0 -j 1 --out /tmp/w/records/crossing_dcgain_ss_000C_1v71_rclow``, 59 s
- ``signoff sim records/hinro_records.toml pm_cmfb --corner ss_000C_1v71_rclow --samples 0 -j 1 --out /tmp/w/records/crossing_pm_cmfb_ss_000C_1v71_rclow``, 49 s
- ``signoff sim records/hinro_records.toml pm_diff --corner ss_000C_1v71_rclow --samples 0 -j 1 --out /tmp/w/records/crossing_pm_diff_ss_000C_1v71_rclow``, 49 s
- ``signoff sim records/hinro_records.toml gain --corner ss_000C_1v71_rclow --samples 0 -j 1 --out /tmp/w/records/crossing_gain_ss_000C_1v71_rclow``, 98 s
- ``signoff sim records/hinro_records.toml func --corner ss_000C_1v71_rclow --samples 0 -j 1 --out /tmp/w/records/crossing_func_ss_000C_1v71_rclow``, 157 s

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Figures
     - Locked rows
   * - core
     - dcgain
     - vocm_err_mv 2.0508, a0_db 70.109, a_swing_db 68.866
     - dc_gain met on the schematic: 70.1086 dB (at least 60)
   * - core
     - pm_cmfb
     - vocm_err_mv 1.7337, pm_deg 100.39, ugf_mhz 38.386
     - pm_cmfb met on the schematic: 100.389 deg (at least 45)
   * - loop
     - pm_diff
     - vocm_err_mv 2.0508, pm_deg 76.239, ugf_mhz 197.04
     - pm_diff_g1 met on the schematic: 76.2391 deg (at least 60)
   * - sampling network and clocks
     - gain
     - gain 3.988, err_pct 0.29964, offset_mv -0.0034364
     - gain_err_g4 met on the schematic: 0.299645 % (at most 1)
   * - whole amplifier
     - func
     - err_pct 0.16323
     - function_tt met on the schematic: 0.163228 % (at most 1.5); function met on the schematic: 0.163228 % (at most 1.5)

17.3 ff_000C_1v89_rchigh
------------------------

Fast devices, cold, high supply, high passives. The runs were:

- ``signoff sim records/hinro_records.toml dcgain --corner ff_000C_1v89_rchigh --samples 0 -j 1 --out /tmp/w/records/crossing_dcgain_ff_000C_1v89_rchigh``, 64 s
- ``signoff sim records/hinro_records.toml pm_cmfb --corner ff_000C_1v89_rchigh --samples 0 -j 1 --out /tmp/w/records/crossing_pm_cmfb_ff_000C_1v89_rchigh``, 48 s
- ``signoff sim records/hinro_records.toml pm_diff --corner ff_000C_1v89_rchigh --samples 0 -j 1 --out /tmp/w/records/crossing_pm_diff_ff_000C_1v89_rchigh``, 47 s
- ``signoff sim records/hinro_records.toml gain --corner ff_000C_1v89_rchigh --samples 0 -j 1 --out /tmp/w/records/crossing_gain_ff_000C_1v89_rchigh``, 81 s
- ``signoff sim records/hinro_records.toml func --corner ff_000C_1v89_rchigh --samples 0 -j 1 --out /tmp/w/records/crossing_func_ff_000C_1v89_rchigh``, 160 s

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Figures
     - Locked rows
   * - core
     - dcgain
     - vocm_err_mv 2.2616, a0_db 71.243, a_swing_db 70.043
     - dc_gain met on the schematic: 71.2426 dB (at least 60)
   * - core
     - pm_cmfb
     - vocm_err_mv 1.3886, pm_deg 99.136, ugf_mhz 38.671
     - pm_cmfb met on the schematic: 99.1356 deg (at least 45)
   * - loop
     - pm_diff
     - vocm_err_mv 2.2616, pm_deg 75.875, ugf_mhz 180.29
     - pm_diff_g1 met on the schematic: 75.8753 deg (at least 60)
   * - sampling network and clocks
     - gain
     - gain 3.9901, err_pct 0.24823, offset_mv 0.0036421
     - gain_err_g4 met on the schematic: 0.248234 % (at most 1)
   * - whole amplifier
     - func
     - err_pct 0.13859
     - function_tt met on the schematic: 0.138586 % (at most 1.5); function met on the schematic: 0.138586 % (at most 1.5)

18. Bench times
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
     - 966
     - 3
   * - mismatch
     - extracted
     - 2092
     - 3
   * - settle
     - schematic
     - 84
     - 4
   * - settle
     - extracted
     - 191
     - 4
   * - gain
     - schematic
     - 51
     - 4
   * - gain
     - extracted
     - 91
     - 4
   * - dcgain
     - schematic
     - 25
     - 4
   * - dcgain
     - extracted
     - 60
     - 4
   * - pm_diff
     - schematic
     - 20
     - 4
   * - pm_diff
     - extracted
     - 52
     - 4
   * - pm_cmfb
     - schematic
     - 21
     - 4
   * - pm_cmfb
     - extracted
     - 56
     - 4
   * - idd
     - schematic
     - 64
     - 4
   * - idd
     - extracted
     - 119
     - 4
   * - func
     - schematic
     - 79
     - 4
   * - func
     - extracted
     - 152
     - 4
   * - startup
     - schematic
     - 149
     - 4
   * - startup
     - extracted
     - 285
     - 4
   * - cp
     - schematic
     - 22
     - 4
   * - cp
     - extracted
     - 47
     - 4
   * - model
     - schematic
     - 125
     - 4
   * - model
     - extracted
     - 226
     - 4
