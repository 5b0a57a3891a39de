=================
Hinro run records
=================

This file is written by tools/records.py (``make records``), which runs each
bench below through the sign-off's simulation (``signoff sim``), several
commands at once on at most 8 cores in all. Unless a run says
otherwise, the OTA core, the sampling network and the clock generator are
simulated as drawn and extracted (build/layout/CELL/CELL.mag, wiring
capacitance) and the controller from its netlist. The runs take too long
or are too narrow for CI, so
their results are kept here. A run that failed is listed with its message.
The sign-off's row lines read "met on the schematic" for every run here;
the cells each run took from their netlists are those its last line names
("Schematic of ..."), and in the runs of the extracted leaves only
hinro_ctrl is among them.

1. Schematic and extracted leaves at the 5 corners
==================================================

Each bench of the sign-off runs at its rows' corners twice: with the leaves'
schematics (``--schematic``) and with the leaves extracted, as CI runs it; cp,
which no row reads, and idd run at every sign-off corner. The
mismatch rows are 30 seeds of settle at ss_000C_1v71, each time on both
netlists. Each table gives the figures the bench printed and what the
sign-off found against the locked rows.

1.1 mismatch
------------

Schematic: ``signoff sim signoff/hinro.toml settle --corner ss_000C_1v71 --samples 30 --schematic -j 3 --out build/records/mismatch_schematic``, 612 s on 3 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - err_pct
     - sat_margin_mv
     - vout_min_v
   * - ss_000C_1v71
     - 0.0015057
     - 90.614
     - 0.69634
   * - ss_000C_1v71 mismatch
     - 0.00033968 to 0.0023635
     - 76.51 to 97.439
     - 0.68454 to 0.70401

- settle_g4: met on the schematic: 0.0015057 % (at most 0.1)
- mc_settle: met on the schematic: 0.00236354 % (at most 0.1) at ss_000C_1v71 sample 29; 30 values from 0.00033968 to 0.0023635
- mc_saturation: met on the schematic: 76.5095 mV (at least 0) at ss_000C_1v71 sample 5; 30 values from 76.51 to 97.439

Extracted: ``signoff sim signoff/hinro.toml settle --corner ss_000C_1v71 --samples 30 -j 3 --out build/records/mismatch_extracted``, 1505 s on 3 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - err_pct
     - sat_margin_mv
     - vout_min_v
   * - ss_000C_1v71
     - 0.0036577
     - 91.797
     - 0.69835
   * - ss_000C_1v71 mismatch
     - 0.0014649 to 0.006979
     - 68.88 to 97.894
     - 0.69044 to 0.70362

- settle_g4: met on the schematic: 0.00365774 % (at most 0.1)
- mc_settle: met on the schematic: 0.00697898 % (at most 0.1) at ss_000C_1v71 sample 19; 30 values from 0.0014649 to 0.006979
- mc_saturation: met on the schematic: 68.8799 mV (at least 0) at ss_000C_1v71 sample 19; 30 values from 68.88 to 97.894

1.2 settle
----------

Schematic: ``signoff sim signoff/hinro.toml settle --samples 0 --schematic -j 4 --out build/records/settle_schematic``, 122 s on 4 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - err_pct
     - sat_margin_mv
     - vout_min_v
   * - tt_025C_1v80
     - 0.0011824
     - 93.539
     - 0.69476
   * - ss_085C_1v71
     - 0.0018548
     - 82.058
     - 0.69639
   * - ff_000C_1v89
     - 0.0005994
     - 85.333
     - 0.63046
   * - ss_000C_1v71
     - 0.0015057
     - 90.614
     - 0.69634
   * - ss_085C_1v71_rclow
     - 0.0018689
     - 83.176
     - 0.69687

- settle_g4: met on the schematic: 0.00186894 % (at most 0.1) at ss_085C_1v71_rclow; 5 values from 0.0005994 to 0.0018689

Extracted: ``signoff sim signoff/hinro.toml settle --samples 0 -j 4 --out build/records/settle_extracted``, 267 s on 4 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - err_pct
     - sat_margin_mv
     - vout_min_v
   * - tt_025C_1v80
     - 0.0033433
     - 97.24
     - 0.69917
   * - ss_085C_1v71
     - 0.0040978
     - 83.082
     - 0.69874
   * - ff_000C_1v89
     - 0.0023423
     - 87.525
     - 0.69968
   * - ss_000C_1v71
     - 0.0036577
     - 91.797
     - 0.69835
   * - ss_085C_1v71_rclow
     - 0.0043968
     - 84.377
     - 0.69953

- settle_g4: met on the schematic: 0.00439677 % (at most 0.1) at ss_085C_1v71_rclow; 5 values from 0.0023423 to 0.0043968

1.3 gain
--------

Schematic: ``signoff sim signoff/hinro.toml gain --samples 0 --schematic -j 4 --out build/records/gain_schematic``, 55 s on 4 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - gain
     - err_pct
     - offset_mv
   * - tt_025C_1v80
     - 3.9931
     - 0.17234
     - -0.019484
   * - ss_085C_1v71
     - 3.9918
     - 0.20494
     - -0.012949
   * - ff_000C_1v89
     - 3.9932
     - 0.16922
     - -0.017826
   * - ss_000C_1v71
     - 3.9937
     - 0.15768
     - -0.013256
   * - ss_085C_1v71_rclow
     - 3.9906
     - 0.23537
     - -0.026545

- gain_err_g4: met on the schematic: 0.23537 % (at most 1) at ss_085C_1v71_rclow; 5 values from 0.15768 to 0.23537

Extracted: ``signoff sim signoff/hinro.toml gain --samples 0 -j 4 --out build/records/gain_extracted``, 163 s on 4 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - gain
     - err_pct
     - offset_mv
   * - tt_025C_1v80
     - 3.9909
     - 0.22681
     - -0.11166
   * - ss_085C_1v71
     - 3.9896
     - 0.26008
     - -0.10778
   * - ff_000C_1v89
     - 3.9908
     - 0.22888
     - -0.24994
   * - ss_000C_1v71
     - 3.9917
     - 0.20839
     - -0.041253
   * - ss_085C_1v71_rclow
     - 3.9881
     - 0.29824
     - -0.13984

- gain_err_g4: met on the schematic: 0.298245 % (at most 1) at ss_085C_1v71_rclow; 5 values from 0.20839 to 0.29824

