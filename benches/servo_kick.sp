hinro servo_kick: CMFB reset-level servo recovering from a charge kick in a held p1
* ----------------------------------------------------------------------------
* servo_kick.sp - CMFB servo recovery from a charge kick
* ----------------------------------------------------------------------------
* The clocks are held in phase 1, where the servo closes its loop through the
* output ties. A 20 uA pulse of 1 ns puts 20 fC on vcmb at 1 us, about 10 mV
* on its 2 pF. The servo's loop is stable with margin if vcmb returns without
* undershoot. The blocks stand at the top level, as in held_loop.inc, so that
* the sign-off can name vcmb inside the extracted core too.

.include pga_supply.inc

* ---- leaf cells ----
* A configuration that does not list these leaves gets them from here. Where
* they are listed, the sign-off drops these copies and supplies its own.
.include ../spice/hinro_clkgen.spice
.include ../spice/hinro_samp.spice

* ---- clocks held in phase 1, gain 1 ----
vphi1   phi1  0 {vdd}
rphi1   phi1  phi1_r 100
vphi2   phi2  0 0
rphi2   phi2  phi2_r 100
vphi2b  phi2b 0 {vdd}
rphi2b  phi2b phi2b_r 100
vflip4  flip4 0 {vdd}
vflip3  flip3 0 {vdd}
vflip2  flip2 0 {vdd}
vflip1  flip1 0 {vdd}
rflip4  flip4 flip4_r 1k
rflip3  flip3 flip3_r 1k
rflip2  flip2 flip2_r 1k
rflip1  flip1 flip1_r 1k

* ---- quiet inputs ----
vinp ips  0 0.9
vinn ins  0 0.9
rinp ips  inp_r  1k
rinn ins  inn_r  1k

* ---- amplifier and converter load ----
xclk  vdd vss phi1_r phi2_r flip4_r flip3_r flip2_r flip1_r ck p1 p1b p1d p1db p2 p2b
+     fl4 fl3 fl2 fl1 flb4 flb3 flb2 flb1 hd4 hd3 hd2 hd1 hdb4 hdb3 hdb2 hdb1
+     hinro_clkgen
xsamp vdd vss inp_r inn_r sump sumn outp outn vsum p1 p1b p1d p1db p2 p2b
+     fl4 fl3 fl2 fl1 flb4 flb3 flb2 flb1 hd4 hd3 hd2 hd1 hdb4 hdb3 hdb2 hdb1
+     hinro_samp
xcore vdd vss ibias vocm_r vsum sumn sump outp outn p1 p1b p2 p2b hinro_core
.include ../spice/hinro_wires.inc
.include converter_load.inc

* ---- kick ----
ikick 0 xcore.xcmfb.vcmb pulse(0 20u 1u 0.1n 0.1n 0.8n 10u)

.tran 0.05n 1.3u
.save v(xcore.xcmfb.vcmb)

.control
run
meas tran base find v(xcore.xcmfb.vcmb) at=0.999u
meas tran peak max v(xcore.xcmfb.vcmb) from=1u to=1.3u
meas tran low min v(xcore.xcmfb.vcmb) from=1.002u to=1.3u
let kick_mv = (peak - base)*1e3
* A name that misses vcmb makes a new, floating node, which ngspice accepts
* silently and which barely moves; such a run prints no figure.
if kick_mv < 2
  echo "servo_kick: the kick moved vcmb by $&kick_mv mV, not the 10 mV of 20 fC on 2 pF"
  quit 1
end
let undershoot_pct = (base - low)/(peak - base)*100
let tenth = base + 0.1*(peak - base)
meas tran recover when v(xcore.xcmfb.vcmb)=$&tenth fall=1 td=1u
let recover_ns = (recover - 1u)*1e9
echo "kick_mv = $&kick_mv"
echo "undershoot_pct = $&undershoot_pct"
echo "recover_ns = $&recover_ns"
.endc
.end
