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

The figures below are from one run of ``signoff run signoff/hinro.toml`` on
this revision. Every block is simulated from its schematic with estimated
wire and MIM bottom-plate loads, since no layout is drawn yet. The limits are
those of the specification.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt_025C_1v80
     - ss_085C_1v71
     - ff_000C_1v89
     - ss_000C_1v71
   * - Settling error, 40 to 47 ns, gain 4 (%)
     - 0.1
     - 0.00086
     - 0.0038
     - 0.00067
     - 0.0018
   * - Gain error at gain 4 (%)
     - 1
     - 0.30
     - 0.40
     - 0.33
     - 0.26
   * - Gain at gain 4
     -
     - 3.9881
     - 3.9839
     - 3.9868
     - 3.9895
   * - Open-loop DC gain (dB)
     - 60
     - 68.7
     - 67.8
     - 68.4
     - 69.4
   * - Least gain over +-0.2 V per side (dB)
     -
     - 66.9
     - 61.6
     - 67.3
     - 67.6
   * - Phase margin, gain 1 (deg)
     - 60
     - 83.9
     - 87.5
     - 81.7
     - 88.9
   * - Loop crossover, gain 1 (MHz)
     -
     - 203
     - 185
     - 215
     - 230
   * - CMFB phase margin (deg)
     - 45
     - 83.7
     - 83.5
     - 84.1
     - 83.6
   * - Function error, every gain (% FS)
     - 1.5
     - 0.18
     - 0.24
     - 0.22
     - 0.15
   * - Power-up error, 10th sample (% FS)
     - 0.1
     - 0.000006
     - 0.00002
     - 0.000002
     - 0.000004
   * - Least saturation margin of the OTA (mV)
     - 0
     - 74.7
     - 26.0
     - 45.8
     - 71.9
   * - Lowest output during the step (V)
     -
     - 0.642
     - 0.661
     - 0.612
     - 0.653
   * - Supply current (mA)
     - 1.1
     - 0.522
     -
     -
     -

In 30 mismatch seeds at ss_000C_1v71 the settling error is at most 0.0026 %
and the least saturation margin is 23.3 mV. The controller's self-checking
testbench finds no mismatch and no unknown output.

Two figures are under the design targets while within the limits. The
saturation margin is 26 mV at ss_085C_1v71 and 23.3 mV in the worst mismatch
seed, against the 50 mV aimed at. At ss_000C_1v71 the phase-2 output common
mode settles about 34 mV below vocm, against 3 mV at tt_025C_1v80.

The step response and the loop gain at tt_025C_1v80 are plotted in
doc/plots/settle.png and doc/plots/loop.png (``python3 tools/plots.py`` after
the sign-off run). The phase margin against the converter switch resistance,
the phase-1 common-mode kick and each block's shortest bench at three
crossings of the specification's ranges are recorded in doc/records.rst.

Noise, SFDR and the model's agreement with the transistors are not measured,
because the model is not built yet. Noise of the clocked circuit will be an
estimate from .noise plus kT/C, because ngspice has no periodic noise
analysis.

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
     - NMOS pair 64/0.4 at gm/Id 15 on a 400 uA tail, NMOS cascodes, PMOS
       cascodes and loads with half of each load steered by cmc, PMOS pair
       72/0.5 on a 140 uA tail (alpha 0.35) into the NMOS cascode sources,
       Cc of 0.5 pF with its p1 restore switches, p1 output ties to vocm
     - about 0.41 mA
   * - hinro_cmfb
     - 100 fF sense and 50 fF refresh MIM capacitors per side, cmc reset to
       vcmb in p1, LVT switches
     - none
   * - hinro_bias
     - mirrors from the 20 uA input in a feed-forward chain with no
       zero-current state, vsum from an NMOS input-pair and tail replica,
       vpcm from a PMOS replica, vcmb from a load replica, MIM decoupling
     - about 0.1 mA
   * - hinro_core
     - the three blocks above and 3.6 pF of vocm decoupling
     -
   * - hinro_samp
     - five units per side built from 125 fF MIM cells, LVT transmission
       gates sized for their on-resistance at ss_000C_1v71 (at most 0.9 kOhm
       for a 250 fF unit), summing-node reset to vsum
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
which keeps the NMOS tail at its Vdsat plus about 100 mV, and move by about
44 mV in phi2 for an input CM of 0.85 to 0.95 V. The PMOS gates sit at vpcm
and follow the summing nodes through Cc. The output CM is held at vocm by the
outputs' tie in p1 and by the CMFB in phi2, where cmc steers half of each PMOS
load. Because cmc is reset to vcmb in p1 while the outputs sit at vocm, the
sense capacitors start every phi2 with the right charge, and the common mode is
right from the first period after power-up.

6. Verification
===============

Each bench is named after the figures it prints. The plain decks and the
settle command are run by ``signoff`` at the four corners below, and the
mismatch rows by 30 fixed seeds of the settle bench at ss_000C_1v71.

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
       devices are found by their nets in the simulated netlist, and the
       output CM 40 ns into each judged phi2 is logged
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

Not run yet: the drawn and extracted core (no row is judged on a layout),
the Python model (noise, SFDR, model agreement), the controller's OpenROAD
flow (setup, hold, routing) and the planted faults. These stand in
signoff/pending.
