Op-amp wake-up charge
=====================

The first run of the whole modulator met function_tt but missed function_corners at ss_cold
with 1.35 V in (error 0.025). The waveforms showed y1 jumping from 0.90 V to 1.41 V in the
300 ns between en rising and the first p1, and y1 settling at 0.80 V afterwards. The first
decision was a wrong 1, and at 1.35 V in the loop then overloaded (y2 at the rail) for about
60 cycles, into the measured bits.

Cause: rst fell with en, so the summing node was free while the op-amp woke. The first stage's
tail rose from 0.39 V to 1.08 V, and the input device's gate capacitance to the tail (about
0.6 pF) put its charge on Ci1 (0.6 pF x 0.69 V / 4 pF = 0.1 V of y1). The op-amp bias also
takes most of a microsecond to wake, because its large mirror gates are charged by 5 uA.

Fix: the op-amp's output gates are held off until rstb rises, apart from its bias, which
follows en. The phase generator releases rst only at a clock edge at least one full clock
period after en rises, so the first stage wakes while the summing node is still tied to vgnd
and the output to vcm, and both outputs start from 0.9 V.
