Real-number model of the loop
=============================

``model/abbdsm.sv`` is the loop's difference equations in SystemVerilog real numbers, one update
a clock period, run in Icarus. It keeps the transistor modulator's pins (clk, en, vin, bs) and
its timing: bs changes just after clk rises, when the comparator decides, and both integrators
take their charge at the clk fall, when p2 starts. With its default parameters it is the ideal
loop of the plan (a1 = a2 = 1/4, b2 = 1/8, infinite gain, no offset, no noise). A corner's
parameters reach it as a file of "name value" lines, named by the plusarg
``+abbdsm_params=FILE``, so that the default instantiation stays the ideal loop.

Equations
---------

Each integrator conserves the charge on its summing node, its sampling plate and its
integrating capacitor across p2. The op-amp holds the summing node at vgnd - e(y), where e(y)
is the op-amp's measured input error at output y, so a finite and varying gain, the op-amp's
offset and its output swing all enter through one curve::

    y1' + (1 + a1 + sum1 + plate1) e1(y1') = y1 + (1 + sum1) e1(y1) + a1 (vin - vdac)

    y2' + (1 + a2 + b2 + sum2 + plate2) e2(y2') = y2 + (1 + sum2) e2(y2) + a2 (y1 - vcm) - b2 (vdac - vcm)

Here sum and plate are the parasitic capacitances of the summing node and of the sampling
plate, each over Ci. The left side rises with y' and, since e is interpolated linearly on a
uniform grid between the ends of the measured curve (the output swing), it is a straight line
between two grid points. Each update finds the grid interval that holds the right side by
bisection on the grid points, then y' on the line across it. This gives the same y' as the
48-step bisection in y' that it replaced: with the parameter files of the CI run of commit
1b254a5, the new model wrote the same bits as that run in the noiseless and seed-1 sine records
at tt, the seed-2 records at ss_cold, ss_hot and ff_hot, and the agreement runs at tt 0.65 V,
ss_cold 1.15 V and ff_hot 0.9 V, at a sixth of the CPU (8.5 s against 50 s a 66,560-cycle
record). The settling error left
at the end of p2 then takes its share of each integrator's step back. The comparator decides
y2 - vcm against its trip point, moved by half the hysteresis away from the last decision, and
bs follows the clk rise by the decision delay.

The wake follows the phase generator: four latches clocked alternately by clk, the first p1 at
the second clk rise after en, the comparator held clear through that first p1, so the first
bit after en is always 0. en low resets y1 and y2 to vcm and bs to 0.

Parameters
----------

Every parameter comes from the corner's own block simulations, run by the model bench
(``python3 -m model.bench``) through signoff's header and netlist. integ1 and integ2 are the
extracted layouts there, and cmp, phases and bias their schematics. Nothing is carried over
from another run.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source
   * - a1, a2, b2, sum1, plate1, sum2, plate2
     - MIM units and extracted capacitors of integ1 and integ2, read from the netlist; the unit's
       capacitance at the corner from an AC run of one unit (benches/model_blocks.sp). A
       capacitor from a driven input to the plate or the summing node counts with that input,
       one from the output with Ci.
   * - e1(y), e2(y), output swing
     - DC sweep of each integrator frozen in p2, out forced through a DC-only path from rail
       to rail, vgnd - inn against out (benches/model_blocks.sp); the swing is where the
       incremental gain stays above 20 dB.
   * - settle1, settling error of integrator 1
     - int1_settle: the share of each full-scale step (0.25 V) still missing one p2 width after
       p2 rises, the worse of the two; the p2 width from the phase generator run in
       benches/model_phases.sp.
   * - settle2, settling error of integrator 2
     - int1_settle, from the same run: integrator 2 is integrator 1's load there (xload_rise,
       xload_fall), and in the same p2 its output steps by its DAC charge alone, b2 (vdac - vcm)
       = +-62.5 mV, since it sampled y1 at vcm in the p1 before. The share still missing one p2
       width after p2 rises, the worse of the two, as for settle1. The bench saves out2_rise and
       out2_fall for it; no other simulation runs.
   * - trip point, hysteresis
     - cmp_decide: trip_mv and hyst_mv.
   * - t_decide_ns, delay from the clk rise to bs
     - the lag from the clk rise to p1 (p1_lag_ns, the phase generator run in
       benches/model_phases.sp) plus cmp_decide's t_decide_ns, p1 rising to d at 1 mV overdrive,
       the worse way. Where cmp_decide finds no decision the model keeps its default of 10 ns
       and the bench prints a note saying so. The delay only places bs inside the period: the
       benches read bs at the clk fall, so it moves no bit.
   * - kT/C sequence
     - 2kT/Cs1 a period, with Cs1 as read above.
   * - op-amp 1 in-band sequence
     - ota1_noise: the input noise from 92 Hz to 2 kHz, as a white sequence with that in-band
       power.
   * - op-amp 1 folded sequence
     - op-amp 1's input noise density (benches/model_blocks.sp, 1 kHz to 1 GHz, 20 points a
       decade) through the closed loop of integrator 1 in p2 at 0.9 V, ``|T/(1+T)|`` squared with
       T the loop gain that int1_loop writes (int1_loop_p2_900mv.txt, 10 kHz to 1 GHz),
       integrated from half the clock rate, 500 kHz, where the band that folds begins, to
       1 GHz. Below 500 kHz the noise does not fold; its in-band part is the in-band sequence.

