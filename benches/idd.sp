hinro idd: mean supply current clocked at 10 MS/s
* ----------------------------------------------------------------------------
* idd.sp - supply current while clocked
* ----------------------------------------------------------------------------
* Gain 4 with +-FS samples alternating, the worst load on the OTA. The means
* are taken over periods 3 to 12, after the references have settled.

.include pga_supply.inc
.include pga_clocks.inc
.include pga_load.inc

* ---- inputs, +-0.1 V differential, CM 0.9 V ----
vinp ips 0 pulse(0.85 0.95 60n 1n 1n 99n 200n)
vinn ins 0 pulse(0.95 0.85 60n 1n 1n 99n 200n)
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
.tran 0.2n 1302n
.save i(vsupply) i(vcm)
.meas tran isupply avg i(vsupply) from=301n to=1301n
.meas tran idd_ma param='-isupply*1e3'

* ---- vocm pin current ----
* Positive into the pin. ngspice counts i(vcm) into the reference's positive
* terminal, so the current into the pin is its negative.
.meas tran qvocm integ i(vcm) from=301n to=1301n
.meas tran ivocm_ua param='-qvocm/1000n*1e6'
.end
