* ----------------------------------------------------------------------------
* hinro_core.spice - OTA core with its CMFB and bias
* ----------------------------------------------------------------------------

.include hinro_ota.spice
.include hinro_cmfb.spice
.include hinro_bias.spice

.subckt hinro_core vdd vss ibias vocm vsum inp inn outp outn p1 p1b p2 p2b

* The bias current enters the tail-replica diode directly, so ibias is also
* the tail gate line.
xota  vdd vss inp inn outp outn vocm cmc ibias vbnc vbpc vbp vbpt vpcm p1 p1b hinro_ota
xcmfb vdd vss outp outn vocm ibias cmc p1 p1b p2 p2b hinro_cmfb
xbias vdd vss ibias vbnc vbpc vbp vbpt vpcm vsum hinro_bias

* The p1 output ties and refresh switches draw their charge from these
* instead of the 1 kOhm reference source.
XCDCM1 vocm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ vocm decoupling, 1.8 pF
XCDCM2 vocm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ vocm decoupling, 1.8 pF

.ends hinro_core