1.4 dcgain
----------

Schematic: ``signoff sim signoff/hinro.toml dcgain --samples 0 --schematic -j 4 --out build/records/dcgain_schematic``, 69 s on 4 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - vocm_err_mv
     - a0_db
     - a_swing_db
   * - tt_025C_1v80
     - 0.48885
     - 71.824
     - 69.96
   * - ss_085C_1v71
     - 0.22381
     - 69.783
     - 65.819
   * - ff_000C_1v89
     - 0.92857
     - 72.713
     - 71.267
   * - ss_000C_1v71
     - 0.22381
     - 71.885
     - 70.398
   * - ss_085C_1v71_rclow
     - 0.37944
     - 69.587
     - 65.639

- dc_gain: met on the schematic: 69.5865 dB (at least 60) at ss_085C_1v71_rclow; 5 values from 69.587 to 72.713

Extracted: ``signoff sim signoff/hinro.toml dcgain --samples 0 -j 4 --out build/records/dcgain_extracted``, 260 s on 4 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - vocm_err_mv
     - a0_db
     - a_swing_db
   * - tt_025C_1v80
     - 2.4868
     - 70.274
     - 68.664
   * - ss_085C_1v71
     - 2.1873
     - 68.662
     - 65.091
   * - ff_000C_1v89
     - 3.1002
     - 70.821
     - 69.615
   * - ss_000C_1v71
     - 2.0713
     - 70.517
     - 69.225
   * - ss_085C_1v71_rclow
     - 2.589
     - 68.29
     - 64.78

- dc_gain: met: 68.2898 dB (at least 60) at ss_085C_1v71_rclow; 5 values from 68.29 to 70.821

1.5 pm_diff
-----------

Schematic: ``signoff sim signoff/hinro.toml pm_diff --samples 0 --schematic -j 4 --out build/records/pm_diff_schematic``, 44 s on 4 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - vocm_err_mv
     - pm_deg
     - ugf_mhz
   * - tt_025C_1v80
     - 0.48885
     - 75.731
     - 214.51
   * - ss_085C_1v71
     - 0.22381
     - 79.627
     - 187.55
   * - ff_000C_1v89
     - 0.92857
     - 73.11
     - 236.56
   * - ss_000C_1v71
     - 0.22381
     - 79.832
     - 236.95
   * - ss_085C_1v71_rclow
     - 0.37944
     - 76.381
     - 201.89

- pm_diff_g1: met on the schematic: 73.1102 deg (at least 60) at ff_000C_1v89; 5 values from 73.11 to 79.832

Extracted: ``signoff sim signoff/hinro.toml pm_diff --samples 0 -j 4 --out build/records/pm_diff_extracted``, 160 s on 4 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - vocm_err_mv
     - pm_deg
     - ugf_mhz
   * - tt_025C_1v80
     - 2.4868
     - 75.213
     - 173.11
   * - ss_085C_1v71
     - 2.1873
     - 77.345
     - 150.25
   * - ff_000C_1v89
     - 3.1002
     - 73.762
     - 189.88
   * - ss_000C_1v71
     - 2.0713
     - 76.833
     - 184.86
   * - ss_085C_1v71_rclow
     - 2.589
     - 74.927
     - 158.45

- pm_diff_g1: met: 73.7621 deg (at least 60) at ff_000C_1v89; 5 values from 73.762 to 77.345

1.6 pm_cmfb
-----------

Schematic: ``signoff sim signoff/hinro.toml pm_cmfb --samples 0 --schematic -j 4 --out build/records/pm_cmfb_schematic``, 44 s on 4 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - vocm_err_mv
     - pm_deg
     - ugf_mhz
   * - tt_025C_1v80
     - -0.19764
     - 95.804
     - 43.014
   * - ss_085C_1v71
     - -0.4093
     - 95.781
     - 38.058
   * - ff_000C_1v89
     - -0.056661
     - 96.423
     - 45.597
   * - ss_000C_1v71
     - -0.086751
     - 97.673
     - 44.43
   * - ss_085C_1v71_rclow
     - -0.32074
     - 95.307
     - 39.796

- pm_cmfb: met on the schematic: 95.3074 deg (at least 45) at ss_085C_1v71_rclow; 5 values from 95.307 to 97.673

Extracted: ``signoff sim signoff/hinro.toml pm_cmfb --samples 0 -j 4 --out build/records/pm_cmfb_extracted``, 160 s on 4 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - vocm_err_mv
     - pm_deg
     - ugf_mhz
   * - tt_025C_1v80
     - 2.0315
     - 100.67
     - 33.352
   * - ss_085C_1v71
     - 1.7376
     - 99.781
     - 29.607
   * - ff_000C_1v89
     - 2.4762
     - 102.07
     - 35.218
   * - ss_000C_1v71
     - 1.8685
     - 101.16
     - 34.544
   * - ss_085C_1v71_rclow
     - 2.1351
     - 100.79
     - 29.768

- pm_cmfb: met: 99.7805 deg (at least 45) at ss_085C_1v71; 5 values from 99.781 to 102.07

1.7 idd
-------

Schematic: ``signoff sim signoff/hinro.toml idd --samples 0 --corner tt_025C_1v80,ss_085C_1v71,ff_000C_1v89,ss_000C_1v71,ss_085C_1v71_rclow --schematic -j 4 --out build/records/idd_schematic``, 87 s on 4 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - isupply
     - idd_ma
     - qvocm
     - ivocm_ua
   * - tt_025C_1v80
     - -0.00052949
     - 0.52949
     - 1.3511e-13
     - -0.13511
   * - ss_085C_1v71
     - -0.00053002
     - 0.53002
     - 2.9649e-14
     - -0.029649
   * - ff_000C_1v89
     - -0.00052958
     - 0.52958
     - 1.6168e-13
     - -0.16168
   * - ss_000C_1v71
     - -0.00052844
     - 0.52844
     - -1.5467e-13
     - 0.15467
   * - ss_085C_1v71_rclow
     - -0.00052997
     - 0.52997
     - 1.0316e-13
     - -0.10316

- idd_tt: met on the schematic: 0.530015 mA (at most 1.1) at ss_085C_1v71; 5 values from 0.52844 to 0.53002

