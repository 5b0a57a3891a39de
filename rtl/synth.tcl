# ----------------------------------------------------------------------------
# synth.tcl - hinro_ctrl to sky130_fd_sc_hd cells
# ----------------------------------------------------------------------------

set top     hinro_ctrl
set kit     $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set liberty $kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out     build/rtl

# ---- Cell set --------------------------------------------------------------

# The Liberty file is filtered by name, because abc and dfflibmap only take
# a list of cells to avoid.
set keep {
    inv_1 nand2_1 nor2_1 nand3_1 nor3_1 a21oi_1 o21ai_1 xnor2_1 xor2_1
    dfrtp_1 dfstp_1 dfxtp_1 buf_1 conb_1
}

set handle [open $liberty r]
set text   [read $handle]
close $handle

set avoid {}
foreach {match name} [regexp -all -inline {cell\s*\(\s*"?sky130_fd_sc_hd__(\w+)"?\s*\)} $text] {
    if {[lsearch -exact $keep $name] < 0} {
        lappend avoid -dont_use sky130_fd_sc_hd__$name
    }
}
unset text

# ---- Read and elaborate ----------------------------------------------------

yosys read_liberty -lib $liberty
yosys read_slang rtl/$top.sv --top $top
yosys hierarchy -check -top $top
yosys synth -top $top -flatten

# ---- Map to the kit --------------------------------------------------------

yosys dfflibmap -liberty $liberty {*}$avoid
yosys abc -liberty $liberty {*}$avoid
yosys opt_clean -purge

# An output that shares its net with another port or a constant gets a
# buffer, so every port of the transistor netlist is a net of its own.
yosys insbuf -buf sky130_fd_sc_hd__buf_1 A X
yosys hilomap -singleton \
    -hicell sky130_fd_sc_hd__conb_1 HI \
    -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge

# ---- Check and write -------------------------------------------------------

yosys check -assert
yosys select -assert-none {t:$*}
yosys tee -o $out/$top.stat stat -liberty $liberty

# The Liberty cells were read as blackboxes for the checks above. Drop them
# so the JSON holds the controller alone.
yosys delete =A:blackbox
yosys write_json $out/$top.json
yosys write_verilog -noattr -noexpr $out/$top.v
