Comparator offset
=================

The first run of the comparator bench with mismatch (cmp_decide, 20 fixed-seed samples at tt,
schematic, with the input pair at 0.42/0.15 um) put the trip points between about -110 and
+100 mV. Six of the 20 samples fell outside the bench's ramp of +-100 mV, and the 14 inside it
spread with a sigma of about 55 mV, against the 20 mV that the plan allows.

Cause: the input pair was drawn at the smallest size to keep its gate charge, and so the
kickback into op-amp 2's output, small. At 0.063 um2 a device its threshold mismatch alone is
tens of millivolts.

Trials on a scratch bench with the comparator alone, an ideal clock and 12 fixed-seed samples at
tt (trip point read from a slow ramp up and down):

.. list-table::
   :header-rows: 1

   * - change
     - trip mean
     - trip sigma
   * - none (input pair 0.42/0.15 um)
     - -9.5 mV
     - 88 mV (20 samples)
   * - latch devices 2/0.5 um
     - 14 mV
     - 96 mV (6 samples)
   * - input pair 4/1 um
     - 13 mV
     - 5.7 mV (8 samples)
   * - input pair 1/4 um
     - -2.3 mV
     - 8.3 mV
   * - input pair 2/2 um
     - 2.9 mV
     - 4.7 mV

The input pair sets the offset, not the latch. The wide pair of 4/1 um moves the mean by about
13 mV, because its larger overlap capacitance kicks y2, fed through 2 kohm, harder than vcm.

The 2/2 um pair was then run in the comparator bench, clocked by the phase generator, at tt
without mismatch. Its decisions were not monotonic in the input. Each test level followed a
decision forced low or high by a level 20 mV away, and the comparator gave 0 up to 5 mV, 1 at
5.5 and 6 mV, 0 at 6.5 mV, 1 at 7 mV and 0 again from 7.5 to 8.5 mV, the same after a 0 and
after a 1. The larger gate charge kicks y2 through the 2 kohm source while the latch splits, by
as much as the overdrive, and vcm, fed through 50 ohm, is hardly kicked at all. The 2/2 um pair
was not adopted.

The comparator kept its first input pair for a while. The comparator bench, with each test level
after a forced decision, gave a trip-point sigma of 69 mV over its 20 fixed-seed samples at tt
(mean 7.8 mV, from -133 to +142 mV). A pair large enough for the offset needs the kick on y2
dealt with first.

Two smaller pairs were then tried in the same two benches, the phases-clocked one at tt without
mismatch for the order of decisions (test levels 1 mV apart from -2 to 13 mV about vcm, each
after a forced 0 and after a forced 1) and the scratch one for the spread (12 fixed-seed samples
at tt):

.. list-table::
   :header-rows: 1

   * - input pair
     - decisions with the phase generator, tt
     - trip sigma, scratch bench
   * - 2/1 um
     - not monotonic: 1 at 2 and 3 mV, 0 from 4 to 6 mV, 1 from 7 mV on
     - 8.1 mV (mean 17 mV)
   * - 1/1 um
     - monotonic: 1 from 2 mV on after a 0, from 3 mV on after a 1
     - 9.7 mV (mean 38 mV)

The 1/1 um pair was then run in the comparator bench at commit c9f58ed, in a scratch copy, with
its 20 samples and four corners. Its trip-point sigma is 6.3 mV over the 20 samples (mean
2.3 mV), within the row. Its decisions at 1 mV of overdrive are not. At tt without mismatch the
test level 1 mV over the trip point after a 0 gave no decision in its own period, and 8 of the
20 samples missed a decision the same way. At ss_cold, ss_hot and ff_hot the decisions came in
2.5 to 6.1 ns, and at ss_hot the trip points after a 0 and after a 1 were 3 mV apart. One
modulator run with it at ss_cold and 1.35 V gave a weighted mean of 0.950 (err 0). The pair is
not adopted. The scratch bench that clocks the comparator alone gave the first pair a sigma of
88 mV and toggling decisions, so its means are not taken as the comparator's.

Fix
---

A continuous-time preamplifier now sits in front of the StrongARM, whose minimum pair stays. Its
nfet_01v8_lvt pair of 8/1 um sets the offset, and its two 270 kohm loads of res_high_po are equal,
so the latch's kick lands on two nodes of the same impedance and is common mode. Only the
preamplifier's small gate-drain capacitance reaches y2. The 90 kohm tail resistor takes about
4 uA from the pair's source voltage, and each load drops 1.5 times that voltage, so the gain and
the outputs' level follow each other over corners. DC sweeps of the preamplifier in the review of
the change gave a gain of 10.7 at tt and 9.5 to 11.9 at the crossings. The latch's own offset is
divided by that gain. An NMOS switch on rstb turns the tail off while the comparator is cleared,
so the preamplifier draws nothing while en is low.

The kit's res_high_po model sets isnoisy=0, which ngspice ignores with a warning. In a .noise run
of the review, 0.35/270 um made 66.1 nV/rtHz, the thermal noise of its 264 kohm. The comparator's
noise is shaped by both integrators, and no bench reads it.

Runs of the changed cell with signoff sim in a scratch copy of the tree at commit a09bc83,
schematic (the ss_hot samples on the cell of commit 1268ddf, whose devices are the same):

.. list-table::
   :header-rows: 1

   * - bench
     - corner
     - result
   * - cmp_decide
     - tt, ss_cold, ss_hot, ff_hot
     - trip point -0.03, -0.42, -0.43 and +0.42 mV, hysteresis 0 to 1 mV (one fine step), decision
       at 1 mV overdrive 1.18, 2.06, 2.55 and 0.84 ns
   * - cmp_decide, 20 fixed-seed samples
     - tt
     - trip sigma 6.19 mV (from -11.5 to +11.5 mV), every sample decided within 1.03 to 1.26 ns
   * - int2_loop
     - every corner
     - phase margin at least 66.96 degrees (ss_hot), with the preamplifier as op-amp 2's load
   * - en_off_on
     - tt
     - every wake row met, bs 0.5 mV while en is low
   * - cmp_decide, 20 fixed-seed samples
     - ss_hot
     - trip sigma 6.57 mV (from -11.9 to +11.6 mV), every sample decided within 2.09 to 2.94 ns
   * - mod
     - ss_cold
     - every row met: weighted-mean error at most 0.0014, dc_115 0.7486, current 73.5 to 74.8 uA

The trip-point row is met. The CI run of commit 1268ddf gave the same figures for cmp_decide
and int2_loop at every corner, 6.19 mV for the trip-point sigma, and an analog current at tt of
95.3 to 100.7 uA against 90.5 to 97.2 uA before the change.

