Standby current
===============

The standby_current row allows at most 1 uA from vdda while en is low, at every corner. The
en_off_on bench reads it as the mean vdda current over half a clk period about a clk fall,
before the first wake. At commit 3106a37 with integ1 and integ2 extracted
(``signoff sim signoff/abbdsm.toml en_off_on --corner tt,ss_cold,ss_hot,ff_hot -j 2``) it gives
the figures below. On the schematic the same bench gives 0.091 uA at tt and 7.67 uA at ff_hot.

.. list-table::
   :header-rows: 1

   * - Corner
     - Standby current, extracted
   * - tt
     - 0.095 uA
   * - ss_cold
     - 0.019 uA
   * - ss_hot
     - 0.124 uA
   * - ff_hot
     - 8.00 uA

The row is missed at ff_hot and stands in the pending list.

Cause
-----

With en low, each op-amp holds its output gates off: gatep at vdda through xmoffp and gaten at
vssa through xmoffn, while the reset switches hold out at vcm. The output PMOS (pfet_01v8_lvt,
20/0.35 um) then has Vgs = 0 and 1.08 V across it at ff_hot, and its subthreshold current flows
from vdda through out into the vcm pin. The floating PMOS (pfet_01v8_lvt, 2/0.35 um) has its
gate and source at vdda and 1.98 V across it, and leaks from gatep to gaten, where xmoffn takes
the current to vssa. The lvt NMOS devices in the same places leak under 1 nA each (0.33 nA
for the output NMOS on the schematic of commit 3106a37).

The shares below come from a scratch copy of the bench's ff_hot deck of commit 035816a
(integrators extracted), run to 0.4 us with a 0 V source in series with each block's vdda,
averaged from 0.3 to 0.4 us, where clk is high and has no edge. The device currents were listed
by ngspice's ``show`` at 0.4 us. The total, 7.96 uA, matches the bench's current between clock
edges, and the clk fall inside the bench's window adds the rest of its 8.30 uA at that commit.

.. list-table::
   :header-rows: 1

   * - Path, ff_hot
     - Current
   * - integ1, of which 2.65 uA through the output PMOS and 0.70 uA through the floating PMOS
     - 3.41 uA
   * - integ2, the same op-amp
     - 3.41 uA
   * - phases
     - 1.04 uA
   * - cmp
     - 0.10 uA
   * - bias
     - under 1 nA
   * - into the vcm pin, from both outputs
     - 5.30 uA

Attempts
--------

Three changes were simulated on scratch copies. None meets the row and none is adopted.

Attempt 1, reset switches open while en is low
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The phase generator was given rst = en AND NOT run (a NOR of en_b and run driving the rst
driver), so that the reset switches open while en is low and out floats. A scratch copy of the
en_off_on deck at ff_hot (netlists of commit 38f8a41, integrators extracted) gave 3.32 uA. y1
was then 5.26 mV from vcm at the end of the first p1 of the first wake, over the 5 mV of the
wake_y1_start row, and 0.07 mV after the short en low pulse. It was not adopted because it
breaks that row.

Attempt 2, normal-Vt switches in the op-amp
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A normal-Vt PMOS is placed between vdda and the output PMOS's source, with its gate on hold,
and a normal-Vt NMOS between the floating PMOS's drain and gaten, with its gate on run. The
op-amp's netlist changes as follows, and every other line is kept. ::

   xmhead ps hold vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
   xmp out gatep ps vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
   xmfcut fpd run gaten vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
   xmfp fpd vbp gatep gatep sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

While en is low both switches are off with Vgs = 0, and each sits in series with an lvt device
that is also off, so no lvt PMOS has the supply across it. Each op-amp then draws 0.067 uA at
ff_hot. In operation the header carries the output stage's current at the full gate drive,
and the cut switch carries the floating PMOS's few microamperes, so the quiescent point barely
moves (59.0 uA against 58.1 uA of supply current at tt).

