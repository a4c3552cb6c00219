Decimator
=========

The decimator (rtl/sinc3.sv) turns the modulator's bitstream into 16-bit words at
7.8125 kS/s. It is a sinc3 filter by 128 in the usual recursive form: three integrators run at
the 1 MHz clock, and three combs run once every 128 clocks. Full scale is 128^3 = 2^21, so the
integrators and combs are 22 bits wide and wrap modulo 2^22, which the combs undo. The word is
the comb output shifted right by 5 and clamped at 65535, in offset binary, so that
vin = 0.4 V + 1.0 V x dout/65536.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - the modulator's 1 MHz clock
   * - en
     - input
     - low resets the decimator at once, high runs it
   * - bs
     - input
     - bitstream from the modulator, which changes just after clk rises
   * - dout[15:0]
     - output
     - word, offset binary, held for 128 clocks
   * - dvalid
     - output
     - high for one clock period with each full word
   * - vddd, vssd
     - supply
     - 1.8 V, apart from the modulator's vdda and vssa

Registers
---------

.. list-table::
   :header-rows: 1

   * - Register
     - Bits
     - Clock
     - Function
   * - sync
     - 2
     - clk rising
     - reset synchroniser, cleared while en is low
   * - bit_q
     - 1
     - clk falling
     - bs, taken half a period after it changed
   * - int1, int2, int3
     - 22 each
     - clk rising
     - integrators
   * - phase
     - 7
     - clk rising
     - position in the decimation period
   * - delay1, delay2, delay3
     - 22 each
     - clk rising, phase 0
     - comb delays
   * - filled
     - 2
     - clk rising, phase 0
     - words since reset, up to 3
   * - dout
     - 16
     - clk rising, phase 0
     - output word
   * - dvalid
     - 1
     - clk rising
     - word strobe

The 161 flip-flops all have an asynchronous clear from the second stage of the synchroniser.

Timing
------

bs is registered on the falling edge of clk, half a period after the modulator changed it, so
the comparator's delay of up to about 30 ns after the rising edge costs no margin. The
integrators add on every rising edge. On the rising edges where phase is 0, the three combs are
evaluated in one step from int3 and the delay registers, and dout is loaded. Each integrator
adds its neighbour's value of the previous clock, so the word loaded at rising edge k is the
sinc3 kernel (three 128-tap boxcars convolved, 382 taps) over the bits taken at the falling
edges before rising edges k-384 to k-3.

Reset
-----

en low clears both synchroniser stages at once, and the second stage clears every other register,
so dout and dvalid are 0 within a clock-to-output delay of en falling, with or without a clock.
When en rises, the synchroniser releases the reset at the second rising edge of clk. The words
loaded at the first three phase-0 edges after that hold only part of the kernel, so dvalid
stays low for them. The first full word and the first dvalid come with the 387th rising edge
of clk after en rises, and every 128 clocks after that.

On the transistor modulator, whose first p1 after en comes at the second rising edge of clk,
the first bit that the decimator takes is the one decided in that p1.

Checks
------

The bench dec_sim (benches/dec_sim.sv, run by scripts/dec_sim.sh) drives the model
(model/abbdsm.sv, default parameters, so the ideal loop) and the decimator from one clk and en.
It stores each bit at the falling edge of clk, as the decimator does, and at every rising edge
it works out on its own whether dvalid is due and which word it should carry, by applying the
sinc3 kernel to the stored bits, shifting and clamping. Every rising edge where dvalid differs
from that, and every word that differs, counts as a mismatch. X or Z bits on dout and dvalid
are counted at every falling edge from the second one on, and in the middle of a short en low
pulse.

The input runs through these parts in one run of about 23,400 clocks:

.. list-table::
   :header-rows: 1

   * - Part
     - en
     - vin
   * - reset
     - low for 10 periods
     - 1.4 V
   * - full scale
     - high
     - 1.4 V for 12 words, which reach the clamp
   * - ramp
     - high
     - 1.4 V to 0.4 V over 120 words, then 0.4 V for 5 words
   * - short reset
     - low for 200 ns while clk is high
     -
   * - sine
     - high
     - 0.9 V +- 0.45 V at 1 kHz for 40 words
   * - long reset
     - low for 8 periods
     - 0.9 V
   * - mid scale
     - high
     - 0.9 V for 6 words

The planted fault tests/faults/sinc3_clamp.patch leaves the clamp out, so that a full-scale word
wraps to 0, and must fail the row dec_mismatches.

The flow dec_flow (scripts/dec_flow.sh, settings in flow/sinc3/) takes the RTL through the
stock ORFS flow on sky130_fd_sc_hd at a 1,000 ns clock period, with CORE_UTILIZATION 30,
OR_SEED 1, and the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners for
repair. The libraries nearest the decimator's range were chosen, since the kit has none at 1.62
or 1.98 V. The routed design is then timed by OpenROAD with one corner loaded at a time, from
the flow's extracted parasitics, with the constraints of flow/sinc3/constraint.sdc, which derate
early paths by 0.95 and late paths by 1.05. The slow figure is the worse of ss at -40 C and at
100 C, 1.60 V. Each corner's figure is the worse of setup and hold, recovery and removal
included. The routing violations are the detailed router's count.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Value
     - Reason
   * - bs input delay
     - 0 to 100 ns after clk rises
     - the comparator settles within about 30 ns
   * - en
     - false path
     - asynchronous, into the synchroniser's clears only
   * - output delay
     - 0 to 100 ns
     - a budget for the logic that reads dout and dvalid
   * - clock uncertainty
     - 1 ns setup, 0.1 ns hold
     -

Results
-------

The flow figures come from ``signoff sim signoff/abbdsm.toml dec_flow`` on this machine with
NUM_CORES 1. The bench figures come from ``signoff sim signoff/abbdsm.toml dec_sim`` in a scratch
copy of the tree, since the model is not built yet. There the model was replaced by a module of
the same ports that steps the ideal loop's equations at each rising edge of clk, which is not
part of the project. dec_sim has not yet run on the project's model.

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
     - Row
   * - words compared
     - 174, 10 of them at the clamp
     - dec_words, at least 100
   * - mismatches
     - 0
     - dec_mismatches, at most 0
   * - unknown bits on dout and dvalid
     - 0
     - dec_reset_unknown, at most 0
   * - sinc3_clamp fault
     - 10 mismatches, caught
     - dec_mismatches
   * - worst slack, slow (ss -40 C and 100 C, 1.60 V)
     - 0.360 ns, removal of the reset at int2[1], -40 C
     - dec_slack_slow, at least 0
   * - worst slack, fast (ff -40 C, 1.95 V)
     - 0.116 ns, removal of the reset at int2[1]
     - dec_slack_fast, at least 0
   * - worst hold slack
     - 0.170 ns, phase[0] at ff
     -
   * - worst setup slack
     - 398.9 ns, bs to bit_q at ss -40 C
     -
   * - detailed routing violations
     - 0
     - dec_route_violations, at most 0
   * - cells
     - 961, with 161 flip-flops, besides 435 tap cells and fill
     -
   * - core area
     - 31,881 um2 (die 33,544 um2), 35 % used
     -
   * - flow run time
     - 200 s wall, 200 s of CPU on one thread
     -

The routed netlist that the flow writes was also run once through the same bench in the same
scratch copy, with the kit's functional cell models (FUNCTIONAL, unit delay) in place of
rtl/sinc3.sv: 174 words, no mismatch and no unknown bit. No target repeats that run.

The GDS that the flow writes was not checked with the kit's DRC deck, and the layout was not
compared with the netlist. The flow's own antenna check found no violation.
