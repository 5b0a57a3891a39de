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
     - non-overlapping sampling and amplification clocks, 10 MHz,
       running without a stop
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
bottom plates to the output. The hold switches join the bottom plates of each
unit that does not flip to those of its twin on the other side, so the
differential charge moves as it would to a fixed level while the pair's
common mode stays at the sampled input CM. The converter samples the output
at the fall of phi2.

Each side has five units, u0a and u0b of one 185 fF cell and u1, u2 and u3 of
two, so the input capacitance is 1.5 pF per side at every gain. The cell is
a 9.5 um square of cap_mim_m3_1, sized by the sampling noise at 85 C with the
kit's low MIM corner (section 4.1). The gain code is decoded as follows.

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
once with every leaf from its netlist (``signoff sim ... --schematic``), where
only the wire estimates between the leaves stand for the layout, and once
with the core, the sampling network and the clock generator as drawn in
Magic and extracted with their wiring capacitance, which is what ``signoff
run signoff/hinro.toml`` judges. The controller is its synthesised netlist in
both. The limits are those of the specification. Each cell gives schematic /
extracted. The model's rows (model.*) are the figures of the model bench,
whose block simulations and transistor step ran on each of the two netlists.
Every run was made on this revision, at the five corners of the sign-off.

The figures named after a row are judged by it: the row's limit holds at
every corner, and the mismatch rows in every one of 30 seeds at
ss_000C_1v71. The other figures are printed beside them. A dash is a figure
that one netlist's run did not print.

.. include:: corners.rst

In 30 mismatch seeds at ss_000C_1v71 the settling error is at most
0.0024 / 0.0070 % and the least saturation margin is 76.5 / 68.9 mV (the
NMOS tail). 30 seeds of the extracted leaves at ss_085C_1v71 and at
ff_000C_1v89, outside the locked mismatch corner, keep every seed saturated
(doc/records.rst sections 15 and 16): the least margin is 40.4 mV at
ss_085C_1v71 (an NMOS cascode at the low output, seed 7) and 58.9 mV at
ff_000C_1v89 (the NMOS tail), and the settling error is at most 0.0088 % and
0.0046 %. The 40.4 mV is below the 50 mV held in every seed since the first
review and stands in signoff/pending. The controller's self-checking
testbench finds no mismatch and no unknown output.

At the five corners the least saturation margin is 82.1 to 93.5 mV on the
schematic and 83.1 to 97.2 mV on the extracted leaves (settle). On the
extracted leaves the device that sets it is the NMOS tail at tt_025C_1v80 and
ff_000C_1v89, the NMOS cascode at ss_085C_1v71 and ss_085C_1v71_rclow, and
the NMOS input pair at ss_000C_1v71, each 40 ns into a phi2.

The output common mode 40 ns into phi2 is -4.1 to +3.1 mV from vocm on the
schematic and -2.1 to +5.7 mV on the extracted leaves, at the five corners
and the three input CMs (settle's log). The held benches' operating points are -0.4 to +0.9 / +1.7 to +3.1 mV from
vocm, and the mean current into the vocm pin is -0.16 to +0.15 / -0.72 to
+0.14 uA at the five corners (idd). The summing nodes carry 333.1 to 352.5 /
481.9 to 502.5 fF of parasitic capacitance (cp) against the 350 fF aimed at.
Of the rise on the extracted leaves, about 70 fF a side is the edge coupling
of each cell's top plate to its own bottom plate (8.8 fF a cell, section
7.2), which samples and flips with its cell, and about 41 fF is the sampling
network's wiring to vss, vsum and the reset clocks. This stands in
signoff/pending.

While the output slews, the joined hold units couple the summing nodes'
common mode to the output's, which could take headroom from the tails inside
the first 40 ns of phi2, where no margin is judged. settle logs each device's
least margin there, role by role. The tails keep at least 87.5 mV on the
extracted leaves at the five corners and 68.9 mV in 30 seeds at
ss_000C_1v71. The NMOS input pair comes closest on the extracted leaves: it
keeps 28.3 mV at ss_085C_1v71, 31.7 to 54.0 mV at the other corners and
34.6 mV in the 30 seeds. On the schematic, whose leaves carry none of their
extracted wiring, the NMOS cascode of the falling side reaches -45.4 mV at
tt_025C_1v80, -40.2 mV at ss_000C_1v71, -38.0 mV at ff_000C_1v89, -22.1 mV
at ss_085C_1v71 and +32.4 mV at ss_085C_1v71_rclow, about 9 ns into phi2.

With mismatch, the servo's own offset moves the phase-2 output CM. In 30
seeds of the extracted leaves it spans -6.3 to +11.8 mV at ss_000C_1v71,
-6.6 to +14.2 mV at ss_085C_1v71 and -6.7 to +15.9 mV at ff_000C_1v89,
beyond the +-10 mV held at the corners in 1, 4 and 4 seeds. This stands in
signoff/pending. The margins above are from the same runs.