Extracted: ``signoff sim signoff/hinro.toml idd --samples 0 --corner tt_025C_1v80,ss_085C_1v71,ff_000C_1v89,ss_000C_1v71,ss_085C_1v71_rclow -j 4 --out build/records/idd_extracted``, 247 s on 4 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - isupply
     - idd_ma
     - qvocm
     - ivocm_ua
   * - tt_025C_1v80
     - -0.00054147
     - 0.54147
     - 1.7259e-13
     - -0.17259
   * - ss_085C_1v71
     - -0.00053968
     - 0.53968
     - 7.1613e-13
     - -0.71613
   * - ff_000C_1v89
     - -0.00054407
     - 0.54407
     - 2.2465e-13
     - -0.22465
   * - ss_000C_1v71
     - -0.00053799
     - 0.53799
     - -1.3762e-13
     - 0.13762
   * - ss_085C_1v71_rclow
     - -0.00053959
     - 0.53959
     - 1.8455e-13
     - -0.18455

- idd_tt: met on the schematic: 0.544071 mA (at most 1.1) at ff_000C_1v89; 5 values from 0.53799 to 0.54407

1.8 func
--------

Schematic: ``signoff sim signoff/hinro.toml func --samples 0 --schematic -j 4 --out build/records/func_schematic``, 117 s on 4 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - supply
     - p1_fall
     - p1d_fall
     - p2_rise
     - p1d_delay_ns
     - p2_gap_ns
     - err_pct
   * - tt_025C_1v80
     - 1.8
     - 4.4828e-07
     - 4.4919e-07
     - 4.5133e-07
     - 0.9187
     - 2.1377
     - 0.092927
   * - ss_085C_1v71
     - 1.71
     - 4.4834e-07
     - 4.4954e-07
     - 4.5143e-07
     - 1.1994
     - 1.8844
     - 0.11441
   * - ff_000C_1v89
     - 1.89
     - 4.4822e-07
     - 4.4894e-07
     - 4.5127e-07
     - 0.7163
     - 2.3252
     - 0.08898
   * - ss_000C_1v71
     - 1.71
     - 4.4835e-07
     - 4.4953e-07
     - 4.5142e-07
     - 1.171
     - 1.8981
     - 0.082455
   * - ss_085C_1v71_rclow
     - 1.71
     - 4.4834e-07
     - 4.4954e-07
     - 4.5143e-07
     - 1.2002
     - 1.8843
     - 0.12746

- function_tt: met on the schematic: 0.0929273 % (at most 1.5)
- function: met on the schematic: 0.127456 % (at most 1.5) at ss_085C_1v71_rclow; 5 values from 0.082455 to 0.12746
- p1d_delay: met on the schematic: 0.7163 ns (at least 0.5) at ff_000C_1v89; 5 values from 0.7163 to 1.2002
- p2_gap: met on the schematic: 1.8843 ns (at least 0.5) at ss_085C_1v71_rclow; 5 values from 1.8843 to 2.3252

Extracted: ``signoff sim signoff/hinro.toml func --samples 0 -j 4 --out build/records/func_extracted``, 239 s on 4 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - supply
     - p1_fall
     - p1d_fall
     - p2_rise
     - p1d_delay_ns
     - p2_gap_ns
     - err_pct
   * - tt_025C_1v80
     - 1.8
     - 4.4849e-07
     - 4.4989e-07
     - 4.5158e-07
     - 1.3963
     - 1.693
     - 0.12153
   * - ss_085C_1v71
     - 1.71
     - 4.4862e-07
     - 4.5044e-07
     - 4.5175e-07
     - 1.8199
     - 1.3018
     - 0.1421
   * - ff_000C_1v89
     - 1.89
     - 4.484e-07
     - 4.4948e-07
     - 4.5147e-07
     - 1.079
     - 1.994
     - 0.13859
   * - ss_000C_1v71
     - 1.71
     - 4.4864e-07
     - 4.5046e-07
     - 4.5175e-07
     - 1.8252
     - 1.2897
     - 0.10544
   * - ss_085C_1v71_rclow
     - 1.71
     - 4.4862e-07
     - 4.5044e-07
     - 4.5175e-07
     - 1.8205
     - 1.3024
     - 0.16131

- function_tt: met on the schematic: 0.121526 % (at most 1.5)
- function: met on the schematic: 0.161315 % (at most 1.5) at ss_085C_1v71_rclow; 5 values from 0.10544 to 0.16131
- p1d_delay: met on the schematic: 1.079 ns (at least 0.5) at ff_000C_1v89; 5 values from 1.079 to 1.8252
- p2_gap: met on the schematic: 1.2897 ns (at least 0.5) at ss_000C_1v71; 5 values from 1.2897 to 1.994

1.9 startup
-----------

Schematic: ``signoff sim signoff/hinro.toml startup --samples 0 --schematic -j 4 --out build/records/startup_schematic``, 331 s on 4 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - tenth
     - settled
     - err_pct
   * - tt_025C_1v80
     - 0.29988
     - 0.29988
     - 7.1512e-05
   * - ss_085C_1v71
     - 0.29985
     - 0.29985
     - 0.00013489
   * - ff_000C_1v89
     - 0.29988
     - 0.29988
     - 6.1686e-05
   * - ss_000C_1v71
     - 0.29987
     - 0.29987
     - 0.00040679
   * - ss_085C_1v71_rclow
     - 0.29983
     - 0.29983
     - 5.8091e-05

- startup: met on the schematic: 0.000406794 % (at most 0.1) at ss_000C_1v71; 5 values from 5.8091e-05 to 0.00040679

Extracted: ``signoff sim signoff/hinro.toml startup --samples 0 -j 4 --out build/records/startup_extracted``, 711 s on 4 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - tenth
     - settled
     - err_pct
   * - tt_025C_1v80
     - 0.29981
     - 0.29981
     - 0.0001841
   * - ss_085C_1v71
     - 0.29978
     - 0.29978
     - 0.00028911
   * - ff_000C_1v89
     - 0.29977
     - 0.29977
     - 5.0983e-05
   * - ss_000C_1v71
     - 0.29982
     - 0.29983
     - 0.00066542
   * - ss_085C_1v71_rclow
     - 0.29975
     - 0.29975
     - 8.7226e-05

- startup: met on the schematic: 0.000665416 % (at most 0.1) at ss_000C_1v71; 5 values from 5.0983e-05 to 0.00066542

1.10 cp
-------

