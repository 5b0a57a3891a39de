8. Gain controller layout
=========================

The gain controller hinro_ctrl is synthesised, placed and routed from
rtl/hinro_ctrl.sv by the kit's stock OpenROAD flow on sky130hd, configured by
flow/config.mk and constrained by flow/hinro_ctrl.sdc. ``make flow`` runs it
on one thread into build/flow. The flow times two corners in one session: slow
on the sky130_fd_sc_hd ss_n40C_1v60 Liberty and fast on ff_n40C_1v95, which lie
beyond the supply and temperature range on either side. Every cell and net
delay is derated by 5 %, early and late, and hold is repaired to a margin of
0.2 ns.

ck is constrained at 100 ns. The outputs f[4:1] must settle within 47 ns of
the ck edge, inside phi1, because the clock generator gates the flip and hold
phases with them from the rise of phi2. The pins g[1:0] and rst_n are
asynchronous and are read only by the first stages of the synchronisers, so
they have no hold check and a 10 ns bound from the pin instead. Note that f4
is 1 at every gain and f3 equals f2, so synthesis ties f4 to a conb_1 cell and
drives f3 and f2 from one register.

The table below gives the routed figures of ``signoff sim signoff/hinro.toml
flow --corner tt_025C_1v80``, which runs benches/flow.py. The bench reads
each corner's timing report, the detailed router's log and violation report,
and the flow's own metrics, which must agree.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Die
     - 50 x 50 um, core rows 39.6 x 38.1 um
   * - Cells
     - 30 (8 flip-flops), 382 um2, and 16 tap cells
   * - Setup slack, slow / fast
     - 8.765 / 9.628 ns
   * - Hold slack, slow / fast
     - 0.685 / 0.202 ns
   * - Routing violations
     - 0
   * - Wall time of the flow
     - 60 to 66 s

At both corners the least setup slack is the 10 ns bound on g1 to its first
stage, and the least hold slack is the reset synchroniser's second stage
(reset_meta to reset_sync_n).
