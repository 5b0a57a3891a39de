=============================
Hinro design review findings
=============================

1. Findings
===========

The architecture of the amplifier was reviewed before design (DR-1 to DR-12),
the first whole circuit after it (R-1 to R-6), the servo CMFB and the joined
hold units that came out of R-2 after that (A-1 to A-6, section 2), and the
signed-off amplifier with its core drawn (R-7 to R-13). The findings of the
review of the fifth corner and of the plan for the drawn macro (R-14 to R-20)
are in section 3.
Each finding is listed with the case that failed, its severity, the fix taken
and the test or run that covers it. The status column gives what this
revision's runs show: the figures are from doc/records.rst, where ``make
records`` ran every bench of the sign-off at its rows' corners with every
leaf from its netlist and with the three analog leaves drawn and extracted,
and are given as schematic / extracted where both matter.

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
     - met: least saturation margin 82.1 to 93.5 / 83.1 to 97.2 mV at the five corners, 76.5 / 68.9 mV in 30 seeds at ss_000C_1v71
   * - DR-2
     - Gain 1 with a regular-Vt converter switch: the switch hides the 1 pF
       load and the loop keeps 27 to 55 deg.
     - blocker
     - LVT converter switch in the benches, loop held by the OTA's own output
       capacitance for a switch of 0 to 1 kOhm.
     - pm_diff at every corner; the recorded sweep of the switch resistance
       (doc/records.rst sections 2 and 3); the model carries the switch's R,
       83 to 369 Ohm read at each corner.
     - met: at least 73.1 / 73.8 deg; at least 66.3 deg for a switch of 0 to 1 kOhm at ss_000C_1v71 (extracted)
   * - DR-3
     - ss_085C_1v71: short channels needed for Gm leave about 53 dB of DC
       gain.
     - blocker
     - Re-budgeted Cp, k and Gm; pairs at 0.4 to 0.5 um, cascodes and loads
       longer, from a gm/Id and gm/gds sweep.
     - dcgain at every corner; ``make gmid`` and its plot
       doc/plots/gmid.png.
     - met: at least 69.6 / 68.3 dB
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
     - covered: a0_db, a_swing_db and vocm_err_mv printed on both netlists
   * - DR-5
     - ff_000C_1v89, phi1: outputs only shorted together leave the CM loop
       with 8 to 29 deg.
     - major
     - Outputs tied to vocm in phi1, cmc steering a split part of the PMOS
       load current.
     - pm_cmfb in phi2 at every corner; the recorded phi1 CM-kick transient
       at ff_000C_1v89 (doc/records.rst section 4).
     - met: at least 95.3 / 99.8 deg; kick of 15.8 mV settled in 5.2 ns with 5.9 % overshoot (extracted)
   * - DR-6
     - ss_000C_1v71, -FS to +FS at gain 4: slewing with (1 - alpha) and
       (1 + alpha) I_N dips the output CM by 0.16 V.
     - major
     - CMFB on the PMOS loads, alpha 0.3 to 0.4, slewing budget with CM
       recovery.
     - settle at ss_000C_1v71 with vout_min_v; func with a 1.25 FS sample at
       gain 1 and the sample after it.
     - met: lowest output 0.630 / 0.698 V; func at most 0.127 / 0.161 % FS
   * - DR-7
     - Extracted core: device names change, and a margin over a whole run is
       negative on a sound design.
     - major
     - settle finds the OTA's devices by their nets in the simulated netlist
       and reads the margin 40 ns into each phi2 and at the end of phi1.
     - settle on the extracted core, whose devices are split and renumbered;
       pytest ``test_lookup_same_devices_after_renumbering``.
     - covered: settle names extracted devices in its log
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
     - model noise_in_uv with the Cc restore term (2 kT k / Cc) (gm10 /
       Gm)^2 ((Cs + Cp) / Cs)^2, at every corner.
     - met: the Cc restore term is 31.7 to 42.1 uV and the total 108.8 to
       138.0 uV on the extracted leaves at the five corners (datasheet section
       4.1)
   * - DR-12
     - A settling error read only at 40 ns is zero for a ringing response
       that crosses its final value there.
     - minor
     - err_pct is the largest error from 40 ns into phi2 to its end.
     - pytest ``test_ringing_crossing_at_40ns_is_caught``.
     - covered
   * - R-1
     - ss_085C_1v71, low output: the NMOS cascodes keep 26.0 mV of
       saturation margin and the worst of 30 seeds at ss_000C_1v71 23.3 mV;
       30 seeds at ss_085C_1v71 put six NMOS cascodes in triode; the
       cascode sources rise 113 mV from 0 to 85 C; a_swing_db 61.6 dB.
     - major
     - vbnc from a cascode replica on an LVT follower of vsum, which tracks
       the input pair over temperature; NMOS cascodes 144/0.75; tails at
       L 1; vpcm's triode device narrowed (doc/failures.rst 1.21 to 1.23,
       1.27, 1.28).
     - settle's sat_margin_mv at every corner with the device, its role and
       the instant in its log; mc_saturation; 30 seeds at ss_085C_1v71 and
       ff_000C_1v89 recorded (doc/records.rst sections 15 and 16).
     - partly: at least 82.1 / 83.1 mV at every corner; in 30 seeds 76.5 / 68.9 mV at ss_000C_1v71, 40.4 mV (NMOS cascode) at ss_085C_1v71 and 58.9 mV (NMOS tail) at ff_000C_1v89 on the extracted leaves, every seed saturated but ss_085C_1v71 below the 50 mV aimed at (signoff/pending, seed_margin_ss085); a_swing_db at least 65.6 / 64.8 dB
   * - R-2
     - Every corner, 40 ns into phi2: the output CM is 0.853 to 0.871 V at
       ss_000C_1v71 and 0.920 to 0.942 V at ff_000C_1v89 and follows the
       input CM; a proportional CMFB multiplies the replica error; the p1
       ties pull the vocm pin 13 mV.
     - major
     - The replica is dropped; a servo in hinro_cmfb integrates cmc's reset
       level vcmb until the p1 ties carry no current; the ties reach vocm
       through 2.3 kOhm of poly; sense capacitors of 250 fF; hold units
       joined across the sides in phi2 (doc/failures.rst 1.17 to 1.21).
     - vocm_err_mv in dcgain, pm_diff and pm_cmfb and ivocm_ua in idd, at
       every corner in doc/records.rst; settle's output CM at each input CM
       in its log.
     - met: output CM -4.1 to +3.1 / -2.1 to +5.7 mV from vocm at every corner and input CM; held operating points -0.4 to +0.9 / +1.7 to +3.1 mV; vocm pin -0.16 to +0.15 / -0.72 to +0.14 uA
   * - R-3
     - The converter's gate injects about 9 mV on 0.3 V as it opens, so a
       read after it opens shows a gain about 5 % high.
     - minor
     - Keep the read instant as phi2 begins to fall; state in the datasheet
       what the converter's own sampling must cancel.
     - gain_open, the gain bench read 2 ns after phi2 falls, recorded at
       the five corners (doc/records.rst); datasheet section 4.3.
     - closed: the gain reads 3.7 to 6.1 % high with the switch open and the
       offset moves by less than 5 uV; the datasheet states what the
       converter's sampling must cancel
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
   * - R-6
     - Noise: the top-plate reset samples kT (Cs + Cp); with Cp of 0.35 pF
       the kT/C term is about 115 uV at 85 C, and layout wiring raises it.
     - minor
     - The model uses kT (Cs + Cp) / Cs^2; the extracted Cp is printed and
       held at 0.35 pF or less.
     - cp on both netlists at the five corners (doc/records.rst section
       1.10); model noise_in_uv at every corner with the Cp that it reads
       itself.
     - closed for noise: noise_in_g4 is met at every corner with the
       extracted Cp of the three drawn leaves (at most 138.0 uV, 110.9 to
       138.8 uV on the schematic); the 0.35 pF aim is not met (481.9 to
       502.5 fF extracted, printed in CI as the stretch row summing_node_cp)
       and stays in signoff/pending (summing_node_cp)
   * - R-7
     - model_agree compares the model's and the transistors' error from 40 ns
       on, where both sit at their floor, so a model whose Gm is far off
       would still pass; at the transistors' 0.1 % instant the model read
       0.0219 % of full scale off at ss_085C_1v71.
     - major
     - The project row agree_01pct holds the model's error at that instant
       to 0.02 % at every corner, and agree_1pct is printed. The poles are
       fitted about the crossover and the loop is read again at +FS
       (doc/failures.rst 1.40); the transistors' slow tail is traced to the
       common mode and bias recovering from the slew (datasheet 4.2).
     - model at every corner, agree_01pct gated in signoff/hinro.toml.
     - met: agree_01pct at most 0.0092 % on the extracted leaves and 0.0140 %
       on the schematic at the five corners, 0.0112 % at the crossings
       (datasheet 4.2)
   * - R-8
     - The datasheet said that the units that do not flip go to vocm in
       phi2; the netlist joins each to its twin on the other side.
     - minor
     - The operation section describes the hold switches as built.
     - Reading of datasheet section 3 against spice/hinro_samp.spice.
     - closed
   * - R-9
     - The model took the unit cell, the flipped count and Cc from
       constants, so it would not follow a drawn or resized network.
     - major
     - Every capacitor the model uses is read from the simulated netlist and
       simulated by size (doc/failures.rst 1.39).
     - pytest test_a_larger_unit_is_read_from_the_netlist on a typed netlist
       with 9.5 um cells, and its garbled-input cases; model on both
       netlists.
     - closed
   * - R-10
     - The noise estimate stopped at the OTA outputs and did not state the
       converter's own sampling term.
     - minor
     - The model prints the converter's kT/C, input-referred at gain 4, and
       the root-sum-square with the amplifier's total; datasheet 4.1 gives
       both.
     - model at every corner (noise_converter_uv, noise_with_converter_uv);
       pytest test_converter_sampling_noise_is_its_own.
     - closed: the converter's term is 20.5 to 26.5 uV, and with it the total
       is at most 138.6 uV (extracted)
   * - R-11
     - The CMFB servo's recovery was recorded at two corners and never after
       a change of gain code.
     - minor
     - servo_kick at the five corners; servo_gain changes the code 4 to 1
       and back in a clocked run and follows vcmb and the output CM.
     - servo_kick and servo_gain at the five corners (doc/records.rst).
     - recorded: servo_kick undershoot at most 3.0 % (ss_000C_1v71) and
       recovery in 15.0 to 21.6 ns; after a code change vcmb moves by at most
       4.7 uV and the output CM steps by 0.21 to 0.63 mV and recovers within
       one period at every corner (extracted leaves)
   * - R-12
     - ss_085C_1v71_rclow: the MIM cells are 0.87 pF a side and the noise
       estimate read 161.7 uV against 150 uV.
     - blocker
     - The sign-off takes ss_085C_1v71_rclow as a fifth corner. The cells
       grew from 7.755 to 9.5 um, 1.5 pF a side (doc/failures.rst 1.38).
       Three recorded attempts at more Gm per microamp were not kept
       (doc/failures.rst 1.43).
     - every row at five corners; model noise terms at each.
     - met: noise_in_g4 108.8 to 138.0 uV extracted and 110.9 to 138.8 uV on
       the schematic at the five corners; 104.2 to 136.2 uV at the crossings
   * - R-13
     - dcgain gave no value at ss_085C_1v71_rclow: its ramp stopped 10 ps in
       with "Timestep too small".
     - major
     - No held bench starts a transient from the held operating point; the
       clocks carry DC levels for the operating points and a PWL from phi1
       for the transients, and dcgain ramps after its own clocked periods
       (doc/failures.rst 1.42).
     - dcgain, pm_diff, pm_cmfb and cp at the five corners and the three
       crossings on both netlists; model at the five corners and the
       crossings.
     - met: every run of this revision's records converged (dcgain, pm_diff,
       pm_cmfb and cp at the five corners on both netlists, dcgain, pm_diff
       and pm_cmfb at the three crossings, and the model at all of them)