The step response and the loop gain at tt_025C_1v80 are plotted in
doc/plots/settle.png and doc/plots/loop.png (``make plots`` after a sign-off
run). The phase margin against the converter switch resistance, the phase-1
common-mode kick, the servo kick and each block's shortest bench at three
crossings of the specification's ranges are recorded in doc/records.rst.

4.1 Noise and distortion
------------------------

Noise and SFDR are estimates of the model (section 9), which takes its
parameters from block simulations at each corner. ngspice has no periodic
noise analysis, so the OTA's noise in phi2 is integrated from .noise of the
held amplifier and the sampled terms are added as kT/C. The table below gives
the input-referred terms at gain 4 in uV rms on the extracted leaves, from the
runs of doc/records.rst section 1.11 (``signoff sim signoff/hinro.toml model``
at the five corners) on this revision, with the sampling cells of 9.5 um.
The amplifier's total is the
noise_in_g4 row (at most 150 uV). The converter's own kT/C, its switch opening
on 1 pF of cap_mim_m3_1 per side, is the converter's term and is given beside
it with the root-sum-square of the two.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sampling, 2kT (Cs + Cp) / Cs^2
     - Cc restore
     - OTA in phi2
     - Amplifier total
     - Converter's kT/C
     - Root-sum-square
     - SFDR (dB, at least 66)
   * - tt_025C_1v80
     - 85.8
     - 35.5
     - 70.5
     - 116.6
     - 22.7
     - 118.8
     - 92.5
   * - ss_085C_1v71
     - 86.8
     - 35.8
     - 76.1
     - 120.9
     - 23.5
     - 123.1
     - 83.9
   * - ff_000C_1v89
     - 89.4
     - 37.1
     - 69.8
     - 119.4
     - 23.2
     - 121.6
     - 95.5
   * - ss_000C_1v71
     - 76.0
     - 31.7
     - 71.1
     - 108.8
     - 20.5
     - 110.7
     - 95.0
   * - ss_085C_1v71_rclow
     - 102.1
     - 42.1
     - 82.7
     - 138.0
     - 26.6
     - 140.5
     - 83.2

The sampling term is largest at ss_085C_1v71_rclow, where the kit's low MIM
corner leaves 1.30 pF of cells per side at 85 C. The summing nodes' 482 to
503 fF of parasitic raise it by 14 to 17 %. The converter's term adds 1.9 to
2.5 uV to the amplifier's total. The CMFB's refresh capacitors add 30 to
39 uV rms to the output common mode and nothing to the differential output.
The OTA's input-referred density at tt_025C_1v80 is plotted in
doc/plots/model_noise.png, and the flicker part below 100 kHz adds about 5 %
to the OTA term.

SFDR is that of a full-scale 0.996 MHz sine at gain 4 through the model, 512
coherent samples each read 0.2 ns before phi2 falls
(doc/plots/model_sfdr.png). At tt_025C_1v80 the third harmonic sets it, and
it comes from the OTA's gain falling with swing
(doc/plots/model_gain_swing.png), which is least at ss_085C_1v71_rclow:
68.2 dB at zero and 64.7 dB at +-0.4 V. The model holds no capacitor voltage
coefficient and no switch nonlinearity, so the figure is that of the OTA and
the loop alone.

The cells' mismatch (the kit's MIM matching parameter over each cell's area,
0.05 % for a 9.5 um cell) gives a gain sigma of 0.021 % at gain 4.

4.2 Model against transistors
-----------------------------

The model's settling error from 40 to 47 ns into phi2 agrees with the
transistors' within 0.0011 % of full scale at every corner (model_agree, at
most 0.02 %). Both are near zero there, so the model is also held to the
transistors where the error can still be seen: its error at the instant the
transistors' error falls to 0.1 % must lie within 0.02 % of 0.1 % (the
project's row agree_01pct). The table below gives the instants at which the
transistors reach 1 % and 0.1 % and the model's error there, from the same
runs as section 4.1, on the extracted leaves.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors at 1 % (ns)
     - Model there (%)
     - Transistors at 0.1 % (ns)
     - Model there (%)
     - agree_01pct (%)
     - Error from 40 ns, model / transistors (%)
   * - tt_025C_1v80
     - 13.67
     - 1.081
     - 20.32
     - 0.1063
     - 0.0063
     - 0.00011 / 0.0010
   * - ss_085C_1v71
     - 17.02
     - 1.046
     - 25.41
     - 0.0999
     - 0.0001
     - 0.0017 / 0.0012
   * - ff_000C_1v89
     - 11.88
     - 1.080
     - 17.67
     - 0.1070
     - 0.0070
     - 1.4e-05 / 0.0010
   * - ss_000C_1v71
     - 14.49
     - 1.118
     - 21.48
     - 0.1092
     - 0.0092
     - 0.00023 / 0.00064
   * - ss_085C_1v71_rclow
     - 15.00
     - 1.025
     - 22.34
     - 0.0982
     - 0.0018
     - 0.00035 / 0.0014

