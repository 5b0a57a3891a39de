=======================
Hinro design failures
=======================

1. Failures met in design
=========================

Each failure below was met while the blocks were designed or simulated. The
entry gives what failed, its cause and the fix that was taken. The figures in
an entry come from the runs made when the failure was met, each a ``signoff
sim`` of the named bench at the named corner on the tree of that time, or the
sign-off run that an entry names. The present figures of every bench are in
doc/records.rst and the datasheet.

1.1 Output CM offset from mirror ratios
---------------------------------------

The first cut of the core had alpha at 0.27 and the CMFB half of each load
carried 1.8 times the fixed half, so vocm_err_mv was -53 at tt_025C_1v80. The
cause was the narrow-width effect, which moved the ratios between 2.5, 5 and
10 um fingers by 10 to 20 %. Every mirrored bias device now uses the finger
width of the OTA device it copies, and vocm_err_mv is -0.8 at tt_025C_1v80.

1.2 Cascode source level rising with temperature
------------------------------------------------

The triode device of the vbnc generator raised the NMOS cascode sources by
113 mV from ss_000C_1v71 to ss_085C_1v71. The NMOS cascode then had about
0 mV of margin at a 0.7 V output, and a_swing_db was 59.2 at ss_085C_1v71.
The cascodes were widened from 64 to 96 um and the triode device shortened
from 1.7 to 1.4 um. The margin is 53 mV and a_swing_db 61.6 dB there, but the
drift itself remains.

1.3 PMOS tail headroom
----------------------

The vpcm generator first left the PMOS tail 0.175 V of Vsd at tt_025C_1v80,
about 35 mV of margin at the edge of the CM window. Its triode device was
narrowed from 3.2 to 2.4 um, which gives 77 mV or more at every corner.

1.4 Gain figures lost in the dcgain bench
-----------------------------------------

Vectors made during the .ac run are gone once .tran starts, so the gain
figures did not print. Each figure is now printed as soon as it is computed.

1.5 dcgain ramp driving the outputs into the rails
--------------------------------------------------

The first ramp was scaled too far and the outputs railed. It now sweeps about
+-0.4 V per side, and prints no a_swing_db when +-0.2 V per side is not
covered, so that case fails the row.

1.6 Device sweep stopped on a missing model
-------------------------------------------

The kit has no pfet_01v8_lvt shorter than 0.35 um, so the sweep stopped on a
missing model. The sweep now starts that device at 0.35 um. Note that the
pfet_01v8 gm/gds curves show kinks where the kit's model bins change.

1.7 Slow common-mode start of the CMFB
--------------------------------------

From the operating point at the start of a run, where cmc floats, cmc sat at
1.13 V against a vcmb of 0.735 V, and the refresh capacitors removed only
about a quarter of the error each period because of the large gate load on
cmc. The p1 output ties meanwhile dragged vocm, fed through 1 kOhm, down to
0.72 V, so the refresh sampled a wrong vocm and the gain error at gain 4 was
1.39 % at tt_025C_1v80. cmc is now reset to vcmb in p1, while the outputs sit
at vocm, so the sense capacitors hold vocm - vcmb from the first period, and
vocm is decoupled in the core by 3.6 pF of MIM. The gain error fell to 0.30 %.

1.8 dcgain ramp stalled by the cmc reset switch
-----------------------------------------------

With an LVT NMOS and PMOS transmission gate on cmc, the held-phi2 ramp of
dcgain stopped with "Timestep too small". cmc stays between 0.58 and 0.80 V
over the corners, where the LVT NMOS alone conducts, so the switch is a single
NMOS and the ramp converges.

1.9 Output common mode low at ss_000C_1v71
------------------------------------------

At ss_000C_1v71 the phase-2 output CM settles 34 mV below vocm and the vocm
pin is pulled 13 mV low, against 2.7 mV at tt_025C_1v80. The vcmb replica
error (vocm_err_mv of about -7 at both slow corners) is part of the cause but
does not explain the mean current drawn from vocm. This is not fixed yet.