The bench prints every parameter as a ``param_`` line. ngspice has no periodic noise analysis,
so both op-amp sequences are estimates from .noise. ``model/budget.py`` prints the in-band
budget from the same figures.

Before commit fe49ca3 the folded sequence was the lowest density from 100 kHz to 1 MHz times
the square root of pi/2 times the loop's unity-gain frequency, as for a white density through a
one-pole loop. The density is not white there: it rises from 23 nV/rtHz at 500 kHz to 39 nV at
5.6 MHz and 108 nV at 32 MHz at tt, as the op-amp's gain falls and its second stage's noise
shows at its input, and the closed loop keeps ``|T/(1+T)|`` near 1 up to the unity-gain frequency
(6.06 MHz). The summing node's density ``S |T/(1+T)|`` peaks at 35 nV/rtHz near 5.6 MHz and falls
to 3.5 nV at 100 MHz and 0.4 nV at 1 GHz, so little lies above the sweep. Of the power, 1 %
lies from 0.5 to 1 MHz, 40 % from 1 to 10 MHz, 55 % from 10 to 100 MHz and 4 % above. At tt
the folded sequence went from 71.9 to 151.4 uV a sample, and its in-band share from 4.55 to
9.58 uV, 6.5 dB more; at ff_hot from 79.8 to 152.0 uV a sample (5.05 to 9.61 uV in band). The
bench still prints the old figure as fold_one_pole_uv beside fold_uv, with floor_nv.

The density is op-amp 1's input-referred density with integrator 1 frozen in p2 and its
summing node held for AC by 1 F, so that the op-amp drives Ci (4.2 pF at tt) to AC ground
and 0.3 pF. In p2 it drives Ci in series with Cs1 and the summing node, about 1.2 pF, so above
about 10 MHz the open-loop sweep reads the input-referred density low (78 against 141 nV/rtHz
at 100 MHz). A scratch .noise of the summing node with the loop closed through Ci, the same
deck at tt without the 1 F, gave 197 uV a sample from 500 kHz to 1 GHz, of which 193 uV from
op-amp 1's devices, its Miller resistor and the bias block, and 38 uV from the switches (a part
of the p2 kT/C that the kT/C sequence already holds): 12.2 uV in band from the op-amp against
9.58 uV here. That check is not in the bench; by it the folded row is still 2.1 dB low at tt,
which would take the budget at tt from 86.06 to about 84.7 dB.

What the model leaves out
-------------------------

Charge injection and clock feedthrough of the switches, the switches' on-resistance and the
sampling of vin through 1 kohm, which are taken as settled. Slewing, since settling enters as
a linear share of the step; integrator 2's share is read on its DAC step alone, a quarter of
integrator 1's, and applied to every step. The op-amp's own input
capacitance in the finite-gain term, the coupling from y1 into integrator 2's summing node,
and the voltage coefficient of the MIM capacitors. The noise of op-amp 2, of the comparator and
of the references, the spectral shape of op-amp 1's flicker noise inside the band, and
integrator 1's noise sampled onto Cs2 in p1. Mismatch: the blocks run at nominal.

SNDR
----

The model bench runs the model for 1,024 + 65,536 cycles with a coherent sine at bin 33
(503.5 Hz) and -3 dBFS about vcm, and ``meas/sndr.py`` measures the last 65,536 bits mapped to
+1/-1, with a 4-term Blackman-Harris window, the tone's bins +-5 as signal and bins 6 to
2 kHz as noise and distortion. It also runs the ideal loop and the corner's model without its
noise, so that quantisation, distortion and noise can be told apart.