Schematic: ``signoff sim signoff/hinro.toml cp --samples 0 --corner tt_025C_1v80,ss_085C_1v71,ff_000C_1v89,ss_000C_1v71,ss_085C_1v71_rclow --schematic -j 4 --out build/records/cp_schematic``, 46 s on 4 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - units_ff
     - cp_ff
   * - tt_025C_1v80
     - 1490
     - 345.3
   * - ss_085C_1v71
     - 1694.2
     - 341.97
   * - ff_000C_1v89
     - 1300.1
     - 344.21
   * - ss_000C_1v71
     - 1694.2
     - 352.48
   * - ss_085C_1v71_rclow
     - 1300.1
     - 333.07

- summing_node_cp: missed on the schematic: 352.477 fF (at most 350) at ss_000C_1v71; 5 values from 333.07 to 352.48, 1 outside

Extracted: ``signoff sim signoff/hinro.toml cp --samples 0 --corner tt_025C_1v80,ss_085C_1v71,ff_000C_1v89,ss_000C_1v71,ss_085C_1v71_rclow -j 4 --out build/records/cp_extracted``, 139 s on 4 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - units_ff
     - cp_ff
   * - tt_025C_1v80
     - 1490
     - 494.72
   * - ss_085C_1v71
     - 1694.2
     - 492.48
   * - ff_000C_1v89
     - 1300.1
     - 492.54
   * - ss_000C_1v71
     - 1694.2
     - 502.5
   * - ss_085C_1v71_rclow
     - 1300.1
     - 481.94

- summing_node_cp: missed: 502.502 fF (at most 350) at ss_000C_1v71; 5 values from 481.94 to 502.5, 5 outside

1.11 model
----------

Schematic: ``signoff sim signoff/hinro.toml model --samples 0 --schematic -j 4 --out build/records/model_schematic``, 166 s on 4 cores.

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
     - 8.9267e-06
     - 0.00019567
     - 0.00018674
     - 0.030521
     - 0.0048928
     - 116.29
     - 22.73
     - 118.5
     - 93.214
     - 0.20098
     - 0.021423
   * - ss_085C_1v71
     - 0.00027609
     - 0.00055156
     - 0.00027547
     - 0.044341
     - 0.010099
     - 122.4
     - 23.507
     - 124.63
     - 84.435
     - 0.25936
     - 0.021423
   * - ff_000C_1v89
     - 5.6937e-07
     - 0.00015412
     - 0.00015355
     - 0.068666
     - 0.0082511
     - 117.93
     - 23.155
     - 120.18
     - 96.182
     - 0.18162
     - 0.021423
   * - ss_000C_1v71
     - 2.7059e-05
     - 3.6251e-05
     - 9.1921e-06
     - 0.033447
     - 0.0010651
     - 110.93
     - 20.515
     - 112.81
     - 95.638
     - 0.19323
     - 0.021423
   * - ss_085C_1v71_rclow
     - 2.7936e-05
     - 0.00044858
     - 0.00042064
     - 0.083324
     - 0.013999
     - 138.77
     - 26.536
     - 141.28
     - 83.836
     - 0.26207
     - 0.021423

- noise_in_g4: met on the schematic: 138.77 uV (at most 150) at ss_085C_1v71_rclow; 5 values from 110.93 to 138.77
- model_agree: met on the schematic: 0.000420644 % (at most 0.02) at ss_085C_1v71_rclow; 5 values from 9.1921e-06 to 0.00042064
- sfdr_model: met on the schematic: 83.8357 dB (at least 66) at ss_085C_1v71_rclow; 5 values from 83.836 to 96.182
- agree_01pct: met on the schematic: 0.0139994 % (at most 0.02) at ss_085C_1v71_rclow; 5 values from 0.0010651 to 0.013999

Extracted: ``signoff sim signoff/hinro.toml model --samples 0 -j 4 --out build/records/model_extracted``, 445 s on 4 cores.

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
     - 0.00010995
     - 0.0010059
     - 0.00089593
     - 0.080556
     - 0.0063136
     - 116.57
     - 22.743
     - 118.77
     - 92.546
     - 0.25829
     - 0.021423
   * - ss_085C_1v71
     - 0.0016803
     - 0.0011781
     - 0.00050221
     - 0.046218
     - 0.00011429
     - 120.87
     - 23.52
     - 123.14
     - 83.862
     - 0.31588
     - 0.021423
   * - ff_000C_1v89
     - 1.428e-05
     - 0.0010384
     - 0.0010241
     - 0.079841
     - 0.0069587
     - 119.38
     - 23.169
     - 121.61
     - 95.454
     - 0.2414
     - 0.021423
   * - ss_000C_1v71
     - 0.00023276
     - 0.00063956
     - 0.0004068
     - 0.11783
     - 0.0092233
     - 108.78
     - 20.527
     - 110.7
     - 94.985
     - 0.25101
     - 0.021423
   * - ss_085C_1v71_rclow
     - 0.00034769
     - 0.0014403
     - 0.0010927
     - 0.025268
     - 0.0017617
     - 137.99
     - 26.554
     - 140.52
     - 83.169
     - 0.32961
     - 0.021423

- noise_in_g4: met on the schematic: 137.985 uV (at most 150) at ss_085C_1v71_rclow; 5 values from 108.78 to 137.99
- model_agree: met on the schematic: 0.00109266 % (at most 0.02) at ss_085C_1v71_rclow; 5 values from 0.0004068 to 0.0010927
- sfdr_model: met on the schematic: 83.1693 dB (at least 66) at ss_085C_1v71_rclow; 5 values from 83.169 to 95.454
- agree_01pct: met on the schematic: 0.0092233 % (at most 0.02) at ss_000C_1v71; 5 values from 0.00011429 to 0.0092233

2. pm_sweep at tt_025C_1v80
===========================

Differential loop at gain 1 with the converter switch as a resistor from a short to 1 kOhm (DR-2).
The run was ``signoff sim records/hinro_records.toml pm_sweep --corner tt_025C_1v80 --samples 0 --at rswitch=0.01,100,300,1000 -j 1 --out build/records/run0_pm_sweep_tt_025C_1v80``, 327 s on 1 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - vocm_err_mv
     - pm_deg
     - ugf_mhz
   * - rswitch=0.01
     - 2.4044
     - 70.574
     - 182.63
   * - rswitch=100.0
     - 2.4195
     - 73.158
     - 183.12
   * - rswitch=300.0
     - 2.4284
     - 77.579
     - 188.43
   * - rswitch=1000.0
     - 2.4173
     - 79.558
     - 240.16

