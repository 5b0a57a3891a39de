* ----------------------------------------------------------------------------
* hinro_cmfb.spice - switched-capacitor common-mode feedback
* ----------------------------------------------------------------------------

.subckt hinro_cmfb vdd vss outp outn vocm vbn cmc p1 p1b p2 p2b

* ---- Sense capacitors -------------------------------------------------------

XCSP    cmc   outp  sky130_fd_pr__cap_mim_m3_1 w=11.05 l=11.05             $ 250 fF against 0.4 pF of load gates on cmc
XCSN    cmc   outn  sky130_fd_pr__cap_mim_m3_1 w=11.05 l=11.05             $ 250 fF against 0.4 pF of load gates on cmc

* ---- Refresh capacitors -----------------------------------------------------

XCRP    rtp   rbp   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85               $ 50 fF, averages out the tie-switch drop
XCRN    rtn   rbn   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85               $ 50 fF, averages out the tie-switch drop

* ---- Refresh in p1 ----------------------------------------------------------

* The refresh switches pass 0.5 to 1.1 V, so they are LVT transmission gates.
XM1NBP  rbp   p1    vocm  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 22 kOhm worst into 50 fF
XM1PBP  rbp   p1b   vocm  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, 22 kOhm worst into 50 fF
XM1NTP  rtp   p1    vcmb  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 22 kOhm worst into 50 fF
XM1PTP  rtp   p1b   vcmb  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, 22 kOhm worst into 50 fF
XM1NBN  rbn   p1    vocm  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 22 kOhm worst into 50 fF
XM1PBN  rbn   p1b   vocm  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, 22 kOhm worst into 50 fF
XM1NTN  rtn   p1    vcmb  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 22 kOhm worst into 50 fF
XM1PTN  rtn   p1b   vcmb  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, 22 kOhm worst into 50 fF

* ---- Control reset in p1 -----------------------------------------------------

* The outputs sit at vocm in p1, so tying cmc to vcmb charges the sense
* capacitors to vocm - vcmb directly and the CM is right one period after any
* start. cmc stays between 0.58 and 0.8 V, where the LVT NMOS alone conducts,
* and a PMOS here stops the held-phi2 ramp of dcgain from converging.
XM1NC   cmc   p1    vcmb  vss sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ cmc settles in 5 ns at ss cold
XM1ND   cmc   p1b   cmc   vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ half-size dummy, takes back the reset charge

* ---- Reset-level servo ---------------------------------------------------------

* vcmb is integrated on XCSV1 and XCSV2 by a transconductor that compares the output CM
* with vocm while the p1 ties hold the outputs. It settles where the ties carry
* no current, so neither a replica error nor mismatch between the load halves
* reaches the vocm pin or the phase-2 CM. The transconductor stays on, and in
* p2 its sense gate is moved from the outputs to vocm, because switching its
* tail or mirror kicks vcmb by several millivolts every period. Its PMOS
* mirror has the Vsg of the OTA loads, so the balanced output sits near the
* level that cmc needs and the transconductor's output conductance draws
* little current from vcmb in p2.
XMSVT   svs   vbn   vss   vss sky130_fd_pr__nfet_01v8 w=5    l=2    nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ tail fingers at double length, about 7 uA
XMSA    sva   gs    svs   vss sky130_fd_pr__nfet_01v8 w=8    l=2    nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ CM sense, regular Vt keeps svs low
XMSB    vcmb  vocm  svs   vss sky130_fd_pr__nfet_01v8 w=8    l=2    nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ reference side, as the sense side
XMSLA   sva   sva   vdd   vdd sky130_fd_pr__pfet_01v8 w=6    l=1    nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ load W/L, so Vsg near that of the loads
XMSLB   vcmb  sva   vdd   vdd sky130_fd_pr__pfet_01v8 w=6    l=1    nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ load W/L, so Vsg near that of the loads
XCSV1   vcmb  vdd   sky130_fd_pr__cap_mim_m3_1 w=30 l=30                $ 2 pF with XCSV2, loop crossover near 20 MHz in p1
XCSV2   vcmb  vdd   sky130_fd_pr__cap_mim_m3_1 w=12 l=5.6               $ the generator draws no MIM over 30 um

* ---- Sense gate: output CM in p1, vocm in p2 ---------------------------------

* Both outputs drive the one sense gate, so it sees their average and the
* differential left at the start of p1 does not steer the pair.
XMGNP   gs    p1    outp  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives only a gate
XMGPP   gs    p1b   outp  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives only a gate
XMGNN   gs    p1    outn  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives only a gate
XMGPN   gs    p1b   outn  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives only a gate
XMHN    gs    p1b   vocm  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives only a gate
XMHP    gs    p1    vocm  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives only a gate

* ---- Parallel to the sense capacitors in p2 ----------------------------------

XM2NBP  rbp   p2    outp  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 22 kOhm worst into 50 fF
XM2PBP  rbp   p2b   outp  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, 22 kOhm worst into 50 fF
XM2NTP  rtp   p2    cmc   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 22 kOhm worst into 50 fF
XM2PTP  rtp   p2b   cmc   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, 22 kOhm worst into 50 fF
XM2NBN  rbn   p2    outn  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 22 kOhm worst into 50 fF
XM2PBN  rbn   p2b   outn  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, 22 kOhm worst into 50 fF
XM2NTN  rtn   p2    cmc   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 22 kOhm worst into 50 fF
XM2PTN  rtn   p2b   cmc   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, 22 kOhm worst into 50 fF

.ends hinro_cmfb
