* ----------------------------------------------------------------------------
* pm_loop.inc - differential loop broken at the core's inputs
* ----------------------------------------------------------------------------
* The loop is broken at the core's inputs by a series voltage source and a
* shunt current source on each side, driven in antiphase, and the return
* ratio is taken from both runs (Middlebrook's double injection), which is
* exact for the capacitive impedances on both sides of the break. The gain
* code 1111 comes from the bench, so the controller is not instantiated. The
* deck that includes this file adds the converter load.

.include pga_supply.inc
.include held_phi2.inc
.include core_dc.inc

* ---- gain 1 code and quiet inputs ----
vcode code 0 {vdd}
rcode code code_r 1k
vinp  ips  0 0.9
vinn  ins  0 0.9
rinp  ips  inp_r 1k
rinn  ins  inn_r 1k

* ---- amplifier with the loop broken at the core's inputs ----
xclk  vdd vss phi1_r phi2_r code_r code_r code_r code_r ck p1 p1b p1d p1db p2 p2b
+     fl4 fl3 fl2 fl1 flb4 flb3 flb2 flb1 hd4 hd3 hd2 hd1 hdb4 hdb3 hdb2 hdb1
+     hinro_clkgen
xsamp vdd vss inp_r inn_r sump sumn outp outn vsum p1 p1b p1d p1db p2 p2b
+     fl4 fl3 fl2 fl1 flb4 flb3 flb2 flb1 hd4 hd3 hd2 hd1 hdb4 hdb3 hdb2 hdb1
+     hinro_samp
xcore vdd vss ibias vocm_r vsum breakn breakp outp outn p1 p1b p2 p2b hinro_core

* ---- summing-node reset level at DC ----
Lsump sump vsum 1g
Lsumn sumn vsum 1g

* ---- injection ----
vzp breakp sump dc 0 ac 0
vzn breakn sumn dc 0 ac 0
izp 0 sump dc 0 ac 0
izn 0 sumn dc 0 ac 0

.control
save v(sump) v(sumn) v(breakp) v(breakn) i(vzp) i(vzn)
op
alter vzp acmag=0.5
alter vzn acmag=0.5
alter @vzn[acphase]=180
ac dec 40 100k 10g
let voltage_ratio = -(v(sump) - v(sumn)) / (v(breakp) - v(breakn))
alter vzp acmag=0
alter vzn acmag=0
alter izp acmag=0.5
alter izn acmag=0.5
alter @izn[acphase]=180
ac dec 40 100k 10g
let current_ratio = -(0.5 + i(vzp)) / i(vzp)
let tv = ac1.voltage_ratio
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
