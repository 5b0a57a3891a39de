* ----------------------------------------------------------------------------
* hinro_samp.spice - bottom-plate sampling network
* ----------------------------------------------------------------------------

* Every switch passes a level between 0.7 and 1.1 V. At ss_000C_1v71 the LVT
* NMOS is nearly off above 0.95 V, so each gate is sized from its PMOS and the
* NMOS is given half the PMOS width, enough to hold the worst case down to
* 0.7 V. The gates are sized for these on-resistances over 0.7 to 1.1 V at
* ss_000C_1v71, with the worst case near 0.97 V:
*   reset    PMOS 20/0.35   NMOS 10/0.15   under 0.7 kOhm
*   370 fF   PMOS 16/0.35   NMOS  8/0.15   under 0.9 kOhm, R C 0.33 ns
*   185 fF   PMOS  8/0.35   NMOS  4/0.15   under 1.8 kOhm, R C 0.33 ns
* Drains (the smaller diffusion) face the summing and output nodes.

.subckt hinro_samp vdd vss vinp vinn sump sumn outp outn vsum
+ p1 p1b p1d p1db p2 p2b fl4 fl3 fl2 fl1 flb4 flb3 flb2 flb1
+ hd4 hd3 hd2 hd1 hdb4 hdb3 hdb2 hdb1

* ============================================================================
* Summing-node reset
* ============================================================================

* Carries the whole 1.5 pF, so it is the largest gate, and no larger because its
* drain and overlap load the summing node. Both sides are identical to keep
* the injected charge common mode.
XRESET_PN sump p1  vsum vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9  pd=10.58 ps=21.16
XRESET_PP sump p1b vsum vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9  as=4.35 pd=21.16 ps=31.74
XRESET_NN sumn p1  vsum vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9  pd=10.58 ps=21.16
XRESET_NP sumn p1b vsum vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9  as=4.35 pd=21.16 ps=31.74

* ============================================================================
* P side (samples vinp, top plates on sump)
* ============================================================================

* ---- Capacitor units
* Each 9.5 um cell is 185 fF at tt, so a side holds 1.5 pF. The size is set by
* kT(Cs + Cp)/Cs^2 at 85 C with the kit's low MIM corner, where 1 pF a side
* left the noise estimate over its limit. u1 to u3 are two cells each, so
* every ratio is a count of one cell.
XC_P0A  sump bottom_p0a sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XC_P0B  sump bottom_p0b sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XC_P1A  sump bottom_p1  sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XC_P1B  sump bottom_p1  sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XC_P2A  sump bottom_p2  sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XC_P2B  sump bottom_p2  sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XC_P3A  sump bottom_p3  sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XC_P3B  sump bottom_p3  sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5

* ---- Input tracking on p1d (unit gates, equal R C)
XTRACK_P0AN bottom_p0a p1d  vinp vss sky130_fd_pr__nfet_01v8_lvt w=4  l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XTRACK_P0AP bottom_p0a p1db vinp vdd sky130_fd_pr__pfet_01v8_lvt w=8  l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16
XTRACK_P0BN bottom_p0b p1d  vinp vss sky130_fd_pr__nfet_01v8_lvt w=4  l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XTRACK_P0BP bottom_p0b p1db vinp vdd sky130_fd_pr__pfet_01v8_lvt w=8  l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16
XTRACK_P1N  bottom_p1  p1d  vinp vss sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16
XTRACK_P1P  bottom_p1  p1db vinp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XTRACK_P2N  bottom_p2  p1d  vinp vss sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16
XTRACK_P2P  bottom_p2  p1db vinp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XTRACK_P3N  bottom_p3  p1d  vinp vss sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16
XTRACK_P3P  bottom_p3  p1db vinp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* ---- Flip to outp (unit gates, equal R C)
XFLIP_P0AN outp p2   bottom_p0a vss sky130_fd_pr__nfet_01v8_lvt w=4  l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XFLIP_P0AP outp p2b  bottom_p0a vdd sky130_fd_pr__pfet_01v8_lvt w=8  l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16
XFLIP_P0BN outp fl4  bottom_p0b vss sky130_fd_pr__nfet_01v8_lvt w=4  l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XFLIP_P0BP outp flb4 bottom_p0b vdd sky130_fd_pr__pfet_01v8_lvt w=8  l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16
XFLIP_P1N  outp fl1  bottom_p1  vss sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16
XFLIP_P1P  outp flb1 bottom_p1  vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XFLIP_P2N  outp fl2  bottom_p2  vss sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16
XFLIP_P2P  outp flb2 bottom_p2  vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XFLIP_P3N  outp fl3  bottom_p3  vss sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16
XFLIP_P3P  outp flb3 bottom_p3  vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* ============================================================================
* N side (samples vinn, top plates on sumn)
* ============================================================================

