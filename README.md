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
their transistors. spice/hinro_pga.spice wires the leaves together.

## Results

Every figure below comes from one run of `signoff run signoff/hinro.toml`
on this revision, with every block simulated from its schematic (no layout is
drawn yet, and no figure is from the model). The worst corner is named; the
mismatch rows are the worst of 30 seeds at ss_000C_1v71.

| row | limit | worst figure | where | source |
|---|---|---|---|---|
| settle_g4, settling error at 40 to 47 ns | at most 0.1 % | 0.0038 % | ss_085C_1v71 | schematic |
| gain_err_g4, gain error at gain 4 | at most 1 % | 0.40 % | ss_085C_1v71 | schematic |
| dc_gain, open-loop DC gain | at least 60 dB | 67.8 dB | ss_085C_1v71 | schematic |
| pm_diff_g1, differential loop at gain 1 | at least 60 deg | 81.7 deg | ff_000C_1v89 | schematic |
| pm_cmfb, CMFB loop | at least 45 deg | 83.5 deg | ss_085C_1v71 | schematic |
| mc_settle, 30 seeds | at most 0.1 % | 0.0026 % | seed 17 | schematic |
| mc_saturation, 30 seeds | at least 0 mV | 23.3 mV | seed 6 | schematic |
| idd_tt, supply current | at most 1.1 mA | 0.522 mA | tt_025C_1v80 | schematic |
| function_tt | at most 1.5 % FS | 0.18 % | tt_025C_1v80 | schematic |
| function, every corner | at most 1.5 % FS | 0.24 % | ss_085C_1v71 | schematic |
| startup, 10th sample | at most 0.1 % FS | 0.00002 % | ss_085C_1v71 | schematic |
| logic_bench, mismatches | 0 | 0 | Icarus | RTL |
| logic_reset, unknown outputs | 0 | 0 | Icarus | RTL |
| noise_in_g4 | at most 150 uV | not measured | | model not built |
| model_agree | at most 0.02 % | not measured | | model not built |
| sfdr_model (stretch) | at least 66 dB | not measured | | model not built |
| logic_setup, logic_hold, logic_route | 0 ns, 0 ns, 0 | not measured | | flow not run |

The verdict of that run was SIGNOFF OPEN: every transistor-level row is met on
the schematic, and the rows of the model and of the controller's OpenROAD flow
stand in signoff/pending because those parts are not built. The core is not
drawn yet, so no row is met on an extracted layout, which the specification
asks for.

## Tools

The project needs the sign-off tool `signoff`, which runs the benches at every
corner and holds each figure to the locked rows of the specification. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failing item stands in signoff/pending with its reason. The other
tools are ngspice 45, Yosys with read_slang, Icarus Verilog, the SKY130 kit
under PDK_ROOT, and Python 3 with numpy, scipy, matplotlib and pytest.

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

`make records` repeats the runs kept outside CI (doc/records.rst), and
`make gmid` the device sweep behind the sizes (doc/plots/gmid.png).

## Repository

| folder | content |
|---|---|
| spice/ | the analog leaves and the top level |
| rtl/ | the gain controller and its synthesis script |
| benches/ | ngspice decks and bench commands |
| tools/ | waveform extraction, netlist writer, device sweep, run records |
| signoff/ | sign-off configuration, the lock's copy, open items |
| records/ | configuration of the runs kept outside CI |
| tests/ | pytest, with cases/ written here |
| doc/ | datasheet, review findings, design failures, plots |