The noisy model runs three times, with the fixed seeds 1, 2 and 3 (the seed parameter; the
kT/C, in-band and folded sequences of seed s start from 3s + 1, 3s + 2 and 3s + 3).
sndr_seed1_db to sndr_seed3_db are printed, and sndr_db, the figure of the sndr rows, is the
worst of the three. With +abbdsm_noise=FILE the model writes the noise that it adds to each
sample, and noise_seedN_uv is that sequence's in-band rms over the measured record (the
samples taken at the clk fall before each measured bit), read under the same window in the
bins that the SNDR counts and scaled to the whole band. It compares with budget_noise_uv, the
nominal in-band rms of the three sequences, which the bench prints beside it.

The SNDR counts bins 6 to 131 less the tone's 11, 115 bins of the 131.07 up to 2 kHz, so it
sees 0.8774 of a white noise's in-band power, 0.57 dB less than the budget's rows, which count
the whole band (the quantisation row is the ideal loop measured the same way, so it needs no
such share). budget_counted_sndr_db is the budget with that share on its noise rows, the
figure that a model with nominal noise sequences should read. The review's finding (S3) that
the model read 0.4 to 0.8 dB above the budget was this share and the luck of seed 1, the only
seed then, whose sequences carry 0.65 to 0.68 dB less in-band power than nominal at tt and
ff_hot with the present sigmas.

Agreement with the transistors
------------------------------

The agree bench (``python3 -m model.agree``) runs benches/mod.sp itself at the corner and DC
input, with the corner's header and netlist in place of its cell includes and the top level
from cells/abbdsm.spice, and weighs the bitstream with ``meas/bitstream.py`` as the mod bench
does. It then runs its own block simulations for the model's parameters and the model at the
same DC level, from en low through the same wake, and weighs bits 33 to 160 after the reset is
released in the same way. err is the difference of the two weighted means. The model runs
without its noise sequences there, since the transistor run is noiseless, so the agree bench
runs only the decks of the noiseless model: model_blocks with noise1=0, which leaves out its
noise sweep, model_phases, int1_settle and cmp_decide. It prints cpu_decks_s, the CPU of those decks.

.. list-table:: Decks of each bench, each run once in one bench run
   :header-rows: 1

   * - Deck
     - What the model takes from it
     - model
     - agree
   * - model_blocks
     - MIM units, transfer curves and swing; with noise1=1 op-amp 1's noise density
     - yes, noise1=1
     - yes, noise1=0
   * - model_phases
     - p2 width, p1 lag, from the phase generator alone with its loads, so that the integrators'
       sweeps carry no phase generator
     - yes
     - yes
   * - int1_settle
     - settle1, settle2
     - yes
     - yes
   * - cmp_decide
     - trip point, hysteresis, decision time
     - yes
     - yes
   * - ota1_noise
     - op-amp 1's in-band noise
     - yes
     - no
   * - int1_loop
     - loop gain in p2 at 0.9 V, for the folded noise
     - yes
     - no
   * - benches/mod.sp
     - (the transistor modulator)
     - no
     - yes

A Corner (model/blocks.py) runs each deck at most once, and a second run of the same deck in
one bench run is an error. Nothing is shared between benches and nothing writes a cache.

Results with three seeds and the closed-loop folded noise
---------------------------------------------------------

The figures below come from ``signoff sim signoff/abbdsm.toml model --corner tt``, the same
with ``--corner ff_hot``, and ``signoff sim signoff/abbdsm.toml agree --corner tt --at
v_in=0.9``, each on its own export of commit fe49ca3 (``git archive`` and ``make layout``),
with integ1 and integ2 extracted and cmp, phases and bias on the schematic. The figures before
the change are from the same model command on an export of commit b20e96e. ff_hot is the
corner where the sndr row was lowest in the last CI run (88.3 dB, commit 1268ddf).

.. list-table:: In-band budget, uV rms, and SNDR, dB
   :header-rows: 1

   * - Corner
     - kT/C
     - Op-amp 1 in band
     - Op-amp 1 folded (one-pole estimate)
     - Quantisation
     - Noise
     - Total
     - Budget SNDR (as counted)
   * - tt
     - 5.607
     - 3.349
     - 9.576 (4.551)
     - 4.562
     - 11.591
     - 12.457
     - 86.06 (86.55)
   * - ff_hot
     - 6.524
     - 3.605
     - 9.611 (5.045)
     - 4.562
     - 12.162
     - 12.990
     - 85.70 (86.19)

