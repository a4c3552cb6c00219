Phase generator: a short en low pulse, and the first bit
========================================================

Two faults were found by reading the wake-up sequence after the third and fourth wake latches
went in (findings W1 and W3 of the design review).

A short en low pulse
--------------------

Case: en falls while clk is high and rises again before clk falls. The first latch is shut
while clk is high, so it never sees en low, and the three latches behind it keep their state.
rst rose with en and fell again at once, so the integrators left reset with the op-amps still
waking from the bias cut.

Cause: en reached the wake latches only through the first latch, which is transparent for half
a period.

Fix: en low pulls every latch output (run1 to run5) low at once through one NMOS each, gated
by the inverted en, so the whole wake sequence starts again at the next clk low after en rises.

Run: a scratch copy of the modulator bench at tt, with en low from 5.21 us to 5.30 us while
clk is high and a 1 ns maximum step. All five latch outputs fell at 5.208 us; run1 rose at
5.504 us, rst fell and p1 started at 7.003 us, the second clk rise after en, as at power-up.
The same deck at ss_cold, ss_hot and ff_hot gave the same sequence, each edge within 10 ns
of tt. This en pulse is not in a committed bench; the en off-on bench is listed in
signoff/pending.

The first bit
-------------

Case: when the integrators leave reset, y2 sits at vcm to within the release glitch, so the
first comparator decision is the sign of a few millivolts of charge injection, set by the
corner rather than by the input.

Fix: the comparator is held clear by its own cmp_rstb, which rises in the first p2 (a fifth
latch, transparent while p2 is high, behind the fourth). The first bit after en is therefore
always a 0, and the first decision on the input is taken in the second p1.

Run: the same scratch run showed cmp_rstb rising at 2.525 us and 7.525 us, in the first p2
after each wake.

The wake latches were later replaced by static wake flags on a non-overlapping clock pair (see the
note on the phase generator's timing margins).
