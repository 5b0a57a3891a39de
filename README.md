# Hinro

Hinro is a fully differential switched-capacitor programmable-gain amplifier in
SKY130 for the monitor ADC of an optical transceiver. It samples photodiode and
laser-bias signals at gains of 1, 2 and 4 and hands the converter one 0.8 Vpp
differential sample every 100 ns, settled to 0.1 %, into 1 pF of cap_mim_m3_1
per side behind a transmission gate. It runs from one rail of 1.71 to 1.89 V
over 0 to 85 C.

Its OTA is a current-recycling telescopic stage. A PMOS input pair with its own
tail injects signal current below the NMOS cascodes, so the transconductance is
gm1 + k gm10 for the current of a plain telescopic stage. The PMOS gates are
driven from the summing nodes through MIM coupling capacitors and restored to
vpcm in every sampling phase, because the two pairs cannot share a gate common
mode at 1.71 V.

## Block diagram

```
          phi1 phi2                     g1 g0 rst_n
               |                            |
        +------v-------+   f[4:1]    +------v-----+
        | hinro_clkgen |<------------| hinro_ctrl |   SystemVerilog, sky130_fd_sc_hd
        +------+-------+     ck ---->+------------+
               | p1 p1d p2, per-unit flip and hold phases
inp -1k-> +----v-------------+  sump/sumn  +----------------------------+
inn -1k-> |   hinro_samp     |------------>|        hinro_core          |--+--> outp/outn to the
          | 5 units per side |<------------| hinro_ota  (pairs, Cc)     |  |    converter (TG and
          | TGs, flip-around |  outp/outn  | hinro_cmfb (SC CMFB)       |  |    1 pF MIM per side)
          +-----^-------^----+    vsum     | hinro_bias (cascode bias,  |  |
                |       +------------------|  vsum and vpcm replicas)   |  |
                | vocm 0.9 V               +-----^-------------^--------+  |
                +--------------------------------vocm     ibias 20 uA -----+
```

The leaves are hand-written SPICE in spice/, the gain controller is
SystemVerilog in rtl/, synthesised to the kit's standard cells and simulated as
their transistors. spice/hinro_pga.spice wires the leaves together. The OTA
core, the sampling network and the clock generator are drawn in Magic
(layout/), and every bench of the sign-off simulates the three as drawn and
extracted.

## Results

Every figure below is from doc/records.rst section 1, where `make records`
(tools/records.py) ran each bench of the sign-off at its rows' five corners,
once with every leaf from its netlist and once with the core, the sampling
network and the clock generator as drawn and extracted, which is what
`signoff run signoff/hinro.toml` judges. The worst corner of the extracted
leaves is named; the mismatch rows are the worst of 30 seeds at
ss_000C_1v71. Noise and SFDR are estimates of the model (doc/datasheet.rst
section 9), which takes its parameters from block simulations on the same
netlists.

| row | limit | extracted leaves, worst | where | schematic leaves, worst |
|---|---|---|---|---|
| settle_g4, settling error at 40 to 47 ns | at most 0.1 % | 0.0044 % | ss_085C_1v71_rclow | 0.00187 % |
| gain_err_g4, gain error at gain 4 | at most 1 % | 0.298 % | ss_085C_1v71_rclow | 0.235 % |
| dc_gain, open-loop DC gain | at least 60 dB | 68.3 dB | ss_085C_1v71_rclow | 69.6 dB |
| dc_gain_core (signoff/hinro_core.toml) | at least 60 dB | 68.3 dB | ss_085C_1v71_rclow | |
| gain_err_g4_samp (signoff/hinro_samp.toml) | at most 1 % | 0.210 % | ss_085C_1v71 | |
| function_clkgen (signoff/hinro_clkgen.toml) | at most 1.5 % FS | 0.114 % | ss_085C_1v71 | |
| pm_diff_g1, differential loop at gain 1 | at least 60 deg | 73.8 deg | ff_000C_1v89 | 73.1 deg |
| pm_cmfb, CMFB loop | at least 45 deg | 99.8 deg | ss_085C_1v71 | 95.3 deg |
| mc_settle, 30 seeds at ss_000C_1v71 | at most 0.1 % | 0.00698 % | seed 19 | 0.00236 % |
| mc_saturation, 30 seeds at ss_000C_1v71 | at least 0 mV | 68.9 mV | seed 19 | 76.5 mV |
| noise_in_g4, model estimate | at most 150 uV | 138.0 uV | ss_085C_1v71_rclow | 138.8 uV |
| model_agree, settling error from 40 ns | at most 0.02 % | 0.00109 % | ss_085C_1v71_rclow | 0.00042 % |
| agree_01pct (project row), model at the 0.1 % instant | at most 0.02 % | 0.0092 % | ss_000C_1v71 | 0.014 % |
| p1d_delay (project row), p1 to p1d | at least 0.5 ns | 1.08 ns | ff_000C_1v89 | 0.72 ns |
| p2_gap (project row), p1d to p2 | at least 0.5 ns | 1.29 ns | ss_000C_1v71 | 1.88 ns |
| summing_node_cp (project, stretch), per side | at most 350 fF | 502.5 fF | ss_000C_1v71 | 352.5 fF |
| sfdr_model (stretch), model | at least 66 dB | 83.2 dB | ss_085C_1v71_rclow | 83.8 dB |
| idd_tt, supply current | at most 1.1 mA | 0.541 mA | tt_025C_1v80 | 0.529 mA |
| function_tt | at most 1.5 % FS | 0.122 % | tt_025C_1v80 | 0.093 % |
| function, every corner | at most 1.5 % FS | 0.161 % | ss_085C_1v71_rclow | 0.127 % |
| startup, 10th sample | at most 0.1 % FS | 0.00067 % | ss_000C_1v71 | 0.00041 % |
| logic_bench, mismatches | 0 | 0 | Icarus | RTL |
| logic_reset, unknown outputs | 0 | 0 | Icarus | RTL |
| logic_setup, setup slack | at least 0 ns | 8.765 ns | slow | routed |
| logic_hold, hold slack | at least 0 ns | 0.202 ns | fast | routed |
| logic_route, routing violations | 0 | 0 | | routed |

