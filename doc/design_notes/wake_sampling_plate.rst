Sampling plate in reset
=======================

With integ1 and integ2 drawn, the en_off_on bench (commit fae34c7, extracted) gave y1 and y2
5.5 to 8.1 mV from vcm at the end of the first p1 of the first wake, at every corner, against
the bench's 5 mV bound. After a short en low pulse the same figures were under 2.3 mV, and on
the schematic both wakes stayed under 1.4 mV.

Cause: the far plate of each sampling capacitor (node plate, which meets the summing node in
p2 and vgnd in p1e) floated while rst was high, since p1e and p2 are both low in reset.
Extraction shows 44.5 fF from plate to the summing node in integ1, from the Cs1 units spread
among the Ci1 units and the plate wiring. After a long en low the plate sits wherever the
operating point leaves a floating node. The first p1e then snaps it to vgnd and moves the
summing node's charge by its step times 44.5 fF. A scratch run with inner nets saved showed
y1 settling 6.1 mV from where the charge on Ci1 put it at the start, about 24 fC. Before the
layout the plate had only its wire estimate to ground, so the schematic did not show it. A
later release of the op-amp output (rstb through two l = 4 inverters, delay not measured)
left the figure unchanged.

Fix: the p1e NAND in the phase generator takes rstb in place of its input tied high, so p1e
stays high through reset and every plate is held at vgnd. The en_off_on bench then gives 0.7
to 2.6 mV at tt, ss_cold, ss_hot and ff_hot (commit a30a170, extracted). The change is in the
phase generator alone, so the drawn integrators are unchanged. The drive node of Cs1 and the
sample and dac nodes of integ2 still float in reset. They couple less than 5 fF to a summing
node and are driven from the first p1 on.
