hinro gain: +-0.1 V differential at gain 4
* ----------------------------------------------------------------------------
* gain.sp - closed-loop gain and offset at gain 4
* ----------------------------------------------------------------------------
* Gain pins at 10 from the start. Periods 0 to 3 let the controller adopt the
* code and the references settle; periods 4 to 7 alternate +0.1 V and -0.1 V.

.include pga_supply.inc
.include pga_clocks.inc
.include pga_load.inc

* ---- inputs, CM 0.9 V ----
vinp ips 0 pwl(0n 0.9 360n 0.9 361n 0.95 460n 0.95 461n 0.85 560n 0.85 561n 0.95 660n 0.95 661n 0.85)
vinn ins 0 pwl(0n 0.9 360n 0.9 361n 0.85 460n 0.85 461n 0.95 560n 0.95 561n 0.85 660n 0.85 661n 0.95)
rinp ips inp_r 1k
rinn ins inn_r 1k

* ---- gain pins and reset ----
vg1  g1s  0 {vdd}
vg0  g0s  0 0
vrst rsts 0 pwl(0n 0 20n 0 21n {vdd})
rg1  g1s  g1_r   1k
rg0  g0s  g0_r   1k
rrst rsts rstn_r 1k

* KLU gives the default solver's figures here in less time (not for .noise).
.options klu
.tran 0.2n 801n
.save v(phi1) v(phi2) v(ips) v(ins) v(cp) v(cn)

.control
run
wrdata gain.txt v(phi1) v(phi2) v(ips) v(ins) v(cp) v(cn)
.endc
.end
