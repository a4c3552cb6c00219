Power-up with en high
=====================

The datasheet asks for en to be held low until vdda is within 1.62 to 1.98 V, because en low is
what clears the wake sequence. The case here is a host that ties en high or lets it follow the
supply: vdda ramps from 0 V to its corner value in 10 us while en follows vdda and clk runs
at its full level from the start.

Run
---

``make power-ramp CORNER=tt`` runs the power_ramp bench of records/abbdsm_records.toml: the
whole modulator (integ1 and integ2 extracted, the other blocks from their netlists) at 1.15 V
in, vdda ramped by a PWL source, en tied to vdda through 50 ohm, the bench's settings of the
modulator bench, and the same weighted mean of the bits after the reset is released. The run
was made on the netlists of commit 2adc341. With the clear latch of the note on a short en low
pulse, ``signoff sim records/abbdsm_records.toml power_ramp --corner tt,ss_cold,ff_hot`` at
commit 1131232 gave every figure of the table below again: the flag, release and supply
figures to the digit shown and the same weighted means.

Below about 0.6 V of vdda every node of the phase generator sits near half the supply, with no
flag set. From 3 us (0.54 V) the flags and their outputs are low, since each flag's weak keeper
holds its stored node low as the strong output inverter's PMOS pulls the other node up. wake1
first sets at 5.5 us (0.99 V), wake2 at
6.1 us, wake3 at 6.6 us, the reset ends at 7.0 us (1.26 V) and the first p1 follows at 7.05 us,
so the wake sequence starts from reset and runs as it does after en rises. Both integrator outputs sit at vcm (0.90 V) from 4 us until the release.

The loop then runs while vdda climbs from 1.26 V to 1.8 V. The weighted mean of bits 33 to 160
is 0.74784 (error 0.0022, the row of the record allows 0.02), and the same weighting over bits 1
to 128 gives 0.74784 as well, so the mean is right from the first bit after the release. At tt
the modulator thus needs no en low at power-up.

The same bench was run at ss_cold and ff_hot (``signoff sim records/abbdsm_records.toml
power_ramp --corner ss_cold,ff_hot``, same netlists). At every corner no flag was set before
the clock could set it, the integrator outputs were at vcm before the release, the reset was
released once and the weighted mean was right from the first bits.

.. list-table::
   :header-rows: 1

   * - Corner
     - wake1 sets
     - Reset released
     - vdda at release
     - Mean, bits 1 to 128
     - Mean, bits 33 to 160
     - Error
   * - tt
     - 5.5 us
     - 7.0 us
     - 1.26 V
     - 0.74784
     - 0.74784
     - 0.0022
   * - ss_cold
     - 8.6 us
     - 10.0 us
     - 1.62 V
     - 0.74856
     - 0.74832
     - 0.0017
   * - ff_hot
     - 2.6 us
     - 5.0 us
     - 0.99 V
     - 0.74519
     - 0.74423
     - 0.0058

At ff_hot the phase generator works from about 0.5 V, so the loop starts at 0.99 V and runs
while the supply climbs. The errors are close to those of the modulator bench started with en
low at the same corners (0.0017, 0.0012 and 0.0055 in the convergence record of the note on
simulation accuracy).

This is a record of one ramp time at three corners, not a proof for every ramp. A ramp that
stops between 0.6 V and 1.2 V, or a supply that glitches while en is high, is not covered, and
the datasheet keeps its requirement on en.
