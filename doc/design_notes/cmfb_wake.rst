CMFB wake of the differential op-amp
====================================

In the first otafd the error pair's tail was a pair of sinks on nbias, the same long lvt
devices (W = 8 um, L = 16 um) as the class-AB sinks. A transient of integ1fd loading integ2fd,
clocked by the single-ended phase generator with en rising at 0.7 us and rst falling at 2.0 us,
showed op-amp 2's CMFB node still at 0 V when rst fell. Both outputs of integrator 2 then ran
down to 5 mV and stayed there until about 3.5 us, and its summing nodes were pulled to -0.17 V,
below the substrate, which puts the integrated charge at risk. Op-amp 1 woke in time.

Cause
-----

nbias is charged by one mirror unit, 1.25 uA in op-amp 2, and in otafd it carries seven long
gates against three in ota: the diode, two class-AB sinks and two stack sinks per op-amp, and
the two tail devices. With the tail off, the first-stage loads stay off, the first stage drives
both second-stage NMOS gates high, and the outputs fall to vssa as soon as rstb releases them.

Fix
---

The error pair's tail has its own bias: one more mirror unit from ib into a small lvt diode
(W = 1 um, L = 2 um) with two tail devices of the same size. Its noise and mismatch act on the
common mode alone. In the same transient op-amp 2's CMFB node is up 0.73 us after en at tt and
0.75 us at ss_cold. At the release both outputs of integrator 2 kick up to 1.52 V for about
10 ns, as the single-ended op-amps do (see the note on the output kick), and are back within
15 mV of vcm 0.2 us later. The common-mode loop margin rose a little with the smaller tail
(fd_cmfb_loop: 80.5, 83.9, 82.1 and 77.2 degrees at tt, ss_cold, ss_hot and ff_hot).
The diode and tail are now two units each at W = 4 um, L = 8 um, from a reference drawn as a
tail device (see the note on the output common mode at the first sample after reset).

These figures are from the schematic. The transient is a scratch deck with the chopper and
refresh clocks from bench sources; no project bench runs the wake of the differential
integrators yet. The margins come from `signoff sim signoff/abbdsm_fd.toml fd_cmfb_loop` at
commit 8956b22.
