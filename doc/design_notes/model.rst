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
plate, each over Ci. The left side rises with y', so each update is solved by bisection
between the ends of the measured curve, which are the output swing. The settling error left
at the end of p2 then takes its share of the step back. The comparator decides y2 - vcm against its trip point,
moved by half the hysteresis away from the last decision.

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
   * - settling error of integrator 1
     - int1_settle: the share of each full-scale step still missing one p2 width after p2
       rises, the worse of the two; the p2 width from the phase generator run in
       benches/model_blocks.sp.
   * - trip point, hysteresis
     - cmp_decide: trip_mv and hyst_mv. Its decision time is not used, and bs changes 10 ns
       after clk rises.
   * - kT/C sequence
     - 2kT/Cs1 a period, with Cs1 as read above.
   * - op-amp 1 in-band sequence
     - ota1_noise: the input noise from 92 Hz to 2 kHz, as a white sequence with that in-band
       power.
   * - op-amp 1 folded sequence
     - the lowest input noise density from 100 kHz to 1 MHz of op-amp 1 alone
       (benches/model_blocks.sp), integrated over a noise bandwidth of pi/2 times the loop's
       unity-gain frequency in p2 at 0.9 V (int1_loop).

ngspice has no periodic noise analysis, so both op-amp sequences are estimates from .noise,
and the folded one assumes a one-pole closed loop. ``model/budget.py`` prints the in-band
budget from the same figures.

What the model leaves out
-------------------------

Charge injection and clock feedthrough of the switches, the switches' on-resistance and the
sampling of vin through 1 kohm, which are taken as settled. Slewing, since settling enters as
a linear share of the step, and the settling of integrator 2. The op-amp's own input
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

Agreement with the transistors
------------------------------

The agree bench (``python3 -m model.agree``) runs benches/mod.sp itself at the corner and DC
input, with the corner's header and netlist in place of its cell includes and the top level
from cells/abbdsm.spice, and weighs the bitstream with ``meas/bitstream.py`` as the mod bench
does. It then runs its own block simulations for the model's parameters and the model at the
same DC level, from en low through the same wake, and weighs bits 33 to 160 after the reset is
released in the same way. err is the difference of the two weighted means. The model runs
without its noise sequences there, since the transistor run is noiseless.

Results
-------

The figures below come from one run of ``signoff sim signoff/abbdsm.toml model agree -j 4`` on
a scratch copy of commit b19d07e, and from ``signoff sim signoff/abbdsm.toml model --corner
ss_hot`` on commit 9a1c723. In the first run the model bench failed at ss_hot, where the
comparator bench's decision-time part fails (see below), and the change of commit cc61df3
that lets that part fail was copied into the scratch tree while the run went on. The agree
points at tt and at ss_cold, 0.65 V, had started before it and did not use it. The block
simulations use the extracted layouts of integ1 and integ2 and the schematics of cmp, phases
and bias. Every figure is the model's; the noise rows are .noise estimates.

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
measure finds no falling decision at 1 mV under the falling trip point. The model takes only
the trip point and the hysteresis from that bench, so the model bench lets that part fail and
keeps its default decision time, which only places bs inside the period.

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

The comparator bench was changed on the main line after these runs, to read the trip points
after a forced 0 and after a forced 1. With it, on commit 60c979c, the model bench gave
89.23 dB at tt (hysteresis -1.0 mV) and 88.86 dB at ss_hot (trip point -0.39 mV), and the
decision-time part no longer failed there. ss_cold and ff_hot and the agree bench were not
run again with it.