The model once read 2 to 22 % low at these instants, and agree_01pct was
0.0219 % at ss_085C_1v71 and 0.0226 % at ss_085C_1v71_rclow. Its two poles
were fitted to the held deck's loop gain from 1 MHz to 500 MHz. Above about
three times the crossover that loop gain carries more poles and zeros than
the model's second pole can follow, so the fit traded the crossover region
for the band's upper end. It left C_a 4 % low at
ss_085C_1v71, the model's loop gain near the crossover 2 to 3 % high, and its
step about 5 % too fast in time constant. The poles are now fitted from 0.1 to
3 times the measured crossover, which sets the dominant closed-loop pole. The
other two suspects were measured. The held deck read again at the settled
+FS output (+0.4 V) gives Gm within 0.03 % of its value at zero at every
corner, so Gm does not fall with swing. The converter's switch reads 101 to
252 Ohm there against 83 to 369 Ohm at zero, and the model now takes Gm, C_a,
tau2 and R from both points (section 9.2). The table below gives agree_01pct
for each model on the same extracted netlists.

.. list-table::
   :header-rows: 1

   * - Model
     - tt_025C_1v80
     - ss_085C_1v71
     - ff_000C_1v89
     - ss_000C_1v71
     - ss_085C_1v71_rclow
   * - poles from 1 to 500 MHz, 7.755 um cells
     - 0.0126
     - 0.0219
     - 0.0117
     - 0.0065
     - 0.0226
   * - poles about the crossover with the +FS point, 7.755 um cells
     - 0.0047
     - 0.0103
     - 0.0065
     - 0.0013
     - 0.0113
   * - the same, 9.5 um cells
     - 0.0006
     - 0.0074
     - 0.0006
     - 0.0037
     - 0.0103
   * - the same, the three leaves drawn and extracted
     - 0.0063
     - 0.0001
     - 0.0070
     - 0.0092
     - 0.0018

The model's step still decays 1 to 2.5 % faster than the transistors'
(3.34 against 3.42 ns from 12 to 20 ns at ss_085C_1v71). A seventh-order
rational fit of the held loop gain there puts its dominant closed-loop pole at
3.42 to 3.50 ns, so what remains is structure that two poles cannot hold. A
pole and zero near 10 to 18 MHz, less than 1 % apart at every corner, are part
of it and add a closed-loop pole of 9 to 15 ns with a very small residue.

From about 35 ns on, the transistors keep an error of 0.0005 to 0.0013 % that
the model has not. It is not numerical, because the model's transistor step
rerun with reltol 1e-6 and 50 ps steps gives the same waveform within 0.1 uV
(ss_085C_1v71 and tt_025C_1v80, 7.755 um cells). The same step with its
inner nodes saved (ss_085C_1v71, 9.5 um cells) shows where it comes from. The
differential output crosses its final value near 42 ns, overshoots it by up to
6 uV near 60 ns and returns over about 50 ns. Over the same time the common
mode and the bias lines recover from the slewing. The NMOS cascode bias vbnc
and the cascode sources' common mode rise to 1.0 and 0.9 mV above their final
values between 45 and 60 ns. The output CM falls from 0.85 mV above its final
value at 30 ns, cmc from 0.52 mV, and the vsum replica, which the summing-node
reset in phi1 leaves 3.7 mV high, from 2.1 mV. All of them settle with 25 to
50 ns. At the +FS output the two halves sit at different operating points, so
this recovery moves the OTA's finite-gain error and with it the differential
output. The model has no common mode and no bias network, so it lacks the
tail. The kit's cap_mim_m3_1 model has no dielectric absorption, so none is in
the tail, and silicon would add its own. The switches' charge injection acts at
the phase's edges. The transistor step starts from a converter sample 17 to
22 mV beyond the model's -FS (the converter's switch injects as it opens,
section 4.3), which scales its error by 2 to 3 % and does not reach the tail.

The loop gain that the model fits is plotted over the transistors' in
doc/plots/model_loop.png. Below 100 kHz the bench's 1 GH DC paths hold the
transistors' loop gain down, and above 1 GHz the model has no third pole.

4.3 Converter interface
-----------------------

