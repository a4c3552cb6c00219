Phase generator and the simulation time step
=============================================

A scratch bench of the phase generator with a 0.5 ns maximum time step showed no pulses at all
at ff_hot: the enable latch lost its state on a clock kick. At 0.1 ns and 0.05 ns the latch
held, and the coarse step also doubled the measured edges and skews. An en edge 0.15 ns from a
clk edge also stopped ngspice with "Timestep too small" until reltol was set to 1e-4.

Cause: numerical, not a circuit fault. The latch keepers are clocked from 1 ns delayed copies
of the clock, and a step of the same order cannot resolve them.

Fix: the phase generator's own benches use a maximum step of 0.1 ns or less.

The modulator bench first ran with a 10 ns maximum step, trusting ngspice to shorten the step
at every edge from the truncation error. A scratch copy of it at tt, with the latch outputs
saved, showed that this is not enough: at a 10 ns maximum step the fourth wake latch rose at
the clk fall 1.5 us after en, together with the third, so rst fell and p2 started half a
period early. At 2 ns, 1 ns and 0.1 ns maximum steps the same deck gave the designed
sequence (rst and the first p1 at the second clk rise after en, 2.0 us), with the same edges
to within 2 ns. The race here has 1 ns of designed margin (the third latch opens 1 ns after
the fourth shuts), which a 10 ns step jumps over.

Fix: the modulator bench, and int1_settle, run with a 1 ns maximum step. With the present
latches, the scratch copy at a 1 ns step gave the designed sequence at tt, ss_cold, ss_hot and
ff_hot, and its edges agreed with a 0.1 ns step at tt and ff_hot to within 2 ns. That is a
check of these four runs, not a proof that 1 ns is enough everywhere: the crossings, listed
in signoff/pending, have not been run.

The first sizing also sat close to the limits at ff, 1.98 V, -40 C (gap 5.2 ns, p1e lead
3.5 ns with L = 3 um for both delays). The delay devices are now L = 3.8 um for the gap and
4.0 um for the p1e lead, which gives at least 8.4 ns and 5.0 ns at every corner.

The wake latches were later replaced by static wake flags on a non-overlapping clock pair (see the
note on the phase generator's timing margins).
