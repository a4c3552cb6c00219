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
