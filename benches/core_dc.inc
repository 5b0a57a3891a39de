* ----------------------------------------------------------------------------
* core_dc.inc - DC paths of the core's floating nodes
* ----------------------------------------------------------------------------
* For .op, .ac and slow ramps in a held phi2. The 1 GH inductors give the
* PMOS gates their restore level at DC and are open above a few hertz, so the
* gates follow the summing nodes on Cc. The CMFB gets its DC from (vocm - vcmb)
* across each sense capacitor, as the refresh would give it, because pinning
* cmc itself would open the CM loop. The deck names the core xcore.

Lgatep   xcore.xota.pgp xcore.vpcm 1g
Lgaten   xcore.xota.pgn xcore.vpcm 1g
Lcmp     outp   cmp    1g
Ecmp     cmp    xcore.cmc vocm_r xcore.xcmfb.vcmb 1
Lcmn     outn   cmn    1g
Ecmn     cmn    xcore.cmc vocm_r xcore.xcmfb.vcmb 1
