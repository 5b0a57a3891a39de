=======================
Hinro design failures
=======================

1. Failures met in design
=========================

Each failure below was met while the blocks were designed or simulated. The
entry gives what failed, its cause and the fix that was taken.

1.1 Output CM offset from mirror ratios
---------------------------------------

The first cut of the core had alpha at 0.27 and the CMFB half of each load
carried 1.8 times the fixed half, so vocm_err_mv was -53 at tt_025C_1v80. The
cause was the narrow-width effect, which moved the ratios between 2.5, 5 and
10 um fingers by 10 to 20 %. Every mirrored bias device now uses the finger
width of the OTA device it copies, and vocm_err_mv is -0.8 at tt_025C_1v80.

1.2 Cascode source level rising with temperature
------------------------------------------------

The triode device of the vbnc generator raised the NMOS cascode sources by
113 mV from ss_000C_1v71 to ss_085C_1v71. The NMOS cascode then had about
0 mV of margin at a 0.7 V output, and a_swing_db was 59.2 at ss_085C_1v71.
The cascodes were widened from 64 to 96 um and the triode device shortened
from 1.7 to 1.4 um. The margin is 53 mV and a_swing_db 61.6 dB there, but the
drift itself remains.

1.3 PMOS tail headroom
----------------------

The vpcm generator first left the PMOS tail 0.175 V of Vsd at tt_025C_1v80,
about 35 mV of margin at the edge of the CM window. Its triode device was
narrowed from 3.2 to 2.4 um, which gives 77 mV or more at every corner.

1.4 Gain figures lost in the dcgain bench
-----------------------------------------

Vectors made during the .ac run are gone once .tran starts, so the gain
figures did not print. Each figure is now printed as soon as it is computed.

1.5 dcgain ramp driving the outputs into the rails
--------------------------------------------------

The first ramp was scaled too far and the outputs railed. It now sweeps about
+-0.4 V per side, and prints no a_swing_db when +-0.2 V per side is not
covered, so that case fails the row.

1.6 Device sweep stopped on a missing model
-------------------------------------------

The kit has no pfet_01v8_lvt shorter than 0.35 um, so the sweep stopped on a
missing model. The sweep now starts that device at 0.35 um. Note that the
pfet_01v8 gm/gds curves show kinks where the kit's model bins change.
