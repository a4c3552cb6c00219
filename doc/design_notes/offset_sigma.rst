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

With the standby switches drawn in the op-amp (design note on standby current), the
specification's view, the schematic, gives 1.2229 mV over the 40 samples at tt (``signoff sim
signoff/abbdsm.toml ota1_offset --corner tt --schematic`` at commit b5d8f7c), against 1.2205 mV
before the change, so the stretch row of 1.2 mV is still missed there. signoff runs the row on
the extracted integ1, since the cell is drawn, and there the CI run of commit b5d8f7c gave
1.070 mV against 1.246 mV before. That change comes from the draws and not from the design: the
new devices reorder the extracted netlist, and ngspice hands out the mismatch draws of one seed
in netlist order, so every extracted sample is another draw.