agree_01pct, p1d_delay, p2_gap and summing_node_cp are rows of the project,
not of the lock. The logic rows come from the Icarus testbench and the
controller's OpenROAD flow (`signoff sim signoff/hinro.toml logic` and
`flow` on this revision), which CI runs. dc_gain_core, gain_err_g4_samp and
function_clkgen are the rows of the three drawn leaves' own configurations,
each on its extracted leaf with the other leaves from their netlists, at the
four corners of their locked files (`signoff run` of each on this revision).
Every locked row is met at the five corners, the fifth
(ss_085C_1v71_rclow) pairing 85 C with the kit's low MIM corner, where the
sampling noise is largest. The three leaves are DRC and LVS clean and
extracted; the core is 15 450 um2, the sampling network 12 064 um2 and the
clock generator 1 102 um2 (doc/datasheet.rst section 7). The macro, which
places them with the controller in one layout, is not drawn yet, so its
configuration stands open. signoff/pending also lists the design targets that
are not met: the summing nodes' 482 to 503 fF of parasitic capacitance
against 350 fF, the phase-2 output CM beyond +-10 mV in some mismatch seeds,
a least saturation margin of 40.4 mV in 30 seeds at ss_085C_1v71 against
50 mV, Gm with the PMOS pair 1.20 to 1.22 times Gm without it against 1.35,
the 0.1 % instant at gain 4 of 25.4 ns at ss_085C_1v71 against 20 ns, and
the CI time, 34.5 to 37.3 minutes against 35. The datasheet gives the noise terms and the converter's own
kT/C, the model's agreement at the 1 % and 0.1 % instants, the gain read
after the converter's switch opens and the Gm that the recycling pair adds
(sections 4.1 to 4.4).

## Tools

The project needs the sign-off tool `signoff`, which runs the benches at every
corner and holds each figure to the locked rows of the specification. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failing item stands in signoff/pending with its reason. It has five
configurations. signoff/hinro.toml judges the whole amplifier, with the three
analog leaves as drawn and extracted, against every locked row at the five
corners. signoff/hinro_core.toml, signoff/hinro_samp.toml and
signoff/hinro_clkgen.toml each judge one drawn leaf (DRC, LVS, extraction and
its one locked row, with the other leaves from their netlists).
signoff/hinro_pga.toml will judge the macro once it is drawn; until then it
runs its settling row on the leaves' netlists and stands open. The other
tools are ngspice 45, Yosys with read_slang, Icarus Verilog, Magic, Netgen,
KLayout, OpenROAD with its flow scripts under FLOW_HOME, the SKY130 kit under
PDK_ROOT, and Python 3 with numpy, scipy, matplotlib and pytest.

## Commands

The typical-corner benches run and print their figures with

```
make bench
```

and the tests (pytest, then `signoff run` on each configuration in signoff/)
pass with

```
make check
```

`make layout` draws the core, the sampling network and the clock generator
from layout/CELL.tcl into build/layout/CELL/ (`make all` and CI run it, and
`make layout-CELL` draws one), `make layout-plot` renders
doc/plots/CELL_layout.png, `make flow` places and routes the gain
controller into build/flow/, `make plots` draws the datasheet's curves from
the sign-off's typical-corner runs, `make records` repeats the runs kept
outside CI (doc/records.rst), and `make gmid` the device sweep behind the
sizes (doc/plots/gmid.png).

## Repository

| folder | content |
|---|---|
| spice/ | the analog leaves and the top level |
| rtl/ | the gain controller and its synthesis script |
| flow/ | the controller's OpenROAD configuration, constraints and run script |
| model/ | the behavioural model and its block simulations |
| layout/ | the Magic scripts that draw the three analog leaves, and their shared procs |
| benches/ | ngspice decks and bench commands |
| tools/ | waveform extraction, netlist writer, device sweep, run records |
| signoff/ | sign-off configuration, the lock's copy, open items |
| records/ | configuration of the runs kept outside CI |
| tests/ | pytest, with cases/ written here and faults/, the planted faults |
| doc/ | datasheet, review findings, design failures, plots |
