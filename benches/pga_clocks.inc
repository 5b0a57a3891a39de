* ----------------------------------------------------------------------------
* pga_clocks.inc - two-phase clock at 10 MS/s
* ----------------------------------------------------------------------------
* phi1 is high from 1 to 48 ns and phi2 from 51 to 98 ns of every period, at
* their 50 % points. phi2b drives the converter switch's PMOS.

vphi1   phi1  0   pulse(0 {vdd} 0.9n  0.2n 0.2n 46.8n 100n)
rphi1   phi1  phi1_r 100
vphi2   phi2  0   pulse(0 {vdd} 50.9n 0.2n 0.2n 46.8n 100n)
rphi2   phi2  phi2_r 100
vphi2b  phi2b 0   pulse({vdd} 0 50.9n 0.2n 0.2n 46.8n 100n)
rphi2b  phi2b phi2b_r 100
