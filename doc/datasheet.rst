=====================================================
Hinro switched-capacitor programmable-gain amplifier
=====================================================

1. Description
==============

Hinro is a fully differential switched-capacitor programmable-gain amplifier
for the monitor ADC of an optical transceiver, in SKY130. Every 100 ns it
samples a differential input and, in the following half period, drives the
converter's sampling capacitor (1 pF of cap_mim_m3_1 per side behind a
transmission gate) with the input times 1, 2 or 4, settled to 0.1 % of a
0.8 Vpp full scale. It runs from one rail of 1.71 to 1.89 V over 0 to 85 C.

The OTA is a current-recycling telescopic stage. An NMOS input pair with NMOS
and PMOS cascodes carries the output, and a PMOS input pair with its own tail
injects its signal current at the NMOS cascode sources, so the stage's
transconductance is gm1 + k gm10 for the supply current of a plain telescopic
stage. At 1.71 V the NMOS gates need about 0.9 to 1.0 V and the PMOS gates
about 0.3 to 0.4 V, so the PMOS gates are driven from the summing nodes through
MIM coupling capacitors (Cc, 0.5 pF) and restored to vpcm in every sampling
phase. k is the coupling attenuation Cc / (Cc + Cgate + Cpar), about 0.7.

2. Pins
=======

The top level hinro_pga has the pins below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V
   * - inp, inn
     - input
     - differential input, CM 0.85 to 0.95 V
   * - outp, outn
     - output
     - differential output to the converter's switch
   * - vocm
     - input
     - output common-mode reference, 0.9 V
   * - ibias
     - input
     - 20 uA bias current, sunk by the amplifier
   * - phi1, phi2
     - input
     - non-overlapping sampling and amplification clocks, 10 MHz
   * - g1, g0
     - input
     - gain code
   * - rst_n
     - input
     - reset, active low, gives gain 1

3. Operation
============

Phi1 (sampling) is high from 0 to 47 ns of each period and phi2
(amplification) from 50 to 97 ns, at their 50 % points. In phi1 the summing
nodes are reset to vsum, the bottom plates of all capacitor units track the
input, the OTA outputs are tied to vocm and the PMOS gates are restored to
vpcm. The summing-node reset (p1) opens before the bottom plates (p1d), so the
sample is taken on the bottom plates. In phi2 the flip units connect their
bottom plates to the output and the others to vocm, and the converter samples
the output at the fall of phi2.

Each side has five units, u0a and u0b of 125 fF and u1, u2 and u3 of 250 fF,
so the input capacitance is 1 pF per side at every gain. The gain code is
decoded as follows.

.. list-table::
   :header-rows: 1

   * - g1 g0
     - Gain
     - Units flipped
     - f[4:1]
   * - 00
     - 1
     - all
     - 1111
   * - 01
     - 2
     - u0a, u0b, u1
     - 1001
   * - 10
     - 4
     - u0a, u0b
     - 1000
   * - 11
     - 4 (reserved for gain 8)
     - u0a, u0b
     - 1000

The pins are read on the rising edge of phi1 through a two-stage synchroniser
and a code is adopted when both stages agree, so a new code takes effect at
the third phi1 rise after the pins settle, or at the fourth when they change
within 2 ns of a phi1 rise. The gain changes only at a phi1 rise, never during
amplification. rst_n asserts gain 1 at once and is released at a phi1 rise.
After a release with a code other than 00 held, the code takes effect at the
fifth phi1 rise.

4. Electrical characteristics
=============================

The figures below are from doc/records.rst section 1, where ``make records``
ran every bench of the sign-off at its rows' corners twice on this revision:
once with the core's schematic (``signoff sim ... --schematic``) and once with
the core as drawn in Magic and extracted with its wiring capacitance, which is
what ``signoff run signoff/hinro.toml`` judges. The sampling network, clock
generator and controller are simulated from their netlists in both, the first
two with their estimated wire and bottom-plate loads. The limits are those of
the specification. Each cell gives schematic / extracted.

The figures named after a row are judged by it: the row's limit holds at
every corner, and the mismatch rows in every one of 30 seeds at
ss_000C_1v71. The other figures are printed beside them. A dash is a figure
that one netlist's run did not print.

.. include:: corners.rst

