hinro pm_cmfb: common-mode loop gain at gain 4, held in phi2
* ----------------------------------------------------------------------------
* pm_cmfb.sp - CMFB loop gain, phase margin and crossover
* ----------------------------------------------------------------------------
* The CM loop is broken by double injection at the plates of the sense and
* refresh capacitors that face cmc, because the core has no series point in
* that loop. A series source beside a capacitor C equals a current source of
* s C times its voltage across that capacitor, so the voltage injection is
* made by such current sources and the injected voltage is recovered from
* replicas of the two capacitors. The refresh capacitors are broken at rtp,
* one switch away from cmc, which misplaces only that switch's few femtofarads
* against 50 fF.

.include converter_load.inc

* ---- gain 4, u0a and u0b flip ----
* The CM load is least at gain 4, where the CM loop crosses over highest and
* keeps the least margin.
vflip4 flip4 0 {vdd}
vflip3 flip3 0 0
vflip2 flip2 0 0
vflip1 flip1 0 0

.include held_loop.inc

* ---- capacitor replicas ----
vsenserep    sense_rep   0 dc 0 ac 1
XCsenserep   sense_rep   0 sky130_fd_pr__cap_mim_m3_1 w=11.05 l=11.05
vrefreshrep  refresh_rep 0 dc 0 ac 1
XCrefreshrep refresh_rep 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* ---- injection ----
isensep   outp            xcore.cmc       dc 0 ac 0
isensen   outn            xcore.cmc       dc 0 ac 0
irefreshp xcore.xcmfb.rbp xcore.xcmfb.rtp dc 0 ac 0
irefreshn xcore.xcmfb.rbn xcore.xcmfb.rtn dc 0 ac 0
ishunt    0               xcore.cmc       dc 0 ac 0

.control
save v(vocm_r) v(xcore.xcmfb.rtp) v(xcore.xcmfb.rbp) v(xcore.xcmfb.rtn) v(xcore.xcmfb.rbn)
save i(vsenserep) i(vrefreshrep)
op
let vocm_err_mv = 1000*((v(outp) + v(outn))/2 - v(vocm_r))
echo "vocm_err_mv = $&vocm_err_mv"

* ---- refresh against sense capacitance ----
ac lin 1 1meg 1meg
let refresh_ratio = real(i(vrefreshrep)/i(vsenserep))
echo "refresh to sense capacitance: $&refresh_ratio"

* ---- voltage injection, 1 uA across each sense capacitor ----
alter isensep acmag = 1u
alter isensen acmag = 1u
alter irefreshp acmag = 1u*refresh_ratio
alter irefreshn acmag = 1u*refresh_ratio
ac dec 40 10k 10g
let injected = -1u/i(vsenserep)
let tv = -(v(xcore.cmc) - injected)/v(xcore.cmc)
set voltage_run = $curplot

* ---- current injection into cmc ----
alter isensep acmag = 0
alter isensen acmag = 0
alter irefreshp acmag = 0
alter irefreshn acmag = 0
alter ishunt acmag = 1u
ac dec 40 10k 10g
let to_sense = -i(vsenserep)*(2*v(xcore.cmc) - v(outp) - v(outn))
let to_refresh = -i(vrefreshrep)*(v(xcore.xcmfb.rtp) - v(xcore.xcmfb.rbp) + v(xcore.xcmfb.rtn) - v(xcore.xcmfb.rbn))
let to_source = to_sense + to_refresh
let ti = to_source/(1u - to_source)

* ---- return ratio and crossover ----
let tv = {$voltage_run}.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let magnitude = abs(loop)
let phase = cph(loop)*180/pi
let count = length(magnitude)
let k = 1
let found = 0
while k < count
  if found = 0
    if magnitude[k] < 1
      let ratio = (1 - magnitude[k-1])/(magnitude[k] - magnitude[k-1])
      let ugf_mhz = real(frequency[k-1] + ratio*(frequency[k] - frequency[k-1]))/1e6
      let pm_deg = 180 + phase[k-1] + ratio*(phase[k] - phase[k-1])
      let found = 1
    end
  end
  let k = k + 1
end
let low_db = db(magnitude[0])
let low_phase = phase[0]
let loop_db = db(magnitude)
wrdata loop.txt loop_db phase
echo "CM loop gain at 10 kHz: $&low_db dB, $&low_phase deg"
if found = 1
  echo "pm_deg = $&pm_deg"
  echo "ugf_mhz = $&ugf_mhz"
else
  echo "CM loop gain never crosses unity below 10 GHz"
end
.endc

.end
