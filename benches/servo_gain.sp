hinro servo_gain: CMFB servo and output CM after a change of gain code
* ----------------------------------------------------------------------------
* servo_gain.sp - CMFB servo recovery after a change of gain code
* ----------------------------------------------------------------------------
* The blocks stand at the top level, as in servo_kick.sp, so that the
* sign-off can name vcmb inside the extracted core too.

.include pga_supply.inc
.include pga_clocks.inc

* ---- leaf cells ----
* A configuration that does not list these leaves gets them from here. Where
* they are listed, the sign-off drops these copies and supplies its own.
.include ../spice/hinro_clkgen.spice
.include ../spice/hinro_samp.spice

* ---- gain code, 4 then 1 then 4 ----
* The code changes 5 ns after the phi1 rises of periods 14 and 26, as the
* controller's outputs do, and takes effect in the phi2 that follows.
vflip4  flip4 0 {vdd}
vflip3  flip3 0 pwl(0 0 1405n 0 1406n {vdd} 2605n {vdd} 2606n 0)
vflip2  flip2 0 pwl(0 0 1405n 0 1406n {vdd} 2605n {vdd} 2606n 0)
vflip1  flip1 0 pwl(0 0 1405n 0 1406n {vdd} 2605n {vdd} 2606n 0)
rflip4  flip4 flip4_r 1k
rflip3  flip3 flip3_r 1k
rflip2  flip2 flip2_r 1k
rflip1  flip1 flip1_r 1k

* ---- quiet inputs ----
vinp ips  0 0.9
vinn ins  0 0.9
rinp ips  inp_r  1k
rinn ins  inn_r  1k

* ---- amplifier and converter load ----
xclk  vdd vss phi1_r phi2_r flip4_r flip3_r flip2_r flip1_r ck p1 p1b p1d p1db p2 p2b
+     fl4 fl3 fl2 fl1 flb4 flb3 flb2 flb1 hd4 hd3 hd2 hd1 hdb4 hdb3 hdb2 hdb1
+     hinro_clkgen
xsamp vdd vss inp_r inn_r sump sumn outp outn vsum p1 p1b p1d p1db p2 p2b
+     fl4 fl3 fl2 fl1 flb4 flb3 flb2 flb1 hd4 hd3 hd2 hd1 hdb4 hdb3 hdb2 hdb1
+     hinro_samp
xcore vdd vss ibias vocm_r vsum sumn sump outp outn p1 p1b p2 p2b hinro_core
.include ../spice/hinro_wires.inc
.include converter_load.inc

.tran 0.1n 3800n
.save v(xcore.xcmfb.vcmb) v(outp) v(outn)

* ============================================================================
* Recovery after each change
* ============================================================================

.control
run
linearize v(xcore.xcmfb.vcmb) v(outp) v(outn)
wrdata servo_gain.txt v(xcore.xcmfb.vcmb) v(outp) v(outn)

* ---- one read a period ----
* vcmb is read 47 ns into the period, as phi1 ends, and the output CM 40 ns
* into phi2. The grid is 0.1 ns, so a period is 1000 points.
let periods = 38
let vcmb_read = vector(periods)
let cm_read = vector(periods)
let k = 0
while k < periods
  let vcmb_read[k] = v(xcore.xcmfb.vcmb)[1000*k + 470]
  let cm_read[k] = (v(outp)[1000*k + 910] + v(outn)[1000*k + 910])/2
  let k = k + 1
end

* ---- start-up ----
* The run starts at gain 4 from its operating point, with both clocks low,
* and its settled level is the read of the last period before the first
* change.
let cm_dev = (cm_read[0,13] - cm_read[13])*1e3
let j = 13
let outside = -1
while j >= 0
  if outside < 0
    if abs(cm_dev[j]) > 0.1
      let outside = j
    end
  end
  let j = j - 1
end
let cm_startup_periods = outside + 1
echo "cm_startup_periods = $&cm_startup_periods"

* ---- each change ----
* A change's final level is the read of the last period before the next
* change. Overshoot is the output CM's largest excursion past its final level,
* against the step. Recovery counts the periods after the change until the
* output CM stays within 0.1 mV of its final level.
let first = 14
let last = 25
let change = 1
while change <= 2
  let vcmb_final = vcmb_read[last]
  let cm_final = cm_read[last]
  let vcmb_step_mv = (vcmb_final - vcmb_read[first])*1e3
  let vcmb_peak_mv = vecmax(abs(vcmb_read[first,last] - vcmb_read[first]))*1e3
  let cm_step_mv = (cm_final - cm_read[first - 1])*1e3
  let cm_dev = (cm_read[first,last] - cm_final)*1e3
  let cm_first_mv = cm_dev[0]
  let cm_overshoot_pct = 0
  if cm_step_mv > 0
    let cm_overshoot_pct = 100*vecmax(cm_dev)/cm_step_mv
  else
    let cm_overshoot_pct = 100*vecmin(cm_dev)/cm_step_mv
  end
  if cm_overshoot_pct < 0
    let cm_overshoot_pct = 0
  end

  let j = length(cm_dev) - 1
  let outside = -1
  while j >= 0
    if outside < 0
      if abs(cm_dev[j]) > 0.1
        let outside = j
      end
    end
    let j = j - 1
  end
  let cm_recover_periods = outside + 1

  if change = 1
    echo "vcmb_step_4to1_mv = $&vcmb_step_mv"
    echo "vcmb_peak_4to1_mv = $&vcmb_peak_mv"
    echo "cm_step_4to1_mv = $&cm_step_mv"
    echo "cm_first_4to1_mv = $&cm_first_mv"
    echo "cm_overshoot_4to1_pct = $&cm_overshoot_pct"
    echo "cm_recover_4to1_periods = $&cm_recover_periods"
  else
    echo "vcmb_step_1to4_mv = $&vcmb_step_mv"
    echo "vcmb_peak_1to4_mv = $&vcmb_peak_mv"
    echo "cm_step_1to4_mv = $&cm_step_mv"
    echo "cm_first_1to4_mv = $&cm_first_mv"
    echo "cm_overshoot_1to4_pct = $&cm_overshoot_pct"
    echo "cm_recover_1to4_periods = $&cm_recover_periods"
  end
  let first = 26
  let last = 37
  let change = change + 1
end
.endc
.end
