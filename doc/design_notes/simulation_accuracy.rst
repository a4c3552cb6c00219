Simulation accuracy of the modulator bench
==========================================

The modulator bench (mod) runs the transistor modulator for 162 us with KLU, a 20 ns maximum
time step and reltol 1e-4, and the agree bench runs the same deck. Its figures are weighted
means of 128 bits, and the agreement row holds the model to them within 0.005, so the bench's
own error must stay well under that. The wake bench (en_off_on) and the comparator bench
(cmp_decide) use the same settings with a 5 ns maximum step.

Settings after the phase generator change
-----------------------------------------

With the phase generator redrawn (design note on its timing margins), the default reltol, KLU
and a 2 ns maximum step were tried on the modulator bench, with 5 ns and 20 ns as well. Each
run was a scratch copy of the bench with only its .options and .tran lines changed, on the
netlists of commit 2adc341 (integ1 and integ2 extracted), at v_in = 1.15 V. CPU is the user
time of ngspice for the whole 162 us run, taken while 8 to 15 other simulations shared the 8
cores, so the figures compare with each other but read high against a quiet machine. A bit
is lost where bs changes within 100 ns after the clk fall at which it is read.

.. list-table::
   :header-rows: 1

   * - Setting
     - Weighted mean, tt
     - Weighted mean, ss_cold
     - Bits lost
     - CPU a clock cycle, tt
   * - reference: 0.25 ns, reltol 1e-4
     - 0.748317
     - 0.748798
     - none
     - 11.8 s
   * - as signed off: 1 ns, reltol 1e-4
     - 0.748317
     - 0.748798
     - none
     - 4.27 s
   * - KLU, 2 ns, reltol 1e-4
     - 0.748317
     - 0.748798
     - none
     - 2.72 s
   * - KLU, 1 ns, default reltol
     - 0.748317
     - 0.748798
     - none
     - 2.67 s
   * - KLU, 5 ns, reltol 1e-4 (adopted)
     - 0.748317
     - 0.748798
     - none
     - 2.14 s
   * - KLU, 20 ns, reltol 1e-4
     - 0.748317
     - 0.748317
     - none
     - 1.84 s
   * - KLU, 2 ns, reltol 3e-4
     - lost
     - 0.748558
     - 1 at tt
     - 2.07 s
   * - 2 ns, default reltol
     - lost
     - lost
     - 1 at tt, 1 at ss_cold
     - 1.77 s
   * - KLU, 2 ns, default reltol, method gear
     - lost
     - 0.748558
     - 2 at tt
     - 1.57 s
   * - KLU, 5 ns, default reltol, trtol 1
     - 0.748077
     - 0.748317
     - none
     - 1.74 s
   * - KLU, 2 ns, default reltol (netlist of commit 38f8a41)
     - 0.747356
     - 0.845433
     - 9 at tt, 19 at ss_cold
     - 1.62 s

Every lost bit fell at the falling edge of p1, where the StrongARM's outputs precharge and the
SR latch holds the decision. A run of the same deck at a 0.1 ns step and reltol 1e-4, with the
latch nodes saved, shows the high output kicked up by 0.09 V and the latch outputs within 14 mV
of the rails at that edge at tt and ss_cold, so the loss is the solver's and not the circuit's.
Every run at reltol 1e-4 kept every bit, and every run with the
default reltol and a 2 ns step lost some, with or without KLU and with method gear. The default
reltol kept every bit with a 1 ns step, at the cost of reltol 1e-4 with a 2 ns step, and with a
5 ns step and trtol 1, a fifth cheaper than the adopted setting. That last setting moved the
means by one and two steps of the weighting and has only two runs behind it, so it is not
adopted. The mean of a run that loses bits can still look right (tt, 0.747356), so the
weighted-mean measurement now fails a run in which any read bit changes within 100 ns after its
clk fall.

The adopted setting, KLU with a 5 ns maximum step at reltol 1e-4, was then run at every corner
of the record against the reference:

.. list-table::
   :header-rows: 1

   * - Corner
     - v_in
     - Reference, 0.25 ns, reltol 1e-4
     - Adopted
     - Difference
     - CPU, reference
     - CPU, adopted
   * - tt
     - 1.15 V
     - 0.748317
     - 0.748317
     - 0
     - 1918 s
     - 347 s
   * - ss_cold
     - 1.15 V
     - 0.748798
     - 0.748798
     - 0
     - 1877 s
     - 342 s
   * - ss_hot
     - 1.15 V
     - 0.747596
     - 0.747596
     - 0
     - 1808 s
     - 321 s
   * - ff_hot
     - 1.15 V
     - 0.744471
     - 0.744471
     - 0
     - 1940 s
     - 325 s
   * - ss_cold
     - 0.45 V
     - 0.049279
     - 0.049279
     - 0
     - 1859 s
     - 332 s

