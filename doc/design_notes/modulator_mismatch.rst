Modulator under mismatch
========================

The offset and trip rows judge op-amp 1 and the comparator alone under mismatch. This record
puts the whole modulator under mismatch, so that the spread of the weighted mean and of the
supply current can be read off the circuit that the datasheet describes.

Run
---

``make mismatch JOBS=3`` runs the modulator bench of records/abbdsm_records.toml at tt with the
kit's mismatch models, 10 fixed-seed samples at each of 0.65 V and 1.15 V. Every sample is the
bench of the mismatch_function and mismatch_current rows: the whole modulator from en low, with
integ1 and integ2 extracted and the comparator, the phase generator and the bias block from
their netlists, and the weighted mean of bits 33 to 160. The run was made at commit 6577f40.
The 20 runs took 5.9 to 7.3 minutes each on one core, 132 minutes in all, read from the file
times of each run folder.

.. list-table::
   :header-rows: 1

   * - Input
     - Weighted mean, mean of 10
     - Sigma
     - Lowest
     - Highest
     - Largest error
     - vdda current, mean of 10
     - Sigma
     - Highest
   * - 0.65 V
     - 0.24880
     - 0.00135
     - 0.24736
     - 0.25144
     - 0.00264
     - 103.6 uA
     - 4.3 uA
     - 109.2 uA
   * - 1.15 V
     - 0.74841
     - 0.00128
     - 0.74712
     - 0.75096
     - 0.00288
     - 101.0 uA
     - 4.0 uA
     - 106.4 uA

Every sample met both rows of the record (an error of at most 0.02 and a current of at most
250 uA).

Reading
-------

A sample keeps its draw at both inputs, and the two means move together (correlation 0.98).
Their difference, the gain of the transfer, is 0.49962 with a sigma of 0.00026. The spread of
the mean is therefore an input-referred offset, of sigma 1.3 mV over the 1.0 V span, which is
the sigma of op-amp 1's offset from the offset_sigma row (1.25 mV, 40 samples). The integrators
have no offset cancellation, so op-amp 1's offset reaches the input unscaled, while op-amp 2's
and the comparator's sit behind the first integrator, whose gain at DC suppresses them.

The current spreads by 4 % and also follows the sample (correlation 0.997 between the inputs).
It comes from the bias mirrors that set both op-amps' tails and output stages. The highest
sample, 109.2 uA, leaves the 250 uA limit of the specification far away.

Ten samples bound a sigma only roughly (its own spread is about 24 %). No other corner and no
other input was run under mismatch. The clear latch of the note on a short en low pulse was added
to the phase generator after this run, which was not repeated with it.
