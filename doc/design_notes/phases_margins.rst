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

* clk is split into a high half and a low half, both held low while en is low, so that
  nothing toggles in standby. Each half starts its phase (phase1, phase2) once the other phase
  is done, through two long-channel delay inverters and a sharpening inverter (L = 5 um for the
  gap after p1, 3.8 um for the gap after p2, whose path has more gates after its delay).
  phase1 has a late copy (late1, two L = 4 um inverters), which sets the p1e lead.
* Each wake flag is set by a stack of two PMOS devices (its clock and the flag before it) and
  cleared only by en low. A weak keeper (L = 1 um) holds it between. wake1 is set by phase2 with
  en high, wake2 by phase1, wake3 by phase2 again, release by clk high, run by late1 and cmp_run
  by phase2. The input of every flag therefore changes while its own clock is off, at least a
  gap away from either of its edges.
* release ends the reset at the second clk rise after en, a gap before the first p1, as the
  latches did. p1 is the extended phase1 gated by wake3, so the first p1 comes at that clk rise.
  run is set late in the first p1. p1e is phase1 or not run, so it is high through reset and
  the first p1 with no dip, and run rises well inside it. p2 and the DAC selects are phase2 gated
  by run. cmp_rstb follows cmp_run, which sets in the first p2.

The output drivers, the p2, p2p and p2n cores and the interface are unchanged. The generator has
168 devices, where it had 201.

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

PHASES_TABLE

The bench runs with a 0.25 ns maximum step. At tt, a run at a 0.1 ns step gave every figure
within 0.02 ns of it, in 2.4 times the CPU (180 s against 76 s).