2. Review of the servo CMFB
===========================

The servo CMFB, the output ties through poly and the joined hold units were
reviewed once more on their netlists and benches. The findings and what was
done with each:

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 22 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - A-1
     - The servo's own offset moves the phase-2 output CM, by more at ff
       where the ties' on-resistance was lowest.
     - major
     - The ties reach vocm through XRTIE, 2.3 kOhm of res_high_po, so the
       offset moves the CM by about the same at every corner.
     - 30 seeds of settle at ff_000C_1v89, output CM in the log
       (doc/records.rst section 16).
     - recorded, not met in mismatch: the output CM reaches -6.7 to
       +15.9 mV at ff_000C_1v89, beyond +-10 mV in 4 of 30 seeds (4 at
       ss_085C_1v71, 1 at ss_000C_1v71); in signoff/pending
       (servo_offset_cm)
   * - A-2
     - From an arbitrary start the servo takes several periods to converge,
       and the run that judges the margin may start inside that time.
     - major
     - settle starts from a settled sampling phase (phi1 high from time
       zero); startup judges the power-up from zero (doc/failures.rst 1.28).
     - startup at every corner; mc_saturation.
     - met: startup at most 0.00041 / 0.00067 % FS; mc_saturation as DR-1
   * - A-3
     - The held benches give vcmb and the joined hold nodes no DC path of
       their own.
     - minor
     - held_loop.inc takes their levels from the clocked run and gives them
       through 1 GH like the other floating nodes.
     - dcgain, pm_diff, pm_cmfb.
     - covered
   * - A-4
     - Joining the hold units across the sides couples the summing nodes'
       common mode to the output's while it slews, and an estimate left the
       NMOS tail about 13 mV at ss_000C_1v71 and an input CM of 0.95 V
       there, where settle read no margin.
     - minor
     - settle logs each role's least margin in the first 40 ns of every
       judged phi2 ("slewing margin"); no row reads it, as both pairs are
       steered there (DR-7).
     - settle at every corner and in the mismatch runs.
     - met: the tails keep at least 74.0 / 87.5 mV at the five corners
       while slewing, and 73.1 / 68.9 mV in 30 seeds at ss_000C_1v71
   * - A-5
     - A shared-OTA version has no tie phase in which the servo can compare.
     - minor
     - In that version, a replica with a servo trim in a calibration phase.
     - Not run: the version is not built.
     - open
   * - A-6
     - Clocks stopped long outside phi1: the servo's loop is open, vcmb
       drifts, and the first samples after the stop are wrong.
     - minor
     - Datasheet sections 2 and 5: the clocks run without a stop.
     - None: no bench stops the clocks.
     - documented, not run