Every bit of the adopted runs equals the reference's, and no run lost a bit. The 20 ns step was
cheaper but moved the mean at ss_cold by two steps of the weighting (0.00048), so 5 ns was kept
at first. The run that loses its reset still fails, as does a run that loses a bit.

The record was made again on the netlists of commit 1b254a5 (the phase generator with its clear
latch, integrators extracted), from the decks of that commit's CI run with only the .options and
.tran lines changed. The 5 ns column is that CI run's.

.. list-table::
   :header-rows: 1

   * - Corner
     - v_in
     - Reference, 0.25 ns, reltol 1e-4
     - KLU, 5 ns
     - KLU, 10 ns
     - KLU, 20 ns
   * - tt
     - 1.15 V
     - 0.748317
     - 0.748317
     - 0.748317
     - 0.748317
   * - ss_cold
     - 1.15 V
     - 0.748798
     - 0.748558
     - 0.748317
     - 0.748317
   * - ss_hot
     - 1.15 V
     - 0.747596
     - 0.747596
     - 0.747596
     - 0.747596
   * - ff_hot
     - 1.15 V
     - 0.744471
     - 0.744471
     - 0.744471
     - 0.744471
   * - ss_cold
     - 0.45 V
     - 0.049279
     - 0.049279
     - 0.049279
     - 0.049279

No run lost a bit. Every setting is within 0.001 of the reference at all five points. At ss_cold
and 1.15 V the 5 ns step is one weighting step off with this netlist and the 10 and 20 ns steps
two, and every other point gave the reference's mean at every setting. Device bypass at 20 ns
also moved tt and ss_hot by one step each, and it is used nowhere (see the settling bench
below). The modulator bench, and with it the agree bench, now runs at a 20 ns maximum step with
KLU and reltol 1e-4. The wake and comparator benches keep 5 ns, since they are short. The
reference runs took 2,780 to 3,100 s of CPU and the 20 ns runs 380 to 510 s, while 8 to 11
simulations shared the 8 cores, so these figures compare only with each other. The first record
above, also taken under load, gave 2.14 s a clock cycle at 5 ns and 1.84 s at 20 ns.

The op-amps' standby switches and the hvt devices of the phase generator and the comparator
(design note on standby current) came after this record, which was not repeated with them. On a
22 us copy of the deck they add 3 % more Newton iterations at a 20 ns step. Every modulator run
of CI fails if it loses a bit or its reset, and the CI runs of commits b5d8f7c and b1b6592 lost
none.

The wake bench was run with the adopted setting against a 0.25 ns, reltol 1e-4 reference at the
four corners on the same netlists. The wake times agree to 0.0001 period, the start figures to
0.03 mV and the standby current to 0.003 uA, in 17 s of CPU against 83 s for the reference
and about 100 s at its former 0.2 ns step. The comparator bench with the adopted setting,
against the same reference:

.. list-table::
   :header-rows: 1

   * - Corner
     - Trip point, reference
     - Trip point, adopted
     - Hysteresis, reference
     - Hysteresis, adopted
     - Decision, reference
     - Decision, adopted
     - CPU, reference
     - CPU, adopted
   * - tt
     - 0.476 mV
     - 0.476 mV
     - 0.000 mV
     - 0.002 mV
     - 1.17 ns
     - 1.17 ns
     - 481 s
     - 119 s
   * - ss_cold
     - -0.413 mV
     - -0.415 mV
     - 0.000 mV
     - 0.007 mV
     - 2.06 ns
     - 2.06 ns
     - 485 s
     - 119 s
   * - ss_hot
     - -0.413 mV
     - 0.087 mV
     - 0.000 mV
     - -1.006 mV
     - 2.55 ns
     - 2.61 ns
     - 470 s
     - 113 s
   * - ff_hot
     - 0.419 mV
     - 0.419 mV
     - 0.000 mV
     - 0.002 mV
     - 0.83 ns
     - 0.84 ns
     - 483 s
     - 115 s

The comparator bench reads trip points on a 1 mV grid, and at ss_hot a decision within half a
step of the trip point moved the reading by one step at both the adopted and the former setting
(0.570 mV and -0.002 mV of hysteresis at 1 ns, reltol 1e-4). No other figure moved by more than
0.07 ns or 0.01 mV. The former setting took 193 to 219 s of CPU a corner in the same conditions.

