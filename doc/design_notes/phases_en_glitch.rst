A short en low pulse
====================

Case
----

The wake flags of the phase generator were each cleared by an NMOS device gated by the inverted
en. A pulse on en of about 0.6 ns at the pin (0.5 ns edges) turned these devices only part way
on, and each flag then settled by its own contest. At ss_cold, with the pulse in the first p1
after the release, a 0.1 ns flat time cleared wake1 and wake3 and left wake2, release and run
set, so p1 ended 300 ns early and the loop carried on with no reset. A 0.15 ns flat time cleared
everything but run, so p2 and the DAC selects kept cycling through the reset and the first bit
was not forced to 0. The flags whose set stack is on while clk is high (wake2, release, run)
also had to beat that stack, and at fs, 85 C and 1.98 V the stack won outright against the
clear device. These runs come from the design review (Review of the phase generator change),
on the generator alone with estimated loads.

Cause
-----

A clear that is not regenerative leaves each flag to decide a runt on its own, and the flags
differ in what they fight.

Fix
---

en low now sets a clear latch, two NOR gates, and the latch drives every flag's clear device.
It is released once en is high and its own copy, delayed by two L = 5 um inverters and a
sharpening inverter, has risen, so once set it holds every flag clear for 10 to 16 ns. The
latch also holds both clock halves low, so that phase1 and phase2 stop and the set stack of each
flag turns off once the flag before it is clear, and wake1 samples the latch instead of en. The generator has
186 devices.

Run
---

The generator alone (cells/phases.spice of this change), with the load capacitance of each
output taken from the driver sizing and the bench's wire estimates, was run at ss_cold and
ff_hot with six copies each, reltol 1e-4 and a 0.1 ns maximum step, en driven through 50 ohm.
Each copy got one en low pulse at 2.2 us (in the first p1 after the release) and, in a second
pair of runs, at 2.7 us (in the first p2). With 0.5 ns edges and flat times of 0.05 to 1 ns,
every pulse set the latch, which stayed high for 16.2 ns at ss_cold and 10.3 ns at ff_hot, and
every flag fell below 10 % of vdda. With 0.1 ns edges at 2.2 us, a flat time of 0.2 ns or less at
ss_cold, and 0.02 ns at ff_hot, did not set the latch (its output rose to 0.46 and 0.70 V at
most), and no flag and none of p1, p1e, p2 and rst moved by more than 0.08 V. The
other outputs were not saved in those runs. Longer pulses set it and cleared
everything. No pulse left the flags part cleared.

The runs ended 400 ns after the pulse, so the restart itself was not followed there. The
phases_timing and en_off_on benches follow it after a 200 ns pulse at every corner.