The amplifier's output is the converter's input while the converter's switch
is closed, and every figure above is read as phi2 begins to fall, with the
switch still closed. When the switch opens, its channel charge lands on the
converter's capacitor. The gain bench read 2 ns after phi2 falls
(doc/records.rst, gain_open) shows what the converter's own sampling must
cancel. It is given below on the extracted leaves, against the read with the
switch closed.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain, switch closed
     - Gain, switch open
     - Gain shift (%)
     - Offset shift (mV)
   * - tt_025C_1v80
     - 3.9909
     - 4.1967
     - +5.16
     - -0.0036
   * - ss_085C_1v71
     - 3.9896
     - 4.1701
     - +4.53
     - -0.0018
   * - ff_000C_1v89
     - 3.9908
     - 4.2351
     - +6.12
     - -0.0148
   * - ss_000C_1v71
     - 3.9917
     - 4.1381
     - +3.67
     - +0.0021
   * - ss_085C_1v71_rclow
     - 3.9881
     - 4.2157
     - +5.71
     - -0.0043

The injected charge depends on the level that each side passes, so it acts as
a gain of 3.7 to 6.1 % and leaves the offset alone, because both sides kick
alike. A converter that samples behind its own bottom-plate switch, or trims
its gain, cancels it; one that does not sees a gain error of that size.

4.4 Current recycling
---------------------

The PMOS pair, driven through Cc, adds its transconductance to the NMOS
pair's for no more supply current. The recorded gm_recycling bench measures
the OTA's Gm at gain 1 in a held phi2 with the pair driven and with its gates
at AC ground at the same bias (doc/records.rst).

.. list-table::
   :header-rows: 1

   * - Corner
     - Gm, pair driven (mS)
     - Gm, gates at AC ground (mS)
     - Increase (%)
   * - tt_025C_1v80
     - 3.693
     - 3.061
     - 20.7
   * - ss_085C_1v71
     - 3.265
     - 2.688
     - 21.5
   * - ff_000C_1v89
     - 3.914
     - 3.265
     - 19.9
   * - ss_000C_1v71
     - 3.866
     - 3.181
     - 21.5
   * - ss_085C_1v71_rclow
     - 3.224
     - 2.688
     - 20.0

The increase is k gm10 / gm1 with k of 0.66 to 0.75, as on the first
schematic, where the same comparison gave 3.66 against 3.03 mS at
tt_025C_1v80. Without it, the settling time constant at gain 4 would be
about a fifth longer. The ratio is 1.20 to 1.22 at the five corners against
the 1.35 aimed at. A version with alpha 0.525, the pair at L 0.35 and Cc of
0.8 pF reached 1.34 to 1.36 drawn and extracted, but the model could no
longer follow its faster step, so it was not kept (doc/failures.rst 1.43,
signoff/pending).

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
       (section 7.1)
     -
   * - hinro_samp
     - five units per side built from 185 fF MIM cells, LVT transmission
       gates sized for their on-resistance at ss_000C_1v71 (at most 0.9 kOhm
       for a 370 fF unit), summing-node reset to vsum, the hold units of both
       sides joined in phi2; drawn in Magic (section 7.2)
     - none
   * - hinro_clkgen
     - static CMOS buffers, the p1d delay of four long-channel inverters,
       per-unit flip and hold phases as NAND gates of phi2 with the gain bits;
       drawn in Magic (section 7.3)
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
load halves reaches the vocm pin or the phase-2 CM. Outside phi1 the servo's
sense gate sits on vocm, so its loop is open. If the clocks stop outside
phi1, vcmb drifts, and after a long stop the first samples are wrong. The
ties' 2.3 kOhm of poly makes the servo's own offset move the CM by about the
same at every corner. Joining the hold units across the sides in phi2 cuts
the summing nodes' move with the input CM to a quarter at gain 4.

6. Verification
===============

Each bench is named after the figures it prints. The plain decks and the
settle command are run by ``signoff`` at the five corners below, and the
mismatch rows by 30 fixed seeds of the settle bench at ss_000C_1v71. In
``signoff run signoff/hinro.toml`` the core, the sampling network and the
clock generator are their extracted layouts, joined by the wire estimates of
spice/hinro_wires.inc, and the controller is its synthesised netlist.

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
   * - ss_085C_1v71_rclow
     - ss
     - 1.71
     - 85
     - low