3. pm_sweep at ss_000C_1v71
===========================

The same sweep at the slow, cold corner.
The run was ``signoff sim records/hinro_records.toml pm_sweep --corner ss_000C_1v71 --samples 0 --at rswitch=0.01,100,300,1000 -j 1 --out build/records/run1_pm_sweep_ss_000C_1v71``, 330 s on 1 cores.

.. list-table::
   :header-rows: 1

   * - condition
     - vocm_err_mv
     - pm_deg
     - ugf_mhz
   * - rswitch=0.01
     - 1.9244
     - 66.267
     - 184.04
   * - rswitch=100.0
     - 1.9481
     - 69.418
     - 184.45
   * - rswitch=300.0
     - 1.9737
     - 74.556
     - 191.19
   * - rswitch=1000.0
     - 1.9936
     - 74.46
     - 252.36

4. cm_kick at ff_000C_1v89
==========================

A common-mode charge kick on the outputs in phase 1 at the fast, cold corner (DR-5).
The run was ``signoff sim records/hinro_records.toml cm_kick --corner ff_000C_1v89 --samples 0 -j 1 --out build/records/run2_cm_kick_ff_000C_1v89``, 554 s on 1 cores.

.. list-table::
   :header-rows: 1

   * - cm_peak_mv
     - cm_settle_ns
     - cm_overshoot_pct
     - cm_baseline_mv
   * - 15.772
     - 5.2
     - 5.8757
     - 0.00017562

5. servo_kick at ff_000C_1v89
=============================

A 20 fC kick on the CMFB servo's vcmb in a held phase 1, fast and cold: undershoot shows the servo loop's margin.
The run was ``signoff sim records/hinro_records.toml servo_kick --corner ff_000C_1v89 --samples 0 -j 1 --out build/records/run3_servo_kick_ff_000C_1v89``, 189 s on 1 cores.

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
     - 1.0216e-06
     - 7.6735
     - 0
     - 21.644

6. servo_kick at ss_000C_1v71
=============================

The same kick at the slow, cold corner.
The run was ``signoff sim records/hinro_records.toml servo_kick --corner ss_000C_1v71 --samples 0 -j 1 --out build/records/run4_servo_kick_ss_000C_1v71``, 187 s on 1 cores.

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
     - 0.58414
     - 1.015e-06
     - 6.6493
     - 3.0259
     - 14.953

7. servo_kick at tt_025C_1v80
=============================

The same kick at the typical corner.
The run was ``signoff sim records/hinro_records.toml servo_kick --corner tt_025C_1v80 --samples 0 -j 1 --out build/records/run5_servo_kick_tt_025C_1v80``, 197 s on 1 cores.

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
     - 1.0199e-06
     - 7.2656
     - 0
     - 19.91

8. servo_kick at ss_085C_1v71
=============================

The same kick at the slow, hot corner.
The run was ``signoff sim records/hinro_records.toml servo_kick --corner ss_085C_1v71 --samples 0 -j 1 --out build/records/run6_servo_kick_ss_085C_1v71``, 205 s on 1 cores.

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
     - 0.72942
     - 1.0211e-06
     - 7.01
     - 2.3809
     - 21.079

9. servo_kick at ss_085C_1v71_rclow
===================================

The same kick at the slow, hot corner with the kit's low resistor and capacitor corner.
The run was ``signoff sim records/hinro_records.toml servo_kick --corner ss_085C_1v71_rclow --samples 0 -j 1 --out build/records/run7_servo_kick_ss_085C_1v71_rclow``, 207 s on 1 cores.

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
     - 0.72946
     - 1.0201e-06
     - 8.5976
     - 1.2969
     - 20.082

10. servo_gain at tt_025C_1v80
==============================

The CMFB servo's vcmb and the output CM after the gain code changes from 4 to 1 and back, clocked, at the typical corner (R-11).
The run was ``signoff sim records/hinro_records.toml servo_gain --corner tt_025C_1v80 --samples 0 -j 1 --out build/records/run8_servo_gain_tt_025C_1v80``, 435 s on 1 cores.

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
     - 0.0022808
     - 0.0023002
     - 0.45837
     - -0.071017
     - 0.70226
     - 0
     - -0.002174
     - 0.0022697
     - -0.4593
     - 0.081117
     - 2.1653
     - 0

11. servo_gain at ss_085C_1v71
==============================

The same code changes at the slow, hot corner.
The run was ``signoff sim records/hinro_records.toml servo_gain --corner ss_085C_1v71 --samples 0 -j 1 --out build/records/run9_servo_gain_ss_085C_1v71``, 456 s on 1 cores.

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
     - 0.0011714
     - 0.0011714
     - 0.44375
     - -0.11265
     - 1.3805
     - 1
     - -1.3538e-05
     - 0.00093358
     - -0.45305
     - 0.12297
     - 0.05892
     - 1

12. servo_gain at ff_000C_1v89
==============================

The same code changes at the fast, cold corner.
The run was ``signoff sim records/hinro_records.toml servo_gain --corner ff_000C_1v89 --samples 0 -j 1 --out build/records/run10_servo_gain_ff_000C_1v89``, 484 s on 1 cores.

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
     - 0.0027547
     - 0.002763
     - 0.62798
     - -0.078887
     - 0.34326
     - 0
     - -0.002712
     - 0.0027167
     - -0.62821
     - 0.070356
     - 0.17839
     - 0

13. servo_gain at ss_000C_1v71
==============================

The same code changes at the slow, cold corner.
The run was ``signoff sim records/hinro_records.toml servo_gain --corner ss_000C_1v71 --samples 0 -j 1 --out build/records/run11_servo_gain_ss_000C_1v71``, 441 s on 1 cores.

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
     - 0.0045481
     - 0.0046652
     - 0.211
     - -0.042688
     - 2.3878
     - 0
     - -0.0046479
     - 0.0046479
     - -0.2123
     - 0.047587
     - 2.3844
     - 0

14. servo_gain at ss_085C_1v71_rclow
====================================