.. list-table:: The model's SNDR, dB, and the realised in-band noise of each seed's sequences, uV rms
   :header-rows: 1

   * - Corner
     - Seed 1
     - Seed 2
     - Seed 3
     - sndr_db
     - Noiseless
     - Before (b20e96e, one seed)
   * - tt
     - 86.85, 10.751
     - 86.13, 12.308
     - 86.51, 11.540
     - 86.13
     - 94.56
     - 89.49, budget 88.72
   * - ff_hot
     - 86.93, 11.238
     - 86.04, 12.936
     - 86.24, 12.132
     - 86.04
     - 94.80
     - 88.31 in the CI run of 1268ddf

Noise is the root sum square of the three noise rows (budget_noise_uv), against which each
seed's realised noise compares: seed 1 carries 0.65 dB (tt) and 0.68 dB (ff_hot) less than
nominal, seed 2 0.52 and 0.53 dB more, seed 3 0.04 and 0.02 dB less. Each seed's SNDR follows
its noise about the budget as counted: at tt 0.30 dB above it with seed 1, 0.42 dB under with
seed 2 and 0.04 dB under with seed 3. The sndr figure fell by 3.4 dB at tt (89.49 to 86.13 dB)
and by 2.3 dB at ff_hot (88.31 to 86.04 dB): the folded noise doubled in band, and the worst of
three seeds replaced the one seed that read low. The sndr row (at least 84 dB) is met at both
corners with 2.0 to 2.1 dB to spare, the stretch row (90 dB) is missed by about 4 dB, and the
folded noise is now the largest in-band term at both corners, above kT/C. ss_cold and ss_hot
were not run. If the folded row is 2.1 dB low as the closed-loop check above suggests, the
budget at tt would be about 84.7 dB.

The other parameters that changed, at tt and ff_hot: settle2 is 179 and 665 ppm of the DAC step
(settle1 -11.9 and 26.3 ppm), and t_decide_ns is 14.69 and 11.25 ns (p1 lag 13.50 and 10.41 ns,
decision 1.18 and 0.84 ns). The noiseless model read 94.56 dB at tt before and after, so settle2
moves no figure there.

The agree bench at tt and 0.9 V gave mean_transistor 0.498558, mean_model 0.498798 and err
0.000240 (one bit moved by one place) after the change, the same figures as before it.

Cost
----

.. list-table:: CPU seconds, user and system, at tt
   :header-rows: 1

   * - Run
     - Before (b20e96e)
     - After (fe49ca3)
   * - one model run, the whole signoff sim command
     - 527.9
     - 615.0
   * - block decks of one agree run
     - 465.5 (five decks)
     - 446.2 (three decks)

Each pair was run at the same time on the same machine, so that both saw the same load (the
machine also ran other projects' simulations, 8 to 15 busy processes on 8 cores, which adds to
every figure; the first model run before the change, with fewer other processes, took 517.2 s,
and its block decks about 446 s from their file times). The model runs are ``/usr/bin/time`` of
the whole ``signoff sim`` command, with the netlist extraction, and the bench now prints
cpu_decks_s (its block decks) and cpu_children_s (decks and Icarus). The agree figures are the
CPU of ``Corner.parameters()`` as each commit's agree bench calls it, with the netlist of the tt
run, in a scratch script; the agree bench now prints the same figure as cpu_decks_s (462.7 s in
its own run, under more load).

The model run costs 87 s more: two more noisy Icarus runs of 66,560 cycles (about 37 s each)
and the longer noise sweep. The agree bench's block decks cost 19 s less (4 %), since the decks
that it no longer runs are cheap: ota1_noise 0.5 s, int1_loop 8 s and model_blocks' noise sweep
about 2 s, against model_blocks 157 s (each of its two DC sweeps about 55 s), int1_settle 59 s
and cmp_decide 222 s. Every deck still runs once in each bench run, and the transistor modulator
(about 800 s at tt) is the rest of an agree run.

Earlier results
---------------

These came before the three seeds and the closed-loop folded noise, with one seed and the
one-pole folded estimate. The figures below come from one run of ``signoff sim
signoff/abbdsm.toml model agree -j 4`` on a scratch copy of commit b19d07e, and from ``signoff
sim signoff/abbdsm.toml model --corner ss_hot`` on commit 9a1c723. In the first run the model
bench failed at ss_hot, where the comparator bench's decision-time part fails (see below), and
the change of commit cc61df3 that lets that part fail was copied into the scratch tree while the
run went on. The agree points at tt and at ss_cold, 0.65 V, had started before it and did not
use it. The block simulations use the extracted layouts of integ1 and integ2 and the schematics
of cmp, phases and bias. Every figure is the model's; the noise rows are .noise estimates.