The fifth corner pairs the kit's low resistor and capacitor corner with
85 C, where the MIM cells are smallest at the highest temperature, so the
sampling noise is largest there.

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
       it, each output against the gain the latency rule predicts; the p1 to
       p1d delay and the p1d to p2 gap at mid-rail in the fifth period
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
   * - flow
     - the controller through the kit's stock OpenROAD flow, timed at its
       slow and fast corners with a 5 % derate (section 8)
   * - model
     - the block simulations of the model, its phase equations and its own
       transistor step at input CM 0.9 V (section 9)
   * - cp
     - the summing nodes' parasitic capacitance at gain 1 in a held phi2,
       from .ac at 10 MHz less the units' own capacitance; no row reads it
   * - pm_sweep, cm_kick, servo_kick, servo_gain
     - recorded outside CI: the loop against the converter switch's
       resistance, a phase-1 CM charge kick on the outputs, a 20 fC kick
       on vcmb in a held phase 1, and vcmb and the output CM, clocked, after
       the gain code changes from 4 to 1 and back
   * - gm_recycling, gain_open
     - recorded outside CI: the OTA's Gm at gain 1 in a held phi2 with the
       PMOS pair driven and with its gates at AC ground, and the gain bench
       read 2 ns after phi2 falls, with the converter switch open

The benches held in phi2 (dcgain, pm_diff and pm_cmfb) include the sampling
network and the clock generator, and take the DC levels of the nodes that
float there from six clocked periods at the same corner, read 40 ns into the
last phi2. Those nodes are the summing nodes, the PMOS-pair gates and, at
gains other than 1, the joined bottom plates of the hold units. Each is given
its level through 1 GH from a fixed source. The CMFB control gets its DC from
1 GH in series with a fixed source equal to each sense capacitor's voltage,
so the CM loop stays closed at DC. Each of these benches prints vocm_err_mv,
the output CM of the held operating point less vocm.

No transient of these benches starts from the held operating point, because
a transient started there with the paths closed through 1 GH is so badly
conditioned that it stopped on "Timestep too small" at some corner in every
variant tried (doc/failures.rst 1.32, 1.35 and 1.42). The clock sources carry
DC levels for the operating points (phase 1 before the clocked run, phi2 held
after it) and a six-period PWL that a transient follows from phi1, with the
paths open through 1 GOhm and 1 uH. dcgain runs its ramp after six clocked
periods of its own in the same transient. This start converges at the five
corners and the three crossings of doc/records.rst on both netlists.

The output is read while the converter switch is still closed, because the
charge that switch injects as it opens belongs to the converter's own
sampling (section 4.3).

