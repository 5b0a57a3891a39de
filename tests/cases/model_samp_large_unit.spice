* ----------------------------------------------------------------------------
* model_samp_large_unit.spice - sampling network with 9.5 um cells
* ----------------------------------------------------------------------------
* Hand-typed for the model's capacitor lookup. Every cell is w=l=9.5, unit 0
* is two halves that flip at gain 4 (0a on p2, 0b on fl4), units 1 to 3 are
* two cells each. The cells sit one level down, in a unit subcircuit, and the
* N side's units are wired to the summing node in another order. Every
* cell tracks its side's input on p1d.

.subckt samp_cell top bottom
XC top bottom sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
.ends samp_cell

.subckt samp_tg a b g gb vdd vss
XN a g  b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
XP a gb b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
.ends samp_tg

.subckt hinro_samp vdd vss vinp vinn sump sumn outp outn vsum
+ p1 p1b p1d p1db p2 p2b fl4 fl3 fl2 fl1 flb4 flb3 flb2 flb1
+ hd4 hd3 hd2 hd1 hdb4 hdb3 hdb2 hdb1
xcp0a sump b_p0a samp_cell
xcp0b sump b_p0b samp_cell
xcp1a sump b_p1  samp_cell
xcp1b sump b_p1  samp_cell
xcp2a sump b_p2  samp_cell
xcp2b sump b_p2  samp_cell
xcp3a sump b_p3  samp_cell
xcp3b sump b_p3  samp_cell
xfp0a outp b_p0a p2  p2b  vdd vss samp_tg
xfp0b outp b_p0b fl4 flb4 vdd vss samp_tg
xfp1  outp b_p1  fl1 flb1 vdd vss samp_tg
xfp2  outp b_p2  fl2 flb2 vdd vss samp_tg
xfp3  outp b_p3  fl3 flb3 vdd vss samp_tg
xtp0a vinp b_p0a p1d p1db vdd vss samp_tg
xtp0b vinp b_p0b p1d p1db vdd vss samp_tg
xtp1  vinp b_p1  p1d p1db vdd vss samp_tg
xtp2  vinp b_p2  p1d p1db vdd vss samp_tg
xtp3  vinp b_p3  p1d p1db vdd vss samp_tg
xcn3b b_n3  sumn samp_cell
xcn3a sumn  b_n3 samp_cell
xcn2b sumn  b_n2 samp_cell
xcn2a sumn  b_n2 samp_cell
xcn1b sumn  b_n1 samp_cell
xcn1a sumn  b_n1 samp_cell
xcn0b sumn  b_n0b samp_cell
xcn0a sumn  b_n0a samp_cell
xfn0a b_n0a outn p2  p2b  vdd vss samp_tg
xfn0b b_n0b outn fl4 flb4 vdd vss samp_tg
xfn1  outn  b_n1 fl1 flb1 vdd vss samp_tg
xfn2  outn  b_n2 fl2 flb2 vdd vss samp_tg
xfn3  outn  b_n3 fl3 flb3 vdd vss samp_tg
xtn0a b_n0a vinn p1d p1db vdd vss samp_tg
xtn0b b_n0b vinn p1d p1db vdd vss samp_tg
xtn1  vinn  b_n1 p1d p1db vdd vss samp_tg
xtn2  vinn  b_n2 p1d p1db vdd vss samp_tg
xtn3  vinn  b_n3 p1d p1db vdd vss samp_tg
* hold switches join twins, never an output
xh0b  b_n0b b_p0b hd4 hdb4 vdd vss samp_tg
xh1   b_n1  b_p1  hd1 hdb1 vdd vss samp_tg
Cw_sump sump vss 12f
Cw_sumn sumn vss 12f
.ends hinro_samp

* ---- core as an extraction names it ----
.subckt hinro_core vdd vss ibias vocm vsum inp inn outp outn p1 p1b p2 p2b
X0 inp xota_pgp sky130_fd_pr__cap_mim_m3_1 l=17 w=17
X1 xota_pgn inn sky130_fd_pr__cap_mim_m3_1 l=17 w=17
X2 cmc outp sky130_fd_pr__cap_mim_m3_1 l=11.05 w=11.05
X3 outn cmc sky130_fd_pr__cap_mim_m3_1 l=11.05 w=11.05
X4 xcmfb_rtp xcmfb_rbp sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X5 xcmfb_rtn xcmfb_rbn sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X6 vocm vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
.ends hinro_core
