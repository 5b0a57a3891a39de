* ----------------------------------------------------------------------------
* hinro_clkgen.spice - switch phases from the two bench clocks
* ----------------------------------------------------------------------------

* Each complementary pair is driven through matched paths from one node: the
* true line through an always-on transmission gate and an inverter, the
* complement through two inverters, so both lines cross near mid-rail.
* Final inverters are sized to their load for edges under 0.5 ns. The cell
* is drawn, so its own wiring comes from the extraction. The lines to the
* core and the sampling network belong to the level above, and this deck
* carries no wire estimates.

.subckt hinro_clkgen vdd vss phi1 phi2 f4 f3 f2 f1 ck p1 p1b p1d p1db p2 p2b
+ fl4 fl3 fl2 fl1 flb4 flb3 flb2 flb1 hd4 hd3 hd2 hd1 hdb4 hdb3 hdb2 hdb1

* ============================================================================
* Sampling phase
* ============================================================================

* ---- Input and ck
XPHI1_N  phi1_n phi1   vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XPHI1_P  phi1_n phi1   vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XCK_N    ck     phi1_n vss vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XCK_P    ck     phi1_n vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* ---- p1 and p1b (reset gates and core)
XP1_TN   p1_pass vdd     phi1_n vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XP1_TP   p1_pass vss     phi1_n vdd sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XP1_DN   p1      p1_pass vss    vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XP1_DP   p1      p1_pass vdd    vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
XP1_MN   p1_mid  phi1_n  vss    vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08
XP1_MP   p1_mid  phi1_n  vdd    vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
XP1_BN   p1b     p1_mid  vss    vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XP1_BP   p1b     p1_mid  vdd    vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58

* ---- p1d delay
* Long-channel stages so the delay stays above 0.5 ns at ff_000C_1v89.
XDLY1_N  delay1 phi1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XDLY1_P  delay1 phi1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XDLY2_N  delay2 delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XDLY2_P  delay2 delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XDLY3_N  delay3 delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XDLY3_P  delay3 delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XDLY4_N  delay4 delay3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XDLY4_P  delay4 delay3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* ---- p1d and p1db (ten tracking gates)
XP1D_TN  p1d_pass vdd      delay4 vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XP1D_TP  p1d_pass vss      delay4 vdd sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XP1D_DN  p1d      p1d_pass vss    vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XP1D_DP  p1d      p1d_pass vdd    vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
XP1D_MN  p1d_mid  delay4   vss    vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08
XP1D_MP  p1d_mid  delay4   vdd    vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
XP1D_BN  p1db     p1d_mid  vss    vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
XP1D_BP  p1db     p1d_mid  vdd    vdd sky130_fd_pr__pfet_01v8 w=8    l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16

* ============================================================================
* Amplification phase
* ============================================================================

* ---- Input and gain bits
XPHI2_N  phi2_n   phi2   vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPHI2_P  phi2_n   phi2   vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XPHI2B_N phi2_buf phi2_n vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XPHI2B_P phi2_buf phi2_n vdd vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XF4_N    f4_n     f4     vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF4_P    f4_n     f4     vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XF3_N    f3_n     f3     vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF3_P    f3_n     f3     vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XF2_N    f2_n     f2     vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF2_P    f2_n     f2     vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XF1_N    f1_n     f1     vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF1_P    f1_n     f1     vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---- p2 and p2b (u0a flip gates and core)
* The NAND input tied to vdd keeps p2 in step with the flip and hold lines.
XP2_GN1  p2_nand  phi2_buf p2_stack vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XP2_GN2  p2_stack vdd      vss      vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XP2_GP1  p2_nand  phi2_buf vdd      vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XP2_GP2  p2_nand  vdd      vdd      vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XP2_TN   p2_pass  vdd      p2_nand  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP2_TP   p2_pass  vss      p2_nand  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP2_DN   p2       p2_pass  vss      vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP2_DP   p2       p2_pass  vdd      vdd sky130_fd_pr__pfet_01v8 w=3   l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58
XP2_MN   p2_mid   p2_nand  vss      vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP2_MP   p2_mid   p2_nand  vdd      vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XP2_BN   p2b      p2_mid   vss      vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
XP2_BP   p2b      p2_mid   vdd      vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58

* ---- fl4 and flb4 (u0b flip gates, 185 fF)
XFL4_GN1 fl4_nand  phi2_buf fl4_stack vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XFL4_GN2 fl4_stack f4       vss       vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XFL4_GP1 fl4_nand  phi2_buf vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XFL4_GP2 fl4_nand  f4       vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XFL4_TN  fl4_pass  vdd      fl4_nand  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFL4_TP  fl4_pass  vss      fl4_nand  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFL4_DN  fl4       fl4_pass vss       vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58
XFL4_DP  fl4       fl4_pass vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XFL4_MN  fl4_mid   fl4_nand vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFL4_MP  fl4_mid   fl4_nand vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XFL4_BN  flb4      fl4_mid  vss       vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08
XFL4_BP  flb4      fl4_mid  vdd       vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58

* ---- hd4 and hdb4 (u0b hold gates, 185 fF)
XHD4_GN1 hd4_nand  phi2_buf hd4_stack vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XHD4_GN2 hd4_stack f4_n     vss       vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XHD4_GP1 hd4_nand  phi2_buf vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XHD4_GP2 hd4_nand  f4_n     vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XHD4_TN  hd4_pass  vdd      hd4_nand  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHD4_TP  hd4_pass  vss      hd4_nand  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHD4_DN  hd4       hd4_pass vss       vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58
XHD4_DP  hd4       hd4_pass vdd       vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XHD4_MN  hd4_mid   hd4_nand vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHD4_MP  hd4_mid   hd4_nand vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XHD4_BN  hdb4      hd4_mid  vss       vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08
XHD4_BP  hdb4      hd4_mid  vdd       vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58

