Op-amp output kick at the end of reset
======================================

When the integrators leave reset, both op-amp outputs jump up by 0.64 to 0.88 V within about
10 ns and come back to vcm within the first p1. The en_off_on bench at commit 7a95fcc
(schematic) gives the largest distance from vcm between rst falling and the end of the first
p1, the worse of its two wakes, as below. At 1.62 V, y1 and y2 reach 1.55 to 1.58 V, close to
the supply.

.. list-table::
   :header-rows: 1

   * - Corner
     - y1_kick_mv
     - y2_kick_mv
     - y1_start_mv
     - y2_start_mv
   * - tt
     - 815
     - 804
     - 0.85
     - 0.16
   * - ss_cold
     - 651
     - 674
     - 1.34
     - 0.55
   * - ss_hot
     - 683
     - 673
     - 0.94
     - 0.28
   * - ff_hot
     - 883
     - 761
     - 1.34
     - 2.65

The start figures are the distance from vcm at the end of the first p1, where integrator 2
samples y1 and the loop starts. They stay within a few millivolts, so the charge on Ci1 and
Ci2 survives the kick.

Cause
-----

While rst is high, the op-amp holds its output stage off by clamping gatep to vdda and gaten
to vssa, and cuts the floating pair's gate bias (vbn low, vbp high). A scratch copy of the
bench at ss_hot, with the op-amp's inner nets saved, shows the order of events after rst
falls at 2.003 us. vbn and vbp reach their levels within about 5 ns, so the floating NMOS
turns on while gaten still sits near 0 V and pulls gatep down with it: gatep falls to 0.78 V
at 2.010 us, against 1.24 V at rest, and the output PMOS drives y1 to 1.50 V by 2.013 us. The
first stage and the Miller capacitor then bring gaten up to 0.75 V, and the class-AB loop
settles within about 200 ns for op-amp 1 and 400 ns for op-amp 2 (y2 still rings by
20 mV 300 ns after the release at ss_hot).

The summing nodes keep their charge because the reset switch on each summing node has
already opened when the output starts to move, about 3 ns after rst falls. The margin is
those few nanoseconds.

Status
------

Not mended. Three remedies were simulated afterwards in scratch copies of the op-amp, with
the en_off_on bench of commit fae34c7 on the schematic. None is adopted.

.. list-table::
   :header-rows: 1

   * - Remedy
     - Result
   * - In reset, gaten and gatep held at the replica nodes xn and xp instead of the rails,
       floating pair biased
     - kick 81 mV at tt, but y1 76 mV from vcm at the end of the first p1 at ss_cold
   * - The same, with the floating pair cut in reset
     - kick 310 to 574 mV, y1 8 mV from vcm at ss_cold
   * - Output stage released later than rst falls, with rstb through two l = 4 inverters (the
       delay was not measured)
     - kick unchanged (650 to 870 mV), start within 2.6 mV at tt, ss_cold and ff_hot

Once the integrators were drawn, the first wake started 5.5 to 8 mV from vcm at every corner.
The kick was not the cause (see the note on the sampling plate in reset). With that mended,
the start figures of the en_off_on bench are within 2.6 mV at every corner (extracted), and
the comparator is held clear through the first p1, so no row fails. The margin of a few
nanoseconds between the summing-node switch opening and the output moving remains, and the
kick still takes y1 to within about 0.1 V of a 1.62 V supply.
