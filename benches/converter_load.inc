* ----------------------------------------------------------------------------
* converter_load.inc - converter switch and sampling capacitor
* ----------------------------------------------------------------------------
* An LVT transmission gate closed in phi2 and 1 pF of MIM per side, as the
* converter presents them.

XMcnp outp phi2_r  cp vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMcpp outp phi2b_r cp vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
XCcp  cp vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XMcnn outn phi2_r  cn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMcpn outn phi2b_r cn vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
XCcn  cn vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