Attempt 3, longer lvt devices in the class-AB PMOS side
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The output PMOS, its two replicas and the floating PMOS are lengthened from 0.35 to 0.7 um
and widened to keep their W/L, so that the replica ratios and the quiescent point hold to
first order: xmp 40/0.7, xmprep and xmfprep 8/0.7, xmfp 4/0.7 um, with ad, as, pd and ps
scaled alike. The lvt PMOS leaks far less at 0.7 um, since its threshold rises with length at
this end of the range. Each op-amp's share at ff_hot was 0.43 uA at L = 0.5 um, 0.18 uA at
0.7 um and 0.10 uA at 1.4 um (the scratch deck of the next section), and 0.7 um was taken as
the least gate area that removes most of the leakage. No switch is added. The op-amp's open-loop gain was not
measured.

A variant with these four devices as normal-Vt pfet_01v8 at their present sizes brought each
op-amp to 0.057 uA, but the replica stack then no longer fits under vdda: stack_headroom was
25.6 mV at tt and 0.13 mV at ss_cold, and the supply current fell to 39.9 uA at tt
(ota_headroom and ota1_drive on the schematic). It was dropped there.

Shares with the attempts
~~~~~~~~~~~~~~~~~~~~~~~~

The shares of each block come from a scratch copy of the bench's ff_hot deck of commit
3106a37 on the schematic, with a 0 V source in series with each block's vdda, run to 0.8 us
and averaged over the bench's own window (0.2525 to 0.7525 us, about the first clk fall).

.. list-table::
   :header-rows: 1

   * - Block, ff_hot, schematic
     - As drawn
     - Attempt 2
     - Attempt 3
   * - integ1
     - 3.27 uA
     - 0.067 uA
     - 0.18 uA
   * - integ2
     - 3.27 uA
     - 0.067 uA
     - 0.18 uA
   * - phases
     - 1.06 uA
     - 1.06 uA
     - 1.06 uA
   * - cmp
     - 0.10 uA
     - 0.10 uA
     - 0.10 uA
   * - bias
     - under 1 nA
     - under 1 nA
     - under 1 nA
   * - total of the scratch deck
     - 7.70 uA
     - 1.30 uA
     - 1.52 uA
   * - standby_ua of the en_off_on bench
     - 7.67 uA
     - 1.27 uA
     - 1.50 uA

Costs
~~~~~

Every figure below is from the schematic at commit 3106a37. The attempts' columns come from
copies of the project with cells/ota.spice changed as in each attempt. The commands were
``signoff sim signoff/abbdsm.toml en_off_on --corner C --schematic``,
``signoff sim signoff/abbdsm.toml int1_loop int1_settle --corner C --schematic`` and
``signoff sim signoff/abbdsm.toml ota1_drive ota_headroom --corner C --schematic``.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - As drawn
     - Attempt 2
     - Attempt 3
   * - standby_current (uA)
     - ff_hot
     - 7.67
     - 1.27
     - 1.50
   * - standby_current (uA)
     - tt
     - 0.091
     - 0.052
     - 0.053
   * - pm_int1 (deg)
     - tt
     - 73.44
     - 73.15
     - 71.05
   * - pm_int1 (deg)
     - ss_hot
     - 73.82
     - 73.46
     - 71.75
   * - settle_int1 (ns)
     - tt
     - 238.55
     - 238.61
     - 240.00
   * - settle_int1 (ns)
     - ss_hot
     - 279.57
     - 279.75
     - 277.66
   * - peak_source
     - tt
     - 45.6
     - 26.4
     - 52.5
   * - peak_source
     - ss_hot
     - 30.8
     - 18.0
     - 31.9
   * - peak_source
     - ss_cold
     - 40.8
     - 21.5
     - 41.6
   * - peak_sink
     - ff_hot
     - 6.90
     - 7.14
     - 10.24
   * - stack_headroom (mV)
     - ss_cold
     - 471
     - 471
     - 214
   * - source_headroom (mV)
     - ss_cold
     - 124.3
     - 124.3
     - 74.9
   * - source_headroom (mV)
     - ff_hot
     - 52.9
     - 54.3
     - 157.0
   * - wake_y1_start (mV)
     - tt
     - 0.96
     - 1.70
     - 0.72
   * - wake_y1_start (mV)
     - ss_hot
     - 4.41
     - 4.51
     - 4.55
   * - wake_y1_start (mV)
     - ff_hot
     - 2.84
     - 1.14
     - 1.81
   * - wake_y2_start (mV)
     - ff_hot
     - 2.37
     - 0.37
     - 1.45