1.10 Converter switch injection read as gain error
--------------------------------------------------

The first function run read the converter capacitor 1 ns after phi2 fell and
gave 2.41 % of full scale at tt_025C_1v80, with a gain about 5 % high at
every setting. The cause was the converter switch's own charge injection as
it opens, which depends on the level on each side and so appears as a
differential error of about 9 mV on 0.3 V. That charge belongs to the
converter, whose own sampling must cancel it, so the output is now read as
phi2 begins to fall, with the switch still closed. The error fell to 0.47 %.

1.11 Settling step taken at gain 1
----------------------------------

The first settle bench stepped the output in the fourth period, but the gain
controller adopts a code held through reset at the fifth phi1 rise after the
release, so that step was at gain 1 and only 0.2 V. The bench now waits six
periods and fails any step smaller than 90 % of the 0.8 V gain-4 step.

1.12 Sampling network injection misread
---------------------------------------

Reading the summing nodes after both p1 and p1d had opened gave +-0.13 V of
apparent differential injection. The bottom plates float once p1d opens, so
the summing nodes follow the bottom-plate switches' harmless injection. The
injection is read between the opening of p1 and that of p1d, where it is a
few microvolts.

1.13 Clock complement drivers too strong
----------------------------------------

Edges on p1db and flb_k were 0.08 to 0.1 ns in the first cut of the clock
generator, under the 0.2 ns aimed at. The LVT PMOS gate load had been taken
as 3.3 fF/um, about twice what simulation shows. The final complement
inverters were halved, which gives edges of 0.11 to 0.42 ns, pair skew of
96 ps or less and 19.4 uA at tt_025C_1v80.

1.14 Controller latency of four edges
-------------------------------------

Adopting a code when the second and a third synchroniser stage agree gives a
latency of four phi1 rises, not three. The code is now adopted when the first
and second stages agree. The first stage is read a whole period after its
edge, so it has that period to resolve.

1.15 Controller ports on shared nets
------------------------------------

After synthesis f3 shared the net of f2 and f4 was a constant, which a SPICE
port list cannot express. Synthesis now inserts buffers and a tie cell, and
the netlist writer refuses a shared or constant port.

1.16 Reset race at time zero in the logic testbench
---------------------------------------------------

A blocking assignment of rst_n at time zero could arrive before the flops
waited on it and leave them unknown. The testbench assigns it with a
nonblocking assignment. A first version also started ck 53 ns late, so the
near-edge cases were far from any edge. The clock now starts low for one
whole period.

1.17 Output CM set by the replica error
---------------------------------------

With cmc reset to a replica-made vcmb in p1, the CMFB was proportional in
phase 2 and the phase-2 output CM sat 34 to 47 mV low at ss_000C_1v71 and up
to 42 mV high at ff_000C_1v89. The p1 ties carried the OTA's current
imbalance, about 7 uA per side, so the outputs sat 27 mV off vocm even in p1
and the vocm pin was pulled 13 mV. The replica was dropped. A servo in
hinro_cmfb now integrates vcmb until the ties carry no current, and the
phase-2 output CM is within 6 mV of vocm at every corner (section 1.21).

1.18 Servo kicks from a switched tail
-------------------------------------

The first servo enabled its tail in p1 only. Each turn-on drew about 8 fC
from vcmb before the mirror conducted, so the loop settled with the outputs
10 mV above vocm in p1 and 30 uA in the ties. Clamping the mirror off in p2
made it worse. The transconductor now stays on and only its sense gate is
switched, from the outputs in p1 to vocm in p2.

1.19 Servo sense pair steered by the differential output
--------------------------------------------------------

With one sense transistor on each output, the differential left on the
outputs at the start of p1 raised the sense side's current, which a square
law turns into a CM error, and kicked vcmb down every period. Both outputs
now drive one sense gate through their own switches, so the pair sees their
average.