CI runs the five configurations side by side (``make check``). On a clean
clone of the tree with the three leaves drawn (5cbda76) beside shared/, with
8 cores and an empty HOME, ``bash .ci/run`` took 34 min 32 s and 206
CPU-minutes (204 min user, 2 min sys), 2060 s of it in ``make check``. The
table below gives each configuration's checks and times in that run. A second
clean run on d695a59, whose circuits, benches and configurations are the
same, took 37 min 20 s and 224 CPU-minutes (make check 2230 s, hinro spec
1600 s and faults 627 s), so the 35 minutes aimed at is not met reliably and
stands in signoff/pending. A third clean run, on 111f9c2 with the same
circuits, benches and configurations, took 91 min 17 s and 548 CPU-minutes
(make check 5445 s, hinro spec 3887 s and faults 1553 s) on a machine on
which every check of 12 s or more in the table ran 2.3 to 2.9 times longer,
KLayout's DRC of each leaf included (61, 39 and 31 s against 26, 17 and
12 s), and the shorter LVS, extraction and fault checks 1.7 to 2 times.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Checks (s)
     - Verdict
   * - signoff/hinro.toml
     - spec 1425 (21 of 21 items), faults 632 (3 of 3 caught)
     - SIGNOFF PASS
   * - signoff/hinro_core.toml
     - drc 26, lvs 9, pex 8, spec 250, faults 10 (1 of 1)
     - SIGNOFF PASS
   * - signoff/hinro_samp.toml
     - drc 17, lvs 3, pex 3, spec 157
     - SIGNOFF PASS
   * - signoff/hinro_clkgen.toml
     - drc 12, lvs 3, pex 3, spec 218
     - SIGNOFF PASS
   * - signoff/hinro_pga.toml
     - spec 191 (the settling row on the leaves' netlists)
     - SIGNOFF OPEN

signoff/hinro.toml sets the wall time: its 35 settle runs (five corners and
30 seeds) and the model's five runs take most of it. KLU on the settle,
func, gain and idd transients brought its spec from 1747 s with the core
alone drawn to 1425 s with all three leaves drawn. A machine with two cores
as fast as that of the first two runs would need about 103 to 112 minutes
for the same CPU time, within the 120 allowed; at the speed of the third run
it would need about 270 minutes.

Four planted faults are run by the sign-off, each on a copy of the tree. The
two in the sampling network are slips in its layout script, which the copy
draws again (``build = "make layout"``), because every bench simulates the
drawn cell. The table below lists them with the check that catches each.

.. list-table::
   :header-rows: 1

   * - Patch
     - Slip
     - Caught by
   * - tests/faults/hinro_samp_unit_length.patch
     - one 185 fF cell of the N side's u0b, which flips at gain 4, drawn
       7.5 um long in place of 9.5 um
     - gain_err_g4
   * - tests/faults/hinro_samp_dummy_tops.patch
     - the four dummies under each side's summing spines drawn with their top
       plates on the spine in place of the vss mesh, about 0.7 pF more on
       each summing node
     - noise_in_g4, from the model
   * - tests/faults/hinro_ctrl_second_stage.patch
     - the second stage of the pin synchroniser loaded from the pins in
       place of the first stage, so a code is adopted one edge early
     - logic_bench
   * - tests/faults/hinro_core_output_short.patch
     - the output risers of both sides landed on the outp track in the
       layout script, shorting outp and outn
     - LVS in signoff/hinro_core.toml

7. Layout
=========

The three analog leaves are drawn, each by a short Magic script on the
kit's device generators with its wiring as explicit wire and via segments
(layout/hinro_core.tcl, hinro_samp.tcl and hinro_clkgen.tcl, with the wire,
via and device procs they share in layout/geometry.tcl). ``make layout``
draws each cell into build/layout/CELL/, and ``make layout-CELL`` draws one.
``make layout-plot`` renders doc/plots/CELL_layout.png with KLayout. The
table below gives each cell's size, from the sign-off's LVS figure
CELL.area_um2.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
   * - hinro_core
     - 117.52 x 131.47
     - 15 450
   * - hinro_samp
     - 104.0 x 116.0
     - 12 064
   * - hinro_clkgen
     - 43.50 x 25.33
     - 1 102

7.1 OTA core
------------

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

7.2 Sampling network
--------------------

Each side's eight 9.5 um cells stand in the middle two columns of a 4 x 6
array, and the sixteen cells around them are dummies of the same size with
both plates on vss. The units are placed point-symmetric about the array's
centre: u1, u2 and u3 each have their two cells on opposite corners of the
unit block, and u0a and u0b sit on its diagonal nearest the centre. The N
side's array is the mirror image of the P side's about the cell's axis, so a
gradient moves both sides alike. The cell pitch (12.5 x 11.04 um) is set by
the 1.34 um that a MIM keeps from unrelated metal3.

Each bottom plate drops through one via2 onto a metal2 track of its own, and
every track is 58.5 um long, so each cell sees the same strap to its
switches. The summing node runs on two metal5 spines over each side's unit
columns with three via4 into every top plate. Under the spines lie only
their own top plates and a metal4 mesh at vss in the gaps between the cells,
so no clock, bottom-plate or output wire runs beside a summing wire. The
transmission gates stand in an NMOS row and a PMOS row below the arrays, with
the hold gates nearest the axis, and the top-plate reset gates sit at the
top edge beside the summing pins. sump, sumn, outp, outn and vsum leave on
the top edge toward the core, and vinp, vinn and every clock line on the
bottom edge.

The extraction (``signoff extract signoff/hinro_samp.toml hinro_samp``) gives
each summing node about 41 fF to fixed nodes beside its
cells (35 fF to vss, 4.5 fF to vsum and the rest to the reset clocks), and
about 8.8 fF per cell from each top plate's edge to its own bottom plate,
which scales with the cell and so acts as part of Cs. Each bottom-plate net
carries 45 to 95 fF, and each output 64 fF.

7.3 Clock generator
-------------------

The clock generator stands in three row pairs, each an NMOS row and a PMOS
row facing each other across a routing channel, with shared rails between
the pairs. Each switch phase is a vertical slice 3.16 um wide through the
three pairs, in the order p1, p1d, p2, fl4, hd4 to fl1, hd1: its NAND (where
the line is gated) in the lowest pair, the always-on transmission gate and
the middle inverter in the second, and the two output drivers in the third.
The four long-channel p1d delay stages stand together in the lowest pair
under the p1 and p1d slices. The two drivers of each complementary pair are
mirror images and leave on metal3 of the same length from the same via
positions, so the true and complement lines of p1, p2 and fl3 carry 3.39 /
3.42, 3.00 / 3.01 and 2.61 / 3.01 fF of wiring. Every switch phase leaves on
the top edge, toward the sampling network and core, and phi1, phi2, f4 to f1
and ck on the bottom edge.

7.4 Checks
----------

Each drawn leaf has a configuration of kind analog: DRC in the KLayout deck
and in Magic's full rules, LVS in netgen against its SPICE netlist,
extraction of the wiring capacitance, and one locked row on the extracted
cell, with the other leaves from their netlists. signoff/hinro_core.toml
holds dc_gain_core (dcgain at four corners), signoff/hinro_samp.toml
gain_err_g4_samp (the gain bench) and signoff/hinro_clkgen.toml
function_clkgen (func). signoff/hinro.toml simulates the three leaves as
drawn and extracted in every bench. The lines that join the leaves are
estimated in spice/hinro_wires.inc until the macro is drawn.

.. include:: flow.rst

9. Model
========

model/hinro.py is a behavioural model of one amplification phase at gain 4,
written as the equations below. The sign-off runs it as the bench ``model``
at every corner. Its parameters come from block simulations that it makes
itself at the same corner, on the same netlists as the other benches (the
extracted core in ``signoff run``), so no figure is carried over from another
run. model/blocks.py writes and reads those simulations.

9.1 Parameters
--------------

The table below lists each parameter and the simulation that gives it. The
held deck is the amplifier at gain 4 held in phi2 with the converter load,
built on benches/held_loop.inc as dcgain and pm_diff are.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source
   * - Gm, and Gm with the PMOS gates at AC ground
     - held deck, outputs at AC ground, differential output current over the
       core's differential input at 1 MHz
   * - k
     - held deck, PMOS-gate swing over the core's input at 1 MHz
   * - Cs, Cf, Cc, the converter's C
     - every MIM capacitor is found by its nets in the simulated netlist, and
       each size is simulated once by .ac in the reference deck; Cs is the
       sum of the cells on a summing node (a cell is a MIM whose bottom plate
       a switch joins to that side's input, so a dummy tied to the summing
       node counts in Cp) and Cf the sum of those whose
       bottom plate a p2 or fl4 switch joins to the output, each the mean of
       the two sides; Cc lies between each core input and its PMOS-pair gate,
       the converter's C between cp or cn and vss in
       benches/converter_load.inc
   * - Cp
     - held deck, summing nodes at 10 MHz with the outputs at AC ground, less
       Cs
   * - A(v), the gain against swing
     - held deck, a ramp of the output over about +-0.49 V, fitted by a
       seventh-order polynomial of the core's input in its output, to +-0.44 V
   * - C_a and tau2, the two poles
     - held deck, loop gain by double injection at the core's inputs, fitted
       from 0.1 to 3 times its crossover with R and C of the converter held
   * - R of the converter's switch
     - held deck, converter voltage over output voltage from 10 to 300 MHz
   * - Gm, C_a, tau2 and R at the settled +FS output
     - the same runs again with the outputs held 0.4 V apart by the sense
       capacitors' DC paths and the core given the input that the ramp needs
       there
   * - I_N, the slewing current
     - Gm with the PMOS gates grounded times Id/gm of the NMOS pair's devices
       from the operating point
   * - flip delay
     - held deck's clocked run, phi2 to p2 at half supply
   * - noise density
     - held deck, .noise at the outputs from 100 Hz to 10 GHz, in the default
       sparse solver
   * - cell mismatch
     - the kit's sw_mm_cmim over the square root of each cell's area, read
       from the kit's global model parameters
   * - CMFB capacitors
     - sense and refresh MIM sizes found by their nets in the netlist, each
       size simulated in the reference deck

A lone res_high_po in the reference deck must give 4kTR of noise within
20 %, or the model fails. The model fails as well on any missing, garbled or
repeated simulation figure, on a ramp that does not reach +-0.44 V, on
a loop-gain fit that does not converge, on a MIM capacitor without plain w
and l, and on sampling cells that do not split alike on both sides into
flipped and held ones.

9.2 Amplification phase
-----------------------

The differential quantities of one side's half circuit obey, after the flip
switches close,

   e = beta (G v_in - v_out),   beta = Cf / (Cs + Cp),   G = Cs / Cf

   tau2 de2/dt = e - e2

   C_a dv_out/dt = 2 I_N tanh(Gm (e2 - v_A(v_out)) / (2 I_N)) - (v_out - v_c) / R

   C dv_c/dt = (v_out - v_c) / R

   X(v_out) = X_0 + (X_FS - X_0) (v_out / v_FS)^2   for X = Gm, C_a, tau2, R

where e is the summing nodes' differential voltage from charge conservation,
e2 the OTA's drive behind its second pole, v_A(v) the input that holds the
output at v (the polynomial whose slope is 1 / A(v)), v_c the converter's
voltage and C its capacitance. The tanh limits the differential output
current at 2 I_N, as both pairs steer fully. Gm, C_a, tau2 and R are read at
zero (X_0) and at the settled +FS output v_FS (X_FS), and the two halves of
the circuit make each of them even in v_out. At phi2's rise the switch to
the converter closes and the converter's held sample shares charge with the
output, which the p1 tie left at zero; the flip switches close a flip delay
later, and the output then moves by charge conservation at the output and
summing nodes,

   v_out+ = (C_o v_out- + Cf (1 - eta) v_in) / (C_o + Cf (1 - beta)),
   eta = Cs / (Cs + Cp),   C_o = C_a - Cf (1 - beta).

The settled output solves beta (G v_in - v) = v_A(v), so the static gain
error carries the finite gain and its change with swing but not the
switches' charge injection, which the model leaves out.

9.3 Figures
-----------

The model prints the figures below. The step and the transistor step are
-FS then +FS at gain 4 and input CM 0.9 V. The model's own transistor step is
one ngspice run of benches/settle.py's deck with six periods at -FS and one
+FS phase held 150 ns, on the same netlist at the same corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - settle_err_pct
     - the model's largest error from 40 to 47 ns into phi2, % of the step
   * - tran_err_pct
     - the same for the model's own transistor step
   * - agree_pct
     - abs(settle_err_pct - tran_err_pct), the model_agree row
   * - agree_1pct, agree_01pct
     - the model's error at the last instant at which the transistors' error
       is 1 % and 0.1 %, less 1 % and 0.1 %, in % of the step; agree_01pct
       is the project's row agree_01pct (at most 0.02 % at every corner), and
       agree_1pct has no row
   * - noise_in_uv
     - the amplifier's input-referred noise estimate at gain 4 (section
       4.1), the noise_in_g4 row
   * - noise_converter_uv, noise_with_converter_uv
     - the converter's own kT/C referred to the amplifier's input at gain 4,
       and its root-sum-square with noise_in_uv; no row
   * - sfdr_db
     - 512 samples of a full-scale 0.996 MHz sine (51 cycles, coherent), each
       sample one phase of the model read 0.2 ns before phi2 falls, the
       stretch row sfdr_model
   * - gain_err_pct, gain_sigma_pct
     - the model's static gain error, and the sigma of the gain at 4 from
       the cells' mismatch; no row