The clear latch of the note on a short en low pulse was added to the phase generator after this
record, and the record was not repeated with it. The latch is static once en is high. Every
modulator run of CI uses the adopted setting, and the weighted mean fails any run that loses a
bit or its reset.

The settling bench
------------------

The settling bench (int1_settle) runs two copies of both integrators, each with its own phase
generator, for 7.6 us. It ran at the default reltol with a 1 ns maximum step and took about
2 minutes of CPU a run, 20 runs in CI with those of the model and agree benches. Besides
t_settle for the settle_int1 row, it gives the model the settling error left at the end of p2,
a few ppm for integrator 1 and a few hundred for integrator 2, and those proved to be set by
the solver at the default reltol. Scratch copies of the CI run's decks of commit 1b254a5
(integrators extracted) were run with only the .options and .tran lines changed, against a
reference at reltol 1e-5 and a 0.25 ns step, with KLU. The settling errors below are read 470
ns after each p2 rise, rising step then falling step, for integrator 1 and integrator 2.

.. list-table::
   :header-rows: 1

   * - Corner
     - Setting
     - t_settle
     - Integrator 1, ppm
     - Integrator 2, ppm
     - CPU
   * - tt
     - reference
     - 244.28 ns
     - 9.9, -7.2
     - 216.1, -5.7
     - 330 s
   * - tt
     - former: 1 ns, default reltol
     - 244.30 ns
     - 8.7, -2.8
     - 193.7, 19.3
     - 119 s
   * - tt
     - KLU, 1 ns, default reltol
     - 244.30 ns
     - 8.7, -2.8
     - 193.7, 19.3
     - 102 s
   * - tt
     - KLU, 1 ns, reltol 1e-4
     - 244.29 ns
     - 10.8, -7.7
     - 219.0, -12.8
     - 88 s
   * - tt
     - KLU, 2 ns, reltol 1e-4
     - 244.31 ns
     - 6.1, -5.0
     - 196.3, 18.7
     - 85 s
   * - tt
     - KLU, 5 ns, reltol 1e-4 (adopted)
     - 244.66 ns
     - 10.5, -7.5
     - 216.5, -9.4
     - 41 s
   * - ss_hot
     - reference
     - 288.43 ns
     - 24.0, -17.0
     - 1220.5, 680.4
     - 306 s
   * - ss_hot
     - former: 1 ns, default reltol
     - 288.90 ns
     - 31.2, -23.4
     - 1257.8, 654.5
     - 119 s
   * - ss_hot
     - KLU, 5 ns, reltol 1e-4 (adopted)
     - 288.73 ns
     - 24.1, -16.2
     - 1222.6, 687.1
     - 47 s

The errors move by tens of ppm between settings that the reference does not separate, so they
are known to about 10 ppm, which the model's loop does not notice. The adopted setting is within
7 ppm of the reference at both corners and t_settle within 0.4 ns, against 37 ppm and 0.5 ns
for the former one, at about a third of its CPU. Device bypass (``.options bypass=1``) was also
tried at tt. It cut the CPU by a tenth to a quarter but left the settling errors 19 to 1950 ppm
from the reference at the default reltol and at 1e-4, so it is used in no bench. The CPU figures were taken with other
simulations sharing the cores and compare only with each other.

The comparator bench's clock
----------------------------

Until commit c3aabec the comparator bench clocked the comparator with the whole phase generator,
186 devices beside the comparator's 28, for the 114 clock periods of its three transient runs.
It took 2.2 minutes of CPU a run, and it runs 24 times in CI for its own rows and once in every
run of the model and agree benches, 40 times in all. The comparator sees only two of the
generator's outputs: p1, on which it evaluates, and cmp_rstb, which is static once the first p2
has released it. The bench now makes those two from ideal edges through the generator's own
gates at their sizes: its clock inverter, the p1 core nor, the p1 output driver with the phase
loads of p1 and p1b, and the cmp_rstb inverter, with the generator's d inverter as the load on
d. The first p1 still rises at 2 us and the comparator is still released in the first p2. The
generator's own timing is the phase generator bench's, and the generator and the comparator
together are the modulator bench's.

Both benches at every corner, schematic, with ``signoff sim signoff/abbdsm.toml cmp_decide``
on a tree with only the bench changed (the earlier figures from the CI run of commit 1b254a5):