3. Review of the fifth corner and of the plan for the drawn macro
=================================================================

The amplifier signed off at five corners and the plan for the remaining
drawn work were reviewed once more. R-14 and R-15 concern the model and are
taken with the gain-8 mode; R-16 to R-20 concern the drawn macro. The table
gives what this revision holds for each.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 22 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - R-14
     - The model lumps both pairs into one transconductor with one slewing
       limit, and could not follow the faster circuit of
       doc/failures.rst 1.43, which was reverted for it.
     - major
     - Two transconductors in the model, each with its large-signal curve
       from a DC sweep of its pair; the circuit better on the rows is kept.
     - model with agree_01pct and agree_1pct at five corners on the kept
       circuit; pytest on a netlist whose PMOS tail differs.
     - open: not built yet
   * - R-15
     - On a gain-4 step of another size the model's instants come 0.32 to
       0.49 ns early, and it lacks the transistors' slow tail.
     - minor
     - The tail's source found by a block simulation and given to the model
       as a doublet; steps of several sizes and both directions at every
       gain.
     - model instants against transistor steps, recorded.
     - open: not built yet
   * - R-16
     - A deck of the macro would define hinro_pga twice (the extracted macro
       and spice/hinro_pga.spice through pga_load.inc), and settle.py finds
       the OTA's devices inside hinro_core.
     - blocker
     - The top level included only where hinro_pga is not a listed cell; the
       benches find the devices by their flat names.
     - a pytest that a written deck defines each subcircuit once; the
       macro's settle log.
     - open: the macro is not drawn; signoff/hinro_pga.toml runs its row on
       the leaves' netlists and stands in signoff/pending
   * - R-17
     - The controller's routed GDS lives in build/flow, which every flow run
       empties while other configurations run beside it.
     - major
     - ``make layout`` runs the flow once and copies its GDS and netlist
       beside the layout.
     - CI on a clean clone with the configurations side by side.
     - open: the macro is not drawn
   * - R-18
     - The LEF would obstruct only drawn metal, so a chip's router could run
       a digital net over the summing-node arrays.
     - major
     - OBS over the whole outline on every routing layer.
     - the LEF read back.
     - open: no LEF yet
   * - R-19
     - The macro's one locked row is blind to its wiring, and with the
       leaves' wire estimates removed hinro.toml would join the drawn leaves
       by ideal wires.
     - major
     - The lines between the leaves are estimated in spice/hinro_wires.inc,
       which hinro_pga and every bench that places the leaves include, until
       the macro is drawn; project rows and a DRC- and LVS-clean fault on the
       extracted macro.
     - every bench of signoff/hinro.toml with the three leaves extracted and
       spice/hinro_wires.inc; the macro's rows once drawn.
     - partly: the estimates are in every bench; the macro's rows are open
   * - R-20
     - CI time grows with every drawn leaf, and a layout fault redraws every
       cell.
     - major
     - A layout target for each cell (``make layout-CELL``); KLU on the
       settle, func, gain and idd transients (doc/failures.rst 1.51); the
       time of each configuration recorded.
     - .ci/run on a clean clone, timed per configuration (doc/datasheet.rst
       section 6).
     - partly: ``bash .ci/run`` took 34 min 32 s and 37 min 20 s (206 and
       224 CPU-minutes) in two clean runs with the three leaves drawn, and
       91 min 17 s (548 CPU-minutes) in a third on a machine on which the
       checks ran 1.7 to 2.9 times longer (datasheet section 6,
       signoff/pending ci_time); the
       flow still runs in the flow bench; the macro is not drawn