1.20 Servo output drifting in phase 2
-------------------------------------

An NMOS mirror put the transconductor's balanced output 0.27 V above vcmb at
ss_000C_1v71, and its output conductance drew 50 nA from vcmb for the whole
of p2. The servo took 10 periods to converge from the operating point and
the first periods drew 12 uA from vocm. The mirror is now PMOS with the W/L
of the OTA loads, so its balanced output sits near the level that cmc needs.

1.21 Phase-2 output CM following the input CM
---------------------------------------------

With the servo in place, the phase-2 output CM still moved 20 mV per 100 mV
of input CM, with +23 mV at ff_000C_1v89 and an input CM of 0.95 V. The
summing nodes move by up to 44 mV in phase 2, and the NMOS tail's output
conductance at L 0.5 (160 uS at 400 uA) turned that into a current that the
CMFB had to absorb. Behind the 57 kOhm vbn filter the tail current also took
50 ns to recover from the tail's Cgd kick. The fixes were the tails at L 1,
vbn without the filter, sense capacitors of 250 fF, dummies on the cmc reset
and Cc restore switches, and the hold units joined across the sides in
phase 2, which cuts the summing-node move to a quarter at gain 4. The output
CM is now -3.4 to +5.6 mV from vocm at the four corners and both ends of the
input CM range, and the mean vocm pin current is at most 1.0 uA. A raised
vsum helped the CM too, but it left the input pair 2.9 mV of margin at
ff_000C_1v89 and was reverted.

1.22 Cascode sources drifting over the corners
----------------------------------------------

The vbnc generator's triode bottom device let the NMOS cascode sources rise
150 mV from ff_000C_1v89 to ss_085C_1v71, so the input pair kept 41 mV of
margin at one end and the cascodes 60 mV at the other. The cascode replica
now stands on an LVT follower of vsum near its threshold, which tracks the
input pair. With the follower at 80 um, a 30-seed run at ss_085C_1v71 still
put one seed's NMOS cascode 0.6 mV into triode at the low output, where the
amplifier's offset takes the output to 0.66 V, while its input pair kept
123 mV. The follower was narrowed to 50 um, which moves the cascode sources
down by about 20 mV.

1.23 PMOS tail headroom in phase 2
----------------------------------

The PMOS tail kept 50 mV of margin at ss_085C_1v71, read 40 ns into phase 2
at an input CM of 0.85 V, where the PMOS gates rise with the summing nodes.
The vpcm triode device was narrowed from 2.4 to 1.8 um, and the margin is
now above 90 mV at every corner.

1.24 Held benches far from their clocked levels
-----------------------------------------------

The first clocked run of the held benches started with both clocks low, so
its operating point left the summing nodes, the PMOS gates and cmc floating.
The output CM was 5.3 mV from its steady value after five periods and took a
dozen to settle, and pm_diff printed a vocm_err_mv of 5.2 against 1.6 at
tt_025C_1v80. The run now starts in phi1, where every node is at its reset
level, and every level is within 40 uV of its steady value after six periods.

1.25 Clocked run stopped on its first step
------------------------------------------

With the DC paths left open through 1 TOhm during the clocked run, the run at
gain 4 stopped with "Timestep too small" on the node between an inductor and
its resistor. The sources then took the levels of a phase-1 operating point,
where no node floats, but ngspice found no such operating point for pm_cmfb
at ss_000C_1v71 and ss_000C_1v71_rclow with the paths at 1 TOhm, nor for
dcgain and pm_diff at ss_085C_1v71 with them at 1 GOhm. The paths now close
through 1 GOhm for two phase-1 operating points solved with 1 pS from every
node to ground, the second with the sources at the first one's levels so that
those resistors carry no current. The paths then closed through 1 Ohm for
the clocked run; sections 1.29 and 1.32 change the clocked run again. One operating point alone left about
1 nA in each path and moved vocm_err_mv by 0.2 at ss_000C_1v71.

