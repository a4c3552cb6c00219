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

In the CI run of commit 206d0a3 (fd_phases, schematic, the generator loaded with the gate
loads of both sides), ch and chb changed at least 4.45 ns after p1 fell and at least 5.62 ns
before p2, p2p or p2n rose, both at ff_hot, and cmr cleared p2's fall and the rise of p1e and
p1 by at least 2.36 ns (ff_hot). Every period at every corner had one ch edge and one cmr
pulse, and ch did not move while chop was low or rst high. At ss_hot, the slowest corner, the
same margins were 9.33, 9.86 and 4.85 ns.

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
is modulated with it. Its switches are normal-Vt devices of W = 1 um and L = 0.15 um, PMOS at
the PMOS gates (near 1.4 V at tt) and NMOS at the NMOS gates (near 0.57 V), each in series with
a current source. On a scratch copy of the cell with lvt PMOS switches in place of the
normal-Vt ones, 5 mV in series with the gate of xmtopp moved the nominal chopped offset from
-1847 uV to 0.38 uV, while the reading with chop low stayed at -933 uV, and a 20-sample run of
fd_offset at tt gave a chopped sigma of 414 uV (2483 uV with chop low; the added devices
reorder the mismatch draws, so every sample is another draw). That agrees with the 405 uV
estimated above for the stacks and the output devices. A DC estimate on otafd alone (operating
points of 12 mismatch seeds, each solved with the chopper straight and crossed, the residual
taken as the mean of the two input offsets) gave 315 uV rms before this chopper and 179 uV
after it, about half of what the bench reads, in line with the factor of two above.

With the cell as it stands (normal-Vt source and sink switches, the wake and noise changes of
the design notes on the output common mode at the first sample after reset and on the folded
noise of the differential op-amp 1), the CI run of commit 206d0a3 read a chopped sigma of
348.6 uV over the 20 fixed-seed samples at tt and 2029 uV with chop low, and 50.785 uV for the
50 uV check source on the nominal circuit. Chopping therefore cuts integrator 1's offset by a
factor of 5.8 only.

The stacks and the output devices set the second-stage gate levels, and reach the input through
the first stage's gain, about 60 (gm 134 uS against an output conductance of 2.2 uS a side).
Device area alone cannot close the gap to 20 uV, since a factor of 20 in sigma needs 400 times
the area at L = 0.35 um. Loads at L = 4 um raise the first stage's gain to 74 and gave 135 uV
rms in the DC estimate, at a common-mode loop margin of 67.8 degrees at tt and 63.3 at ff_hot,
and were not adopted. The row needs a first-stage gain about 40 times higher, which a cascode
on the loads alone cannot give, since the input pair's own output resistance then limits the
gain to about 140. A cascoded pair as well, or a third gain stage inside the choppers, is the
likely way, and then the input chopper's charge injection mismatch, 14 uV, must be reduced as
well. Neither has been tried, so fd_offset stays open.

In-band noise
-------------

The model multiplies op-amp 1's offset and its low-frequency noise by the chopper's sign, so
with chop high both move to half the clock rate, where the sinc3 decimator has a zero (design
note on the model of the fully differential loop). In the CI run of commit 206d0a3 the fd_model
bench gave, for noise seed 1, which was the worst of the three seeds at every corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - Chopped
     - Chop low
   * - tt
     - 89.34 dB
     - 88.10 dB
   * - ss_cold
     - 89.55 dB
     - 89.36 dB
   * - ss_hot
     - 88.64 dB
     - 87.84 dB
   * - ff_hot
     - 88.42 dB
     - 87.16 dB

The chopper gains 0.2 to 1.3 dB of SNDR. The gain is small because op-amp 1's in-band flicker
is small against the noise that does not depend on the chopper: the white noise above half the
clock rate that the end of p2 folds into the band (148.8 uV a sample at tt, about 9.4 uV in
the band) and kT/C (128.8 uV a sample at tt). The model holds no offset on the schematic, so
the chopper's effect on offset shows only in the block bench above. These are figures of the
model, with parameters from block benches on the schematic at each corner.
