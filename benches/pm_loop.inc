* ----------------------------------------------------------------------------
* pm_loop.inc - differential loop broken at the core's inputs
* ----------------------------------------------------------------------------
* The loop is broken at the core's inputs by a series voltage source and a
* shunt current source on each side, driven in antiphase, and the return
* ratio is taken from both runs (Middlebrook's double injection), which is
* exact for the capacitive impedances on both sides of the break. The deck
* that includes this file adds the converter load.

* ---- gain 1, every unit flips ----
vflip4 flip4 0 {vdd}
vflip3 flip3 0 {vdd}
vflip2 flip2 0 {vdd}
vflip1 flip1 0 {vdd}

.include held_loop.inc

.control
save v(breakp) v(breakn) i(vzp) i(vzn) v(vocm_r)
op
let vocm_err_mv = 1000*((v(outp) + v(outn))/2 - v(vocm_r))
echo "vocm_err_mv = $&vocm_err_mv"

alter vzp acmag=0.5
alter vzn acmag=0.5
alter @vzn[acphase]=180
ac dec 40 100k 10g
let voltage_ratio = -(v(sump) - v(sumn)) / (v(breakp) - v(breakn))
set voltage_run = $curplot
alter vzp acmag=0
alter vzn acmag=0
alter izp acmag=0.5
alter izn acmag=0.5
alter @izn[acphase]=180
ac dec 40 100k 10g
let current_ratio = -(0.5 + i(vzp)) / i(vzp)
let tv = {$voltage_run}.voltage_ratio
let loop = (tv * current_ratio - 1) / (tv + current_ratio + 2)
let magnitude = abs(loop)
let phase = cph(loop) * 180 / pi
let count = length(magnitude)
let k = 1
let found = 0
while k < count
  if found = 0
    if magnitude[k] < 1
      let ratio = (1 - magnitude[k-1]) / (magnitude[k] - magnitude[k-1])
      let ugf_mhz = real(frequency[k-1] + ratio * (frequency[k] - frequency[k-1])) / 1e6
      let pm_deg = 180 + phase[k-1] + ratio * (phase[k] - phase[k-1])
      let found = 1
    end
  end
  let k = k + 1
end
let low_db = db(magnitude[0])
let loop_db = db(magnitude)
wrdata loop.txt loop_db phase
echo "loop gain at 100 kHz $&low_db dB"
if found = 1
  echo "pm_deg = $&pm_deg"
  echo "ugf_mhz = $&ugf_mhz"
else
  echo "loop gain never crosses unity below 10 GHz"
end
.endc
