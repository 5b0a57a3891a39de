hinro cp: parasitic capacitance of the summing nodes in a held phi2
* ----------------------------------------------------------------------------
* cp.sp - summing-node parasitic capacitance
* ----------------------------------------------------------------------------
* At gain 1 every unit flips, so with the outputs held at AC ground each
* summing node sees its 1.5 pF of units plus its parasitic Cp: the core's input
* devices, Cc in series with the PMOS gate, the reset switches and the
* wiring. The units' own capacitance is taken from one 185 fF cell beside
* the amplifier and subtracted. The differential drive puts the tail nodes
* at AC ground, as in amplification.

.include converter_load.inc

* ---- gain 1, every unit flips ----
vflip4 flip4 0 {vdd}
vflip3 flip3 0 {vdd}
vflip2 flip2 0 {vdd}
vflip1 flip1 0 {vdd}

.include held_loop.inc

* ---- output AC ground, switched in after the operating point ----
Cgroundp outp 0 1e-18
Cgroundn outn 0 1e-18

* ---- reference cell ----
icell   0     cell dc 0 ac 1
XCcell  cell  0    sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
Lcell   cell  0    1g

.control
save v(sump) v(sumn) v(cell)
op
alter cgroundp = 1
alter cgroundn = 1
alter izp acmag=0.5
alter izn acmag=0.5
alter @izn[acphase]=180
ac lin 1 10meg 10meg
let omega = 2*pi*10e6
let node_f = imag(0.5/(v(sump) - v(sumn))*2)/omega
let cell_f = imag(1/v(cell))/omega
let cp_ff = real(node_f - 8*cell_f)*1e15
let units_ff = real(8*cell_f)*1e15
echo "units_ff = $&units_ff"
echo "cp_ff = $&cp_ff"
.endc
.end
