* ----------------------------------------------------------------------------
* held_loop.inc - amplifier held in phi2 at its clocked levels
* ----------------------------------------------------------------------------
* The deck sets the gain code on the sources vflip4 to vflip1 (u0b, u3, u2,
* u1 flip when high), so the controller is not instantiated. It also adds the
* converter load and runs its own analyses after the .control block below.

.include pga_supply.inc

* ---- leaf cells ----
* A configuration that does not list these leaves, such as the core's own,
* gets them from here. Where they are listed, the sign-off drops these copies
* and supplies its own.
.include ../spice/hinro_clkgen.spice
.include ../spice/hinro_samp.spice

* ---- clocks, six periods from phi1, then phi2 held ----
* phi1 is high from 0 to 47 ns and phi2 from 50 to 97 ns of every period, at
* their 50 % points, and phi2 stays high from 550 ns. An operating point takes
* the dc levels (phase 1 until the clocked run, then phi2 held) and a
* transient takes the PWL from its start in phi1, where every node is at its
* reset level and the servo's vcmb near its clocked level. Each source stays
* on one line, because the model's ramp deck swaps these lines for its own.
vphi1   phi1  0   dc {vdd} pwl(0n {vdd} 46.9n {vdd} 47.1n 0 99.9n 0 100.1n {vdd} 146.9n {vdd} 147.1n 0 199.9n 0 200.1n {vdd} 246.9n {vdd} 247.1n 0 299.9n 0 300.1n {vdd} 346.9n {vdd} 347.1n 0 399.9n 0 400.1n {vdd} 446.9n {vdd} 447.1n 0 499.9n 0 500.1n {vdd} 546.9n {vdd} 547.1n 0)
rphi1   phi1  phi1_r 100
vphi2   phi2  0   dc 0 pwl(0n 0 49.9n 0 50.1n {vdd} 96.9n {vdd} 97.1n 0 149.9n 0 150.1n {vdd} 196.9n {vdd} 197.1n 0 249.9n 0 250.1n {vdd} 296.9n {vdd} 297.1n 0 349.9n 0 350.1n {vdd} 396.9n {vdd} 397.1n 0 449.9n 0 450.1n {vdd} 496.9n {vdd} 497.1n 0 549.9n 0 550.1n {vdd})
rphi2   phi2  phi2_r 100
vphi2b  phi2b 0   dc {vdd} pwl(0n {vdd} 49.9n {vdd} 50.1n 0 96.9n 0 97.1n {vdd} 149.9n {vdd} 150.1n 0 196.9n 0 197.1n {vdd} 249.9n {vdd} 250.1n 0 296.9n 0 297.1n {vdd} 349.9n {vdd} 350.1n 0 396.9n 0 397.1n {vdd} 449.9n {vdd} 450.1n 0 496.9n 0 497.1n {vdd} 549.9n {vdd} 550.1n 0)
rphi2b  phi2b phi2b_r 100

* ---- gain code and quiet inputs ----
rflip4  flip4 flip4_r 1k
rflip3  flip3 flip3_r 1k
rflip2  flip2 flip2_r 1k
rflip1  flip1 flip1_r 1k
vinp    ips   0 0.9
vinn    ins   0 0.9
rinp    ips   inp_r 1k
rinn    ins   inn_r 1k

* ---- amplifier with series points at the core's inputs ----
xclk  vdd vss phi1_r phi2_r flip4_r flip3_r flip2_r flip1_r ck p1 p1b p1d p1db p2 p2b
+     fl4 fl3 fl2 fl1 flb4 flb3 flb2 flb1 hd4 hd3 hd2 hd1 hdb4 hdb3 hdb2 hdb1
+     hinro_clkgen
xsamp vdd vss inp_r inn_r sump sumn outp outn vsum p1 p1b p1d p1db p2 p2b
+     fl4 fl3 fl2 fl1 flb4 flb3 flb2 flb1 hd4 hd3 hd2 hd1 hdb4 hdb3 hdb2 hdb1
+     hinro_samp
xcore vdd vss ibias vocm_r vsum breakn breakp outp outn p1 p1b p2 p2b hinro_core
.include ../spice/hinro_wires.inc