The same code changes at the slow, hot corner with the low resistor and capacitor corner.
The run was ``signoff sim records/hinro_records.toml servo_gain --corner ss_085C_1v71_rclow --samples 0 -j 1 --out build/records/run12_servo_gain_ss_085C_1v71_rclow``, 467 s on 1 cores.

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
     - 0.0032965
     - 0.0033567
     - 0.46184
     - -0.086084
     - 1.7182
     - 0
     - -0.0031463
     - 0.0031463
     - -0.4631
     - 0.094256
     - 0.35299
     - 0

15. settle at ss_085C_1v71, 30 seeds
====================================

Settling and saturation margin in 30 mismatch seeds at the slow, hot corner, outside the locked mismatch corner (R-1).
The run was ``signoff sim records/hinro_records.toml settle --corner ss_085C_1v71 --samples 30 -j 3 --out build/records/run13_settle_ss_085C_1v71``, 1437 s on 3 cores.

.. list-table::
   :header-rows: 1

   * - err_pct
     - sat_margin_mv
     - vout_min_v
   * - 0.0040978
     - 83.082
     - 0.69874
   * - 0.0025472 to 0.0087843
     - 40.414 to 82.923
     - 0.69005 to 0.70525

- settle_g4: met on the schematic: 0.00409779 % (at most 0.1)
- mc_settle: met on the schematic: 0.00878429 % (at most 0.1) at ss_085C_1v71 sample 19; 30 values from 0.0025472 to 0.0087843
- mc_saturation: met on the schematic: 40.4136 mV (at least 0) at ss_085C_1v71 sample 7; 30 values from 40.414 to 82.923

16. settle at ff_000C_1v89, 30 seeds
====================================

The same 30 seeds at the fast, cold corner, where the servo's offset moves the output CM most (A-1).
The run was ``signoff sim records/hinro_records.toml settle --corner ff_000C_1v89 --samples 30 -j 3 --out build/records/run14_settle_ff_000C_1v89``, 1456 s on 3 cores.

.. list-table::
   :header-rows: 1

   * - err_pct
     - sat_margin_mv
     - vout_min_v
   * - 0.0023423
     - 87.525
     - 0.69968
   * - 0.00063567 to 0.004577
     - 58.882 to 97.908
     - 0.69024 to 0.70684

- settle_g4: met on the schematic: 0.00234229 % (at most 0.1)
- mc_settle: met on the schematic: 0.00457698 % (at most 0.1) at ff_000C_1v89 sample 19; 30 values from 0.00063567 to 0.004577
- mc_saturation: met on the schematic: 58.8819 mV (at least 0) at ff_000C_1v89 sample 19; 30 values from 58.882 to 97.908

17. gm_recycling at tt_025C_1v80
================================

The OTA's Gm at gain 1 in a held phase 2, with the PMOS pair driven through Cc and with its gates at AC ground at the same bias.
The run was ``signoff sim records/hinro_records.toml gm_recycling --corner tt_025C_1v80 --samples 0 -j 1 --out build/records/run15_gm_recycling_tt_025C_1v80``, 88 s on 1 cores.

.. list-table::
   :header-rows: 1

   * - gm_ms
     - gm_grounded_ms
     - gain_pct
   * - 3.6932
     - 3.0608
     - 20.66

18. gm_recycling at ss_085C_1v71
================================

The same two reads at the slow, hot corner.
The run was ``signoff sim records/hinro_records.toml gm_recycling --corner ss_085C_1v71 --samples 0 -j 1 --out build/records/run16_gm_recycling_ss_085C_1v71``, 73 s on 1 cores.

.. list-table::
   :header-rows: 1

   * - gm_ms
     - gm_grounded_ms
     - gain_pct
   * - 3.2653
     - 2.6881
     - 21.472

19. gm_recycling at ff_000C_1v89
================================

The same two reads at the fast, cold corner.
The run was ``signoff sim records/hinro_records.toml gm_recycling --corner ff_000C_1v89 --samples 0 -j 1 --out build/records/run17_gm_recycling_ff_000C_1v89``, 77 s on 1 cores.

.. list-table::
   :header-rows: 1

   * - gm_ms
     - gm_grounded_ms
     - gain_pct
   * - 3.9139
     - 3.2653
     - 19.862

20. gm_recycling at ss_000C_1v71
================================

The same two reads at the slow, cold corner.
The run was ``signoff sim records/hinro_records.toml gm_recycling --corner ss_000C_1v71 --samples 0 -j 1 --out build/records/run18_gm_recycling_ss_000C_1v71``, 104 s on 1 cores.

.. list-table::
   :header-rows: 1

   * - gm_ms
     - gm_grounded_ms
     - gain_pct
   * - 3.866
     - 3.1813
     - 21.524

21. gm_recycling at ss_085C_1v71_rclow
======================================

The same two reads at the slow, hot corner with the low resistor and capacitor corner.
The run was ``signoff sim records/hinro_records.toml gm_recycling --corner ss_085C_1v71_rclow --samples 0 -j 1 --out build/records/run19_gm_recycling_ss_085C_1v71_rclow``, 87 s on 1 cores.

.. list-table::
   :header-rows: 1

   * - gm_ms
     - gm_grounded_ms
     - gain_pct
   * - 3.2241
     - 2.6875
     - 19.965

22. gain_open at tt_025C_1v80
=============================

Gain and offset at gain 4 read 2 ns after phase 2 falls, with the converter switch open, and their shift from the read before it opens: what the converter's own sampling must cancel (R-3).
The run was ``signoff sim records/hinro_records.toml gain_open --corner tt_025C_1v80 --samples 0 -j 1 --out build/records/run20_gain_open_tt_025C_1v80``, 91 s on 1 cores.

.. list-table::
   :header-rows: 1

   * - gain
     - err_pct
     - offset_mv
     - gain_shift_pct
     - offset_shift_mv
   * - 4.1967
     - 4.9188
     - -0.11528
     - 5.1573
     - -0.0036195

23. gain_open at ss_085C_1v71
=============================

The same read at the slow, hot corner.
The run was ``signoff sim records/hinro_records.toml gain_open --corner ss_085C_1v71 --samples 0 -j 1 --out build/records/run21_gain_open_ss_085C_1v71``, 84 s on 1 cores.

.. list-table::
   :header-rows: 1

   * - gain
     - err_pct
     - offset_mv
     - gain_shift_pct
     - offset_shift_mv
   * - 4.1701
     - 4.2532
     - -0.10958
     - 4.5251
     - -0.0018016

24. gain_open at ff_000C_1v89
=============================

