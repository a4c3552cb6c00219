Phase generator timing margins
==============================

Case
----

The signed-off phase generator woke through five transparent latches clocked from clk and a
1 ns delayed copy of it. At each clk rise two latches opened 0.1 to 0.3 ns before the two
others shut, the third latch shut 0.65 to 1.59 ns before its delayed input moved, and the
p1e core saw gate1b fall only 0.43 to 0.88 ns before the delayed rstb rose. One accepted time
step of the simulator spanned the whole handover, so the wake was lost in some modulator runs
at the default reltol (see the note on simulation accuracy), and the modulator bench had to run
at reltol 1e-4 with a 1 ns step. No bench measured any of these races.

Cause
-----

The latches had no non-overlapping clock. Their handovers were ordered by gate delays of a
fraction of a nanosecond, which a time step of the same order cannot resolve and silicon does
not guarantee.

Fix
---

The generator was redrawn around a free-running pair of non-overlapping phases, made as the p1
and p2 gap was made before, and five static wake flags.

* clk is split into a high half and a low half, both held low while the flags are cleared, so
  that in standby only clk's input inverter and the release flag's clock device toggle. Each half starts its phase (phase1, phase2) once the other phase
  is done, through two long-channel delay inverters and a sharpening inverter (L = 5 um for the
  gap after p1, 3.8 um for the gap after p2, whose path has more gates after its delay).
  phase1 has a late copy (late1, two L = 4 um inverters), which sets the p1e lead.
* Each wake flag is set by a stack of two PMOS devices (its clock and the flag before it) and
  cleared only by the clear latch, which en low sets (see the note on a short en low pulse). A
  weak keeper (L = 1 um) holds it between. wake1 is set by phase2 with
  en high, wake2 by phase1, wake3 by phase2 again, release by clk high, run by late1 and cmp_run
  by phase2. Once en has been high for a period, the input of every flag changes while its own
  clock is off, at least a gap away from either of its edges. wake1 samples en itself, which
  may change at any time.
* release ends the reset at the second clk rise after en, a gap before the first p1, as the
  latches did. p1 is the extended phase1 gated by wake3, so the first p1 comes at that clk rise.
  run is set late in the first p1. p1e is phase1 or not run, so it is high through reset and
  the first p1 with no dip, and run rises well inside it. p2 and the DAC selects are phase2 gated
  by run. cmp_rstb follows cmp_run, which sets in the first p2.

The output drivers, the p2, p2p and p2n cores and the interface are unchanged. The generator had
168 devices in this form, and has 186 with the clear latch, where it had 201.

A first cut set run late in the first p1 and released rst from it. The en_off_on bench then gave
y1 9.53 mV from vcm at the end of the first p1 at ss_hot (extracted, commit 3106a37), against
5 mV. The first p1 connects Cs2 to y1 while the reset switch still held y1, and the reset ended
21 ns later with y1 still disturbed by that charge, which Ci1 then kept. With the reset released
a gap ahead of p1, the op-amp supplies that charge, and the same bench gives 1.27 mV there.

Run
---

The phases_timing bench runs the generator with the blocks that it drives in the modulator
(integ1 and integ2 extracted, the comparator and the bias block), through a wake with en rising
while clk is low and a second wake after an en low pulse while clk is high. It prints both
gaps, the p1e lead, the p2 width and the margin of every race of the wake sequence: each flag's
input against its clock, wake3 against the extended phase1 that it gates, run against phase1
(p1e) and phase2 (p2), cmp_rstb against p1, and the non-overlap of the internal phases. A race
margin is the distance from the moving edge to the nearest edge of its clock, negative if the
clock was at the wrong level.

The figures below come from ``signoff sim signoff/abbdsm.toml phases_timing`` at the four
corners and ``signoff sim crossings/abbdsm_crossings.toml phases_timing`` at the five crossings,
on the netlist of commit 2adc341 (integ1 and integ2 extracted, the generator from its netlist).
With the clear latch of the note on a short en low pulse, the same commands at commit 15752c4
gave every figure of the table within 0.05 ns of these.
Each gap is the shortest of the run, and the longest lies within 0.05 ns of it. Every row of the
bench is met everywhere. The least margin is mostly that of cmp_rstb, which rises in the first p2,
against the p1 before it, and so follows the p1 to p2 gap. In the last column, cmp names that
race and clock21 the non-overlap of phase2 falling and phase1 rising.

.. list-table::
   :header-rows: 1

   * - Corner
     - p1 to p2 gap
     - p2 to p1 gap
     - p1e lead
     - p2 width
     - Least race margin
   * - tt
     - 12.2 ns
     - 12.6 ns
     - 8.9 ns
     - 479 ns
     - 11.8 ns (cmp)
   * - ss_cold
     - 16.3 ns
     - 18.6 ns
     - 12.1 ns
     - 471 ns
     - 15.9 ns (cmp)
   * - ss_hot
     - 19.3 ns
     - 19.3 ns
     - 13.9 ns
     - 467 ns
     - 18.7 ns (cmp)
   * - ff_hot
     - 10.2 ns
     - 9.5 ns
     - 7.3 ns
     - 482 ns
     - 9.7 ns (clock21)
   * - fast_cold
     - 7.5 ns
     - 8.0 ns
     - 5.5 ns
     - 487 ns
     - 7.2 ns (cmp)
   * - fast_hot_low_supply
     - 14.5 ns
     - 15.0 ns
     - 10.5 ns
     - 475 ns
     - 14.1 ns (cmp)
   * - slow_cold_high_supply
     - 9.8 ns
     - 9.9 ns
     - 7.2 ns
     - 483 ns
     - 9.4 ns (cmp)
   * - slow_low_passives
     - 19.3 ns
     - 19.3 ns
     - 13.9 ns
     - 467 ns
     - 18.7 ns (cmp)
   * - fast_high_passives
     - 7.5 ns
     - 8.0 ns
     - 5.5 ns
     - 487 ns
     - 7.2 ns (cmp)

The bench runs with a 0.25 ns maximum step. At tt, a run at a 0.1 ns step gave every figure
within 0.02 ns of it, in 2.4 times the CPU (180 s against 76 s).