* ---- Capacitor units
XC_N0A  sumn bottom_n0a sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XC_N0B  sumn bottom_n0b sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XC_N1A  sumn bottom_n1  sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XC_N1B  sumn bottom_n1  sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XC_N2A  sumn bottom_n2  sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XC_N2B  sumn bottom_n2  sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XC_N3A  sumn bottom_n3  sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XC_N3B  sumn bottom_n3  sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5

* ---- Input tracking on p1d (unit gates, equal R C)
XTRACK_N0AN bottom_n0a p1d  vinn vss sky130_fd_pr__nfet_01v8_lvt w=4  l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XTRACK_N0AP bottom_n0a p1db vinn vdd sky130_fd_pr__pfet_01v8_lvt w=8  l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16
XTRACK_N0BN bottom_n0b p1d  vinn vss sky130_fd_pr__nfet_01v8_lvt w=4  l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XTRACK_N0BP bottom_n0b p1db vinn vdd sky130_fd_pr__pfet_01v8_lvt w=8  l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16
XTRACK_N1N  bottom_n1  p1d  vinn vss sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16
XTRACK_N1P  bottom_n1  p1db vinn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XTRACK_N2N  bottom_n2  p1d  vinn vss sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16
XTRACK_N2P  bottom_n2  p1db vinn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XTRACK_N3N  bottom_n3  p1d  vinn vss sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16
XTRACK_N3P  bottom_n3  p1db vinn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* ---- Flip to outn (unit gates, equal R C)
XFLIP_N0AN outn p2   bottom_n0a vss sky130_fd_pr__nfet_01v8_lvt w=4  l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XFLIP_N0AP outn p2b  bottom_n0a vdd sky130_fd_pr__pfet_01v8_lvt w=8  l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16
XFLIP_N0BN outn fl4  bottom_n0b vss sky130_fd_pr__nfet_01v8_lvt w=4  l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XFLIP_N0BP outn flb4 bottom_n0b vdd sky130_fd_pr__pfet_01v8_lvt w=8  l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16
XFLIP_N1N  outn fl1  bottom_n1  vss sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16
XFLIP_N1P  outn flb1 bottom_n1  vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XFLIP_N2N  outn fl2  bottom_n2  vss sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16
XFLIP_N2P  outn flb2 bottom_n2  vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XFLIP_N3N  outn fl3  bottom_n3  vss sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16
XFLIP_N3P  outn flb3 bottom_n3  vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* ============================================================================
* Hold units
* ============================================================================

* In phase 2 the bottom plates of the units that do not flip are joined to
* their twins on the other side, not to vocm. The differential charge moves as
* it would to vocm, but their CM stays at the sampled input CM, so the
* summing nodes move by a quarter of (vocm - input CM) at gain 4 instead of
* all of it. The larger move shifted the phase-2 output CM by up to 10 mV
* through the tails' output conductance. One gate joins two units, so it sees
* half the resistance of a gate to vocm.
XHOLD_0BN bottom_n0b hd4  bottom_p0b vss sky130_fd_pr__nfet_01v8_lvt w=4  l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XHOLD_0BP bottom_n0b hdb4 bottom_p0b vdd sky130_fd_pr__pfet_01v8_lvt w=8  l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16
XHOLD_1N  bottom_n1  hd1  bottom_p1  vss sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16
XHOLD_1P  bottom_n1  hdb1 bottom_p1  vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XHOLD_2N  bottom_n2  hd2  bottom_p2  vss sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16
XHOLD_2P  bottom_n2  hdb2 bottom_p2  vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XHOLD_3N  bottom_n3  hd3  bottom_p3  vss sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16
XHOLD_3P  bottom_n3  hdb3 bottom_p3  vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* ============================================================================
* Parasitics
* ============================================================================

* The MIM model has no bottom-plate parasitic. The bottom-plate, summing-node
* and wire capacitances come from the extraction of the drawn cell.

.ends hinro_samp
