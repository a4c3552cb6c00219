Simulation accuracy of the modulator bench
==========================================

The modulator bench (mod) runs the transistor modulator for 162 us with a 1 ns maximum time
step, the default trapezoidal method and the default reltol of 1e-3. Its figures are
weighted means of 128 bits, and the agreement row holds the model to them within 0.005, so
the bench's own error must stay well under that.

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
