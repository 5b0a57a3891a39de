=============================
Hinro design review findings
=============================

1. Findings
===========

The architecture of the amplifier was reviewed before design. Each finding is
listed below with the case that failed, its severity, the fix taken into the
architecture and the test or run that covers it. The R findings come from the
later review of the first whole circuit. The status column gives what the sign-off run
of this revision showed on the schematic (datasheet section 4) and what
doc/records.rst holds.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 22 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - DR-1
     - ss_000C_1v71, input CM 1.0 V: summing nodes reset to vocm leave the
       NMOS tail in triode, and a 0.8 V CM puts the PMOS tail in triode.
     - blocker
     - Summing nodes reset to vsum from an NMOS replica, PMOS gates to vpcm
       from a PMOS replica, input CM limited to vocm +- 50 mV.
     - settle at input CM 0.85, 0.9 and 0.95 V with sat_margin_mv at every
       corner; mc_saturation, 30 seeds at ss_000C_1v71.
     - met: least margin 23.3 mV in 30 seeds, 26.0 mV at ss_085C_1v71
   * - DR-2
     - Gain 1 with a regular-Vt converter switch: the switch hides the 1 pF
       load and the loop keeps 27 to 55 deg.
     - blocker
     - LVT converter switch in the benches, loop held by the OTA's own output
       capacitance for a switch of 0 to 1 kOhm.
     - pm_diff at every corner; the recorded sweep of the switch resistance
       (``make pm-sweep``).
     - met: at least 81.7 deg; sweep recorded
   * - DR-3
     - ss_085C_1v71: short channels needed for Gm leave about 53 dB of DC
       gain.
     - blocker
     - Re-budgeted Cp, k and Gm; pairs at 0.4 to 0.5 um, cascodes and loads
       longer, from a gm/Id and gm/gds sweep.
     - dcgain at every corner; ``make gmid`` and its plot
       doc/plots/gmid.png.
     - met: at least 67.8 dB
   * - DR-4
     - Any corner: floating switched-capacitor nodes in .op, .ac and .dc, a
       pinned CMFB control node rails the outputs, a plain DC sweep drops
       gm10.
     - major
     - 1 GH inductors to the levels of a short clocked run, the CMFB's DC
       through an inductor and a source equal to each sense capacitor's
       voltage, gain against swing from a held-phi2 ramp.
     - dcgain prints a0_db from .ac, a_swing_db from the ramp and
       vocm_err_mv; pm_diff and pm_cmfb print vocm_err_mv.
     - covered: a0_db, a_swing_db and vocm_err_mv printed
   * - DR-5
     - ff_000C_1v89, phi1: outputs only shorted together leave the CM loop
       with 8 to 29 deg.
     - major
     - Outputs tied to vocm in phi1, cmc steering a split part of the PMOS
       load current.
     - pm_cmfb in phi2 at every corner; the recorded phi1 CM-kick transient
       at ff_000C_1v89 (``make cm-kick``).
     - met: at least 83.5 deg; kick recorded
   * - DR-6
     - ss_000C_1v71, -FS to +FS at gain 4: slewing with (1 - alpha) and
       (1 + alpha) I_N dips the output CM by 0.16 V.
     - major
     - CMFB on the PMOS loads, alpha 0.3 to 0.4, slewing budget with CM
       recovery.
     - settle at ss_000C_1v71 with vout_min_v; func with a 1.25 FS sample at
       gain 1 and the sample after it.
     - met: lowest output 0.61 V, func 0.24 % FS
   * - DR-7
     - Extracted core: device names change, and a margin over a whole run is
       negative on a sound design.
     - major
     - settle finds the OTA's devices by their nets in the simulated netlist
       and reads the margin 40 ns into each phi2 and at the end of phi1.
     - settle; pytest ``test_lookup_same_devices_after_renumbering``.
     - covered
   * - DR-8
     - A pin change near a phi1 rise is taken on different edges at ff and
       ss.
     - minor
     - Latency of the third ck edge, or the fourth for a change within 2 ns
       of a phi1 rise; func changes pins 75 ns into a period.
     - logic bench cases on the edge and with skewed bits; func at every
       corner.
     - met: no mismatch; func met at every corner
   * - DR-9
     - Gain 8 later: four equal units give only 1, 4/3, 2 and 4.
     - minor
     - Unit 0 split into two 125 fF halves, f widened to f[4:1].
     - func runs every code (00, 01, 10, 11); gain at gain 4.
     - met: func at every code
   * - DR-10
     - Shared-OTA version: no idle phase to restore Cc, floating gates drift
       at 85 C.
     - minor
     - One Cc pair per channel in that version; the Cc group is separable in
       hinro_ota.
     - A long transient at 85 C in that version. Not run: the version is not
       built.
     - open
   * - DR-11
     - Noise at 85 C: the Cc restore adds 40 to 55 uV input-referred.
     - minor
     - Noise budget of 99 uV (kT/C), 60 uV (OTA) and 45 uV (Cc restore).
     - model noise_in_uv with the Cc restore term. Not run: the model is not
       built.
     - open
   * - DR-12
     - A settling error read only at 40 ns is zero for a ringing response
       that crosses its final value there.
     - minor
     - err_pct is the largest error from 40 ns into phi2 to its end.
     - pytest ``test_ringing_crossing_at_40ns_is_caught``.
     - covered
   * - R-4
     - dcgain, pm_cmfb and pm_diff set the floating nodes' DC through a
       controlled source between the CMFB and the OTA outputs, so the output
       CM of their operating point sits near vocm, not where the circuit puts
       it.
     - minor
     - The levels come from six clocked periods at the same corner and are
       given through 1 GH from fixed sources. No controlled source stands
       between blocks.
     - dcgain, pm_diff and pm_cmfb, each printing vocm_err_mv.
     - covered
   * - R-5
     - pm_cmfb loads the outputs with 200 fF to ground and AC-grounds the
       summing nodes, so the switched network is not in the loop.
     - minor
     - pm_cmfb holds the sampling network and clock generator in phi2 at gain
       4 and breaks the loop by double injection at the cmc plates of the
       sense and refresh capacitors.
     - pm_cmfb at every corner.
     - covered
