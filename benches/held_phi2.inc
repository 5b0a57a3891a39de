* ----------------------------------------------------------------------------
* held_phi2.inc - clocks held in the amplification phase
* ----------------------------------------------------------------------------

vphi1   phi1  0 0
rphi1   phi1  phi1_r 100
vphi2   phi2  0 {vdd}
rphi2   phi2  phi2_r 100
vphi2b  phi2b 0 0
rphi2b  phi2b phi2b_r 100
vphi1b  phi1b 0 {vdd}
rphi1b  phi1b phi1b_r 100
