Comparator hysteresis and kickback
==================================

The first cut of the comparator (input pair and tail 1/0.15 um) made wrong decisions at 1 mV
of overdrive in a 16-cycle sequence bench at tt.

Cause: two effects added up. The StrongARM outputs drove the top device of each NAND stack in
the SR latch, so the capacitance that each output saw depended on the stored state and pulled
the trip point towards the last decision (-6.4 mV and +7.0 mV at tt with that ordering). The
tail also pulled inp down by about 1.3 mV through the input pair just as the latch split,
with inp fed through 2 kohm and 0.3 pF as from the op-amp.

Fix: the StrongARM outputs drive the bottom device of each NAND stack, and the input pair is
minimum size with a long, weak tail (0.42/0.5 um), so the evaluation spreads over a few
nanoseconds and the kick settles before the split. The trip point is then within 0.4 mV at
every corner, and a 1 mV decision takes 8.7 ns at ss_cold, from the same bench.
