hinro func: gains 1, 2 and 4 with pin changes, both input CM ends
* ----------------------------------------------------------------------------
* func.sp - whole-amplifier function at every gain
* ----------------------------------------------------------------------------
* One sample a period. Pins change 75 ns into periods 5, 9, 13 and 16, so the
* gain runs 1, 2, 4, 4 (code 11) and 1 from periods 0, 8, 12, 16 and 19.
* Period 4 is a 1.25 FS sample at gain 1 and period 5 the one after it. Input
* CM is 0.85 V or 0.95 V outside the warm-up (periods 0 to 2, not judged).

.include pga_supply.inc
.include pga_clocks.inc
.include pga_load.inc

* ---- inputs, changed 60 ns into the period before ----
vinp ips 0 pwl(0n 0.9 160n 0.9 161n 0.95 260n 0.95 261n 1.03 360n 1.03 361n 1.10
+              460n 1.10 461n 0.70 560n 0.70 561n 1.05 660n 1.05 661n 0.775 760n 0.775 761n 1.04
+              860n 1.04 861n 0.855 960n 0.855 961n 0.90 1060n 0.90 1061n 0.775 1160n 0.775 1161n 0.8975
+              1260n 0.8975 1261n 0.901 1360n 0.901 1361n 0.975 1460n 0.975 1461n 0.91 1560n 0.91 1561n 0.995
+              1660n 0.995 1661n 0.90 1760n 0.90 1761n 0.80 1860n 0.80 1861n 1.04 1960n 1.04 1961n 0.66)
vinn ins 0 pwl(0n 0.9 160n 0.9 161n 0.85 260n 0.85 261n 0.67 360n 0.67 361n 0.60
+              460n 0.60 461n 1.00 560n 1.00 561n 0.85 660n 0.85 661n 1.125 760n 1.125 761n 0.86
+              860n 0.86 861n 1.045 960n 1.045 961n 0.80 1060n 0.80 1061n 0.925 1160n 0.925 1161n 0.8025
+              1260n 0.8025 1261n 0.999 1360n 0.999 1361n 0.925 1460n 0.925 1461n 0.99 1560n 0.99 1561n 0.905
+              1660n 0.905 1661n 0.80 1760n 0.80 1761n 0.90 1860n 0.90 1861n 0.66 1960n 0.66 1961n 1.04)
rinp ips inp_r 1k
rinn ins inn_r 1k

* ---- gain pins and reset ----
vg1  g1s  0 pwl(0n 0 975n 0 976n {vdd} 1675n {vdd} 1676n 0)
vg0  g0s  0 pwl(0n 0 575n 0 576n {vdd} 975n {vdd} 976n 0 1375n 0 1376n {vdd} 1675n {vdd} 1676n 0)
vrst rsts 0 pwl(0n 0 20n 0 21n {vdd})
rg1  g1s  g1_r   1k
rg0  g0s  g0_r   1k
rrst rsts rstn_r 1k

* KLU gives the default solver's figures here in less time (not for .noise).
.options klu
* A 0.5 ns step moves err_pct by under 1e-4 % of full scale from a 0.2 ns step
* at tt_025C_1v80 and ss_085C_1v71, and takes a third less time.
.tran 0.5n 2101n
.save v(phi1) v(phi2) v(g1s) v(g0s) v(ips) v(ins) v(cp) v(cn) v(vsup) v(xpga.p1) v(xpga.p1d) v(xpga.p2)

* ---- phase timing, in the fifth period ----
* p1d must fall well after p1 (bottom-plate sampling) and before p2 rises.
.control
run
meas tran supply find v(vsup) at=10n
let half = supply / 2
meas tran p1_fall when v(xpga.p1)=$&half fall=5
meas tran p1d_fall when v(xpga.p1d)=$&half fall=5
meas tran p2_rise when v(xpga.p2)=$&half rise=5
let p1d_delay_ns = (p1d_fall - p1_fall) * 1e9
let p2_gap_ns = (p2_rise - p1d_fall) * 1e9
echo "p1d_delay_ns = $&p1d_delay_ns"
echo "p2_gap_ns = $&p2_gap_ns"
wrdata func.txt v(phi1) v(phi2) v(g1s) v(g0s) v(ips) v(ins) v(cp) v(cn)
.endc
.end
