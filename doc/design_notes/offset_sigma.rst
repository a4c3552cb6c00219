Op-amp 1 offset
===============

The first 40-sample mismatch run of ota1_offset at tt gave a sigma of 1.98 mV against the
specification's 2 mV.

Cause: the floating pair's top source and bottom sink must carry the same current, since
their difference flows into the first stage's output and is read back as offset (2.5 uA with a
5 % error is 1.2 mV at gm1 = 108 uS). They and the mirrors that feed them were small devices at
L = 2 um.

Fix: every PMOS mirror device from the bias diode (tail, top source, stack references) is a
unit of W = 8 um, L = 4 um, and the NMOS sinks are W = 4 um, L = 4 um. The same run then gave
1.32 mV, and 1.59 mV with the mismatch draws of the later netlist (the estimate of sigma from 40
samples moves by about 11 %).

With the standby switches drawn in the op-amp (design note on standby current), the same
40-sample run on the extracted integ1 gave 1.070 mV, which also meets the stretch row of 1.2
mV, against 1.246 mV before. The change comes from the draws and not from the design: the new
devices reorder the extracted netlist, and ngspice hands out the mismatch draws of one seed in
netlist order, so every sample is another draw. On the schematic, where the order of the old
devices is kept, the same run gave 1.2205 mV before the change and 1.2229 mV after it.
