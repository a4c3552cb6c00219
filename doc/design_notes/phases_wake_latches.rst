Phase generator wake-up latches
===============================

To hold the integrators in reset for a full clock period after en rises, two more latches
were added behind the two enable latches (a third transparent while clk is low, a fourth while
clk is high). A debug run of int1_settle at tt with a 5 ns maximum step showed the second,
third and fourth latch outputs rising at the same clk edge, so that the phases started one
period early. The bench itself, with a 1 ns maximum step, did not show it.

Cause: a race with no designed margin. The third latch is clocked like the first, which shuts
about 0.1 ns after the clk rise, while the second latch opens at the clk rise and its output
moves within a similar time. The first latch has no such race because its input is en itself.
Which side wins then depends on gate delays and, in simulation, on the time step.

Fix: the second latch's output reaches the third latch through two L = 1 um inverters (about
1 ns), so the third latch has shut before its input moves. The fourth latch opens at the next
clk rise, when the third is already stable. A run at tt with a 0.1 ns maximum step then showed
rst falling and p1 starting at the second clk rise after en, as intended.

The wake latches were later replaced by static wake flags on a non-overlapping clock pair (see the
note on the phase generator's timing margins).