The same read at the fast, cold corner.
The run was ``signoff sim records/hinro_records.toml gain_open --corner ff_000C_1v89 --samples 0 -j 1 --out build/records/run22_gain_open_ff_000C_1v89``, 87 s on 1 cores.

.. list-table::
   :header-rows: 1

   * - gain
     - err_pct
     - offset_mv
     - gain_shift_pct
     - offset_shift_mv
   * - 4.2351
     - 5.8788
     - -0.2647
     - 6.1217
     - -0.014759

25. gain_open at ss_000C_1v71
=============================

The same read at the slow, cold corner.
The run was ``signoff sim records/hinro_records.toml gain_open --corner ss_000C_1v71 --samples 0 -j 1 --out build/records/run23_gain_open_ss_000C_1v71``, 84 s on 1 cores.

.. list-table::
   :header-rows: 1

   * - gain
     - err_pct
     - offset_mv
     - gain_shift_pct
     - offset_shift_mv
   * - 4.1381
     - 3.4524
     - -0.039128
     - 3.6684
     - 0.0021252

26. gain_open at ss_085C_1v71_rclow
===================================

The same read at the slow, hot corner with the low resistor and capacitor corner.
The run was ``signoff sim records/hinro_records.toml gain_open --corner ss_085C_1v71_rclow --samples 0 -j 1 --out build/records/run24_gain_open_ss_085C_1v71_rclow``, 85 s on 1 cores.

.. list-table::
   :header-rows: 1

   * - gain
     - err_pct
     - offset_mv
     - gain_shift_pct
     - offset_shift_mv
   * - 4.2157
     - 5.3933
     - -0.14414
     - 5.7086
     - -0.0043019

27. Crossings
=============

Each block's shortest bench is run once at each crossing of the
specification's ranges that the sign-off corners leave out. Each table
gives the figures and what the sign-off found against the locked rows.

27.1 ff_085C_1v71
-----------------

Fast devices, hot, low supply, low passives. The runs were:

- ``signoff sim records/hinro_records.toml dcgain --corner ff_085C_1v71 --samples 0 -j 1 --out build/records/crossing_dcgain_ff_085C_1v71``, 139 s
- ``signoff sim records/hinro_records.toml pm_cmfb --corner ff_085C_1v71 --samples 0 -j 1 --out build/records/crossing_pm_cmfb_ff_085C_1v71``, 92 s
- ``signoff sim records/hinro_records.toml pm_diff --corner ff_085C_1v71 --samples 0 -j 1 --out build/records/crossing_pm_diff_ff_085C_1v71``, 84 s
- ``signoff sim records/hinro_records.toml gain --corner ff_085C_1v71 --samples 0 -j 1 --out build/records/crossing_gain_ff_085C_1v71``, 84 s
- ``signoff sim records/hinro_records.toml func --corner ff_085C_1v71 --samples 0 -j 1 --out build/records/crossing_func_ff_085C_1v71``, 150 s
- ``signoff sim records/hinro_records.toml model --corner ff_085C_1v71 --samples 0 -j 1 --out build/records/crossing_model_ff_085C_1v71``, 263 s

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Figures
     - Locked rows
   * - core
     - dcgain
     - vocm_err_mv 3.1994, a0_db 68.768, a_swing_db 65.914
     - dc_gain met: 68.7681 dB (at least 60)
   * - core
     - pm_cmfb
     - vocm_err_mv 2.0309, pm_deg 101.77, ugf_mhz 30.531
     - pm_cmfb met: 101.765 deg (at least 45)
   * - loop
     - pm_diff
     - vocm_err_mv 3.1994, pm_deg 74.88, ugf_mhz 160.76
     - pm_diff_g1 met: 74.8803 deg (at least 60)
   * - sampling network and clocks
     - gain
     - gain 3.9885, err_pct 0.28748, offset_mv -0.37163
     - gain_err_g4 met on the schematic: 0.28748 % (at most 1)
   * - whole amplifier
     - func
     - supply 1.71, p1_fall 4.4846e-07, p1d_fall 4.4986e-07, p2_rise 4.5156e-07, p1d_delay_ns 1.4032, p2_gap_ns 1.6928, err_pct 0.18279
     - function_tt met on the schematic: 0.182791 % (at most 1.5); function met on the schematic: 0.182791 % (at most 1.5)
   * - model
     - model
     - settle_err_pct 0.00020483, tran_err_pct 0.0018795, agree_pct 0.0016747, agree_1pct 0.02899, agree_01pct 9.9607e-05, noise_in_uv 136.16, noise_converter_uv 26.549, noise_with_converter_uv 138.73, sfdr_db 85.258, gain_err_pct 0.31069, gain_sigma_pct 0.021423
     - noise_in_g4 met on the schematic: 136.163 uV (at most 150); model_agree met on the schematic: 0.00167471 % (at most 0.02); sfdr_model met on the schematic: 85.2578 dB (at least 66)

27.2 ss_000C_1v71_rclow
-----------------------

Slow devices, cold, low supply, low passives. The runs were:

