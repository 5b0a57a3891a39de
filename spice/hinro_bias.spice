* ----------------------------------------------------------------------------
* hinro_bias.spice - wide-swing cascode bias and CM references
* ----------------------------------------------------------------------------

.subckt hinro_bias vdd vss vbn vbnc vbpc vbp vbpt vpcm vsum

* Mirrored devices use the finger widths and lengths of the OTA devices that
* they copy (2.5/1 um NMOS tail, 6/0.5 um PMOS load, 5/1 um PMOS tail),
* because narrow-width and short-channel effects move these ratios by 10 to
* 20 %.

* ---- Input and tail gate ----------------------------------------------------

* The bench's 20 uA enters a tail replica cascoded by an input-pair replica at
* vsum, so the tail mirror sees the tail's own Vds. vbn is this diode with no
* series filter: the tail's Cgd kicks vbn at every phase-2 start, and behind a
* filter the tail current took 50 ns to recover. Every other current is
* mirrored from vbn in a feed-forward chain, so there is no zero-current state.
XMBNC   vbn   vsum  nb0  vss  sky130_fd_pr__nfet_01v8 w=6.4 l=0.4 nf=2 ad=0.928 as=1.856 pd=6.98  ps=13.96 $ input-pair density
XMBNT   nb0   vbn   vss  vss  sky130_fd_pr__nfet_01v8 w=10  l=1   nf=4 ad=1.45  as=2.175 pd=11.16 ps=16.74 $ tail density, 2 uA/um

* ---- PMOS mirror for the NMOS levels ----------------------------------------

XMBXN   vbpx  vbn   vss  vss  sky130_fd_pr__nfet_01v8 w=5   l=1   nf=2 ad=0.725 as=1.45 pd=5.58  ps=11.16 $ 10 uA, no cascode to keep start-up trivial
XMBXP   vbpx  vbpx  vdd  vdd  sky130_fd_pr__pfet_01v8 w=12  l=0.5 nf=2 ad=1.74  as=3.48 pd=12.58 ps=25.16 $ 0.83 uA/um

* ---- Summing-node level -----------------------------------------------------

* An input-pair replica on a self-cascode bottom device. The bottom device is
* sized so that the real tail keeps its Vdsat plus 100 mV.
XMSUMS  vsum  vbpx  vdd  vdd  sky130_fd_pr__pfet_01v8 w=12  l=0.5 nf=2 ad=1.74  as=3.48  pd=12.58 ps=25.16 $ 10 uA
XMSUMA  vsum  vsum  sx   vss  sky130_fd_pr__nfet_01v8 w=3.2 l=0.4 nf=1 ad=0.928 as=0.928 pd=6.98  ps=6.98  $ input-pair density
XMSUMB  sx    vsum  vss  vss  sky130_fd_pr__nfet_01v8 w=0.8 l=1   nf=1 ad=0.232 as=0.232 pd=2.18  ps=2.18  $ triode, sets the tail Vds

* ---- NMOS cascode gate ------------------------------------------------------

* A cascode replica stands on an LVT follower of vsum. The follower puts the
* cascode sources about 0.25 V above the tail node and moves with the input
* pair's threshold and temperature, where a triode bottom device let them
* rise 150 mV from ff_000C_1v89 to ss_085C_1v71 and starved the input pair
* at one end and the cascodes at the other.
XMNCS   vbnc  vbpx  vdd  vdd  sky130_fd_pr__pfet_01v8     w=12  l=0.5 nf=2 ad=1.74 as=3.48  pd=12.58 ps=25.16 $ 10 uA
XMNCA   vbnc  vbnc  ncf  vss  sky130_fd_pr__nfet_01v8     w=10.5 l=0.75 nf=1 ad=3.045 as=3.045 pd=21.58 ps=21.58 $ cascode density, 0.95 uA/um
XMNCF   vdd   vsum  ncf  vss  sky130_fd_pr__nfet_01v8_lvt w=50  l=0.5 nf=5 ad=8.7  as=8.7   pd=61.74 ps=61.74 $ 0.2 uA/um, near threshold
XMNCK   ncf   vbn   vss  vss  sky130_fd_pr__nfet_01v8     w=10  l=1   nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 $ 20 uA, 10 of them through the follower

* ---- Cascoded sinks ---------------------------------------------------------

