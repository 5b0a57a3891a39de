* ----------------------------------------------------------------------------
* core_renumbered.spice - the same core flat, devices renumbered
* ----------------------------------------------------------------------------
.subckt core_cut vdd vss inp inn outp outn vbn
X7 outp vbnc xota_xp vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
X2 xota_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=1
X0 vbnc vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
X5 xota_xp inn xota_tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.45 nf=4
X3 outn vbnc xota_xn vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
X1 xota_xn inp xota_tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.45 nf=4
.ends core_cut
