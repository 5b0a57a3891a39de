* ----------------------------------------------------------------------------
* hinro_cmfb.spice - switched-capacitor common-mode feedback
* ----------------------------------------------------------------------------

.subckt hinro_cmfb vdd vss outp outn vocm vcmb cmc p1 p1b p2 p2b

* ---- Sense capacitors -------------------------------------------------------

XCSP    cmc   outp  sky130_fd_pr__cap_mim_m3_1 w=7 l=7                     $ 100 fF, bottom plate on the output
XCSN    cmc   outn  sky130_fd_pr__cap_mim_m3_1 w=7 l=7                     $ 100 fF, bottom plate on the output
CBSP    outp  vss   6f                                                     $ bottom-plate estimate
CBSN    outn  vss   6f                                                     $ bottom-plate estimate

* ---- Refresh capacitors -----------------------------------------------------

XCRP    rtp   rbp   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85               $ 50 fF, averages out the tie-switch drop
XCRN    rtn   rbn   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85               $ 50 fF, averages out the tie-switch drop
CBRP    rbp   vss   4f                                                     $ bottom-plate estimate
CBRN    rbn   vss   4f                                                     $ bottom-plate estimate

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
XM1NC   cmc   p1    vcmb  vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ cmc settles in 5 ns at ss cold, little injection

* ---- Parallel to the sense capacitors in p2 ----------------------------------

XM2NBP  rbp   p2    outp  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 22 kOhm worst into 50 fF
XM2PBP  rbp   p2b   outp  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, 22 kOhm worst into 50 fF
XM2NTP  rtp   p2    cmc   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 22 kOhm worst into 50 fF
XM2PTP  rtp   p2b   cmc   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, 22 kOhm worst into 50 fF
XM2NBN  rbn   p2    outn  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 22 kOhm worst into 50 fF
XM2PBN  rbn   p2b   outn  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, 22 kOhm worst into 50 fF
XM2NTN  rtn   p2    cmc   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 22 kOhm worst into 50 fF
XM2PTN  rtn   p2b   cmc   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, 22 kOhm worst into 50 fF

* ---- Wire estimates ---------------------------------------------------------

CWCMC   cmc   vss   10f   $ wire estimate

.ends hinro_cmfb