.. list-table::
   :header-rows: 1

   * - Corner
     - kT/C
     - Op-amp 1 in band
     - Op-amp 1 folded
     - Quantisation
     - Total
     - Budget SNDR
     - Model SNDR
   * - tt
     - 5.61 uV
     - 3.35 uV
     - 4.55 uV
     - 4.56 uV
     - 9.18 uV
     - 88.72 dB
     - 89.53 dB
   * - ss_cold
     - 4.66 uV
     - 2.96 uV
     - 3.88 uV
     - 4.56 uV
     - 8.14 uV
     - 89.76 dB
     - 90.79 dB
   * - ss_hot
     - 5.77 uV
     - 3.51 uV
     - 4.69 uV
     - 4.56 uV
     - 9.40 uV
     - 88.50 dB
     - 89.65 dB
   * - ff_hot
     - 6.52 uV
     - 3.61 uV
     - 5.05 uV
     - 4.56 uV
     - 10.09 uV
     - 87.89 dB
     - 88.73 dB

The quantisation row is the ideal loop's error in the same record (94.79 dB). The model
without its noise gives 94.36, 95.77, 94.90 and 94.33 dB at the four corners, so the
op-amps' finite gain (59.4 dB at ff_hot to 71.0 dB at ss_cold at 0.9 V), their offsets and
the extracted capacitor ratios cost under 0.5 dB. The stretch figure of 90 dB is met at
ss_cold alone. kT/C is the largest single term at every corner.

The agree bench gave these errors, all under the specification's 0.005:

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.65 V
     - 0.9 V
     - 1.15 V
   * - tt
     - 0.00024
     - 0.00048
     - 0.00072
   * - ss_cold
     - 0.00024
     - 0.00024
     - 0.00024
   * - ss_hot
     - 0.00024
     - 0.00024
     - 0
   * - ff_hot
     - 0.00048
     - 0.00096
     - 0.00168

One bit moved by one position changes the weighted mean by 1/4160 (0.00024). At ff_hot the
transistor means sit low by up to 0.0055, and the model follows them through op-amp 1's
offset at that corner (4.3 mV at 0.9 V).

Each run of the model bench took 400 to 570 s of wall time on one core, from the file times
of its run folders. At tt the block simulations took 390 s (the comparator bench 177 s, the
block deck 151 s, the settling bench 51 s), and the Icarus runs of 66,560 cycles 1 s for the
ideal loop and 34 s with the corner's parameters, whose transfer curves are solved every
cycle. One agree point took 1,080 to 1,190 s, of which the transistor modulator took 660 to
760 s.

At ss_hot the comparator bench prints its trip point and hysteresis, but its decision-time
measure finds no falling decision at 1 mV under the falling trip point. The model then took
only the trip point and the hysteresis from that bench, so the model bench let that part fail
and kept its default decision time, which only places bs inside the period. Since commit
fe49ca3 it takes the decision time where the bench gives one, and keeps the default with a
printed note where it does not.

Planted fault
-------------

tests/faults/integ2_sampling_units.patch gives Cs2 a third unit in both integ2's schematic and
its layout script, in the place of the array's tied dummy, so that a2 becomes 3/8 against
b2 = 1/8. The model bench reads the new ratio from the extracted netlist (a2 = 0.376). In the
patched copy made by ``signoff run signoff/abbdsm.toml --only faults -j 3`` on commit 9a1c723,
with that fault alone in a scratch configuration, the model gave 83.02, 82.13, 84.54 and
82.20 dB at tt, ss_cold, ss_hot and ff_hot, and the sndr row failed. The second half of that
check, the rerun of the specification's rows on the clean copy, was stopped before it ended,
since it runs every modulator bench; the clean figures above are from the runs named there.
The fault was not run again with the closed-loop folded noise and three seeds of commit
fe49ca3, which take the clean model about 2.3 to 3.4 dB lower.

The comparator bench was changed on the main line after these runs, to read the trip points
after a forced 0 and after a forced 1. With it, on commit 60c979c, the model bench gave
89.23 dB at tt (hysteresis -1.0 mV) and 88.86 dB at ss_hot (trip point -0.39 mV), and the
decision-time part no longer failed there. ss_cold and ff_hot and the agree bench were not
run again with it.