The input-referred noise is an estimate. ngspice has no periodic noise
analysis and its devices are silent in a transient, so the OTA's noise in
phi2 comes from .noise of the held deck, integrated at the outputs from
100 Hz (the flicker band's lower edge, a monitor reading of about 10 ms) to
10 GHz and divided by the closed-loop gain. The sampled terms are added to
it as kT/C terms:

   sampling: 2 kT (Cs + Cp) / Cs^2, both sides, with the extracted Cp

   Cc restore: (2 kT k / Cc) (gm10 / Gm)^2 ((Cs + Cp) / Cs)^2,
   gm10 = (Gm - Gm with the gates grounded) / k

The CMFB's refresh capacitors sample kT Cr each, which moves cmc and with it
only the output CM, by sqrt(kT Cr / 2) / (Cs_cmfb + Cr) rms. That figure is
printed in the bench's log, and no differential term is added for it.

The converter's switch, opening on its capacitor C, leaves kT/C on each side.
Referred to the amplifier's input through the closed-loop gain G_cl at gain 4
it is

   converter: sqrt(2 kT / C) / G_cl

This term belongs to the converter, so it stays out of noise_in_uv and is
printed beside it with the root-sum-square of the two.

10. Curves
==========

The plots in doc/plots are drawn by ``make plots`` (tools/plots.py) from the
runs named in each plot's title, all at tt_025C_1v80 with the three analog
leaves extracted. The ones in this revision come from one ``signoff run
signoff/hinro.toml`` that .ci/run made in a clean clone of the tree with the
three leaves drawn, its build/signoff/hinro folder read by ``make plots``.
The table below lists them.

.. list-table::
   :header-rows: 1

   * - Plot
     - Curve
     - Run
   * - settle.png
     - -FS to +FS step at gain 4 and its error, three input CMs
     - ``signoff run signoff/hinro.toml``, settle
   * - loop.png
     - loop gain at gain 1 with the converter load
     - ``signoff run signoff/hinro.toml``, pm_diff
   * - model_settle.png
     - the model's step over the transistors', and both errors
     - ``signoff run signoff/hinro.toml``, model
   * - model_gain_swing.png
     - the OTA's gain against differential output swing
     - ``signoff run signoff/hinro.toml``, model
   * - model_loop.png
     - loop gain at gain 4, transistors and the model's two poles
     - ``signoff run signoff/hinro.toml``, model
   * - model_noise.png
     - input-referred density of the OTA in phi2
     - ``signoff run signoff/hinro.toml``, model
   * - model_sfdr.png
     - spectrum of a full-scale 0.996 MHz sine through the model
     - ``signoff run signoff/hinro.toml``, model
   * - gmid.png
     - gm/Id and gm/gds of the kit's devices
     - ``make gmid``
   * - hinro_core_layout.png
     - the core's layout
     - ``make layout-plot``
   * - hinro_samp_layout.png
     - the sampling network's layout
     - ``make layout-plot``
   * - hinro_clkgen_layout.png
     - the clock generator's layout
     - ``make layout-plot``
