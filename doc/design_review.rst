Design review
=============

The plan was read before design work by reviewers who had no part in it and got only the
requirements and the plan. They worked concrete cases through it by hand and with numpy runs of
the loop's difference equations; no circuit was simulated in the review. Every finding below was
fixed in the plan before the circuits were drawn. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The SNDR measurement summed noise from bin 2 under a 4-term Blackman-Harris window, whose
       DC lobe reaches bin 3. On the ideal loop at -3 dBFS, 2^16 points, a 1 mV input offset
       dropped the figure from 94.5 dB to 62.1 dB, and raw 0/1 bits gave 8 dB.
     - serious
     - Bits are mapped to +1/-1, the tone's bins +-5 are left out, and noise is summed from bin 6
       to 2 kHz (95.1 dB at 1 mV in the same case).
     - tests/test_sndr.py runs the ideal loop at 0, 1 and 2 mV of input offset and fails 0/1
       bits that are not mapped; the model bench (row sndr) uses the same measurement.
   * - R2
     - The drive bench held out at 0.9 V with integrator 1 in reset, which ties inn to out while
       inp is at 0.5 V. The op-amp then sinks in every state, so the sourcing figure never
       sources, and the quiescent reference is a saturated state.
     - serious
     - Quiescent current is read closed loop at rest, with out at 0.9 V through a DC-only path.
       Peak current is read with inn overdriven 100 mV each way about vgnd while out is held at
       0.9 V.
     - Bench ota1_drive (rows peak_source, peak_sink); the test of meas/drive.py fails an upward
       overdrive that sinks.
   * - R3
     - The loop benches froze the integrator in p2 with no DC path from out to the summing node,
       so the operating point was set by leakage and gmin and the AC phase meant nothing.
     - serious
     - A DC-only path (1000 H with a DC source, bench parts) sets out at 0.5, 0.9 and 1.33 V in
       turn. Each level is printed, and a level more than 20 mV off writes an error that voids
       the run.
     - Benches int1_loop and int2_loop (rows pm_int1, pm_int2).
   * - R4
     - A reset that shorted Ci left both outputs at 0.5 V. At 1.15 V in, y1 then peaked at
       1.63 V, above vdda at the slow corners, and the start-up ran into the measured bits. The
       latch kept its last bit while en was low.
     - serious
     - While en is low each summing node is tied to vgnd and each output to vcm with the
       op-amps off, so both outputs start at 0.9 V. The comparator latch is cleared, so bs is
       low.
     - Bench mod starts from en low and prints bs before en rises. Bench en_off_on wakes the
       modulator twice at every corner, with rows on the wake time, the start of y1 and y2,
       and bs while en is low.
   * - R5
     - Normal-Vt transmission gates at 1.62 V, ss, -40 C barely conduct near 0.9 V (estimated
       58 kohm, up to 540 kohm at the top of the threshold spread). A constant settling error
       cancels in the DC density, so no locked row would see it.
     - serious
     - Switches with both terminals driven (vin, vcm, y1, vrefp, vrefn) are lvt transmission
       gates. Switches on a summing node stay normal-Vt.
     - Bench sw_ron and the project's row switch_tau: (Ron + 1 kohm) x Cs1 at most 40 ns at
       every corner.
   * - R6
     - The PMOS translinear stack needs about 1.75 V at 1.62 V and -40 C when the floating PMOS
       carries body effect, so its sink leaves saturation and quiescent current, gm2, phase
       margin and settling fall together.
     - serious
     - The PMOS replica and the floating PMOS each sit in a well tied to their own source, at
       low overdrive.
     - Bench ota_headroom and the project's row stack_headroom: sink Vds at least 100 mV at
       every corner, with op-amp 1's quiescent current printed.
   * - R7
     - The crossings set the passives only at typical. Slow transistors with low passives can
       put the nulling zero in the right half-plane (Rz x gm2 = 0.93 in the worked case).
     - serious
     - The crossings include ss with low passives and ff with high passives. If the phase
       margin falls under 55 degrees there, Rz tracks 1/gm2 and the case becomes a row.
     - The crossings record: int1_loop, int2_loop and int1_settle at the five crossings
       (schematic), lowest margins 66.6 and 64.3 degrees at slow_low_passives, so Rz needs no
       tracking.
   * - R8
     - At ss_hot the integrator 1 loop crossed unity near 3.9 MHz, so 0.1 % settling took about
       425 ns against 450 ns.
     - minor
     - Op-amp 1 is budgeted for at least 8 MHz of gain-bandwidth at ss_hot.
     - Benches int1_settle and int1_loop (rows settle_int1, pm_int1).
   * - R9
     - The settling bench timed only a rising step, which the output PMOS sources. The sunk step
       near y1's low end was never timed.
     - minor
     - The bench reports the worse of a rising and a falling 0.25 V output step.
     - Bench int1_settle (row settle_int1); the test of meas/settle.py takes the worse step in
       both orders.
   * - R10
     - Agreement at four corners with the DC benches makes 21 transistor runs of 161 us, 1.6 to
       5 minutes each, and benches share no results.
     - minor
     - One DC point runs in one ngspice process, so the cores share them. The CPU time of one
       modulator run at tt and of the whole CI run are recorded in the README.
     - README, section Run time.
   * - R11
     - The noise budget's rows added to 11.0 uV, not 10.7 uV. kT/C is worst at ff_hot (MIM low,
       Cs1 0.89 pF). Quantisation noise of the ideal loop varies 3.4 to 6.1 uV with the seed.
       The area left out the Miller capacitor.
     - minor
     - The budget was corrected to 11.4 uV (86.8 dB) at the worst corner, and the area to
       include the Miller capacitor.
     - The model bench prints the budget at each corner beside sndr_db (model/budget.py,
       tests/test_budget.py), with kT/C from the capacitors read at that corner.