1.26 Held clocks slowing the ramp
---------------------------------

Clock pulses held at one level still place breakpoints every period, so the
60 us ramp of dcgain took ten times the steps it needed and the bench took
64 s. The held pulses now have a period of 1 s, and the bench takes 18 s.

1.27 Gain against swing short at the low output
-----------------------------------------------

On the first extracted core the held-phase-2 ramp of dcgain read 62.8 dB at
+-0.2 V per side at ss_085C_1v71, against the 63 dB aimed at, and 63.7 dB on
the schematic. The gain fell symmetrically at both ends of the ramp, and a
longer NMOS cascode raised it where a longer PMOS cascode or input pair did
not, so the low output's cascode set it. The NMOS cascodes went from 96/0.5
to 144/0.75 and their replica in the vbnc generator with them. On the
schematic a_swing_db is now 65.8 dB at ss_085C_1v71, and the differential
loop's phase margin at ff_000C_1v89 fell from 82 to 75 degrees.

1.28 Saturation lost in one mismatch seed on the extracted core
---------------------------------------------------------------

The first ``signoff run signoff/hinro.toml`` with the extracted core (commit
a08cc91) read mc_saturation -54.1 mV at ss_000C_1v71 in seed 16, with the
other 29 seeds at 42.7 mV or more. The settle run started with both clocks
low, so its operating point left cmc and the summing nodes floating, and the
CMFB servo took about five periods to bring the output CM back; with that
seed's offset the tail was still in triode at the first judged instant. phi1
is now high from time zero, so the run starts from the operating point of a
settled sampling phase. The same 30 seeds then read 81.7 to 94.4 mV (``signoff
sim signoff/hinro.toml settle --corner ss_000C_1v71 --samples 30``).

1.29 Held CM loop bench crawling on the extracted core
------------------------------------------------------

In the same sign-off run, pm_cmfb at ss_000C_1v71 had not finished after 30
minutes. With the 1 pS shunt removed for the clocked run, ngspice took
sub-picosecond steps on the extracted core at gain 4 under the sign-off's
HSPICE compatibility mode. The shunt now stays for the clocked run, where it
discharges a summing node with a time constant of about a second, and the
bench reads 99.9 degrees there (``signoff sim signoff/hinro.toml pm_cmfb
--corner ss_000C_1v71``).

1.30 Summing-node capacitance over its target
---------------------------------------------

The cp bench reads 345.6 fF on each summing node of the schematic core and
383 fF on the extracted core at tt_025C_1v80 (``signoff sim
signoff/hinro.toml cp --corner tt_025C_1v80``, with and without
``--schematic``), against 350 fF aimed at, so the schematic leaves 4.4 fF for
all of the summing node's wiring. The extracted summing node carries 37.5 fF
of wiring, 22 fF of it to the PMOS-pair gate beside Cc, and the wiring of the
PMOS gates adds through Cc. Meeting the target needs a smaller input pair or
Cc, with Gm and k re-budgeted, or a shorter summing-node route; neither is
done, and the item stands in signoff/pending. It raises the rms kT/C noise by
about 1 %.


1.31 Servo kick landing on no node
----------------------------------

On the extracted core the servo_kick record read a kick of 0.02 mV. The deck
named vcmb through the whole amplifier's instance (xpga.xcore.xcmfb.vcmb),
which the sign-off renames to the extracted net only where the core is
instantiated at the deck's top level, so ngspice made a new floating node of
that name and kicked it. The deck now instantiates the clock generator,
sampling network and core at the top level, as held_loop.inc does, and prints
no figure when vcmb moves by less than 2 mV. It reads a 6.65 mV kick with
2.5 % undershoot at ss_000C_1v71 on the extracted core (``signoff sim
records/hinro_records.toml servo_kick --corner ss_000C_1v71``).