In 30 mismatch seeds at ss_000C_1v71 the settling error is at most
0.0016 / 0.0053 % and the least saturation margin is 77.8 / 81.7 mV. 30 seeds
of the extracted core at ss_085C_1v71 and at ff_000C_1v89, outside the locked
mismatch corner, keep every seed saturated (doc/records.rst sections 7 and
8): the least margin is 57.2 mV at ss_085C_1v71 (an NMOS cascode at the low
output) and 76.5 mV at ff_000C_1v89 (the NMOS tail), and the settling error
is at most 0.0070 % and 0.0039 %. The controller's self-checking testbench
finds no mismatch and no unknown output.

At the four corners the least saturation margin is 83.6 to 96.4 mV on the
schematic and 84.5 to 98.2 mV on the extracted core (settle). The device that
sets it is the NMOS tail at tt_025C_1v80 and ff_000C_1v89 and the NMOS input
pair at ss_085C_1v71 and ss_000C_1v71, each 40 ns into a phi2, on both
netlists.

The output common mode 40 ns into phi2 is -3.7 to +2.2 mV from vocm on the
schematic and -2.0 to +4.6 mV on the extracted core, at the four corners and
the three input CMs (settle's log). The held benches' operating points are
-0.7 to +0.8 / +1.1 to +2.7 mV from vocm, and the mean current into the vocm
pin is -0.16 to +0.08 / -0.25 to +0.03 uA at the four corners (idd). The
summing nodes carry 342 to 353 / 381 to 392 fF of parasitic capacitance (cp)
against the 350 fF aimed at. This stands in signoff/pending, and it raises
the rms kT/C noise by about 1 %.

While the output slews, the joined hold units couple the summing nodes'
common mode to the output's, which could take headroom from the tails inside
the first 40 ns of phi2, where no margin is judged. settle logs each device's
least margin there, role by role: the tails keep at least 89.6 mV on the extracted core at
the four corners and 80.7 mV in 30 seeds at ss_000C_1v71. The schematic's
outputs carry none of the extracted core's 119 fF of output wiring; on it the
NMOS cascode of the falling side reaches -20.3 mV at tt_025C_1v80, -40.8 mV
at ff_000C_1v89 and 0.0 mV at ss_000C_1v71 about 9 ns into phi2, while on the
extracted core it keeps at least 87 mV.

With mismatch, the servo's own offset moves the phase-2 output CM. In 30
seeds of the extracted core it spans -9.1 to +12.5 mV at ss_000C_1v71, -11.8
to +14.9 mV at ss_085C_1v71 and -12.8 to +18.3 mV at ff_000C_1v89, beyond
the +-10 mV held at the corners in 2, 6 and 8 seeds. This stands in
signoff/pending; the margins above are from the same runs.

The step response and the loop gain at tt_025C_1v80 are plotted in
doc/plots/settle.png and doc/plots/loop.png (``python3 tools/plots.py`` after
a sign-off run). The phase margin against the converter switch resistance,
the phase-1 common-mode kick, the servo kick and each block's shortest bench
at three crossings of the specification's ranges are recorded in
doc/records.rst.

Noise, SFDR and the model's agreement with the transistors are not measured,
because the model is not built yet. Noise of the clocked circuit will be an
estimate from .noise plus kT (Cs + Cp) / Cs^2, because ngspice has no periodic
noise analysis.

5. Blocks
=========

The amplifier is built from the leaves below. Every leaf is a hand-written
SPICE subcircuit with the reason for each size beside the device. The sizes
come from the gm/Id and gm/gds sweep of doc/plots/gmid.png (``make gmid``).

.. list-table::
   :header-rows: 1

   * - Block
     - Content
     - Current
   * - hinro_ota
     - NMOS pair 64/0.4 at gm/Id 15 on a 400 uA tail (200/1), NMOS cascodes
       144/0.75, PMOS cascodes and loads with half of each load steered by
       cmc, PMOS pair 72/0.5 on a 140 uA tail (280/1, alpha 0.35) into the
       NMOS cascode sources, Cc of 0.5 pF with its p1 restore switches and
       their dummies, p1 output ties to vocm through 2.3 kOhm of res_high_po
     - about 0.41 mA
   * - hinro_cmfb
     - 250 fF sense and 50 fF refresh MIM capacitors per side, cmc reset to
       vcmb in p1 with a half-size dummy, LVT switches; a servo that
       integrates vcmb on 2 pF until the p1 ties carry no current (NMOS pair
       8/2 on a 7 uA tail, PMOS mirror 6/1 with the loads' Vsg, its sense gate
       on both outputs in p1 and on vocm in p2)
     - about 7 uA
   * - hinro_bias
     - mirrors at L 1 from the 20 uA input, vsum from an NMOS input-pair and
       tail replica, vbnc from a cascode replica on an LVT follower of vsum,
       vpcm from a PMOS replica, PMOS cascode and tail biases, MIM
       decoupling on every bias line
     - about 0.1 mA
   * - hinro_core
     - the three blocks above and 3.6 pF of vocm decoupling; drawn in Magic
       (section 7)
     -
   * - hinro_samp
     - five units per side built from 125 fF MIM cells, LVT transmission
       gates sized for their on-resistance at ss_000C_1v71 (at most 0.9 kOhm
       for a 250 fF unit), summing-node reset to vsum, the hold units of both
       sides joined in phi2
     - none
   * - hinro_clkgen
     - static CMOS buffers, the p1d delay of four long-channel inverters,
       per-unit flip and hold phases as NAND gates of phi2 with the gain bits
     - about 20 uA
   * - hinro_ctrl
     - two-stage reset release synchroniser, two-stage pin synchroniser, gain
       register, 22 cells of sky130_fd_sc_hd
     - about 1 uA

The common-mode window sets the design. The summing nodes reset to vsum,
which keeps the NMOS tail at its Vdsat plus about 100 mV, and the PMOS gates
sit at vpcm and follow the summing nodes through Cc. The NMOS cascode gate
vbnc comes from a cascode replica standing on an LVT follower of vsum, so the
cascode sources track the input pair over temperature and process.

The output CM is held at vocm by the outputs' tie in p1 and by the CMFB in
phi2, where cmc steers half of each PMOS load. cmc is reset to vcmb in p1
while the outputs sit at vocm, so the sense capacitors start every phi2 with
the charge that holds the CM. vcmb itself is not made by a replica: the servo
compares the outputs' average with vocm during p1 and integrates vcmb until
the ties carry no current, so neither a bias error nor mismatch between the
load halves reaches the vocm pin or the phase-2 CM. The ties' 2.3 kOhm of
poly makes the servo's own offset move the CM by about the same at every
corner. Joining the hold units across the sides in phi2 cuts the summing
nodes' move with the input CM to a quarter at gain 4.

6. Verification
===============

Each bench is named after the figures it prints. The plain decks and the
settle command are run by ``signoff`` at the four corners below, and the
mismatch rows by 30 fixed seeds of the settle bench at ss_000C_1v71. In
``signoff run signoff/hinro.toml`` the core is the extracted layout; the
sampling network, clock generator and controller are their netlists.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Passives
   * - tt_025C_1v80
     - tt
     - 1.80
     - 25
     - typical
   * - ss_085C_1v71
     - ss
     - 1.71
     - 85
     - high
   * - ff_000C_1v89
     - ff
     - 1.89
     - 0
     - low
   * - ss_000C_1v71
     - ss
     - 1.71
     - 0
     - high

The benches feed the amplifier through these source impedances:
vdd through 1 Ohm, the inputs through 1 kOhm with 1 ns edges, the clocks
through 100 Ohm with 0.2 ns edges, 20 uA of bias with 10 MOhm in parallel,
vocm through 1 kOhm, and the gain pins through 1 kOhm. The load is the
converter's LVT transmission gate (16/0.15 and 32/0.35) and 1 pF of
cap_mim_m3_1 per side.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
   * - settle
     - one transient, -FS then +FS at gain 4 for input CM 0.85, 0.90 and
       0.95 V, each +FS phase held 250 ns for its final value; the OTA's
       devices are found by their nets in the simulated netlist; the output
       CM 40 ns into each judged phi2 and each role's least margin, at the
       judged instants and while the output slews, are logged
   * - gain
     - +-0.1 V at gain 4, read as phi2 begins to fall
   * - func
     - 21 samples at gains 1, 2, 4 and code 11 with pin changes 75 ns into
       a period, input CM 0.85 and 0.95 V, a 1.25 FS sample and the one after
       it, each output against the gain the latency rule predicts
   * - dcgain
     - the core's gain at its own pins in the gain-1 loop held in phi2, .ac at
       1 kHz for a0 and a slow ramp of the output for the gain against swing
   * - pm_diff
     - loop gain at gain 1 held in phi2, by double injection at the core's
       inputs
   * - pm_cmfb
     - CM loop gain at gain 4 held in phi2, by double injection at the plates
       of the sense and refresh capacitors that face cmc
   * - idd
     - mean supply current and mean current into the vocm pin over 10
       periods at 10 MS/s
   * - startup
     - supply, references, inputs and clocks ramping together over 2 us, the
       10th sample against the 15th
   * - logic
     - Icarus testbench of the controller against a reference model
   * - cp
     - the summing nodes' parasitic capacitance at gain 1 in a held phi2,
       from .ac at 10 MHz less the units' own capacitance; no row reads it
   * - pm_sweep, cm_kick, servo_kick
     - recorded outside CI: the loop against the converter switch's
       resistance, a phase-1 CM charge kick on the outputs, and a 20 fC kick
       on vcmb in a held phase 1

The benches held in phi2 (dcgain, pm_diff and pm_cmfb) include the sampling
network and the clock generator, and take the DC levels of the nodes that
float there from six clocked periods at the same corner, read 40 ns into the
last phi2. Those nodes are the summing nodes, the PMOS-pair gates and, at
gains other than 1, the joined bottom plates of the hold units. Each is given
its level through 1 GH from a fixed source. The CMFB control gets its DC from
1 GH in series with a fixed source equal to each sense capacitor's voltage,
so the CM loop stays closed at DC. Each of these benches prints vocm_err_mv,
the output CM of the held operating point less vocm.

The output is read while the converter switch is still closed, because the
charge that switch injects as it opens belongs to the converter's own
sampling.

Two planted faults are run by the sign-off on a copy of the tree.
tests/faults/hinro_samp_unit_typo.patch types one 125 fF cell of the N
side's gain-4 flip unit with a length of 5.755 um in place of 7.755 um, and
the gain_err_g4 row catches it. tests/faults/hinro_core_output_short.patch
lands the output risers of both sides on the outp track in the layout script,
shorting outp and outn, and the LVS of signoff/hinro_core.toml catches it.

Not run yet: the Python model (noise, SFDR, model agreement, and the gain
read after the converter's gate opens), the controller's OpenROAD flow
(setup, hold, routing), the planted model and logic faults. These stand in
signoff/pending.

7. Layout
=========

The core (hinro_ota, hinro_cmfb, hinro_bias and the vocm decoupling) is drawn
by layout/hinro_core.tcl, a Magic script on the kit's device generators with
its wiring as explicit wire and via segments; ``make layout`` writes
build/layout/hinro_core.mag and .gds, and ``make layout-plot`` renders
doc/plots/hinro_core_layout.png with KLayout. The cell is 117.52 x 131.47 um,
15 450 um2.

The transistors stand in one column on the core's axis: the NMOS and PMOS
tails beside the bias replicas that copy them, the NMOS input pair, the NMOS
cascodes, the PMOS input pair, the PMOS cascodes and loads, the bias PMOS and
the servo. The input pairs are interdigitated ABBAABBA in one row with a
dummy at each end; the NMOS cascodes are ABBAABBA in units of three fingers,
and each side's PMOS load halves and cascodes are interdigitated with the
other side's. The CMFB switch blocks stand on either side of the column,
mirrored, with the Cc pair and the sense and refresh capacitors placed
symmetrically about the axis; the decoupling and servo capacitors fill a
column on the right. Every port is labelled on metal in the top cell.

signoff/hinro_core.toml judges the drawn core: DRC in the KLayout deck and in
Magic's full rules, LVS in netgen against spice/hinro_core.spice, extraction
of the wiring capacitance, and the dc_gain_core row from the dcgain bench on
the extracted core at the four corners. ``signoff run signoff/hinro_core.toml`` in .ci/run judges them on this
revision; the DC gain is that of section 4 (extracted). The extraction adds
about 37.5 fF of wiring capacitance to each core input (22 fF of it to the
PMOS-pair gate beside Cc), 118 to 119 fF to each output, 82 fF to cmc and
28 fF to the tie node, in the extracted netlist of the records runs.