.. list-table::
   :header-rows: 1

   * - Corner
     - Trip point, generator
     - Trip point, its gates
     - Hysteresis, generator
     - Hysteresis, its gates
     - Decision, generator
     - Decision, its gates
   * - tt
     - 0.475 mV
     - 0.313 mV
     - 0.001 mV
     - 0.003 mV
     - 1.18 ns
     - 1.16 ns
   * - ss_cold
     - -0.412 mV
     - 0.345 mV
     - -0.002 mV
     - 0.002 mV
     - 2.06 ns
     - 2.04 ns
   * - ss_hot
     - 0.093 mV
     - 0.341 mV
     - 0.991 mV
     - 0.004 mV
     - 2.45 ns
     - 2.56 ns
   * - ff_hot
     - 0.417 mV
     - 0.301 mV
     - 0.005 mV
     - 0.003 mV
     - 0.83 ns
     - 0.81 ns

Every trip point moved by less than the bench's 1 mV grid, and the hysteresis at ss_hot by one
step of it, as it did between settings above. The decision times moved by at most 0.11 ns. The
20 fixed-seed samples at tt give a trip-point sigma of 8.25 mV (from -14.7 to +14.3 mV) against
8.48 mV with the generator, and decisions in 1.06 to 1.28 ns against 1.03 to 1.26 ns. The
samples are not the same draws: without the generator's devices each comparator device takes
another draw of the same seed, so only the spreads compare. One run at tt took 17 s of wall
time against 133 s, and the 20 samples with the nominal run about 5 minutes of CPU, both while
eight modulator runs shared the 8 cores.

Earlier settings
----------------

The records below were made with the phase generator as first signed off, whose wake latches
raced by less than a nanosecond.

Convergence
-----------

The bench was run once at each of three settings, at tt and ss_cold, with v_in = 1.15 V, on
the netlists of commit 1a44535 (schematic). The two finer settings are a four times finer
maximum step (0.25 ns) and reltol 1e-4 at the committed 1 ns step. Each run was a scratch
copy of the bench with only the .tran line or one .options line changed, run by
``signoff sim signoff/abbdsm.toml mod --corner CORNER --at v_in=1.15``. CPU is the user and
system time of that command, on one core.

.. list-table::
   :header-rows: 1

   * - Corner
     - Setting
     - Weighted mean
     - From the committed setting
     - CPU
   * - tt
     - committed: 1 ns, reltol 1e-3
     - 0.74832
     -
     - 498 s
   * - tt
     - 0.25 ns, reltol 1e-3
     - 0.74856
     - +0.00024
     - 1710 s
   * - tt
     - 1 ns, reltol 1e-4
     - 0.74808
     - -0.00024
     - 703 s
   * - ss_cold
     - committed: 1 ns, reltol 1e-3
     - 0.74880
     -
     - 494 s
   * - ss_cold
     - 0.25 ns, reltol 1e-3
     - 0.74904
     - +0.00024
     - 1715 s
   * - ss_cold
     - 1 ns, reltol 1e-4
     - 0.74856
     - -0.00024
     - 677 s

At both corners the committed setting is within 0.001 of each finer run. Every difference is
0.00024, which is 1/4160, the smallest step of the triangular-weighted mean: one bit moved by
one place near the ends of the window. The two finer settings move the mean in opposite
directions, so neither is taken as the reference. The finer step costs 3.5 times the CPU of
the committed run, and reltol 1e-4 costs 1.4 times.

A coarse step and the wake latches
----------------------------------

At a 5 ns maximum step with the default method, the modulator bench at tt and v_in = 1.35 V
loses its wake sequence. A scratch copy of the bench with the phase generator's latch nodes
saved gave a weighted mean of 0.876 (error 0.074) in 138 s of CPU. The outputs of the first
four wake latches (run1 to run4) fell together at the clk rise at 5 us and then again about
every 16 us, ten times in the run. Each time rst rose again and the integrators sat in reset for a
period before the loop restarted. The same run also released the first reset at 1.5 us, half
a period early, as in the note on the phase generator and the time step.

No node clears the latches. The clear devices of all five latches have their gates on en_b,
which stays within 7 mV of ground after en rises, and the fifth latch (run5), cleared by the
same en_b, kept its state. A 5.2 us run of the same deck with every node saved shows the four
latches changing state inside one accepted time step of 1.0 ns, from 5002.7 ns to 5003.7 ns,
in which ck rises from 1.02 V to 1.80 V and its 1 ns delayed copy ck_d from 0 V to 0.82 V.
In that step nodes of the phase generator land well outside the rails (done2_1 at -0.47 V,
li_1 at 2.15 V), which is the ringing of the trapezoidal method on a step far longer than
the edges it crosses. The solver then settles each latch pair in its other stable state.

