* ----------------------------------------------------------------------------
* hinro_pga.spice - switched-capacitor PGA top level
* ----------------------------------------------------------------------------
* The leaf cells come from their own files, which a deck includes or the
* sign-off supplies. The core, the sampling network and the clock generator
* are drawn, so their own wiring comes from their extraction; the lines that
* join them are estimated below until the macro is drawn.

.subckt hinro_pga vdd vss inp inn outp outn vocm ibias phi1 phi2 g1 g0 rst_n

* ---- gain controller ----
xctrl  ck rst_n g1 g0 f4 f3 f2 f1 vdd vss hinro_ctrl

* ---- phases ----
xclk   vdd vss phi1 phi2 f4 f3 f2 f1 ck p1 p1b p1d p1db p2 p2b
+      fl4 fl3 fl2 fl1 flb4 flb3 flb2 flb1 hd4 hd3 hd2 hd1 hdb4 hdb3 hdb2 hdb1
+      hinro_clkgen

* ---- sampling network ----
xsamp  vdd vss inp inn sump sumn outp outn vsum p1 p1b p1d p1db p2 p2b
+      fl4 fl3 fl2 fl1 flb4 flb3 flb2 flb1 hd4 hd3 hd2 hd1 hdb4 hdb3 hdb2 hdb1
+      hinro_samp

* ---- OTA core ----
* sump feeds the core's inverting input for outp, so the flip-around loop is negative.
xcore  vdd vss ibias vocm vsum sumn sump outp outn p1 p1b p2 p2b hinro_core

* ---- wire estimates between the leaves ----
.include hinro_wires.inc
Cwck    ck   vss 3f     $ wire estimate, 30 um
Cwinp   inp  vss 8f     $ wire estimate, input pin to the tracking gates
Cwinn   inn  vss 8f     $ wire estimate, input pin to the tracking gates
.ends hinro_pga
