hinro_core open-loop differential gain in a held amplification phase
* ----------------------------------------------------------------------------
* dcgain.sp - open-loop gain of the core against output swing
* ----------------------------------------------------------------------------

.include pga_supply.inc
.include held_phi2.inc
.include converter_load.inc
.include core_dc.inc

xcore vdd vss ibias vocm_r vsum inp inn outp outn phi1_r phi1b_r phi2_r phi2b_r hinro_core

* ---- Summing-node reset level at DC ----------------------------------------

Lsump    inp    vsum   1g
Lsumn    inn    vsum   1g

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

* ---- Feedback network estimate ---------------------------------------------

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
