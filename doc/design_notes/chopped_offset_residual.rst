Chopped offset residual of op-amp 1
===================================

The choppers of otafd sit at the input pair's gates and between the first-stage loads and the
second-stage gates, so they modulate the offset of the input pair and the loads. Whatever sits
on the second-stage side is not modulated and stays as offset at the input pins, divided by the
first stage's gain. In the first cut this residual was 315 uV rms, against 1.49 mV rms
unchopped, where the plan asks for a chopped sigma of 20 uV.

The figures are from DC operating points of otafd alone on the schematic at tt, ib = 5 uA,
outputs held at vcm by a DC-only path from each output to its input, with the kit's mismatch
models on for seeds 1 to 12. Each seed is solved with the chopper straight and crossed, and the
residual is the mean of the two input offsets. No project bench runs this yet.

Cause
-----

Two error sources are outside the choppers.

* The floating pairs' source (top, from ib) and sink (bottom, from nbias) of each side feed the
  second-stage gates. Their difference current must come from the first stage, and this took
  most of the first cut's residual.
* The second stages' own offset (output devices, floating pairs, replica stacks), about 10 mV
  rms between the two second-stage NMOS gates, is divided by the first stage's gain. That gain
  is 57 (35 dB), set by the input pair's and the loads' output resistance.

Fix
---

A third chopper swaps the two sources and the two sinks between the sides with ch (PMOS
switches at the PMOS gates, NMOS switches at the NMOS gates, each in series with a current
source). The residual fell to 179 uV rms. The loop margins did not move (fd_int1_loop 96.4
degrees, fd_cmfb_loop 80.4 degrees at tt).

Open
----

The remaining 179 uV rms is the second stages' offset over the first stage's gain, and is still
about nine times the target. Loads at L = 4 um raise the first stage's gain to 74 and give
135 uV rms (1.09 mV unchopped), at a common-mode loop margin of 67.8 degrees at tt and 63.3 at
ff_hot, so they are not yet adopted. The target needs a first-stage gain near 500 or a second
stage several times better matched. The input pair's own output resistance limits a load-side
cascode to a gain of about 140, so a cascoded pair as well, or a third gain stage inside the
choppers, is the likely way. Charge injection of the three choppers is not included.