- ``signoff sim records/hinro_records.toml dcgain --corner ss_000C_1v71_rclow --samples 0 -j 1 --out build/records/crossing_dcgain_ss_000C_1v71_rclow``, 129 s
- ``signoff sim records/hinro_records.toml pm_cmfb --corner ss_000C_1v71_rclow --samples 0 -j 1 --out build/records/crossing_pm_cmfb_ss_000C_1v71_rclow``, 87 s
- ``signoff sim records/hinro_records.toml pm_diff --corner ss_000C_1v71_rclow --samples 0 -j 1 --out build/records/crossing_pm_diff_ss_000C_1v71_rclow``, 94 s
- ``signoff sim records/hinro_records.toml gain --corner ss_000C_1v71_rclow --samples 0 -j 1 --out build/records/crossing_gain_ss_000C_1v71_rclow``, 80 s
- ``signoff sim records/hinro_records.toml func --corner ss_000C_1v71_rclow --samples 0 -j 1 --out build/records/crossing_func_ss_000C_1v71_rclow``, 181 s
- ``signoff sim records/hinro_records.toml model --corner ss_000C_1v71_rclow --samples 0 -j 1 --out build/records/crossing_model_ss_000C_1v71_rclow``, 295 s

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Figures
     - Locked rows
   * - core
     - dcgain
     - vocm_err_mv 2.3092, a0_db 70.118, a_swing_db 68.843
     - dc_gain met: 70.1179 dB (at least 60)
   * - core
     - pm_cmfb
     - vocm_err_mv 2.1106, pm_deg 102.03, ugf_mhz 34.643
     - pm_cmfb met: 102.029 deg (at least 45)
   * - loop
     - pm_diff
     - vocm_err_mv 2.3092, pm_deg 73.999, ugf_mhz 193.24
     - pm_diff_g1 met: 73.9987 deg (at least 60)
   * - sampling network and clocks
     - gain
     - gain 3.9905, err_pct 0.23658, offset_mv -0.039881
     - gain_err_g4 met on the schematic: 0.236578 % (at most 1)
   * - whole amplifier
     - func
     - supply 1.71, p1_fall 4.4864e-07, p1d_fall 4.5046e-07, p2_rise 4.5175e-07, p1d_delay_ns 1.826, p2_gap_ns 1.2884, err_pct 0.12246
     - function_tt met on the schematic: 0.122459 % (at most 1.5); function met on the schematic: 0.122459 % (at most 1.5)
   * - model
     - model
     - settle_err_pct 3.3985e-05, tran_err_pct 0.0010931, agree_pct 0.0010591, agree_1pct 0.090194, agree_01pct 0.0076554, noise_in_uv 123.75, noise_converter_uv 23.174, noise_with_converter_uv 125.9, sfdr_db 94.263, gain_err_pct 0.26249, gain_sigma_pct 0.021423
     - noise_in_g4 met on the schematic: 123.749 uV (at most 150); model_agree met on the schematic: 0.00105913 % (at most 0.02); sfdr_model met on the schematic: 94.2632 dB (at least 66)

27.3 ff_000C_1v89_rchigh
------------------------

Fast devices, cold, high supply, high passives. The runs were:

- ``signoff sim records/hinro_records.toml dcgain --corner ff_000C_1v89_rchigh --samples 0 -j 1 --out build/records/crossing_dcgain_ff_000C_1v89_rchigh``, 146 s
- ``signoff sim records/hinro_records.toml pm_cmfb --corner ff_000C_1v89_rchigh --samples 0 -j 1 --out build/records/crossing_pm_cmfb_ff_000C_1v89_rchigh``, 99 s
- ``signoff sim records/hinro_records.toml pm_diff --corner ff_000C_1v89_rchigh --samples 0 -j 1 --out build/records/crossing_pm_diff_ff_000C_1v89_rchigh``, 103 s
- ``signoff sim records/hinro_records.toml gain --corner ff_000C_1v89_rchigh --samples 0 -j 1 --out build/records/crossing_gain_ff_000C_1v89_rchigh``, 129 s
- ``signoff sim records/hinro_records.toml func --corner ff_000C_1v89_rchigh --samples 0 -j 1 --out build/records/crossing_func_ff_000C_1v89_rchigh``, 174 s
- ``signoff sim records/hinro_records.toml model --corner ff_000C_1v89_rchigh --samples 0 -j 1 --out build/records/crossing_model_ff_000C_1v89_rchigh``, 308 s

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Figures
     - Locked rows
   * - core
     - dcgain
     - vocm_err_mv 2.5673, a0_db 71.256, a_swing_db 70.03
     - dc_gain met: 71.256 dB (at least 60)
   * - core
     - pm_cmfb
     - vocm_err_mv 1.9792, pm_deg 100.67, ugf_mhz 35.244
     - pm_cmfb met: 100.666 deg (at least 45)
   * - loop
     - pm_diff
     - vocm_err_mv 2.5673, pm_deg 75.432, ugf_mhz 177.83
     - pm_diff_g1 met: 75.4324 deg (at least 60)
   * - sampling network and clocks
     - gain
     - gain 3.992, err_pct 0.2, offset_mv -0.20904
     - gain_err_g4 met on the schematic: 0.199995 % (at most 1)
   * - whole amplifier
     - func
     - supply 1.89, p1_fall 4.484e-07, p1d_fall 4.4948e-07, p2_rise 4.5147e-07, p1d_delay_ns 1.0785, p2_gap_ns 1.995, err_pct 0.11987
     - function_tt met on the schematic: 0.119869 % (at most 1.5); function met on the schematic: 0.119869 % (at most 1.5)
   * - model
     - model
     - settle_err_pct 0.00010063, tran_err_pct 0.00058151, agree_pct 0.00048088, agree_1pct 0.12644, agree_01pct 0.011171, noise_in_uv 104.17, noise_converter_uv 20.523, noise_with_converter_uv 106.17, sfdr_db 96.192, gain_err_pct 0.23166, gain_sigma_pct 0.021423
     - noise_in_g4 met on the schematic: 104.168 uV (at most 150); model_agree met on the schematic: 0.000480878 % (at most 0.02); sfdr_model met on the schematic: 96.1923 dB (at least 66)

28. Bench times
===============

Wall time of each bench of section 1 at its rows' corners, each corner or
seed one ngspice process on one core, with other records runs sharing the
machine. A time is that of the whole command, netlisting included.

.. list-table::
   :header-rows: 1

   * - Bench
     - Netlist
     - Seconds
     - Cores
   * - mismatch
     - schematic
     - 612
     - 3
   * - mismatch
     - extracted
     - 1505
     - 3
   * - settle
     - schematic
     - 122
     - 4
   * - settle
     - extracted
     - 267
     - 4
   * - gain
     - schematic
     - 55
     - 4
   * - gain
     - extracted
     - 163
     - 4
   * - dcgain
     - schematic
     - 69
     - 4
   * - dcgain
     - extracted
     - 260
     - 4
   * - pm_diff
     - schematic
     - 44
     - 4
   * - pm_diff
     - extracted
     - 160
     - 4
   * - pm_cmfb
     - schematic
     - 44
     - 4
   * - pm_cmfb
     - extracted
     - 160
     - 4
   * - idd
     - schematic
     - 87
     - 4
   * - idd
     - extracted
     - 247
     - 4
   * - func
     - schematic
     - 117
     - 4
   * - func
     - extracted
     - 239
     - 4
   * - startup
     - schematic
     - 331
     - 4
   * - startup
     - extracted
     - 711
     - 4
   * - cp
     - schematic
     - 46
     - 4
   * - cp
     - extracted
     - 139
     - 4
   * - model
     - schematic
     - 166
     - 4
   * - model
     - extracted
     - 445
     - 4