Found sound in the same review: charge signs, DAC polarity and the negative feedback, the noise
transfer function (1 - z^-1)^2, the swings and the density while y2 clips, the 22-bit sinc3, the
current budget, the offset estimate and the finite-gain leakage.

Review of the wake-up sequence
------------------------------

The wake-up sequence changed after the plan's review: the integrators stay in reset until the
second clk rise after en, and the comparator has its own clear. One reviewer who had no part in
the change got only the requirements and the changed plan, and hunted faults with concrete
failing cases. The runs named in the last column were made afterwards.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - W1
     - en low for less than half a period while clk is high: the first wake latch is shut and
       never sees it, the later latches keep their state, and rst falls again at once, with the
       op-amps still waking.
     - serious
     - en low clears all five wake latches at once through one NMOS each.
     - Bench en_off_on: an en low pulse of 0.2 us while clk is high, rows wake2_first_p1 and
       the start rows at every corner.
   * - W2
     - Op-amp 2 wakes from the bias cut in up to 643 ns (ss_cold, read from modulator runs
       made before the bench's time step was cut to 1 ns, not measured again since), against
       a wake window of one period, 1.0 us, from the first clk rise after en.
     - serious
     - The second clk rise stays the first p1, which leaves at least 1.0 us and up to 1.5 us.
     - Bench en_off_on: both outputs within 5 mV of vcm at the end of the first p1 (rows
       wake_y1_start and wake_y2_start), with en rising 0.1 us before a clk rise, the shortest
       window the bench holds.
   * - W3
     - At the end of reset y2 sits at vcm, so the first decision is the sign of the release
       glitch and depends on the corner.
     - serious
     - The comparator stays clear until the first p2, so the first bit is always 0. Scaling
       integrator 2 by a half to keep y2 off vcm was not adopted.
     - Scratch runs at the four corners showed cmp_rstb rising in the first p2 (design note
       on the en pulse). No row reads the first bit: the weighted mean starts at bit 33. The
       wake bench ran at the five crossings (crossings record).
   * - W4
     - The data input d is unknown while the comparator is clear.
     - minor
     - None needed: d is the inverse of the latch's qb, which is held at 1 while clear, so d
       is a defined 0.
     - Read from the comparator netlist; no row reads d while the comparator is clear.
   * - W5
     - The hand-off from the second to the third latch at a clk rise depends on gate delays
       at fast and cold.
     - minor
     - The third latch's input comes through two L = 1 um inverters, about 1 ns.
     - Bench en_off_on at the four corners, and at the five crossings with fast_cold among
       them (crossings record).
   * - W6
     - 0.1 % settling at ss_hot uses 186 ns of 450 ns; with op-amp gain short of its budget
       the static error is larger than planned.
     - minor
     - None: settle_int1 is met; the gain shortfall is listed in signoff/pending (opamp_gain).
     - Bench int1_settle (row settle_int1).
   * - W7
     - en rising while vdda still ramps leaves the wake latches in an unknown state.
     - minor
     - The datasheet rule: hold en low until vdda is within 1.62 to 1.98 V.
     - README, section Pins.
   * - W8
     - The benches tie rstb high on a stand-alone integrator; a stage held in clamp would
       not show.
     - minor
     - None needed: a clamped stage holds its output at vcm, which fails the function rows.
     - Bench mod (function rows).

Review of the first circuit
---------------------------

The first whole circuit, with every block on transistors and every row met at the four corners
on the schematic, was read as netlists and benches, and each case below was simulated once on a
scratch copy of a bench. Each finding was repaired before the integrators were drawn, except
where the last column says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - Op-amp 1 input noise from 92 Hz to 2 kHz was 9.0 uV at tt and 9.5 uV at ff_hot (.noise)
       against a budget of 5 uV. Flicker noise of the NMOS mirror load and of the class-AB
       sinks that feed the first-stage output made most of it.
     - serious
     - The mirror load, the sinks and the bias block are long-channel nfet_01v8_lvt, and the
       input pair is wider. The band's noise is 3.0 to 3.6 uV over the corners, and settling
       stays under 290 ns (design note on op-amp 1 flicker noise).
     - Bench ota1_noise and the project's row noise_ota1 (at most 5 uV, every corner), which
       also prints the three largest contributors.
   * - C2
     - The loop benches froze each integrator in p2 only. Integrator 1 in p1 (feedback factor
       near 1, driving Cs2) and integrator 2 in p1 (loaded by the comparator) were never shown.
     - minor
     - Each loop bench runs both phases at the three output levels and reports the worst of
       the six margins.
     - pm_int1, pm_int2 (extracted, integ1 and integ2 configurations).
   * - C3
     - The loop benches were typed out by a script that is not in the project, three copied
       blocks each, with a level of 0.8300000000000001.
     - minor
     - Hand-written, with one loop over the phases and the levels in the control section.
     - Reading.
   * - C4
     - The phase generator was 353 flat lines written by a 218-line generator, harder to read
       than the circuit.
     - minor
     - Hand-written as small local gates (inverter, NAND2, NAND3, NOR2, latch, output driver)
       with the same devices and nets. The generator is gone.
     - ``make phases-equal``: netgen matches the flattened netlists of both (286 devices, 106
       nets, no property errors). The p1e input was changed on purpose afterwards (review of
       the reset change, below).
   * - C5
     - The modulator's result depends on the integration settings (0.600 at a 5 ns step, 0.895
       with gear, 0.9486 at reltol 1e-4), and the committed setting's error was not recorded.
     - minor
     - None in the circuit. At tt and ss_cold the 1 ns step at the default reltol is within
       0.00024 (one weighting step) of a 0.25 ns step and of reltol 1e-4. The wake latches are
       lost inside one accepted time step at a clk rise, with nodes far outside the rails, at
       a 5 ns step and in 5 of 26 runs at 1 ns, so the bench now runs at reltol 1e-4 and its
       measurement fails a run whose reset returns.
     - Design note on simulation accuracy.
   * - C6
     - A modulator run costs 2 to 3 s of CPU per clock cycle, and the CI run heads past its
       30-minute aim.
     - minor
     - The CPU of one modulator run and of the whole CI run are recorded.
     - README, section Run time.
   * - C7
     - ota1_drive and sw_ron took the op-amp bias from ideal current sources.
     - minor
     - Every bench that needs ib takes it from the bias block.
     - The benches.
   * - C8
     - The drive ratios divide by the whole op-amp 1 supply current, while the rows named the
       output stage's quiescent current.
     - minor
     - None in the circuit: the harder figure is kept. Both rows' text names op-amp 1's whole
       quiescent supply current, as the README and the datasheet say.
     - README, section Results.

