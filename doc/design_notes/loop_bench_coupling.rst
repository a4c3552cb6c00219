Loop-gain bench coupling
========================

The first int1_loop bench gave a phase margin of 43 degrees at tt, with the loop gain flat at
about -2 dB from 10 MHz to 100 MHz, while the op-amp alone had 86 degrees.

Cause: the bench holds two copies of the integrator, one for the voltage injection and one for
the current injection, so that both AC runs land in one plot. The copies shared the 50 ohm
references and the 1 A current injection of one copy drove the other through them.

Fix: each copy has its own reference sources and its own bias block. The same corner then gave
87 degrees at 7.5 MHz.
