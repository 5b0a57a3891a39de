hinro cm_kick: output common-mode kick in phi1
* ----------------------------------------------------------------------------
* cm_kick.sp - output CM recovery from a kick in phi1
* ----------------------------------------------------------------------------
* Gain 1 and a constant input, so every period after the warm-up repeats. The
* CMFB reset level takes about a dozen periods to settle from the start of the
* run, so the kick, a charge step into both outputs, comes 20 ns into phi1 of
* period 14. The response is the output CM less its value one period earlier
* at the same point of phi1, which removes the clocked waveform.
* cm_baseline_mv is the same difference between periods 13 and 12, the floor
* of the method.

.param kick_v = 0.22

.include pga_supply.inc
.include pga_clocks.inc
.include pga_load.inc

* ---- inputs, +0.1 V differential at CM 0.9 V ----
vinp ips 0 0.95
vinn ins 0 0.85
rinp ips inp_r 1k
rinn ins inn_r 1k

* ---- gain pins and reset ----
vg1  g1s  0 0
vg0  g0s  0 0
vrst rsts 0 pwl(0n 0 20n 0 21n {vdd})
rg1  g1s  g1_r   1k
rg0  g0s  g0_r   1k
rrst rsts rstn_r 1k

* ---- kick, 1421 ns ----
vkick kick   0      pwl(0 0 1421n 0 1421.2n {kick_v})
rkick kick   kick_r 100
XCKP  kick_r outp   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCKN  kick_r outn   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

.tran 0.05n 1448n
.save v(outp) v(outn)

* ---- response ----------------------------------------------------------------

* The grid is 0.05 ns, so one period is 2000 points and the window from the
* kick to 1447 ns (p1 still high) is 520 points.
.control
run
linearize v(outp) v(outn)
let cm = (v(outp) + v(outn))/2
let period = 2000
let first = 28420
let last = 28940
let response = cm[first,last] - cm[first-period,last-period]
let baseline = cm[first-period,last-period] - cm[first-2*period,last-2*period]

let cm_peak_mv = vecmax(response)*1e3
let cm_baseline_mv = vecmax(abs(baseline))*1e3
let undershoot = -vecmin(response)*1e3
let cm_overshoot_pct = 0
if undershoot > 0
  let cm_overshoot_pct = undershoot/cm_peak_mv*100
end

* Last point outside 1 mV, searched back from the end of the window
let count = length(response)
let k = count - 1
let outside = -1
while k >= 0
  if outside < 0
    if abs(response[k]) > 1e-3
      let outside = k
    end
  end
  let k = k - 1
end
let cm_settle_ns = (outside + 1)*0.05

echo "cm_peak_mv = $&cm_peak_mv"
echo "cm_settle_ns = $&cm_settle_ns"
echo "cm_overshoot_pct = $&cm_overshoot_pct"
echo "cm_baseline_mv = $&cm_baseline_mv"
.endc
.end
