hinro_core open-loop differential gain in a held amplification phase
* ----------------------------------------------------------------------------
* dcgain.sp - open-loop gain of the core against output swing
* ----------------------------------------------------------------------------

.include ../spice/hinro_core.spice

* ---- Supply, bias and reference ---------------------------------------------

Vsupply  supply 0      {vdd}
Rsupply  supply vdd    1
Ibias    vdd    ibias  20u
Rbias    vdd    ibias  10meg
Vocm     ocm    0      0.9
Rocm     ocm    vocm   1k

* ---- Clocks held in phi2 ----------------------------------------------------

Rp1      p1     0      100
Rp1b     p1b    vdd    100
Rp2      p2     vdd    100
Rp2b     p2b    0      100

* ---- Core -------------------------------------------------------------------

xcore vdd 0 ibias vocm vsum inp inn outp outn p1 p1b p2 p2b hinro_core

* ---- DC paths of the switched-capacitor nodes --------------------------------

* The 1 GH inductors give the floating nodes their reset levels at DC and are
* open above a few hertz, so the PMOS gates follow the summing nodes on Cc.
Lsump    inp    vsum   1g
Lsumn    inn    vsum   1g
Lgatep   xcore.xota.pgp xcore.vpcm 1g
Lgaten   xcore.xota.pgn xcore.vpcm 1g

* The CMFB gets its DC from (vocm - vcmb) across each sense capacitor, as the
* refresh would give it. Pinning cmc itself would open the CM loop.
Lcmp     outp   cmp    1g
Ecmp     cmp    xcore.cmc vocm xcore.vcmb 1
Lcmn     outn   cmn    1g
Ecmn     cmn    xcore.cmc vocm xcore.vcmb 1

* ---- Input drive ------------------------------------------------------------

* A slow differential ramp scaled by v(amplitude) after the AC run, for the
* gain against swing; the AC sources sit in series for a0.
Vamplitude amplitude 0 0
Vramp    ramp   0      pwl(0 0 2u -1 62u 1)
Bdrivep  drivep 0      v = 0.5*v(amplitude)*v(ramp)
Bdriven  driven 0      v = -0.5*v(amplitude)*v(ramp)
Vacp     drivep acp    dc 0 ac 0.5
Vacn     driven acn    dc 0 ac 0.5 180
Ccoupp   acp    inp    1u
Ccoupn   acn    inn    1u

* ---- Load: converter switch and capacitor, feedback network ----------------

XTGNP    outp   p2     convp  0    sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XTGPP    outp   p2b    convp  vdd  sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XCCONVP  convp  0      sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XTGNN    outn   p2     convn  0    sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XTGPN    outn   p2b    convn  vdd  sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XCCONVN  convn  0      sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
Cfbp     outp   0      200f   $ feedback network estimate
Cfbn     outn   0      200f   $ feedback network estimate

* ---- Analyses ---------------------------------------------------------------

.control
save v(outp) v(outn) v(inp) v(inn)
op
let vocm_err_mv = 1000*((v(outp) + v(outn))/2 - 0.9)
echo "vocm_err_mv = $&vocm_err_mv"

ac lin 1 1k 1k
let gain_ac = abs(v(outp) - v(outn))
let a0_db = db(gain_ac)
echo "a0_db = $&a0_db"

* Ramp the output to about +-0.4 V per side at a0, so that +-0.2 V per side is
* covered even where the gain has fallen by half.
alter vamplitude dc = 0.8/gain_ac
tran 20n 62u 2u
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
linearize vod vid
let window = 20
let count = length(vod)
let a_min = 1e9
let k = window
while k < count - window
  let span = vod[k+window] - vod[k-window]
  let center = vod[k]
  if abs(center) <= 0.4
    let a_here = span / (vid[k+window] - vid[k-window])
    if a_here < a_min
      let a_min = a_here
    end
  end
  let k = k + 1
end
let a_swing_db = db(a_min)

* A ramp that missed either end of the swing prints no figure, so it fails.
if (vecmax(vod) >= 0.4) & (vecmin(vod) <= -0.4)
  echo "a_swing_db = $&a_swing_db"
else
  echo "ramp did not cover +-0.2 V per side"
end
.endc

.end
