* ----------------------------------------------------------------------------
* hinro_wires.inc - wire estimates between the drawn leaves
* ----------------------------------------------------------------------------
* Included inside hinro_pga and beside the leaves in the benches that place
* them without it. The leaves' own wiring comes from their extraction, so
* these are the lines that join them, until the macro is drawn.

Cwsump  sump vss 12f    $ wire estimate, metal5 strap to the core's input
Cwsumn  sumn vss 12f    $ wire estimate, metal5 strap to the core's input
Cwoutp  outp vss 10f    $ wire estimate, core output to the flip gates
Cwoutn  outn vss 10f    $ wire estimate, core output to the flip gates
Cwp1    p1   vss 20f    $ wire estimate, to the core and the reset gates
Cwp1b   p1b  vss 20f    $ wire estimate, to the core and the reset gates
Cwp1d   p1d  vss 10f    $ wire estimate, to the tracking gates
Cwp1db  p1db vss 10f    $ wire estimate, to the tracking gates
Cwp2    p2   vss 20f    $ wire estimate, to the core and u0a
Cwp2b   p2b  vss 20f    $ wire estimate, to the core and u0a
Cwfl4   fl4  vss 10f    $ wire estimate
Cwfl3   fl3  vss 10f    $ wire estimate
Cwfl2   fl2  vss 10f    $ wire estimate
Cwfl1   fl1  vss 10f    $ wire estimate
Cwflb4  flb4 vss 10f    $ wire estimate
Cwflb3  flb3 vss 10f    $ wire estimate
Cwflb2  flb2 vss 10f    $ wire estimate
Cwflb1  flb1 vss 10f    $ wire estimate
Cwhd4   hd4  vss 10f    $ wire estimate
Cwhd3   hd3  vss 10f    $ wire estimate
Cwhd2   hd2  vss 10f    $ wire estimate
Cwhd1   hd1  vss 10f    $ wire estimate
Cwhdb4  hdb4 vss 10f    $ wire estimate
Cwhdb3  hdb3 vss 10f    $ wire estimate
Cwhdb2  hdb2 vss 10f    $ wire estimate
Cwhdb1  hdb1 vss 10f    $ wire estimate