The result is numerical and not a kick that silicon would see, because it depends on the
integration alone. The same 5.2 us deck and clk edge, at a 5 ns maximum step with method
gear, or with reltol 1e-4, and with the trapezoidal method at a 2 ns or a 1 ns maximum step,
kept all five latches. In the circuit, run1 can only fall through a device gated by en_b or by
its own inverse run1b, and run3 fell in the same step although its latch is shut while clk is
high and its input rd_2 had not yet moved. The clock feedthrough
that the 5 ns run did resolve lifts the latch outputs by 10 to 15 mV above vdda, against a
trip point near half the supply.

Latch loss at the committed step
--------------------------------

The 1 ns trapezoidal step does not hold the wake latches in every run either. A whole
``signoff run signoff/abbdsm.toml -j 3`` on a clean clone of commit 4f06fcd (netlists of
1a44535, schematic) missed function_tt at tt with v_in = 0.9 V: weighted mean 0.4284, error
0.0716. In that run rstb fell at 21.0 us and then every 21 us, seven times. A 21.2 us rerun of
the same deck with the latch nodes saved shows the same event as at 5 ns: run1 to run4 change
state inside one accepted step of 0.79 ns, from 21002.8 ns to 21003.6 ns, in which ck rises
from 1.04 V to 1.81 V, while en_b stays within 9 mV of ground and run5 keeps its state
(done2_1 at -0.46 V, li_1 at 2.12 V).

The same loss, once or a few times, was found in four more of the 26 modulator runs made at
the committed setting for this record (14 in the CI run, 10 at the crossings and 2 for
convergence). None of the convergence runs above had it.

.. list-table::
   :header-rows: 1

   * - Run
     - rstb falls after the wake
     - Error
   * - CI, tt, 0.9 V
     - 21.0 us and every 21 us after, 7 times
     - 0.0716, function_tt missed
   * - CI, tt, 0.45 V
     - 74.0 us
     - 0.0017
   * - CI, ss_hot, 1.15 V
     - 3.0 us, before the weighted bits
     - 0.0019
   * - crossings, fast_hot_low_supply, 1.35 V
     - 78.0, 115.0 and 152.0 us
     - 0.0099
   * - crossings, slow_low_passives, 0.45 V
     - 16.0 us, before the weighted bits
     - 0.0000

The 21.2 us deck at tt and 0.9 V kept all five latches through the same clk edge with method
gear at 1 ns (57 s of CPU against 60 s for the trapezoidal method), with the trapezoidal
method at 0.5 ns (106 s), and with reltol 1e-4 at 1 ns (91 s).

Method gear at 1 ns is no remedy. The whole bench with gear at tt gave 0.76178 at 1.15 V
(error 0.0118, 0.013 from the finer runs above, 453 s of CPU) and 0.52957 at 0.9 V (error
0.0296, 422 s), and in the 0.9 V run rstb fell once more, at the clk fall at 55.5 us. A rerun
of that deck with the same settings, stopped at 55.6 us with the latch nodes saved, kept every
latch through that edge. The loss thus moves with the time points the solver happens to take,
which supports a numerical cause, but no setting tried here has been shown to hold the
latches in every run.

The bench has not been changed here. Its figures hold only where the wake latches held, which
can be read from its rstb column: a run in which rstb falls after the wake does not measure
the circuit. The phase generator has changed since commit 1a44535, and a run of the later
netlists (commit de4d591, schematic) at tt and 0.9 V also lost the latches once, at 8.0 us,
before the weighted bits (error 0.0012).

Fix
---

The modulator bench now runs at reltol 1e-4 with the 1 ns maximum step, and its measurement
fails a run whose rstb falls again after the wake, so a lost wake can no longer pass as a
figure. Four runs were made at that setting on the netlists of commit 19ae13a (integrators
extracted), each a scratch copy of the bench, and none lost the latches.

.. list-table::
   :header-rows: 1

   * - Corner
     - v_in
     - Weighted mean
     - Error
     - CPU
   * - tt
     - 0.9 V (lost at the default reltol in the CI run above)
     - 0.49832
     - 0.0017
     - 856 s
   * - tt
     - 1.15 V
     - 0.74784
     - 0.0022
     - 855 s
   * - ss_hot
     - 1.15 V
     - 0.74808
     - 0.0019
     - 800 s
   * - fast_hot_low_supply
     - 1.35 V (lost three times at the default reltol)
     - 0.94495
     - 0.0050
     - 809 s

The setting costs about 1.6 times the CPU of the default on the extracted netlists. Four runs
show no loss, which is evidence and not a proof. The wake bench runs at a 0.2 ns maximum step
for the same reason (design review, finding V2).
