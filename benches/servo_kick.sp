hinro servo_kick: CMFB reset-level servo recovering from a charge kick in a held p1
* ----------------------------------------------------------------------------
* servo_kick.sp - CMFB servo recovery from a charge kick
* ----------------------------------------------------------------------------
* The clocks are held in phase 1, where the servo closes its loop through the
* output ties. 20 fF of charge is put on vcmb at 1 us. The servo's loop is
* stable with margin if vcmb returns without undershoot.

.include pga_supply.inc

* ---- clocks held in phase 1 ----
vphi1   phi1  0 {vdd}
rphi1   phi1  phi1_r 100
vphi2   phi2  0 0
rphi2   phi2  phi2_r 100
vphi2b  phi2b 0 {vdd}
rphi2b  phi2b phi2b_r 100

.include pga_load.inc

* ---- inputs, gain pins and reset ----
vinp ips  0 0.9
vinn ins  0 0.9
rinp ips  inp_r  1k
rinn ins  inn_r  1k
vg1  g1s  0 0
vg0  g0s  0 0
vrst rsts 0 pwl(0n 0 20n 0 21n {vdd})
rg1  g1s  g1_r   1k
rg0  g0s  g0_r   1k
rrst rsts rstn_r 1k

* ---- kick, 20 uA for 1 ns ----
ikick 0 xpga.xcore.xcmfb.vcmb pulse(0 20u 1u 0.1n 0.1n 0.8n 10u)

.tran 0.05n 1.3u
.save v(xpga.xcore.xcmfb.vcmb)

* ---- recovery ----
.control
run
let vcmb = v(xpga.xcore.xcmfb.vcmb)
meas tran base find v(xpga.xcore.xcmfb.vcmb) at=0.999u
meas tran peak max v(xpga.xcore.xcmfb.vcmb) from=1u to=1.3u
meas tran low min v(xpga.xcore.xcmfb.vcmb) from=1.002u to=1.3u
let kick_mv = (peak - base)*1e3
let undershoot_pct = (base - low)/(peak - base)*100
let tenth = base + 0.1*(peak - base)
meas tran recover when v(xpga.xcore.xcmfb.vcmb)=$&tenth fall=1 td=1u
let recover_ns = (recover - 1u)*1e9
echo "kick_mv = $&kick_mv"
echo "undershoot_pct = $&undershoot_pct"
echo "recover_ns = $&recover_ns"
.endc
.end
