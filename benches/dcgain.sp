hinro dcgain: open-loop gain of the core at gain 1, held in phi2
* ----------------------------------------------------------------------------
* dcgain.sp - open-loop gain of the core against output swing
* ----------------------------------------------------------------------------
* The gain is the core's differential output over its differential input,
* both at its own pins, with the loop closed by the sampling network and
* driven by the series sources at the core's inputs. That ratio is the core's
* own gain with its real load, wherever the loop is closed.

.include converter_load.inc

* ---- gain 1, every unit flips ----
vflip4 flip4 0 {vdd}
vflip3 flip3 0 {vdd}
vflip2 flip2 0 {vdd}
vflip1 flip1 0 {vdd}

.include held_loop.inc

.control
save v(breakp) v(breakn) v(vocm_r)
op
let vocm_err_mv = 1000*((v(outp) + v(outn))/2 - v(vocm_r))
echo "vocm_err_mv = $&vocm_err_mv"

* ---- a0 at 1 kHz ----
alter vzp acmag=0.5
alter vzn acmag=0.5
alter @vzn[acphase]=180
ac lin 1 1k 1k
let gain_ac = (v(outp) - v(outn))/(v(breakn) - v(breakp))
let a0_db = db(gain_ac)
if real(gain_ac) > 0
  echo "a0_db = $&a0_db"
else
  echo "the core's gain is inverted at 1 kHz"
end

* ---- gain against swing ----
* The loop holds the output near (vzn - vzp) over a feedback factor below 1,
* so +-0.3 V on each source takes it past +-0.2 V per side whatever the
* core's gain. The ramp follows the clocked periods in one transient, with the
* paths open as in the clocked run and their sources at the clocked levels.
foreach path lsump lsumn lgatep lgaten lsensep lsensen lhold4 lhold3 lhold2 lhold1
  alter $path = 1u
end
foreach path rsump rsumn rgatep rgaten rsensep rsensen rhold4 rhold3 rhold2 rhold1
  alter $path = 1e9
end
alter @vzp[pwl] = [ 0 0 0.6u 0 2.6u 0.3 62.6u -0.3 ]
alter @vzn[pwl] = [ 0 0 0.6u 0 2.6u -0.3 62.6u 0.3 ]
tran 20n 62.6u 2.6u
let vod = v(outp) - v(outn)
let vid = v(breakn) - v(breakp)
linearize vod vid
wrdata ramp.txt vod vid
let window = 20
let count = length(vod)
let a_min = 1e9
let k = window
while k < count - window
  if abs(vod[k]) <= 0.4
    let a_here = (vod[k+window] - vod[k-window])/(vid[k+window] - vid[k-window])
    if a_here < a_min
      let a_min = a_here
    end
  end
  let k = k + 1
end
let a_swing_db = db(a_min)

* A ramp that missed either end of the swing prints no figure, so it fails.
if (vecmax(vod) >= 0.4) & (vecmin(vod) <= -0.4) & (a_min > 0) & (a_min < 1e9)
  echo "a_swing_db = $&a_swing_db"
else
  echo "ramp did not cover +-0.2 V per side with a positive gain"
end
.endc

.end
