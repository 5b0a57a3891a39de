=================
Hinro run records
=================

This file is written by tools/records.py (``make records``), which runs each
bench below through the sign-off's simulation of the schematic. The runs take
too long or are too narrow for CI, so their results are kept here. Every
figure is from the schematic.

1. pm_sweep at tt_025C_1v80
===========================

Differential loop at gain 1 with the converter switch as a resistor from a short to 1 kOhm (DR-2).
The run was ``signoff sim records/hinro_records.toml pm_sweep --corner tt_025C_1v80 --samples 0 -j 1 --out /tmp/bench/records3/pm_sweep_tt_025C_1v80 --at rswitch=0.01,100,300,1000``.

.. list-table::
   :header-rows: 1

   * - condition
     - vocm_err_mv
     - pm_deg
     - ugf_mhz
   * - rswitch=0.01
     - 1.6704
     - 78.674
     - 200.36
   * - rswitch=100.0
     - 1.6726
     - 82.022
     - 201.22
   * - rswitch=300.0
     - 1.6662
     - 87.979
     - 209.94
   * - rswitch=1000.0
     - 1.6614
     - 91.05
     - 298.87

2. pm_sweep at ss_000C_1v71
===========================

The same sweep at the slow, cold corner.
The run was ``signoff sim records/hinro_records.toml pm_sweep --corner ss_000C_1v71 --samples 0 -j 1 --out /tmp/bench/records3/pm_sweep_ss_000C_1v71 --at rswitch=0.01,100,300,1000``.

.. list-table::
   :header-rows: 1

   * - condition
     - vocm_err_mv
     - pm_deg
     - ugf_mhz
   * - rswitch=0.01
     - 0.2573
     - 74.95
     - 205.08
   * - rswitch=100.0
     - 0.26969
     - 79.029
     - 205.99
   * - rswitch=300.0
     - 0.27959
     - 85.944
     - 217.66
   * - rswitch=1000.0
     - 0.28882
     - 85.499
     - 325.43

3. cm_kick at ff_000C_1v89
==========================

A common-mode charge kick on the outputs in phase 1 at the fast, cold corner (DR-5).
The run was ``signoff sim records/hinro_records.toml cm_kick --corner ff_000C_1v89 --samples 0 -j 1 --out /tmp/bench/records3/cm_kick_ff_000C_1v89``.

.. list-table::
   :header-rows: 1

   * - cm_peak_mv
     - cm_settle_ns
     - cm_overshoot_pct
     - cm_baseline_mv
   * - 16.991
     - 3.75
     - 1.0229
     - 0.029771

4. Crossings
============

Each block's shortest bench is run once at each crossing of the
specification's ranges that the four sign-off corners leave out. Each table
gives the figures and what the sign-off found against the locked rows. A run
that failed is listed with its message.

4.1 ff_085C_1v71
----------------

Fast devices, hot, low supply, low passives. The runs were:

- ``signoff sim records/hinro_records.toml dcgain --corner ff_085C_1v71 --samples 0 -j 1 --out /tmp/bench/records3/dcgain_ff_085C_1v71``
- ``signoff sim records/hinro_records.toml pm_cmfb --corner ff_085C_1v71 --samples 0 -j 1 --out /tmp/bench/records3/pm_cmfb_ff_085C_1v71``
- ``signoff sim records/hinro_records.toml pm_diff --corner ff_085C_1v71 --samples 0 -j 1 --out /tmp/bench/records3/pm_diff_ff_085C_1v71``
- ``signoff sim records/hinro_records.toml gain --corner ff_085C_1v71 --samples 0 -j 1 --out /tmp/bench/records3/gain_ff_085C_1v71``
- ``signoff sim records/hinro_records.toml func --corner ff_085C_1v71 --samples 0 -j 1 --out /tmp/bench/records3/func_ff_085C_1v71``

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Figures
     - Locked rows
   * - core
     - dcgain
     - vocm_err_mv 2.9751, a0_db 66.269, a_swing_db 64.079
     - dc_gain met on the schematic: 66.2692 dB (at least 60)
   * - core
     - pm_cmfb
     - vocm_err_mv 1.367, pm_deg 93.878, ugf_mhz 40.158
     - pm_cmfb met on the schematic: 93.8776 deg (at least 45)
   * - loop
     - pm_diff
     - vocm_err_mv 2.9751, pm_deg 83.599, ugf_mhz 172.81
     - pm_diff_g1 met on the schematic: 83.5993 deg (at least 60)
   * - sampling network and clocks
     - gain
     - gain 3.9827, err_pct 0.43125, offset_mv -0.036718
     - gain_err_g4 met on the schematic: 0.431251 % (at most 1)
   * - whole amplifier
     - func
     - err_pct 0.23047
     - function_tt met on the schematic: 0.23047 % (at most 1.5); function met on the schematic: 0.23047 % (at most 1.5)

