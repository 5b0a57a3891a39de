* ----------------------------------------------------------------------------
* hinro_ota.spice - current-recycling telescopic OTA
* ----------------------------------------------------------------------------

.subckt hinro_ota vdd vss inp inn outp outn vocm cmc vbn vbnc vbpc vbp vbpt vpcm p1 p1b

* ---- NMOS pair and tail -----------------------------------------------------

XMTAIL  ntail vbn  vss   vss sky130_fd_pr__nfet_01v8 w=200 l=1 nf=80 ad=29 as=29.73 pd=223.2 ps=228.8  $ L 1 for output resistance, 2 uA/um, Vdsat 0.11 V at ss
XMINP   cnn   inp  ntail vss sky130_fd_pr__nfet_01v8 w=64  l=0.4 nf=8  ad=9.28 as=11.6 pd=66.32 ps=82.9   $ gm/Id 15, gm/gds 35 to 45 at L 0.4
XMINN   cnp   inn  ntail vss sky130_fd_pr__nfet_01v8 w=64  l=0.4 nf=8  ad=9.28 as=11.6 pd=66.32 ps=82.9   $ gm/Id 15, gm/gds 35 to 45 at L 0.4

* ---- PMOS pair and tail ------------------------------------------------------

* Each PMOS drains into the cascode source of the NMOS whose gate it follows,
* so its signal current adds to that of the NMOS.
XMPTAIL ptail vbpt vdd   vdd sky130_fd_pr__pfet_01v8 w=280 l=1 nf=56 ad=40.6 as=42.05 pd=296.2 ps=306.8 $ L 1 for output resistance, 0.5 uA/um, Vdsat 0.12 V at ss
XMPINP  cnn   pgp  ptail vdd sky130_fd_pr__pfet_01v8 w=72  l=0.5 nf=8  ad=10.44 as=13.05 pd=74.32 ps=92.9 $ gm/Id 13 at alpha 0.35
XMPINN  cnp   pgn  ptail vdd sky130_fd_pr__pfet_01v8 w=72  l=0.5 nf=8  ad=10.44 as=13.05 pd=74.32 ps=92.9 $ gm/Id 13 at alpha 0.35

* ---- NMOS cascodes ----------------------------------------------------------

XMNCP   outp  vbnc cnp   vss sky130_fd_pr__nfet_01v8 w=144 l=0.75 nf=12 ad=20.88 as=24.36 pd=147.48 ps=172.06 $ L 0.75 for a_swing, 0.9 uA/um, Vdsat 0.1 V at ss hot
XMNCN   outn  vbnc cnn   vss sky130_fd_pr__nfet_01v8 w=144 l=0.75 nf=12 ad=20.88 as=24.36 pd=147.48 ps=172.06 $ L 0.75 for a_swing, 0.9 uA/um, Vdsat 0.1 V at ss hot

* ---- PMOS cascodes and loads ------------------------------------------------

XMPCP   outp  vbpc plp   vdd sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2 $ 0.83 uA/um, Vdsat 0.11 V at ss
XMPCN   outn  vbpc pln   vdd sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2 $ 0.83 uA/um, Vdsat 0.11 V at ss

* Half of each load is fixed by vbp and half is steered by the CMFB on cmc.
XMPLP   plp   vbp  vdd   vdd sky130_fd_pr__pfet_01v8 w=78  l=0.5 nf=13 ad=12.18 as=12.18 pd=88.06 ps=88.06  $ 0.83 uA/um, Vdsat 0.11 V at ss
XMPLN   pln   vbp  vdd   vdd sky130_fd_pr__pfet_01v8 w=78  l=0.5 nf=13 ad=12.18 as=12.18 pd=88.06 ps=88.06  $ 0.83 uA/um, Vdsat 0.11 V at ss
XMPMP   plp   cmc  vdd   vdd sky130_fd_pr__pfet_01v8 w=78  l=0.5 nf=13 ad=12.18 as=12.18 pd=88.06 ps=88.06  $ CMFB half, as the fixed half
XMPMN   pln   cmc  vdd   vdd sky130_fd_pr__pfet_01v8 w=78  l=0.5 nf=13 ad=12.18 as=12.18 pd=88.06 ps=88.06  $ CMFB half, as the fixed half

* ---- Coupling capacitors and restore switches --------------------------------

* One Cc pair with its p1 restore switches. The bottom plate sits on the PMOS
* gate, so its parasitic lowers k but does not load the summing node. The
* restore charge would lower the PMOS gates by about 0.6 mV, which raises the
* phase-2 output CM by 2 mV, so each switch has a dummy of its own size.
XCCP    inp   pgp  sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5                $ Cc 0.5 pF for k 0.7
XCCN    inn   pgn  sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5                $ Cc 0.5 pF for k 0.7
XMRSP   pgp   p1   vpcm  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum for low injection, 4 kOhm at ss
XMRSN   pgn   p1   vpcm  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum for low injection, 4 kOhm at ss
XMRDP   pgp   p1b  pgp   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy, takes back the restore charge
XMRDN   pgn   p1b  pgn   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy, takes back the restore charge

* ---- Output reset to vocm ----------------------------------------------------

* The outputs are joined in p1 and tied to vocm through XRTIE. The resistor
* lets the CMFB servo read the tie current as a voltage that no longer
* depends on the gates' on-resistance, which falls to 0.7 kOhm at
* ff_000C_1v89. Without it a 5 mV servo offset moved the phase-2 output CM
* by 55 mV there, and with it by 9 mV at every corner.
XMONP   outp  p1   otie  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ LVT TG, 3.5 kOhm at 0.9 V at ss cold
XMOPP   outp  p1b  otie  vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ LVT TG, 3.5 kOhm at 0.9 V at ss cold
XMONN   outn  p1   otie  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ LVT TG, 3.5 kOhm at 0.9 V at ss cold
XMOPN   outn  p1b  otie  vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ LVT TG, 3.5 kOhm at 0.9 V at ss cold
XRTIE   otie  vocm  vss  sky130_fd_pr__res_high_po w=0.35 l=1.3                        $ 2.3 kOhm, CM time constant 3 ns

.ends hinro_ota
