Phase generator and the simulation time step
=============================================

A scratch bench of the phase generator with a 0.5 ns maximum time step showed no pulses at all
at ff_hot: the enable latch lost its state on a clock kick. At 0.1 ns and 0.05 ns the latch
held, and the coarse step also doubled the measured edges and skews. An en edge 0.15 ns from a
clk edge also stopped ngspice with "Timestep too small" until reltol was set to 1e-4.

Cause: numerical, not a circuit fault. The latch keepers are clocked from 1 ns delayed copies
of the clock, and a step of the same order cannot resolve them.

Fix: the phase generator's own benches use a maximum step of 0.1 ns or less. The long
modulator runs keep a 10 ns maximum step, where ngspice still shortens the step at every edge
from the truncation error; one modulator point was run again with a 1 ns maximum step to check
that the bitstream agrees (see the README's results).

The first sizing also sat close to the limits at ff, 1.98 V, -40 C (gap 5.2 ns, p1e lead
3.5 ns with L = 3 um for both delays). The delay devices are now L = 3.8 um for the gap and
4.0 um for the lead, which gives at least 8.4 ns and 5.0 ns at every corner.
