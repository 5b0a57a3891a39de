* ----------------------------------------------------------------------------
* pga_load.inc - amplifier instance and converter load
* ----------------------------------------------------------------------------

.include ../spice/hinro_pga.spice
.include converter_load.inc

xpga vdd vss inp_r inn_r outp outn vocm_r ibias phi1_r phi2_r g1_r g0_r rstn_r hinro_pga