* ---- fl3 and flb3 (u3 flip gates, 370 fF)
XFL3_GN1 fl3_nand  phi2_buf fl3_stack vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XFL3_GN2 fl3_stack f3       vss       vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XFL3_GP1 fl3_nand  phi2_buf vdd       vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XFL3_GP2 fl3_nand  f3       vdd       vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XFL3_TN  fl3_pass  vdd      fl3_nand  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFL3_TP  fl3_pass  vss      fl3_nand  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFL3_DN  fl3       fl3_pass vss       vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XFL3_DP  fl3       fl3_pass vdd       vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XFL3_MN  fl3_mid   fl3_nand vss       vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFL3_MP  fl3_mid   fl3_nand vdd       vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XFL3_BN  flb3      fl3_mid  vss       vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
XFL3_BP  flb3      fl3_mid  vdd       vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58

* ---- hd3 and hdb3 (u3 hold gates, 370 fF)
XHD3_GN1 hd3_nand  phi2_buf hd3_stack vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XHD3_GN2 hd3_stack f3_n     vss       vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XHD3_GP1 hd3_nand  phi2_buf vdd       vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XHD3_GP2 hd3_nand  f3_n     vdd       vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XHD3_TN  hd3_pass  vdd      hd3_nand  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XHD3_TP  hd3_pass  vss      hd3_nand  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XHD3_DN  hd3       hd3_pass vss       vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XHD3_DP  hd3       hd3_pass vdd       vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XHD3_MN  hd3_mid   hd3_nand vss       vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XHD3_MP  hd3_mid   hd3_nand vdd       vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XHD3_BN  hdb3      hd3_mid  vss       vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
XHD3_BP  hdb3      hd3_mid  vdd       vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58

* ---- fl2 and flb2 (u2 flip gates, 370 fF)
XFL2_GN1 fl2_nand  phi2_buf fl2_stack vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XFL2_GN2 fl2_stack f2       vss       vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XFL2_GP1 fl2_nand  phi2_buf vdd       vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XFL2_GP2 fl2_nand  f2       vdd       vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XFL2_TN  fl2_pass  vdd      fl2_nand  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFL2_TP  fl2_pass  vss      fl2_nand  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFL2_DN  fl2       fl2_pass vss       vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XFL2_DP  fl2       fl2_pass vdd       vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XFL2_MN  fl2_mid   fl2_nand vss       vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFL2_MP  fl2_mid   fl2_nand vdd       vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XFL2_BN  flb2      fl2_mid  vss       vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
XFL2_BP  flb2      fl2_mid  vdd       vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58

* ---- hd2 and hdb2 (u2 hold gates, 370 fF)
XHD2_GN1 hd2_nand  phi2_buf hd2_stack vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XHD2_GN2 hd2_stack f2_n     vss       vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XHD2_GP1 hd2_nand  phi2_buf vdd       vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XHD2_GP2 hd2_nand  f2_n     vdd       vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XHD2_TN  hd2_pass  vdd      hd2_nand  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XHD2_TP  hd2_pass  vss      hd2_nand  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XHD2_DN  hd2       hd2_pass vss       vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XHD2_DP  hd2       hd2_pass vdd       vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XHD2_MN  hd2_mid   hd2_nand vss       vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XHD2_MP  hd2_mid   hd2_nand vdd       vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XHD2_BN  hdb2      hd2_mid  vss       vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
XHD2_BP  hdb2      hd2_mid  vdd       vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58

* ---- fl1 and flb1 (u1 flip gates, 370 fF)
XFL1_GN1 fl1_nand  phi2_buf fl1_stack vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XFL1_GN2 fl1_stack f1       vss       vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XFL1_GP1 fl1_nand  phi2_buf vdd       vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XFL1_GP2 fl1_nand  f1       vdd       vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XFL1_TN  fl1_pass  vdd      fl1_nand  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFL1_TP  fl1_pass  vss      fl1_nand  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFL1_DN  fl1       fl1_pass vss       vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XFL1_DP  fl1       fl1_pass vdd       vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XFL1_MN  fl1_mid   fl1_nand vss       vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFL1_MP  fl1_mid   fl1_nand vdd       vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XFL1_BN  flb1      fl1_mid  vss       vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
XFL1_BP  flb1      fl1_mid  vdd       vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58

* ---- hd1 and hdb1 (u1 hold gates, 370 fF)
XHD1_GN1 hd1_nand  phi2_buf hd1_stack vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XHD1_GN2 hd1_stack f1_n     vss       vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XHD1_GP1 hd1_nand  phi2_buf vdd       vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XHD1_GP2 hd1_nand  f1_n     vdd       vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XHD1_TN  hd1_pass  vdd      hd1_nand  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XHD1_TP  hd1_pass  vss      hd1_nand  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XHD1_DN  hd1       hd1_pass vss       vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XHD1_DP  hd1       hd1_pass vdd       vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XHD1_MN  hd1_mid   hd1_nand vss       vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XHD1_MP  hd1_mid   hd1_nand vdd       vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XHD1_BN  hdb1      hd1_mid  vss       vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
XHD1_BP  hdb1      hd1_mid  vdd       vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58

.ends hinro_clkgen
