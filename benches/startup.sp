hinro startup: supply, references, inputs and clocks ramp together
* ----------------------------------------------------------------------------
* startup.sp - power-up to a settled sample
* ----------------------------------------------------------------------------
* Every source scales with one ramp from 0 to 1 over 2 us, so the supply
* reaches 95 % at 1.9 us. The first phi2 after that rises at 1951 ns; the 10th
* is read at 2898 ns and the settled one five periods later, same input, gain
* 1. The settled sample lies within 20 nV of one taken five periods later at
* tt_025C_1v80 and ss_085C_1v71.
* Reset is held low until the supply is up, as the system's power-on reset does.

* ---- ramp ----
vramp ramp 0 pwl(0 0 2u 1)

* ---- supply and references ----
bsupply vsup 0 v='{vdd}*v(ramp)'
rsupply vsup vdd 1
vground vss 0 0
bref    vdd ibias i='20u*v(ramp)'
rref    vdd ibias 10meg
bcm     vocm 0 v='0.9*v(ramp)'
rcm     vocm vocm_r 1k

* ---- clocks ----
vphi1u  phi1u 0 pulse(0 1 0.9n  0.2n 0.2n 46.8n 100n)
vphi2u  phi2u 0 pulse(0 1 50.9n 0.2n 0.2n 46.8n 100n)
bphi1   phi1  0 v='{vdd}*v(ramp)*v(phi1u)'
bphi2   phi2  0 v='{vdd}*v(ramp)*v(phi2u)'
bphi2b  phi2b 0 v='{vdd}*v(ramp)*(1-v(phi2u))'
rphi1   phi1  phi1_r 100
rphi2   phi2  phi2_r 100
rphi2b  phi2b phi2b_r 100

.include pga_load.inc

* ---- inputs, +0.3 V differential at CM 0.9 V ----
binp ips 0 v='1.05*v(ramp)'
binn ins 0 v='0.75*v(ramp)'
rinp ips inp_r 1k
rinn ins inn_r 1k

* ---- gain pins and reset ----
vg1  g1s  0 0
vg0  g0s  0 0
brst rsts 0 v='{vdd}*v(ramp)*min(max((time-1.9u)/1n, 0), 1)'
rg1  g1s  g1_r   1k
rg0  g0s  g0_r   1k
rrst rsts rstn_r 1k

.tran 0.2n 3400n
.save v(cp) v(cn)
.meas tran tenth   find par('v(cp)-v(cn)') at=2897.8n
.meas tran settled find par('v(cp)-v(cn)') at=3397.8n
.meas tran err_pct param='abs(tenth-settled)/0.8*100'
.end
