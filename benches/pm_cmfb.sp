hinro_core common-mode loop gain in a held amplification phase
* ----------------------------------------------------------------------------
* pm_cmfb.sp - CMFB loop gain, phase margin and crossover
* ----------------------------------------------------------------------------

.include pga_supply.inc
.include held_phi2.inc
.include converter_load.inc
.include core_dc.inc

xcore vdd vss ibias vocm_r vsum inp inn outp outn phi1_r phi1b_r phi2_r phi2b_r hinro_core

* ---- Summing-node reset level at DC ----------------------------------------

Lsump    inp    vsum   1g
Lsumn    inn    vsum   1g

* Summing nodes held at AC ground, as by the input sources of the gain bench
Ccoupp   inp    0      1u
Ccoupn   inn    0      1u

* ---- Feedback network estimate ---------------------------------------------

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