* ---- injection at the core's inputs ----
* The series sources carry a flat PWL so that a deck can turn it into a ramp.
vzp breakp sump dc 0 ac 0 pwl(0 0 2u 0 62u 0)
vzn breakn sumn dc 0 ac 0 pwl(0 0 2u 0 62u 0)
izp 0 sump dc 0 ac 0
izn 0 sumn dc 0 ac 0

* ============================================================================
* DC paths of the nodes that float in a held phi2
* ============================================================================

* Each path is 1 GH in series with a fixed source set to the node's level.
* The paths stay at 1 GOhm for two phase-1 operating points, where no node
* floats, the second with the sources at the first one's levels so that those
* resistors carry no current, and for the clocked run, where 1 GOhm lets
* less than 50 pA through. For that run the inductors are 1 uH, because
* 1 GH over a sub-picosecond first step leaves the matrix so ill-conditioned
* that a run stops on "Timestep too small" within 10 ps of its start at some
* corners. After it the inductors are 1 GH again, the sources take the
* clocked levels and the paths close through 1 Ohm for the held operating
* point. One operating point alone left about 1 nA in each path.

* ---- summing nodes, which are also the core's inputs ----
Lsump   sump      dc_sump   1g
Rsump   dc_sump   fix_sump  1e9
Vsump   fix_sump  0         0
Lsumn   sumn      dc_sumn   1g
Rsumn   dc_sumn   fix_sumn  1e9
Vsumn   fix_sumn  0         0

* ---- PMOS-pair gates ----
Lgatep  xcore.xota.pgp  dc_gatep  1g
Rgatep  dc_gatep        fix_gatep 1e9
Vgatep  fix_gatep       0         0
Lgaten  xcore.xota.pgn  dc_gaten  1g
Rgaten  dc_gaten        fix_gaten 1e9
Vgaten  fix_gaten       0         0

* ---- CMFB control ----
* One path across each sense capacitor holds its voltage, so the CM loop
* stays closed at DC. A path from cmc to a fixed level would open it.
Lsensep outp      dc_sensep  1g
Rsensep dc_sensep fix_sensep 1e9
Vsensep fix_sensep xcore.cmc 0
Lsensen outn      dc_sensen  1g
Rsensen dc_sensen fix_sensen 1e9
Vsensen fix_sensen xcore.cmc 0

* ---- bottom plates of the hold units ----
* A unit that does not flip has its bottom plates joined to their twins in
* phi2, and the pair floats. One path on the P side holds the pair. The path
* of a unit that flips stays open, because it would pin the output.
Lhold4  xsamp.bottom_p0b dc_hold4  1g
Rhold4  dc_hold4         fix_hold4 1e9
Vhold4  fix_hold4        0         0
Lhold3  xsamp.bottom_p3  dc_hold3  1g
Rhold3  dc_hold3         fix_hold3 1e9
Vhold3  fix_hold3        0         0
Lhold2  xsamp.bottom_p2  dc_hold2  1g
Rhold2  dc_hold2         fix_hold2 1e9
Vhold2  fix_hold2        0         0
Lhold1  xsamp.bottom_p1  dc_hold1  1g
Rhold1  dc_hold1         fix_hold1 1e9
Vhold1  fix_hold1        0         0

* ============================================================================
* Clocked run and held phi2
* ============================================================================

* Every transient of a held bench starts in phi1 from the phase-1 operating
* point with the paths open, and none starts from the held operating point,
* because with the 1 GH paths closed the ramp of dcgain stopped within 10 ps
* at ss_085C_1v71_rclow. A deck that needs a transient in the held phi2 runs
* the clocked periods again and continues from the last phi2.