Attempt 2 costs little in the loop. Its header limits the peak source current, which stays
well above the row's 5. Attempt 3 costs 2.1 to 2.4 deg of phase margin from the larger gate
capacitance on gatep, and halves the stack headroom at ss_cold, since the longer replicas
have a higher threshold. It raises the headroom of the gatep source (xmtop) at ff_hot, which is
the tightest current source there. The wake rows stay within 5 mV on the schematic for both.
Note that the extracted run of commit 3106a37 named at the top gives 9.53 mV for
wake_y1_start at ss_hot, over its limit, where the schematic gives 4.41 mV. That row is outside
this note, and the extracted wake rows of attempts 2 and 3 could not be read, since neither is
drawn.

What remained
-------------

The shares show that with both op-amps at zero the bench would still read the phase generator's
1.06 uA and the comparator's 0.10 uA at ff_hot, 1.16 uA in all, so no change to the op-amps or to
the reset alone meets the row there. The phase generator's share is 0.93 uA with clk high and no
edge, and the clk fall in the window adds the rest. The device currents of a scratch copy of the
ff_hot deck at 0.4 us (commit 1b254a5, ``print @device[id]`` for every device of both blocks)
put it all in normal-Vt PMOS that sit off with the whole supply across them, 30 to 120 nA each,
and none in an NMOS. The largest were the pull-ups of the output drivers (p1, p2, p2p, p2n, p1eb
and rstb, 490 nA), the pull-up stacks of the p2 cores (170 nA) and the comparator's d buffer
(97 nA).

Fix
---

Three changes were adopted together.

- Attempt 2 in both op-amps, drawn: the header xmhead (pfet_01v8, 20/0.15 um, two halves of
  10 um in the row beside the output PMOS) and the cut switch xmfcut (nfet_01v8, 1/0.15 um, among
  the off-state switches), with the new nets ps and fpd. Both integrators pass DRC and LVS.
- In the phase generator, the output drivers' two pull-ups and the pull-up stacks of the three
  p2 cores are pfet_01v8_hvt at 1.5 times their former width, which keeps their drive. The
  other gates keep normal-Vt devices. Making every PMOS of the generator hvt cut its share
  further but slowed the release flag and the rst driver so much that the rst race fell to
  0.57 ns at ss_cold.
- The comparator's d buffer pull-up is pfet_01v8_hvt at 3 um in place of 2 um.

With all three on the schematic (``signoff sim signoff/abbdsm.toml en_off_on --schematic``), the
bench read 0.592 uA at ff_hot. In the CI run of commit b5d8f7c, every gap, lead and race of the
generator bench was within 0.08 ns of the CI run of commit 1b254a5, at every corner. With the
integrators extracted, at commit 8890d37, which joined the three changes, the wake bench gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Standby current, extracted
   * - tt
     - 0.053 uA (was 0.096)
   * - ss_cold
     - 0.020 uA (was 0.020)
   * - ss_hot
     - 0.046 uA (was 0.126)
   * - ff_hot
     - 0.593 uA (was 8.05)

Device currents of the ff_hot deck with the three changes (schematic, the same method) give
0.35 uA in the phase generator with clk high and 0.26 uA with clk low, 0.007 uA in the
comparator and 0.067 uA in each op-amp. The clk fall inside the bench's window adds the rest.

The header limits the source current. On the extracted integrators peak_source fell from 44.6
to 26.0 at tt and from 30.1 to 17.7 at ss_hot, against the row's 5. The phase margins moved by
at most 0.5 degree and the settling time by at most 0.8 ns. With the op-amp change alone,
wake_y2_start at ff_hot rose from 1.12 to 3.08 mV (limit 5 mV), since y2 settles about 2 mV
further from vcm late in the first p1, and it read 2.78 mV with all three changes. Its cause
was not traced. In scratch reruns of the switch bench at ff_hot, the reset-switch path read
2.61 ns before the change and 2.51 ns after it with the same voltage across the switch, because
the off op-amp's leakage no longer flows through the reset switch into the vcm pin, where the
bench counted it as switch current.