XMS1T   s1    vbn   vss  vss  sky130_fd_pr__nfet_01v8 w=5   l=1   nf=2 ad=0.725 as=1.45  pd=5.58 ps=11.16 $ 10 uA to vbp
XMS1C   vbp   vsum  s1   vss  sky130_fd_pr__nfet_01v8 w=3.2 l=0.4 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XMS2T   s2    vbn   vss  vss  sky130_fd_pr__nfet_01v8 w=5   l=1   nf=2 ad=0.725 as=1.45  pd=5.58 ps=11.16 $ 10 uA to vbpc
XMS2C   vbpc  vsum  s2   vss  sky130_fd_pr__nfet_01v8 w=3.2 l=0.4 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XMS3T   s3    vbn   vss  vss  sky130_fd_pr__nfet_01v8 w=5   l=1   nf=2 ad=0.725 as=1.45  pd=5.58 ps=11.16 $ 10 uA to vpcm
XMS3C   vpcm  vsum  s3   vss  sky130_fd_pr__nfet_01v8 w=3.2 l=0.4 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XMS4T   s4    vbn   vss  vss  sky130_fd_pr__nfet_01v8 w=5   l=1   nf=2 ad=0.725 as=1.45  pd=5.58 ps=11.16 $ 10 uA to vbpt
XMS4C   vbpt  vsum  s4   vss  sky130_fd_pr__nfet_01v8 w=3.2 l=0.4 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98

* ---- PMOS load gate ---------------------------------------------------------

* Load replica cascoded at vbpc.
XMBPL   pb1   vbp   vdd  vdd  sky130_fd_pr__pfet_01v8 w=12  l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ load density, 0.83 uA/um
XMBPC   vbp   vbpc  pb1  vdd  sky130_fd_pr__pfet_01v8 w=12  l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ cascode density

* ---- PMOS cascode gate ------------------------------------------------------

XMPCA   vbpc  vbpc  pc1  vdd  sky130_fd_pr__pfet_01v8 w=12  l=0.5 nf=2 ad=1.74  as=3.48  pd=12.58 ps=25.16 $ cascode density
XMPCB   pc1   vbpc  vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.7 l=1   nf=1 ad=0.783 as=0.783 pd=5.98  ps=5.98  $ triode, sets the load Vsd

* ---- PMOS-pair gate level and tail gate -------------------------------------

* PMOS-pair replica below a self-cascode top device, so the PMOS tail keeps
* its Vdsat plus 140 mV with the gates at vpcm, enough for the phase-2 rise
* of the gates and for mismatch.
XMPMB   pm1   vpcm  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.8 l=1   nf=1 ad=0.522 as=0.522 pd=4.18  ps=4.18  $ triode, sets the PMOS tail Vsd
XMPMA   vpcm  vpcm  pm1  vdd  sky130_fd_pr__pfet_01v8 w=10  l=0.5 nf=2 ad=1.45  as=2.9   pd=10.58 ps=21.16 $ PMOS-pair density
XMBPT   pt0   vbpt  vdd  vdd  sky130_fd_pr__pfet_01v8 w=20  l=1   nf=4 ad=2.9   as=4.35  pd=21.16 ps=31.74 $ tail density, 0.5 uA/um
XMBPI   vbpt  vpcm  pt0  vdd  sky130_fd_pr__pfet_01v8 w=10  l=0.5 nf=2 ad=1.45  as=2.9   pd=10.58 ps=21.16 $ PMOS-pair density

* ---- Decoupling -------------------------------------------------------------

XCDBN   vbn   vss   sky130_fd_pr__cap_mim_m3_1 w=22 l=22   $ 1 pF
XCDNC   vbnc  vss   sky130_fd_pr__cap_mim_m3_1 w=22 l=22   $ 1 pF
XCDSM   vsum  vss   sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF, summing-node reset charge
XCDPM   vpcm  vss   sky130_fd_pr__cap_mim_m3_1 w=22 l=22   $ 1 pF
XCDBP   vbp   vdd   sky130_fd_pr__cap_mim_m3_1 w=22 l=22   $ 1 pF
XCDPC   vbpc  vdd   sky130_fd_pr__cap_mim_m3_1 w=22 l=22   $ 1 pF
XCDPT   vbpt  vdd   sky130_fd_pr__cap_mim_m3_1 w=22 l=22   $ 1 pF

.ends hinro_bias
