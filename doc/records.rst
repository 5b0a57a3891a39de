=================
Hinro run records
=================

This file is written by tools/records.py (``make records``), which runs each
bench below through the sign-off's simulation of the schematic. The runs take
too long or are too narrow for CI, so their results are kept here.

1. pm_sweep at tt_025C_1v80
===========================

Differential loop at gain 1 with the converter switch as a resistor from a short to 1 kOhm (DR-2).
The run was ``signoff sim records/hinro_records.toml pm_sweep --corner tt_025C_1v80 --samples 0 --at rswitch=0.01,100,300,1000``.

.. list-table::
   :header-rows: 1

   * - condition
     - pm_deg
     - ugf_mhz
   * - rswitch=0.01
     - 77.867
     - 216.52
   * - rswitch=100.0
     - 81.767
     - 217.58
   * - rswitch=300.0
     - 88.63
     - 229.21
   * - rswitch=1000.0
     - 90.015
     - 348.44

2. pm_sweep at ss_000C_1v71
===========================

The same sweep at the slow, cold corner.
The run was ``signoff sim records/hinro_records.toml pm_sweep --corner ss_000C_1v71 --samples 0 --at rswitch=0.01,100,300,1000``.

.. list-table::
   :header-rows: 1

   * - condition
     - pm_deg
     - ugf_mhz
   * - rswitch=0.01
     - 74.051
     - 223.13
   * - rswitch=100.0
     - 78.859
     - 224.31
   * - rswitch=300.0
     - 86.884
     - 240.41
   * - rswitch=1000.0
     - 84
     - 385.27

3. cm_kick at ff_000C_1v89
==========================

A 20 mV common-mode kick on the outputs in phase 1 at the fast, cold corner (DR-5).
The run was ``signoff sim records/hinro_records.toml cm_kick --corner ff_000C_1v89 --samples 0``.

.. list-table::
   :header-rows: 1

   * - cm_peak_mv
     - cm_settle_ns
     - cm_overshoot_pct
     - cm_baseline_mv
   * - 20.047
     - 5.65
     - 0
     - 0.11184
