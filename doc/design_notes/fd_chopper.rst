Op-amp 1 chopper
================

Op-amp 1 of abbdsm_fd is chopped inside. The input chopper sits at the input pair's gates and
the output chopper between the first stage's loads and the second stages' gates, so no chopper
switch is in series with Ci1 and the Miller capacitors never change side. A third chopper,
driven with the output chopper, swaps the class-AB stages' top sources and bottom sinks between
the two sides. Op-amp 2 is the same cell with ch tied high and chb low.

Edges
-----

phasesfd clocks a toggle flip-flop from p1 delayed through two long-channel inverters, so ch
and chb change once a period in the gap between p1 falling and p2 rising (design note on the
differential phase generator timing). Integrator 1's input sample on Cs1 and integrator 2's
sample of y1 on Cs2 are both taken before the swap, at p1e falling, so integrator 2 sees op-amp
1's offset only as a square wave at half the clock rate. cmr, the CMFB refresh, is a pulse in
the other gap, after p2 falls and before p1e rises, so the refresh never samples the swap.

EDGES_TABLE

Residual offset
---------------

otafd chops its first stage. The input chopper sits at the pair's gates and the output chopper
between the first-stage loads and the second-stage gates, so the pair and the loads are
modulated and their offset is averaged over two periods. An error that enters past the output
chopper is not modulated. A current into a second-stage gate is read at the input as the current
that the first stage must supply, and a gate-voltage error of the second stage is divided by the
first stage's gain.

The first 20-sample mismatch run of fd_offset at tt (``signoff sim signoff/abbdsm_fd.toml
fd_offset --corner tt --at check_uv=50``, schematic) gave a chopped sigma of 727 uV and 1894 uV
with chop low, against the row's 20 uV.

Sensitivities were taken from nominal runs of a copy of the fd_offset deck with one DC source
added in op-amp 1 of integ1fd and no mismatch. A voltage source is in series with the gate of the
named device (side p), and a current source drives the named node. Every figure in this part
comes from the schematic.

.. list-table::
   :header-rows: 1

   * - Source
     - Chopped
     - Chop low
   * - none
     - 0.001 uV
     - 0.002 uV
   * - 10 nA into gatenp
     - 150.7 uV
     - 76.4 uV
   * - 10 nA into gatepp
     - 157.0 uV
     - 79.3 uV
   * - 10 nA into da
     - 0.0 uV
     - -76.3 uV
   * - 2 mV, input pair (ga side)
     - 0.26 uV
     - 2038 uV
   * - 2 mV, first-stage loads (da side)
     - 0.10 uV
     - 1339 uV
   * - 5 mV, xmnp
     - 119.4 uV
     - 56.2 uV
   * - 5 mV, xmpp
     - 74.9 uV
     - 34.2 uV
   * - 5 mV, xmfnp
     - -55.3 uV
     - -24.6 uV
   * - 5 mV, xmfpp
     - 64.3 uV
     - 29.2 uV
   * - 5 mV, xmnrepp
     - 57.9 uV
     - 25.5 uV
   * - 5 mV, xmprepp
     - -58.9 uV
     - -26.8 uV
   * - 20 mV, input chopper switch xcia
     - 28.4 uV
     - -0.1 uV
   * - 5 mV, top source xmtopp
     - -1847 uV
     - -927 uV
   * - 10 mV, cmfb error pair (xme1)
     - 0.0 uV
     - 0.001 uV

The pair and the loads are suppressed by more than 5000, and the cmfb does not reach the
differential offset. Every source past the output chopper reads about twice as large chopped as
with chop low. Part of that comes from the input chopper, which moves the pair's gate
capacitance (0.48 pF a side at tt) between the two summing nodes once a period, so that a steady
differential voltage at the op-amp inputs pumps charge into Ci beside the charge that Cs1 takes.
That accounts for a factor of about 1.5, and the rest was not traced.

The kit's mismatch model varies the threshold only, with sigma Avt/sqrt(WL) per device (5.456
mV um for nfet_01v8_lvt, 10.89 mV um for pfet_01v8_lvt, 5.856 mV um for pfet_01v8, 3.356 mV um
for nfet_01v8). With the sensitivities above, the contributors to the chopped sigma are:

.. list-table::
   :header-rows: 1

   * - Contributor
     - Chopped sigma, differential
   * - class-AB top sources and bottom sinks, their current difference
     - 591 uV
   * - class-AB stacks (floating pairs and replicas, six devices a side)
     - 383 uV
   * - output devices (xmnp, xmpp)
     - 132 uV
   * - input chopper charge injection (four switches)
     - 14 uV
   * - input pair, loads, cmfb
     - under 1 uV

The class-AB current difference takes gm from the fd_offset deck at 5 us, running chopped (23.9 uS
for the top source and 23.2 uS for the bottom sink at 2.5 uA, so 1.1 % of the current a side).
The stack and output device figures take the sensitivity of xmnrepp and xmprepp for the other
device of each replica stack, which was not run on its own. Together the contributors come to
717 uV, against the 727 uV measured.

The top sources and bottom sinks are crossed by a chopper of their own, driven by ch and chb with
the output chopper, so that their current difference changes side with the first stage's and
is modulated with it. With 5 mV in series with the gate of xmtopp, the nominal chopped offset
fell from -1847 uV to 0.38 uV, and the reading with chop low stayed at -933 uV. The 20-sample
run of fd_offset at tt with this change gave a chopped sigma of 414 uV and 2483 uV with chop
low (the new devices reorder the mismatch draws, so every sample is another draw), and 50.71 uV
for the check source. The remaining 414 uV agrees with the 405 uV estimated for the stacks and
output devices. The loop rows at tt moved by less than 0.2 degree (fd_pm_int1 96.3, fd_pm_int2
90.6, fd_pm_cmfb 80.4 degrees) and the op-amp currents by less than 0.1 uA.

The stacks and the output devices set the second-stage gate levels, and reach the input through
the first stage's gain, about 60 (gm 134 uS against an output conductance of 2.2 uS a side).
Device area alone cannot close the gap to 20 uV, since a factor of 20 in sigma needs 400 times
the area at L = 0.35 um. The row needs a first-stage gain about 40 times higher (a cascoded
first stage), and then the input chopper's charge injection mismatch, 14 uV, must be reduced as
well. Neither has been tried.
