* ----------------------------------------------------------------------------
* core_schematic.spice - two-level netlist for the device lookup test
* ----------------------------------------------------------------------------
.subckt ota_cut vdd vss inp inn outp outn vbn vbnc
XM1 xn inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.45 nf=4
XM2 xp inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.45 nf=4
XM0 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=1
XM3 outn vbnc xn vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
XM4 outp vbnc xp vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
.ends ota_cut

.subckt core_cut vdd vss inp inn outp outn vbn
XB1 vbnc vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
xota vdd vss inp inn outp outn vbn vbnc ota_cut
.ends core_cut