* ---- levels at the phase-1 operating point ----
.control
save v(sump) v(sumn) v(xcore.xota.pgp) v(xcore.xota.pgn) v(outp) v(outn) v(xcore.cmc)
save v(xsamp.bottom_p0b) v(xsamp.bottom_p3) v(xsamp.bottom_p2) v(xsamp.bottom_p1)
* ngspice found no phase-1 operating point at ss_085C_1v71 at gain 1 and at
* ss_000C_1v71 at gain 4 without 1 pS from every node to ground. The shunt
* stays for the clocked run, because without it the run at gain 4 on the
* extracted core at ss_000C_1v71 crawls at sub-picosecond steps under the
* sign-off's HSPICE compatibility mode. 1 pS discharges a summing node with a
* time constant of about a second.
option gshunt=1e-12
let pass = 0
while pass < 2
  op
  alter vsump dc = v(sump)
  alter vsumn dc = v(sumn)
  alter vgatep dc = v(xcore.xota.pgp)
  alter vgaten dc = v(xcore.xota.pgn)
  alter vsensep dc = v(outp) - v(xcore.cmc)
  alter vsensen dc = v(outn) - v(xcore.cmc)
  alter vhold4 dc = v(xsamp.bottom_p0b)
  alter vhold3 dc = v(xsamp.bottom_p3)
  alter vhold2 dc = v(xsamp.bottom_p2)
  alter vhold1 dc = v(xsamp.bottom_p1)
  let pass = pass + 1
end

* ---- clocked run, levels 40 ns into the last phi2 ----
* Six periods bring every level to within 40 uV of its steady value at
* tt_025C_1v80, ss_000C_1v71 and ff_000C_1v89. Steps are held to 0.1 ns.
foreach path lsump lsumn lgatep lgaten lsensep lsensen lhold4 lhold3 lhold2 lhold1
  alter $path = 1u
end
tran 0.2n 590n 0 0.1n
foreach path lsump lsumn lgatep lgaten lsensep lsensen lhold4 lhold3 lhold2 lhold1
  alter $path = 1g
end
let last = length(time) - 1
let clocked_cm = (v(outp)[last] + v(outn)[last])/2
echo "clocked output CM 40 ns into phi2: $&clocked_cm V"
alter vsump dc = v(sump)[last]
alter vsumn dc = v(sumn)[last]
alter vgatep dc = v(xcore.xota.pgp)[last]
alter vgaten dc = v(xcore.xota.pgn)[last]
alter vsensep dc = v(outp)[last] - v(xcore.cmc)[last]
alter vsensen dc = v(outn)[last] - v(xcore.cmc)[last]
alter vhold4 dc = v(xsamp.bottom_p0b)[last]
alter vhold3 dc = v(xsamp.bottom_p3)[last]
alter vhold2 dc = v(xsamp.bottom_p2)[last]
alter vhold1 dc = v(xsamp.bottom_p1)[last]

* ---- paths closed ----
let half_supply = @vsupply[dc]/2
let holds4 = @vflip4[dc] lt half_supply
let holds3 = @vflip3[dc] lt half_supply
let holds2 = @vflip2[dc] lt half_supply
let holds1 = @vflip1[dc] lt half_supply
echo "held units (u0b u3 u2 u1): $&holds4 $&holds3 $&holds2 $&holds1"
alter rsump = 1
alter rsumn = 1
alter rgatep = 1
alter rgaten = 1
alter rsensep = 1
alter rsensen = 1
if holds4
  alter rhold4 = 1
end
if holds3
  alter rhold3 = 1
end
if holds2
  alter rhold2 = 1
end
if holds1
  alter rhold1 = 1
end

* ---- clocks held in phi2 ----
let supply = @vsupply[dc]
alter vphi1 dc = 0
alter vphi2 dc = $&supply
alter vphi2b dc = 0
.endc