4.2 ss_000C_1v71_rclow
----------------------

Slow devices, cold, low supply, low passives. The runs were:

- ``signoff sim records/hinro_records.toml dcgain --corner ss_000C_1v71_rclow --samples 0 -j 1 --out /tmp/bench/records3/dcgain_ss_000C_1v71_rclow``
- ``signoff sim records/hinro_records.toml pm_cmfb --corner ss_000C_1v71_rclow --samples 0 -j 1 --out /tmp/bench/records3/pm_cmfb_ss_000C_1v71_rclow``
- ``signoff sim records/hinro_records.toml pm_diff --corner ss_000C_1v71_rclow --samples 0 -j 1 --out /tmp/bench/records3/pm_diff_ss_000C_1v71_rclow``
- ``signoff sim records/hinro_records.toml gain --corner ss_000C_1v71_rclow --samples 0 -j 1 --out /tmp/bench/records3/gain_ss_000C_1v71_rclow``
- ``signoff sim records/hinro_records.toml func --corner ss_000C_1v71_rclow --samples 0 -j 1 --out /tmp/bench/records3/func_ss_000C_1v71_rclow``

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Figures
     - Locked rows
   * - core
     - dcgain
     - vocm_err_mv 0.14584, a0_db 69.38, a_swing_db 67.874
     - dc_gain met on the schematic: 69.3802 dB (at least 60)
   * - core
     - pm_cmfb
     - vocm_err_mv -0.2622, pm_deg 94.841, ugf_mhz 46.774
     - pm_cmfb met on the schematic: 94.8405 deg (at least 45)
   * - loop
     - pm_diff
     - vocm_err_mv 0.14584, pm_deg 85.386, ugf_mhz 218.66
     - pm_diff_g1 met on the schematic: 85.386 deg (at least 60)
   * - sampling network and clocks
     - gain
     - gain 3.9883, err_pct 0.29326, offset_mv -0.022004
     - gain_err_g4 met on the schematic: 0.293265 % (at most 1)
   * - whole amplifier
     - func
     - err_pct 0.15103
     - function_tt met on the schematic: 0.151032 % (at most 1.5); function met on the schematic: 0.151032 % (at most 1.5)

4.3 ff_000C_1v89_rchigh
-----------------------

Fast devices, cold, high supply, high passives. The runs were:

- ``signoff sim records/hinro_records.toml dcgain --corner ff_000C_1v89_rchigh --samples 0 -j 1 --out /tmp/bench/records3/dcgain_ff_000C_1v89_rchigh``
- ``signoff sim records/hinro_records.toml pm_cmfb --corner ff_000C_1v89_rchigh --samples 0 -j 1 --out /tmp/bench/records3/pm_cmfb_ff_000C_1v89_rchigh``
- ``signoff sim records/hinro_records.toml pm_diff --corner ff_000C_1v89_rchigh --samples 0 -j 1 --out /tmp/bench/records3/pm_diff_ff_000C_1v89_rchigh``
- ``signoff sim records/hinro_records.toml gain --corner ff_000C_1v89_rchigh --samples 0 -j 1 --out /tmp/bench/records3/gain_ff_000C_1v89_rchigh``
- ``signoff sim records/hinro_records.toml func --corner ff_000C_1v89_rchigh --samples 0 -j 1 --out /tmp/bench/records3/func_ff_000C_1v89_rchigh``

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Figures
     - Locked rows
   * - core
     - dcgain
     - vocm_err_mv 3.1908, a0_db 68.129, a_swing_db 67.085
     - dc_gain met on the schematic: 68.1286 dB (at least 60)
   * - core
     - pm_cmfb
     - vocm_err_mv 2.3996, pm_deg 94.319, ugf_mhz 44.146
     - pm_cmfb met on the schematic: 94.3187 deg (at least 45)
   * - loop
     - pm_diff
     - vocm_err_mv 3.1908, pm_deg 83.496, ugf_mhz 187.5
     - pm_diff_g1 met on the schematic: 83.4957 deg (at least 60)
   * - sampling network and clocks
     - gain
     - gain 3.9876, err_pct 0.30979, offset_mv -0.021808
     - gain_err_g4 met on the schematic: 0.309787 % (at most 1)
   * - whole amplifier
     - func
     - err_pct 0.16762
     - function_tt met on the schematic: 0.167622 % (at most 1.5); function met on the schematic: 0.167622 % (at most 1.5)
