hinro pm_sweep: differential loop gain at gain 1 against the converter switch
* ----------------------------------------------------------------------------
* pm_sweep.sp - loop gain with the converter switch as a resistor
* ----------------------------------------------------------------------------
* The converter's switch is a plain resistor of {rswitch} ohms here, so its
* resistance can be swept from a short to 1 kOhm (DR-2).

.param rswitch=300

Rcp   outp cp {rswitch}
XCcp  cp vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Rcn   outn cn {rswitch}
XCcn  cn vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
.include pm_loop.inc
.end