1.32 Held clocked run stopping on its first steps
-------------------------------------------------

With the 1 pS shunt kept (section 1.29), the clocked run of held_loop.inc
stopped on "Timestep too small" 0.5 fs into the run for dcgain on the
extracted core at ff_000C_1v89 and 10 ps in at the crossing
ff_000C_1v89_rchigh, on the branch of a sense-capacitor path (``signoff sim
signoff/hinro.toml dcgain --corner ff_000C_1v89``). Removing the shunt let
those pass and brought back the crawl of pm_cmfb at ss_000C_1v71; steps held
to 0.1 ns, gear integration, a 10 pS shunt and paths left open through
1 GOhm each mended one case and broke another (dcgain and pm_diff on the
schematic at tt_025C_1v80, pm_cmfb at ss_085C_1v71). The cause is the 1 GH
of each path over a sub-picosecond first step, which leaves the matrix badly
conditioned. For the clocked run the paths are now 1 uH and open through
1 GOhm, so they carry less than 50 pA, and 1 GH and closed through 1 Ohm
again after it. The six cases then read as before the shunt was kept, for
example 70.805 dB for dcgain at ff_000C_1v89 on the extracted core and
98.6 degrees for pm_cmfb at ss_085C_1v71.

1.33 Model's noise run with no spectrum
---------------------------------------

The first block deck of the model printed no noise figure: ngspice wrote no
plot at all for .noise while a save list was in force, and the deck's save
list held only the nodes that the other analyses read. The deck now clears
the list (``delete all``) before the noise runs and sets it again after them.
Each noise run leaves its spectrum in the plot before the current one, which
is read with ``setplot previous``.

1.34 Device currents read at half
---------------------------------

The model first took the slewing current from the NMOS input devices' own
@m[id]. At tt_025C_1v80 the two devices read 202 uA together and the NMOS
tail 192 uA, while the supply carried 514 uA with a bias of about 100 uA, so
the tail had to carry about 400 uA. The devices' @m[gm] read low by the same
factor: the Gm measured at the core's pins (3.69 mS) is 0.966 (gm1 + k gm10)
only with the read gm taken as one device's. The model now takes the ratio
Id/gm from the devices, which the factor leaves alone, and the gm itself from
the Gm measured with the PMOS-pair gates at AC ground (3.06 mS), so I_N is
194 uA.

1.35 Model's gain ramp stopping at its start
--------------------------------------------

The model's ramp of the gain against swing, first a transient through the
held loop at gain 4 from the held operating point with the DC paths closed
through 1 GH, as dcgain does it, stopped on "Timestep too small" within
10 ps of its start on the schematic core at ss_085C_1v71 and on the
extracted core at ff_000C_1v89 (``make records``, model_schematic and
model_extracted), and on copies of the tree with 12 pF or 1.2 pF on one
summing node. Gear integration, a 1 ns step limit, an operating point just
before it, the slower ramp of dcgain and moving the reference cells to a
deck of their own each mended one case and left another. Opening the paths
through 1 GOhm for the ramp alone left its start to an open-loop operating
point, and the output then sat 0.6 V off centre at ss_085C_1v71. The ramp is
now a deck of its own that starts in phase 1, runs six clocked periods with
the paths open through 1 GOhm and 1 uH as the clocked run of held_loop.inc
does (section 1.32), holds the sixth phi2 and ramps the output from there.
The copy with 1.2 pF then gave its figures (noise 175.5 uV at
tt_025C_1v80), and the ramp sits centred on the swing at every corner.

1.36 Gain curve asked past the OTA's swing
------------------------------------------

The model first fitted the gain against swing out to +-0.45 V differential
and failed at ss_085C_1v71, ff_000C_1v89 and ss_000C_1v71 on the schematic
core with "the ramp does not reach +-0.45 V" (``make records``,
model_schematic). The OTA's output stops at +-0.487 to +-0.491 V there, and
the ramp's ends, where the gain collapses, cannot be fitted. The reach is
now +-0.44 V, 10 % past full scale, inside the swing at every corner.

