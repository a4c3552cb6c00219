Differential phase generator: chopper clock and CMFB refresh
============================================================

Design
------

phasesfd places the single-ended generator unchanged and adds two signals. Both are timed from
its outputs by long-channel delay inverters of the kind that set the generator's own gaps, so
that they follow those gaps across corners.

The chopper clock is a toggle flip-flop of two transmission-gate latches, clocked by p1 delayed
through two L = 2.3 um inverters. ch and chb therefore change after p1 falls, near the middle of
the gap before p2. Hold (chop low, or rstb low while en is low and through the wake) forces the
master and the slave into the same state, with ch high and chb low. When hold ends in either
half of the clock, ch stays high until the next p1 falls. The hold is asynchronous: a chop fall
with ch low moves ch at once, wherever it falls in the period.

cmr rises one delay after p2 falls (two L = 1.5 um inverters) and falls a second delay later
(two L = 2.5 um inverters). It runs only when p2 runs, so it stays low through reset.

.. list-table::
   :header-rows: 1

   * - Output
     - Changes
     - Driver load
   * - ch, chb
     - once a period, after p1 falls and before p2 rises
     - 50 fF (eight chopper gates each, and wire)
   * - cmr, cmrb
     - a pulse after p2 falls, ending before p1e and p1 rise
     - 40 fF (six refresh gates in each op-amp, and wire)

Run
---

The fd_phases bench loads the generator with the switch gates of both sides of integ1fd and
integ2fd (kit devices of the switches' total width on each line, channels at the levels that
they switch), estimated wake, reset, chopper and refresh gates of the two op-amps, the
comparator, and the single-ended modulator's wire estimates half as long again. It runs both
wakes of phases_timing, with en low from 2.6 us to 2.8 us, and chop low from 6.75 us, so that the
en fall finds ch low and the p1 ending at 7.0 us is held.

The figures below come from ``signoff sim signoff/abbdsm_fd.toml fd_phases`` at each corner on
commit 2e78201, on the schematic. Each is the least of the run. At every corner the run gave one
ch edge and one cmr pulse in every period and no ch or chb edge while held.

.. list-table::
   :header-rows: 1

   * - Corner
     - p1 falling to ch
     - ch to p2 rising
     - p2 falling to cmr
     - cmr to p1e rising
     - p1 to p2 gap
     - p2 to p1 gap
   * - tt
     - 5.89 ns
     - 6.20 ns
     - 3.10 ns
     - 3.56 ns
     - 12.2 ns
     - 12.5 ns
   * - ss_cold
     - 8.78 ns
     - 7.51 ns
     - 4.64 ns
     - 5.36 ns
     - 16.3 ns
     - 18.5 ns
   * - ss_hot
     - 9.33 ns
     - 9.86 ns
     - 4.85 ns
     - 5.04 ns
     - 19.3 ns
     - 19.2 ns
   * - ff_hot
     - 4.45 ns
     - 5.62 ns
     - 2.36 ns
     - 2.63 ns
     - 10.1 ns
     - 9.4 ns

First cut
---------

With L = 2 um in the first refresh delay, cmr rose 4.67 ns after p2 fell and fell only 2.05 ns
ahead of p1e at tt, in a 12.5 ns gap. The first delay was shortened to L = 1.5 um, which moves
both edges about 1.6 ns earlier.

The first bench ran for 10.6 us, with a second stretch of chop low after the second wake, and
with every switch gate as its own device it took 111 CPU seconds at tt. The en low pulse one
period earlier, a clock that first rises at 0.5 us and one lumped device for the gates of one
kind on each line brought it to 7.1 us and 65 CPU seconds with the same figures within 0.02 ns.