Review of the reset change
--------------------------

Holding p1e high through reset changed the wake sequence after the plan's review, so one
reviewer who had no part in it got only the requirements and the changed plan and hunted
faults with concrete failing cases, in about 25 scratch runs of the wake bench (en_off_on and
longer variants with en pulses of 10 ns to 10 us in every phase of clk) at the four corners and
at the crossing fast_hot_low_supply. The modulator bench, the other crossings, a supply ramp
and mismatch were not run in that review.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - W9
     - With the drawn integrators, the first wake after a long en low started y1 and y2 5.5 to
       8.1 mV from vcm at every corner. The far plate of each sampling capacitor floated in
       reset and couples 44.5 fF to the summing node in integ1.
     - serious
     - p1e is held high through reset, so every plate sits at vgnd (design note on the
       sampling plate in reset).
     - en_off_on rows wake_y1_start and wake_y2_start (at most 5 mV, every corner, extracted).
   * - V1
     - At the end of reset rstb rose up to 0.74 ns before gate1b fell (fast_hot_low_supply,
       schematic integrators, 0.2 ns step), so p1e dipped to 0 V for 0.7 ns while p1 rose and
       the plate moved between 0.36 and 0.70 V. No figure moved.
     - minor
     - rstb reaches the p1e NAND through two l = 1 inverters, about 1 ns later, so gate1b
       falls first.
     - A scratch run of en_off_on at fast_hot_low_supply with p1e saved, after the fix: p1e
       stays above 1.617 V within 20 ns of both releases, schematic and extracted. No row
       reads p1e.
   * - V2
     - At a 1 ns maximum step the wake latches lost their state at fast_hot_low_supply: a wake
       slipped by one period (2.10 periods against the row's 2.03), or never released within
       the run. At 0.5 and 0.2 ns every wake was on time. At 0.2 ns and on the schematic y1
       started 6.3 mV from vcm at that crossing, before and after the change.
     - serious
     - en_off_on runs at a 0.2 ns maximum step. The start figure at that crossing is recorded
       with the drawn integrators in the crossings record. The modulator bench stays at 1 ns,
       which its convergence runs support at tt and ss_cold only.
     - en_off_on rows (every corner); the crossings record.

Found sound in the same review: no overlap of p1e with p2 when en falls in p2 (p2 is down 0.6
to 1.6 ns before p1e rises), no DAC select pulse when en falls in a gap, the plates at vgnd
through reset at every corner and from power-up with en low, the first bit 0 after every wake,
and every en pulse from 20 ns to 300 ns restarting the whole wake at the second clk rise, apart
from the late wake of V2.

Review of the comparator change
-------------------------------

A preamplifier ahead of the StrongARM changed the comparator after the plan's review, so one
reviewer who had no part in it got only the requirements, the changed plan, the comparator and
phase generator netlists and the comparator bench, and hunted faults with concrete failing
cases. The runs were DC sweeps of the preamplifier at ten corners and crossings, the comparator
bench at four crossings (ff 1.98 V -40 C, ss 1.98 V -40 C with high passives, ff and ss 1.62 V
85 C with low passives), a memory deck with y2 swinging between 0.56 and 1.25 V, wake decks at
tt, ss 1.62 V -40 C and ff 1.98 V -40 C, an AC run of the input capacitance and a .noise check of
res_high_po. Mismatch, supply ripple, metastability under 1 mV and the whole modulator were not
run in that review. No serious fault was found.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - P1
     - The plan names no cmp_rstb. With the comparator's rstb tied to the integrators' rstb,
       the first bit followed y2 (d rose in the first p1 at tt with y2 2 mV over vcm), where
       with cmp_rstb it stays 0 until the second p1.
     - minor
     - The top level already wires cmp_rstb. The datasheet's block table now says what
       cmp_rstb does and that the first bit after en is 0.
     - The top schematic test compares every net of the drawn top level with the netlist. No
       row reads the first bit.
   * - P2
     - The preamplifier loads y2 with 16 to 63 fF, rising with y2, where the old pair was a few
       fF. The comparator bench models y2 as a fixed 0.3 pF.
     - minor
     - None needed. int2_loop already loads op-amp 2 with the whole comparator. Its phase
       margin with the preamplifier is at least 66.96 degrees at the four corners (CI run of
       commit 1268ddf), against 67.19 degrees before.
     - int2_loop (row pm_int2, every corner).
   * - P3
     - The comment and plan said a gain near 12. DC sweeps gave 10.7 at tt and 9.54 to 11.87 at
       the crossings, the lowest at ss 1.62 V 85 C with low passives.
     - minor
     - The cell, the datasheet and the design note say about 10. The 20 mismatch samples were
       run once at ss_hot as well (see the design note on comparator offset).
     - Row cmp_trip_sigma at tt. The ss_hot samples are a recorded run, not a row.
   * - P4
     - During the first p1 after en, with cmp_rstb low and the preamplifier off, d and db were
       both low (tt, d at most 1.3 uV, db at most 1.9 mV).
     - minor
     - None. Only d is used, and the datasheet says that db is not a valid complement before
       the first decision.
     - None.
   * - P5
     - The comparator bench reads the trip point and the hysteresis on a 1 mV grid. At the 1.62
       V hot crossings it read a hysteresis of -0.999 and +0.999 mV, one grid step. After
       swings to 0.56 and 1.25 V a finer deck moved the trip by one 0.5 mV step.
     - minor
     - None. The model takes the bench's hysteresis, which is within one grid step of zero,
       against y2 steps of tens of millivolts.
     - cmp_decide (rows cmp_trip_sigma, cmp_decide_time).

Found sound in the same review: the pair keeps at least 0.61 V across it at the trip and the
preamplifier's outputs stay between 1.02 and 1.50 V, large inputs limit to the right side, the
tail current of about 4.1 uA, the load and tail resistors tracking over the passive corners, the
four crossings of the comparator bench (trip within 0.45 mV, decision 0.51 to 2.87 ns), no memory
beyond 0.25 mV after large swings, the first decision after wake with a settled preamplifier, a
disturbance of y2 of at most 5.7 mV when the preamplifier turns on in p2, and res_high_po making
its thermal noise in .noise.

Review of the signed-off modulator
----------------------------------

The modulator as first signed off (integ1 and integ2 drawn, the other blocks from their
netlists) was read as netlists, benches, model and documents by three reviewers, one for the
circuit, one for the verification and one for the cost of the simulations, each with scratch
runs of its own. The SNDR code, the model's parameters, the weighted mean, the agreement bench
and the decimator bench were found sound.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - CI took 94 to 101 minutes of its 120 on 8 cores, about 600 CPU-minutes, most of it in the
       modulator runs of the mod and agree benches, and the phase generator was about 70 % of
       each run. The same simulation ran twice across benches (mod and agree at the same corner
       and input), and the block decks of the model ran once for each agree run.
     - serious
     - The phase generator was redrawn (S2). The modulator bench runs with KLU and a 20 ns
       maximum step at reltol 1e-4, whose convergence record at the four corners keeps the
       weighted mean within 0.0005 of 0.25 ns runs, and the wake and comparator benches with a 5
       ns step, recorded against 0.25 ns runs of their own. The comparator bench is clocked by
       the generator's own p1 and cmp_rstb gates, the settling bench runs at KLU, reltol 1e-4
       and a 5 ns step, and the model solves each update on its curve's grid interval. The
       default reltol is not adopted, since the solver then let the comparator's latch drop its
       decision as p1 fell in some runs, and a bit that flips within 100 ns of its clk fall now
       fails the run. The agree bench runs only the decks that the noiseless model uses, no
       bench runs a deck twice, and the planted integ2 fault reruns the capacitor ratio bench.
       The mod and agree benches still run six of the same simulations, because the locked rows
       name both benches.
     - The design note on simulation accuracy; the README's run-time table from the CI run.
   * - S2
     - The wake latches raced by less than a nanosecond and no bench measured it: two latches
       opened 0.1 to 0.3 ns before two others shut at each clk rise, and one accepted time step
       spanned the handover.
     - serious
     - A free-running pair of non-overlapping phases, gated by en, clocks static wake flags that
       only en low clears (through the clear latch of P1 below), and a flag of its own releases the reset a gap before the first p1 (design
       note on the phase generator's timing margins).
     - phases_timing (rows gap12_min, gap12_max, gap21_min, gap21_max, p1e_lead, wake_race at
       every corner); the crossings record; en_off_on.
   * - S3
     - The model's SNDR used one noise seed, whose sequences carried 0.53 dB less in-band noise
       than nominal.
     - minor
     - Three fixed seeds, the worst printed as sndr_db, with the realised in-band noise of each
       beside the budget.
     - The model bench (row sndr).
   * - S4
     - The folded op-amp noise took the lowest density from 100 kHz to 1 MHz, optimistic where
       the density rises towards the loop's unity-gain frequency.
     - minor
     - The density of op-amp 1 is integrated through the closed loop of integrator 1 from half
       the clock rate up. At tt the folded term rose from 4.55 to 9.58 uV (design note on the
       model).
     - The model bench (row sndr).
   * - S5
     - Integrator 2's settling error and the comparator's decision delay were never set in the
       model.
     - minor
     - The settling error of integrator 2 comes from the int1_settle deck, where integrator 2
       is integrator 1's load, and the decision delay from cmp_decide. Both are printed.
     - The model bench's printout (param_settle2, param_t_decide_ns).
   * - S6
     - No row covered the vdda current with en low, and the current row left out the 10 uA
       reference without saying so.
     - minor
     - An own row, standby_current, at most 1 uA. It was first missed at ff_hot (8.0 uA), where
       the lvt output and floating PMOS of each op-amp leak. Normal-Vt switches now cut both in
       each op-amp, drawn, and the phase generator's output pull-ups, its p2 cores and the
       comparator's d buffer are hvt, so the row is met at every corner (design note on
       standby current). The README and the datasheet say that the current row counts vdda
       alone and what ibias does while en is low.
     - en_off_on (row standby_current, every corner).
   * - S7
     - Only the PMOS stack's sink of op-amp 1 was watched for headroom.
     - minor
     - ota_headroom prints Vds less Vdsat of every current source of op-amp 1, the worst as an
       own row of at least 50 mV.
     - ota_headroom (row source_headroom, every corner).
   * - S8
     - The planted third Cs2 unit was caught only by the worst-corner SNDR (84.2 dB at ss_hot).
     - minor
     - A short bench reads a1, a2 and b2 from the extracted cells, with own rows within 1 % of
       1/4, 1/4 and 1/8, and the fault is aimed at ratio_a2.
     - cap_ratios (rows ratio_a1, ratio_a2, ratio_b2, every corner); the planted fault.
   * - S9
     - Nothing defined the wake latches at power-up with en high.
     - minor
     - The wake flags are cleared by their weak keepers while vdda ramps. A run with vdda ramped
       in 10 us and en high started from reset, and its weighted mean was right from the first
       bit (design note on power-up with en high). The datasheet keeps its requirement on en.
     - ``make power-ramp``, a recorded run.
   * - S10
     - No run put the whole modulator under mismatch.
     - minor
     - ``make mismatch`` runs the modulator at tt, 0.65 and 1.15 V, 10 fixed-seed samples each
       (design note on the modulator under mismatch).
     - The recorded run.

Review of the phase generator change
------------------------------------

The phase generator was redrawn on non-overlapping phases and static wake flags (design note on
phase generator timing margins), so one reviewer who had no part in it got only the
requirements, the plan's pins, clocking and rows, the changed plan, the datasheet's wake text,
the generator's netlist and its timing bench, and hunted faults with concrete failing cases.
The runs were transients of the generator alone with estimated loads, at ss 1.62 V -40 C and
ff 1.98 V 85 C, reltol 1e-4 and a 0.1 or 0.05 ns step: the nominal wake and 8 us of running,
en low pulses of 0 to 4 ns flat time in clk high and clk low, a fine pulse sweep in the first
p1, en edges swept across the start of a clk rise at ss, and a flag held with its set stack and
its clear both on at ss, ff, sf, fs and tt. The supply ramp, slow clk edges, a stopped clk, the
fine sweeps at ff and the whole modulator were not run in that review.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - P1
     - A 0.6 ns en low pulse in the first p1 at ss_cold cleared some wake flags and not others.
       With a 0.1 ns flat time wake2, release and run stayed set and the loop carried on with no
       reset; with 0.15 ns only run stayed set and the DAC selects cycled through the reset.
     - serious
     - en low sets a clear latch that holds every flag clear for 10 to 16 ns and stops both
       clock halves, so that each set stack turns off once the flag before it is clear (design
       note on a short en low pulse).
     - Generator runs at ss_cold and ff_hot with en low pulses of 0.02 to 1 ns flat time,
       recorded in that note. phases_timing and en_off_on restart after a 200 ns pulse at every
       corner.
   * - P2
     - When en falls during p2, p1e rises 0.16 ns before p2 and p2n fall at ss_cold, so they
       overlap for about 1 ns above 10 % of vdda (0.5 ns at ff_hot). rst rises at the same time.
     - minor
     - None. It happens only as the modulator shuts down, with both integrators going into
       reset, so the charge that the overlap moves is discarded.
     - Not covered by a row.
   * - P3
     - With en crossing at the start of a clk rise at ss_cold, phase2 makes one short pulse that
       sets wake1 and phase1 follows with no gap, so wake2's input moves about 1 ns before its
       clock. The end state was clean and no output switched. With en just after that window the
       first p1 comes 2.02 periods after en, where the datasheet said 1 to 2 periods. The changed
       plan said that nothing toggles in standby, but clk's input inverter and the release
       flag's clock device do.
     - minor
     - The datasheet now gives 1 to 2 periods and a gap (the wake rows allow 1.0 to 2.03
       periods) and names what switches in standby. wake1 samples an asynchronous input by
       design, and its flag is regenerative.
     - In part. wake1_first_p1 and wake2_first_p1 check the first p1 at every corner for the
       bench's two en rises, 0.1 us before and 0.3 us after a clk rise. No bench puts en at a clk rise.

P2 and P3 were found on the generator before the clear latch of P1 and were not run again with
it. Found sound in the same review, on that generator: the gaps at ff (9.3 ns at least) and ss (15.5 to 18.5 ns), the
p1e lead (7.0 ns at ff, 11.7 ns at ss), the first p1, p2 and DAC selects after en, p1e with no
dip through reset, the bump on a waiting flag (153 mV at most, at ff) and the restart after
en low pulses of 0.3 to 4 ns flat time at both corners.

Review of the fully differential plan
-------------------------------------

The plan's section on the fully differential variant was read by one reviewer who had no part
in it, with the specification and the whole plan, by hand analysis and numpy runs of the loop
equations; no circuit was simulated in that review. The plan was fixed before the variant's
circuits were written, and none of the variant's own rows was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - The summing nodes have no DC path, and each p2 brings Cs1 (vin_cm - 0.9 V) of
       common-mode charge, so they settle at vgnd + 0.9 V - vin_cm about 15 periods after
       reset. A single-ended use (vinn at 0.9 V, vinp from 0.4 to 1.4 V) puts them at 0.25 to
       0.75 V, where op-amp 1's tail keeps 0.10 V at ss_cold and the normal-Vt summing-node and
       chopper switches about 0.04 V of overdrive.
     - serious
     - The input common mode is 0.9 V +- 0.1 V, so the summing nodes stay within 0.4 to 0.6 V.
       A wider range would need the top-plate level to track the input, a later mode.
     - fd_headroom at vin_cm = 0.8 and 1.0 V (rows fd_tail_headroom, fd_switch_overdrive)
   * - F2
     - A chopper at the op-amp outputs puts its switches in series with Ci inside both loops (a
       pole near 13 MHz at ss_cold, 20 to 25 deg of lag), and each swap moves the
       Miller-compensated outputs by y1d, about 130 ns of slewing on top of the settling. A
       settling bench that starts from reset has y1d = 0 and cannot see it.
     - serious
     - Op-amp 1 is chopped inside: the input chopper at the pair's gates, the output chopper
       between the first stage's outputs and the second stages' inputs, the Miller capacitors
       on the second-stage side.
     - fd_settle_int1 from y1d = +-0.8 V with a swap before the measured p2; fd_pm_int1
   * - F3
     - The ideal loop's quantisation noise doubles in volts with the 2 V differential full
       scale (8.6 to 9.4 uV), and kT/C at ff_hot is 9.4 uV. The total is about 14.5 uV, 90.8
       dB, near 89.7 dB with the seed spread, so a 90 dB row fails on the worst of three seeds.
     - serious
     - Budget corrected. fd_sndr is at least 88 dB. The variant gains offset and low-frequency
       noise, not SNDR.
     - fd_sndr, worst of three seeds
   * - F4
     - The modulator bench's weighted mean cannot read the offset: its quantum is 481 uV of vid,
       and offsets of 0 to 40 uV all read the same mean, so the row would pass whatever the
       chopper does.
     - serious
     - A block bench reads integrator 1's drift with every input at 0.9 V, chopped and
       unchopped, and a known 50 uV source checks its method.
     - fd_offset, fd_offset_unchopped, fd_offset_check
   * - F5
     - The rows as first planned needed 56 transistor modulator runs, at least 300 minutes of
       CPU against the variant's 100.
     - serious
     - The offset comes from the block bench, and one transistor run gives both fd_function and
       fd_agreement.
     - fd_mod; the README's run-time table
   * - F6
     - The block current budgets add to 230 uA against a 200 uA row.
     - minor
     - fd_current is at most 250 uA at tt.
     - fd_current
   * - F7
     - The switched-capacitor CMFB gets no refresh while en is low, since the clocks stop.
     - minor
     - Its capacitors are reset with rst, and wake rows cover each side and the common mode.
     - fd_wake_y1_p, _n, _cm and fd_wake_y2_p, _n, _cm
   * - F8
     - A CMFB refreshed in the gap before p2 samples the chopper's swap transient.
     - minor
     - The CMFB is refreshed by cmr in the gap before p1.
     - fd_cmr_gap, fd_cmr_pulses, fd_pm_cmfb, the wake rows
   * - F9
     - ch toggled on the clk fall races p1's fall inside a gap of 5 ns.
     - minor
     - ch and chb are derived from p1 falling, and the phase bench prints their margins.
     - fd_ch_lead, fd_ch_margin; the planted fault phasesfd_chopper_edge

Open after this work
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - K1
     - When the integrators leave reset, both op-amp outputs kick up by 0.45 to 0.9 V within
       about 10 ns and settle within the first p1. At 1.62 V y1 reaches about 1.55 V. The charge
       on Ci1 and Ci2 survives because the summing-node reset switch opens a few nanoseconds
       before the output moves.
     - serious
     - Not mended. Three remedies were simulated and none kept both the kick and the start
       error small (design note on the release kick). No row fails.
     - en_off_on prints the kick (y1_kick_mv, y2_kick_mv) at every corner with no row; the start
       rows wake_y1_start and wake_y2_start would see lost charge.
