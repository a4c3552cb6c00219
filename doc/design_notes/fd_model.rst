Real-number model of the fully differential loop
================================================

``model/abbdsm_fd.sv`` is the fully differential loop's difference equations in SystemVerilog
real numbers, run in Icarus by ``model/tb_stream_fd.sv``. It follows the single-ended model
(``model/abbdsm.sv``, described in the design note on the model) in its timing, its wake and its charge equations,
and keeps its pins with vid in place of vin and the chop pin added. Every voltage of the loop
is differential, p minus n. With its default parameters it is the ideal loop (a1 = a2 = 1/4,
b2 = 1/8 per side, infinite gain, no offset, no noise), and a corner's parameters reach it as a
file named by ``+abbdsm_params=FILE``.

Equations
---------

Each side of each integrator is the single-ended one, and side n takes the references crossed,
so the differential DAC level is vdac = +-(vrefp - vrefn), +-1 V. The op-amp holds the summing
nodes apart by e(y), its measured differential input error at differential output y, plus an
error k that does not depend on y: op-amp 1's offset and low-frequency noise, multiplied by the
chopper's sign s. Charge is conserved across the chopper's change and p2::

    y1' + (1 + a1 + sum1 + plate1) (e1(y1') + k') = y1 + (1 + sum1) (e1(y1) + k) + a1 (vid - vdac)

    y2' + (1 + a2 + b2 + sum2 + plate2) e2(y2') = y2 + (1 + sum2) e2(y2) + a2 y1 - b2 vdac

    k = s (offset1 + n),  n' = pole n + sigma_flicker w

Here k is taken before the chopper changes state and k' after it, w is a unit white sequence,
and sum and plate are the parasitic capacitances of a summing node and of a sampling plate
over Ci, per side. The equations are solved as in the single-ended model, by bisection on the
curve's grid. The settling error then takes its share of each step back. The comparator
decides y2 against its trip point, moved by half the hysteresis away from the last decision.

The chopper's sign is +1 while chop or en is low. While both are high it changes at every clk
fall after the first p1, before p2 starts, as ch does in phasesfd. With a constant k the
unchopped loop sees (a1 + plate1) k a period, an input of about -k, while the chopped loop sees
it with alternating sign, at half the clock rate, where the sinc3 decimator has a zero.

The white noise of a sample is added to vid: kT/C of Cs1 on both sides over both phases
(4kT/Cs1 with Cs1 per side), op-amp 1's white floor over the band up to half the clock rate,
and the summing nodes' noise above half the clock rate, which the end of p2 samples and folds.

Parameters
----------

The fd_model bench (``python3 -m model.fd_bench``) runs every block deck through signoff's
header and netlist at the corner, on the schematics of integ1fd, integ2fd, cmp, phasesfd and
bias. The noiseless model of the fd_mod bench runs the same decks less fd_model_fold and the
noise sweeps.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source
   * - a1, a2, b2, sum1, plate1, sum2, plate2
     - MIM units and capacitors of the side subcircuit that integ1fd and integ2fd each place
       twice, with the wire estimates that the integrator puts on that side's nets; the unit's
       capacitance at the corner from an AC run of one unit (benches/fd_model_int1.sp).
   * - e1(y), offset1, e2(y), output swing
     - DC sweep of each integrator frozen in p2 with the chopper straight, both outputs forced
       about vcm through DC-only paths from rail to rail, the differential error inn - inp
       against outp - outn (benches/fd_model_int1.sp, benches/fd_model_int2.sp). The CMFB
       sense node takes its DC from 1 Gohm to each output. offset1 is e1 at y = 0, kept apart
       from e1 so that the chopper can move it; e2 keeps its own offset.
   * - settle1, settle2
     - fd_model_settle: integ1fd with integ2fd as its load and phasesfd clocking both with the
       chopper running, a full-scale step (vid = +-1 V against the opposite DAC level, 0.5 V)
       in the first p2, held 5 us. The share of each step still missing one p2 width after p2
       rises, the worse of the two; integrator 2 steps by its DAC charge alone, 0.125 V.
   * - t_decide_ns
     - p1_lag_ns from benches/fd_model_phases.sp (phasesfd loaded by both sides' switch gates)
       plus cmp_decide's decision time, as in the single-ended model.
   * - trip, hysteresis
     - cmp_decide, the comparator bench of the single-ended model; the fully differential loop
       uses the same comparator on y2p and y2n.
   * - sigma_ktc
     - sqrt(4kT/Cs1) with Cs1 per side as read above.
   * - sigma_band
     - op-amp 1's white floor, the lowest input noise density from 100 kHz to 1 MHz of
       fd_model_int1, over half the clock rate.
   * - sigma_flicker, flicker_pole
     - op-amp 1's input noise from 92 Hz to 2 kHz (fd_model_int1, .noise with the chopper
       straight), less the white floor's share of that band, as a first-order low-pass sequence
       with its pole at 100 Hz scaled to hold that power in the same band.
   * - sigma_fold
     - fd_model_fold: integ1fd frozen in p2 with its loop closed through its own capacitors,
       the differential noise of the summing nodes from 500 kHz to 1 GHz. It holds the p2
       switches' noise as well, a part of the p2 kT/C that sigma_ktc also holds.

SNDR
----

The fd_model bench runs the ideal loop, the noiseless model and the model with three fixed
seeds, each for 1,024 + 65,536 cycles with a coherent sine at bin 33 (503.5 Hz) and -3 dBFS of
the 2 V peak-to-peak differential full scale (0.5 V rms), chop high, and measures each with
``meas/sndr.py`` as the single-ended model bench does. fd_sndr_db is the worst seed. It also
runs seed 1 with chop low (fd_sndr_unchopped_db), where op-amp 1's offset and low-frequency
noise stay in the band.

Transistor agreement
--------------------

The fd_mod bench (``python3 -m model.fd_agree``) runs benches/fd_mod.sp at vid =
SIGNOFF_V_ID with chop high, reads bs at each clk fall after rstb rises with
``meas/bitstream.py``, and takes the triangular-weighted mean of bits 17 to 80. It runs the
noiseless model at the same vid through the same wake and weighting, and prints err_function,
the transistor mean's distance from (1 + vid/1 V)/2, and err_agree, its distance from the
model's mean.

What the model leaves out
-------------------------

What the single-ended model leaves out, and also: the chopper's own charge injection and the
settling of its swap, the common mode (the outputs' common mode, the CMFB and its refresh), the
mismatch of the two sides, the spectral shape of op-amp 1's flicker noise, and op-amp 2's and
the comparator's noise.
