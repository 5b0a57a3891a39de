hinro gm_recycling: OTA transconductance with and without the recycling pair
* ----------------------------------------------------------------------------
* gm_recycling.sp - OTA transconductance with and without the PMOS pair
* ----------------------------------------------------------------------------
* Gm is the differential short-circuit output current over the differential
* input at the core's own pins, with the outputs at AC ground. The second
* read AC-grounds the PMOS gates. Their capacitors are open at DC, so the
* pair keeps its bias and only its signal drive is removed.

.include converter_load.inc

* ---- gain 1, every unit flips ----
vflip4 flip4 0 {vdd}
vflip3 flip3 0 {vdd}
vflip2 flip2 0 {vdd}
vflip1 flip1 0 {vdd}

.include held_loop.inc

* ---- AC grounds, switched in after the operating point ----
Cgroundp outp           0 1e-18
Cgroundn outn           0 1e-18
Cgatep   xcore.xota.pgp 0 1e-18
Cgaten   xcore.xota.pgn 0 1e-18

.control
save v(breakp) v(breakn) v(outp) v(outn)
op
alter cgroundp = 1
alter cgroundn = 1
alter vzp acmag=0.5
alter vzn acmag=0.5
alter @vzn[acphase]=180

* ---- PMOS pair driven through Cc ----
* The output current is j omega C v(out) with C = 1 F. A read counts only
* with a real, positive Gm (phase within about 1 deg, so the coupling is
* flat) and an output swing below 1e-3 of the input.
ac lin 1 1meg 1meg
let vid = v(breakn) - v(breakp)
let gm = j(2*pi*1e6*(v(outp) - v(outn)))/vid
let valid = (real(gm) gt 0) and (abs(imag(gm)) lt 0.02*real(gm)) and (abs((v(outp) - v(outn))/vid) lt 1e-3)
let gm_ms = real(gm)*1e3

* The next analysis opens a new plot, so this read is kept in variables.
set driven_ms = "$&gm_ms"
set driven_valid = "$&valid"

* ---- PMOS gates at AC ground ----
alter cgatep = 1
alter cgaten = 1
ac lin 1 1meg 1meg
let vid = v(breakn) - v(breakp)
let gm = j(2*pi*1e6*(v(outp) - v(outn)))/vid
let valid = (real(gm) gt 0) and (abs(imag(gm)) lt 0.02*real(gm)) and (abs((v(outp) - v(outn))/vid) lt 1e-3)
let gm_grounded_ms = real(gm)*1e3

* ---- figures ----
if $driven_valid and valid
  let gm_ms = $driven_ms
  let gain_pct = 100*(gm_ms/gm_grounded_ms - 1)
  echo "gm_ms = $&gm_ms"
  echo "gm_grounded_ms = $&gm_grounded_ms"
  echo "gain_pct = $&gain_pct"
else
  echo "Gm not read: driven $driven_ms mS (valid $driven_valid), grounded $&gm_grounded_ms mS (valid $&valid)"
end
.endc

.end