1.37 Planted noise fault stopping the model
-------------------------------------------

The first patch for the model's planted fault typed the wire estimate on
sump as 12p. With the ramp in its own deck the block simulations ran, but
the model stopped on a numerical error of its phase integration ("`ts` must
be strictly increasing or decreasing") at tt_025C_1v80, so the noise row
failed for want of a figure, not because the figure moved. The cause was not
traced further. The loop fit's lower bound on tau2 was raised from 0 to 1 ps,
so that no phase is integrated with a zero time constant, and the patch now
types 1.2p, a slip that leaves a working circuit. The model then prints
157.5 to 184.8 uV at the four corners, all over the row's 150 uV.

1.38 Noise over its limit at 85 C with the low MIM corner
----------------------------------------------------------

At ss_085C_1v71_rclow the model's noise estimate read 161.7 uV against the
150 uV of noise_in_g4 (``signoff sim signoff/hinro.toml model --corner
ss_085C_1v71_rclow``, extracted core, 1 pF of units a side). The kit's low
MIM corner left 0.87 pF of cells a side at 85 C, so the sampling term
2kT (Cs + Cp) / Cs^2 alone was 127.5 uV, beside 89.4 uV from the OTA in phi2
and 43.8 uV from the Cc restore. The four corners of the first sign-off
paired low capacitance only with 0 C, so the case was never run. The cell
grew from 7.755 to 9.5 um, 1.5 pF a side at tt. At gain 4 the feedback
factor rises towards its ideal 1/4 with the larger cells while the 1 pF
converter still sets most of the load, so the loop got faster, not slower:
the estimate is now 136.1 uV there (sampling 98.9, Cc restore 39.5, OTA
84.7 uV) and the transistors reach 0.1 % at 20.77 ns against 22.26 ns.

1.39 Model reading a fixed unit cell
------------------------------------

The first run of the model with the 9.5 um cells printed 152.0 uV at
tt_025C_1v80 and 180.5 uV at ss_085C_1v71_rclow, both over the row. Its
reference deck still simulated a 7.755 um cell and took the unit count and
the flipped count from constants, so it read Cs as 1 pF and put the other
0.5 pF into Cp (874 fF). The model now reads every capacitor it uses from the
simulated netlist (the cells on each summing node, which of them the p2 and
fl4 switches flip, Cc by its nets, the CMFB capacitors and the converter's),
and a pytest case holds it to a netlist whose cells differ.

1.40 Model poles fitted over too wide a band
--------------------------------------------

The model's error at the instant the transistors reach 0.1 % was 0.0219 % of
full scale off at ss_085C_1v71 and 0.0226 % at ss_085C_1v71_rclow, over the
0.02 % of agree_01pct. Its two poles were fitted to the held loop gain from
1 MHz to 500 MHz, and above about three times the crossover that loop gain
has more poles and zeros than the second pole can follow, so C_a came out
4 % low and the model's step 5 % too fast. The fit now spans 0.1 to 3 times
the measured crossover, and agree_01pct is at most 0.0103 % at the five
corners (datasheet section 4.2).

1.41 Planted noise fault stopping the model again
-------------------------------------------------

With the model reading its loop a second time at the settled +FS output, the
planted wire-estimate fault (1.2 pF on sump) stopped it at four of the five
corners with "the held deck's output reads 0.4178 V, not 0.4 V" (``signoff
run signoff/hinro.toml --only faults``), so the noise row again failed for
want of a figure. The unequal summing nodes leave the held operating point
18 mV from zero differential, and the sense paths moved the output by 0.4 V
from there. They now move it by 0.4 V less that level, so the read is at
+FS on any pair of summing nodes. The faulted copy then prints 146.3 uV at
tt_025C_1v80 and 175.2 uV at ss_085C_1v71_rclow, so the row fails, and the
clean figures are unchanged (136.07 uV at ss_085C_1v71_rclow).

1.42 dcgain's ramp stopping at the fifth corner
-----------------------------------------------

dcgain gave no a_swing_db at ss_085C_1v71_rclow on the extracted core: "TRAN:
Timestep too small; time = 1e-11 ... trouble with node outp". Its clocked
run had finished and a0_db (68.24 dB) was printed. The ramp stopped, a
transient started from the held operating point with the DC paths closed
through 1 GH, the same ill-conditioned start as in sections 1.32 and 1.35.
The same deck ran to its end in plain ngspice and stopped only under the
sign-off's HSPICE compatibility mode. No transient of the held benches now
starts from a held operating point. The clock sources carry DC levels for
the operating points (phase 1 before the clocked run, a held phi2 after it)
and a six-period PWL that a transient follows from phi1. dcgain reopens the
paths, runs the six clocked periods again and ramps the output in the same
transient. Every held bench (dcgain, pm_diff, pm_cmfb, cp) then ran at the
five corners and the three crossings on both netlists, and a0_db, pm_diff and
pm_cmfb at the four earlier corners were unchanged. a_swing_db moved by 0.02
to 0.19 dB, because the ramp now starts from the clocked state. dcgain takes
about 70 s in place of 46 s.

1.43 More Gm per microamp that the model could not follow
---------------------------------------------------------

Gm with the PMOS pair driven was 1.21 to 1.22 times Gm with its gates at AC
ground, against the 1.35 aimed at. Three attempts were recorded on the
schematic core (gm_recycling, model, settle and idd at tt_025C_1v80 and
ss_085C_1v71_rclow). With alpha raised to 0.47 by the PMOS tail mirror the
ratio was 1.259 and the noise rose from 138.7 to 139.5 uV at
ss_085C_1v71_rclow, because the Cc restore term grows with gm10 / Gm. With
alpha 0.6 and Cc unchanged the ratio reached 1.361 and the noise 140.5 uV.
With alpha 0.525 (one mirror finger moved from the vbp sink to the vbpt
sink), the pair and its replicas at L 0.35 and Cc of 0.8 pF, the ratio was
1.352 to 1.369, the noise 134.3 uV and the 0.1 % instant 20.5 ns at
ss_085C_1v71 on the schematic. That version was drawn (DRC and LVS clean,
the same area) and gave 1.344 to 1.362 extracted, every locked row met at the
corners that were run, and pm_diff down to 67.2 deg. On the extracted core at
ff_000C_1v89 the model then read 2.19 % where the transistors reached 1 %
and 0.244 % where they reached 0.1 % (agree_01pct 0.144 %), because the
transistors settled faster than the model's two poles and single slewing
limit allow. A model that slews at 2 (I_N + I_P) brought that to 0.108 % but
moved the model 50 % further off at ss_085C_1v71_rclow on the kept circuit,
so neither was kept. The circuit stays at alpha 0.35, and the ratio and the
0.1 % instant stand in signoff/pending.

1.44 Gate contacts on one end of a multi-finger switch
------------------------------------------------------

The first drawn sampling network gave LVS 43 NMOS devices where the
schematic has 26. The kit's generator contacts the gates of alternate
fingers at opposite ends, so a gate bar on one end reached only half of the
fingers and the others floated as devices of their own. Every switch now has
gate bars on both ends, joined by a metal1 strap past the last bar.

1.45 Finger pitch of the 0.15 um devices
----------------------------------------

Metal1 spacing failed in the sampling network (17 errors in the KLayout
deck, 908 in Magic's rules) and the clock generator. layout/geometry.tcl
takes the generator's bar pitch as l + 0.29 um, which holds for the core's
devices of 0.35 um and longer, but every multi-finger device at l = 0.15 um
is drawn at a 0.48 um pitch. The two new scripts take the pitch of these
devices as 0.48 um, and the clock generator checks each ring against the
generator's FIXED_BBOX. The core's script is unchanged, because its output
would move.

1.46 Tap rings of rows that share a rail
----------------------------------------

The clock generator's rows first failed licon.2 on the shared vdd rail
(22 errors), where both PMOS rows put their ring contacts on the same line
at different offsets, and difftap.3 where one row's ring came within 0.01 um
of the next row's across a gap. The sampling network's PMOS rings failed
difftap.3 at 0.4 um apart. The row above a shared rail now draws no
rail-side ring contacts, a plain tap line under each rail joins the rings,
and the sampling network's PMOS rings stand 0.6 um apart.

1.47 Metal notches and areas at via stacks
------------------------------------------

Via pads standing 0.03 um proud of short metal2 jogs beside a strap failed
m2.2 in the clock generator (10 errors in the KLayout deck, 32 in Magic's
rules), and the via stack at the reset NMOS's vss failed metal3's minimum
area in the sampling network. The jogs are 0.28 um wide under via2 with via1
turned along them, and the stack has a 0.5 um metal3 pad.

1.48 Longer p1 to p1d delay with the clock generator drawn
----------------------------------------------------------

The drawn clock generator adds about 3 fF of wiring to each node of the
four long-channel delay stages, which lengthened the p1 to p1d delay from
0.70 to 1.11 ns at ff_000C_1v89 and from 1.19 to 1.87 ns at ss_085C_1v71
(a deck of the clock generator alone with lumped loads; the figures
disappear with the extracted capacitors stripped). The gap from p1d's fall
to p2's rise at ss_085C_1v71 fell from 2.01 to 1.42 ns. Both still leave
the delay above its 0.5 ns floor and p2 clear of p1d, so the stages were not
resized. func now prints the delay and the gap at every corner with the
whole amplifier as its load.

1.49 Planted layout fault that left cells floating
--------------------------------------------------

The first layout slip planted for the gain row stopped the loop that drops
the summing spines onto the top plates one row short. The two top-row cells
of each side then had floating top plates, gmin stepping and source stepping
both failed in the gain bench, and the transient operating point took over
five minutes where the bench takes about one. The planted slip is now one
cell drawn 7.5 um long, which keeps every node connected and gives a gain
error of 3.97 % at tt_025C_1v80.

1.50 Model counting a dummy on the summing node as a cell
---------------------------------------------------------

With the planted slip that joins two dummies' top plates to each summing
spine, the model read Cs as 1625 fF at ss_085C_1v71_rclow and the noise
estimate fell to 121.0 uV, because it took every MIM on the summing node
for a sampling cell. A cell is now a MIM whose bottom plate a switch joins to
that side's input; any other MIM on the summing node counts in Cp, which the
held deck measures.

1.51 KLU on the start-up transient
----------------------------------

``.options klu`` ran the settle transient in 89 s where the default solver
took 133 s at tt_025C_1v80, with the same figures, and func, gain and idd
by 8 to 25 % faster. On startup, whose supply and references ramp from zero,
KLU had not finished after 14 minutes where the default solver takes 261 s,
so startup keeps the default solver. On dcgain, KLU took 77 s in place of
113 s at tt_025C_1v80 but moved the held operating point (vocm_err_mv 79.8
in place of 2.5, a0_db 71.7 in place of 70.3), so the held benches keep the
default solver too.

1.52 A drawn leaf's row held open by the leaves listed beside it
----------------------------------------------------------------

With the sampling network drawn, gain_err_g4_samp stayed open in
signoff/hinro_samp.toml ("hinro_ctrl, hinro_clkgen, hinro_core has no layout
yet; met on the schematic"), and function_clkgen the same way, because a
configuration of kind analog holds its rows to every listed cell as drawn.
Each of the two configurations now lists only its drawn leaf and takes the
other leaves, the controller and the kit's standard cells as included
netlists, which is what its locked row describes.
