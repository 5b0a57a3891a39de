* ----------------------------------------------------------------------------
* pga_supply.inc - supply and references
* ----------------------------------------------------------------------------

* ---- supply and references ----
vsupply vsup  0   {vdd}
rsupply vsup  vdd 1
vground vss   0   0
iref    vdd   ibias 20u
rref    vdd   ibias 10meg
vcm     vocm  0   0.9
rcm     vocm  vocm_r 1k
