hinro_core common-mode loop gain in a held amplification phase
* ----------------------------------------------------------------------------
* pm_cmfb.sp - CMFB loop gain, phase margin and crossover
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

Lsump    inp    vsum   1g
Lsumn    inn    vsum   1g
Lgatep   xcore.xota.pgp xcore.vpcm 1g
Lgaten   xcore.xota.pgn xcore.vpcm 1g
Lcmp     outp   cmp    1g
Ecmp     cmp    xcore.cmc vocm xcore.vcmb 1
Lcmn     outn   cmn    1g
Ecmn     cmn    xcore.cmc vocm xcore.vcmb 1

* Summing nodes held at AC ground, as by the input sources of the gain bench
Ccoupp   inp    0      1u
Ccoupn   inn    0      1u

* ---- Load: converter switch and capacitor, feedback network ----------------

XTGNP    outp   p2     convp  0    sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XTGPP    outp   p2b    convp  vdd  sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XCCONVP  convp  0      sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XTGNN    outn   p2     convn  0    sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XTGPN    outn   p2b    convn  vdd  sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XCCONVN  convn  0      sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
Cfbp     outp   0      200f   $ feedback network estimate
Cfbn     outn   0      200f   $ feedback network estimate

* ---- Loop break at cmc ------------------------------------------------------

* The loop is broken at the gates on cmc in two AC runs. The forward run
* forces cmc through Cforce and reads the output CM; the return run forces
* the output CM through Cforcep and Cforcen and reads cmc, which keeps the
* load-device gates as the return path's load. The 1 F capacitors are
* switched between the runs and carry no DC.
Vforce   force  0      dc 0 ac 1
Cforce   xcore.cmc force  1
Cforcep  outp   force  1e-18
Cforcen  outn   force  1e-18

* ---- Analyses ---------------------------------------------------------------

.control
save v(outp) v(outn) v(xcore.cmc)
op
ac dec 40 10k 10g
let forward = (v(outp) + v(outn))/2
alter cforce = 1e-18
alter cforcep = 1
alter cforcen = 1
ac dec 40 10k 10g
let loop = -ac1.forward * v(xcore.cmc)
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
let dc_loop_db = db(magnitude[0])
echo "CM loop gain at 10 kHz: $&dc_loop_db dB"
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
.endc

.end
