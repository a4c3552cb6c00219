abbdsm datasheet
================

abbdsm is a second-order, single-bit switched-capacitor delta-sigma modulator for the
housekeeping ADC of a SKY130 power-management chip, built from sky130A 1.8 V devices. It
converts a single-ended input of 0.4 to 1.4 V into a 1-bit stream at a 1 MHz clock, whose
density is (vin - 0.4 V)/1.0 V, and is designed for 84 dB SNDR in a 2 kHz band. A sinc3
decimator by 128 turns the stream into 16-bit words at 7.8125 kS/s.

Two integrators with MIM capacitors and transmission-gate switches sample the input against
0.9 V onto a 0.5 V virtual ground, which keeps the op-amps' PMOS input pairs saturated at the slow
and cold corner. A resistor-loaded preamplifier and a StrongARM comparator with an SR latch
decide the bit at each rising edge of clk, and a phase generator makes the non-overlapping phases and the DAC selects from clk and the
bit.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - vdda, vssa
     - supply
     - 1.62 to 1.98 V
     - the modulator: analog blocks, clock phases, comparator latch
   * - vin
     - input
     - 0.4 to 1.4 V
     - signal input, driven through 1 kohm
   * - vrefp, vrefn
     - input
     - 1.4 V, 0.4 V
     - DAC levels
   * - vcm
     - input
     - 0.9 V
     - comparator threshold, reference of integrator 2, reset level of both integrator outputs
   * - vgnd
     - input
     - 0.5 V
     - op-amp virtual ground and bottom-plate sampling level
   * - ibias
     - input
     - 10 uA
     - bias current sourced into an NMOS diode, 0 to 0.9 V compliance, tied to vssa while en
       is low
   * - clk
     - input
     - 1 MHz, 50 %, 5 ns edges
     - p1 while clk is high, p2 while it is low
   * - en
     - input
     - vdda logic
     - low: op-amps and bias off, clocks stopped, integrators in reset, bs low
   * - bs
     - output
     - vdda logic
     - bitstream, changes just after clk rises, read at the falling edge of clk
   * - vddd, vssd
     - supply
     - 1.8 V
     - decimator
   * - dout[15:0]
     - output
     - vddd logic
     - decimator word, offset binary, vin = 0.4 V + 1.0 V x dout/65536
   * - dvalid
     - output
     - vddd logic
     - decimator word valid, at 7.8125 kS/s

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - vdda
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - vin, stream density
     - 0.4 to 1.4 V
   * - vin, full SNDR
     - 0.45 to 1.35 V
   * - Clock
     - 1 MHz, 50 % duty cycle, 5 ns edges
   * - Reference sources
     - 50 ohm

Every figure of this datasheet is given at four corners of process, supply, temperature and
passives.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdda
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
     - high
   * - ss_hot
     - ss
     - 1.62 V
     - 85 C
     - high
   * - ff_hot
     - ff
     - 1.98 V
     - 85 C
     - low

Operation
---------

Both integrators are non-inverting and delaying. With vdac at 1.4 V when the bit d is 1 and at
0.4 V otherwise, the loop is::

    y1[n+1] = y1[n] + (vin[n] - vdac[n])/4
    y2[n+1] = y2[n] + (y1[n] - vcm)/4 - (vdac[n] - vcm)/8
    d[n]    = y2[n] > vcm

which gives a noise transfer function of (1 - z^-1)^2. Integrator 1 samples vin on Cs1 in p1 and
takes vdac through the same capacitor in p2. Integrator 2 samples y1 against vcm on Cs2 in p1
and takes the DAC level through its own Cd2 in p2. The mean of y1 follows the input at half
slope about 0.9 V, and y2 sits about 0.9 V.

clk rising ends p2, and after a gap p1e and p1 rise. The comparator evaluates on p1 rising, and
bs follows the decision. clk falling ends p1e first and then p1, and after a gap p2 rises with
p2p or p2n, the DAC select of the bit.

While en is low, each summing node is tied to vgnd and each integrator output to vcm with the
op-amps off, and the phase generator's clock halves are held, so that only its clk input
stage and the gates that it drives switch. After en rises, the integrators stay in reset until the second rising edge of
clk, so that the op-amps wake with their summing nodes held. The reset ends at that edge, a gap before the first p1, and
the comparator stays clear through the first p1, so the first bit after en is always 0.

en low sets a clear latch in the phase generator, which clears every wake flag and holds them
clear for 10.3 ns at ff_hot to 16.2 ns at ss_cold, and the whole sequence starts again once en is high. A pulse on en too short to set the latch is ignored,
and no pulse leaves the sequence part cleared. An en edge close to a clk edge may be counted at
that edge or at the next one, so the first p1 comes 1 to 2 periods and a gap after en rises.
en must be held low until vdda is within its range.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
   * - integ1
     - Cs1 = 1 pF and Ci1 = 4 pF of sky130_fd_pr__cap_mim_m3_1 units, lvt transmission gates
       on the driven side, normal-Vt switches on the summing node, op-amp 1
   * - integ2
     - Cs2 = 0.25 pF, Cd2 = 0.125 pF and Ci2 = 1 pF, the same switch plan, op-amp 2
   * - op-amp
     - two-stage Miller: PMOS input pair (pfet_01v8_lvt, 4 x 20/2 um a side) on a long-channel
       NMOS mirror, class-AB common-source output (nfet_01v8_lvt and pfet_01v8_lvt, L = 0.35 um)
       set by a floating control pair and diode-connected replica stacks, 30 x 30 um MIM Miller
       capacitor with a high-resistance poly nulling resistor. While en is low, a normal-Vt
       header (20/0.15 um) cuts the output PMOS from vdda and a normal-Vt switch cuts the
       floating PMOS.
   * - cmp
     - preamplifier (nfet_01v8_lvt pair, 8/1 um, with res_high_po loads of about 270 kohm and
       a tail of about 90 kohm, about 4 uA, gain about 10), StrongARM comparator (NMOS pair) and
       NAND SR latch. cmp_rstb clears the latch and turns the preamplifier off. db is not a
       valid complement of d before the first decision, and only d is used.
   * - phases
     - non-overlapping p1 and p2 from a free-running pair of phases with long-channel delay
       inverters, early p1e, DAC selects p2p and p2n, all with complements, and the wake
       sequence from en in static flags, which a clear latch set by en low clears. cmp_rstb is
       low while en is low and rises in the first p2, so the first bit after en is 0. The
       output drivers' pull-ups and the p2 cores' pull-up stacks are pfet_01v8_hvt, which keeps
       their leakage low while en is low.
   * - bias
     - NMOS diode at ibias, mirrors of 5 uA to op-amp 1 and 2.5 uA to op-amp 2, cut by en

Performance
-----------

The table below gives every row of the specification and the project's own rows, with the
figure at each corner. The view says which netlist each figure comes from. integ1 and integ2 are
simulated from their drawn layouts, extracted with capacitance only. cmp, phases and bias are not
drawn, and are simulated from their netlists with junction areas and estimated wire loads. Rows
with no figure in the run are marked as not measured.

.. include:: datasheet_table.rst

The drive ratios (peak_source and peak_sink) divide the peak output current of op-amp 1 by the
whole supply current of op-amp 1 at rest, 59 uA at tt, and not by the quiescent current of the
output stage alone, which is about 24 uA. They are therefore the harder figures.

ngspice has no periodic noise analysis, and its devices are silent in transient, so the noise
of the clocked circuit is an estimate from .noise. noise_ota1 is the input-referred noise of
op-amp 1 from 92 Hz to 2 kHz, from a .noise analysis of integ1 frozen in p2 with out held at
0.9 V by a DC-only path, with op-amp 1's inverting input held for AC, so that the figure is the
op-amp's own noise with that of the bias block, which gives ib.

source_headroom is the least Vds less Vdsat over the current sources of op-amp 1: the tail, the
mirror load's output side, the class-AB top source and bottom sink, and the sources and sink
that bias the replica stacks. Both values are read from each device at the operating point of
integ1 frozen in p1 with out held at 0.9 V. The extracted devices are found by the nets that
they connect, since extraction renumbers them. ratio_a1, ratio_a2 and ratio_b2 are the
capacitor ratios of the extracted integrators. Each capacitor counts its MIM units at the
corner's unit capacitance and the extracted wiring between the same nets.

.. figure:: weighted_mean.png

   Triangular-weighted mean of the bitstream against DC input, on transistors at tt (integrators
   extracted, cmp, phases and bias from their netlists), at the five inputs of function_tt. Made
   by ``doc/plots/weighted_mean.py`` from the mod bench's runs in the CI run of commit b5d8f7c.
   The largest error from (vin - 0.4 V)/1.0 V is 0.0022, at 1.15 V.

.. figure:: int1_loop.png

   Loop gain and phase of integrator 1, extracted, at tt, frozen in p2 with out at 0.9 V and
   loaded by integrator 2. Made by ``doc/plots/int1_loop.py`` from the int1_loop run at tt in
   the CI run of commit b5d8f7c. The margin here is 70.6 deg. pm_int1 takes the worst of six
   cases (p1 and p2, out at 0.5, 0.9 and 1.33 V), 70.5 deg at tt.

.. figure:: int1_settle.png

   Settling of integrator 1, extracted, at tt, run by the phases block from its 0.9 V reset: a
   rising step (vin 1.4 V, d = 0) and a falling one (vin 0.4 V, d = 1). The error is taken from
   the output 5 us into a held p2. Made by ``doc/plots/int1_settle.py`` from the int1_settle
   run at tt in the CI run of commit b5d8f7c.

Supply current
--------------

The current row is the mean current from vdda with en high, at tt and three DC inputs. It
counts vdda alone. The 10 uA reference that the bench sources into ibias flows through the
bias block's NMOS diode to vssa and is not part of it, so the reference source adds its own
10 uA to the modulator's consumption.

While en is low, the op-amps and the bias mirrors are off, the phases are stopped and the
integrators are held in reset. An NMOS switch in the bias block (2/0.15 um) ties ibias to vssa,
so the reference current still flows into the pin and on to vssa with the pin a few millivolts
above vssa, and the mirrors carry no current. The reference source may stay on through standby.

standby_current is the mean vdda current while en is low and clk runs, over half a clk period
centred on a clk fall (0.25 to 0.75 us of the en_off_on bench). The window holds one clock edge
and equal times at both clock levels. The figures below come from the en_off_on bench in the
CI run of commit b5d8f7c (the whole modulator on transistors, integ1 and integ2 extracted, cmp,
phases and bias from their netlists).

.. list-table::
   :header-rows: 1

   * - Corner
     - vdda current, en low
     - ibias pin, en low
   * - tt
     - 0.050 uA
     - 3.9 mV
   * - ss_cold
     - 0.020 uA
     - 3.9 mV
   * - ss_hot
     - 0.038 uA
     - 5.8 mV
   * - ff_hot
     - 0.593 uA
     - 3.8 mV

The standby_current row allows at most 1 uA. While en is low, a normal-Vt header cuts each
op-amp's lvt output PMOS from vdda and a normal-Vt switch cuts its floating PMOS, so neither lvt
device has the supply across it, and each op-amp draws about 0.07 uA at ff_hot. The phase
generator's output pull-ups and p2 cores and the comparator's d buffer, which sit off with the
supply across them, are hvt. The rest of the ff_hot figure is the leakage of the phase
generator's other normal-Vt gates (0.26 to 0.35 uA in a schematic scratch deck) and the clk fall inside the window (see the
design note on standby current).

Signal to noise and distortion
------------------------------

The SNDR is a figure of the model, model/abbdsm.sv, whose parameters come from block
simulations at each corner: the capacitor ratios and parasitic capacitances read from the
extracted integrators, each op-amp's input error against its output over the whole swing, the
settling error of integrator 1, the comparator's trip point and hysteresis, and kT/C and op-amp 1
noise as seeded sequences. The op-amp noise is an estimate from .noise, in band from op-amp 1's
noise bench, and folded from op-amp 1's density through integrator 1's closed loop, integrated
from 500 kHz, where the band that folds begins. The input is a coherent sine of
-3 dBFS near 500 Hz, and the record is 2^16 bits after 1,024. The bits are mapped to +1 and -1
under a 4-term Blackman-Harris window, the tone takes its bin and five bins either side, and
noise and distortion are summed from bin 6 to 2 kHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - kT/C
     - op-amp 1, in band
     - op-amp 1, folded
     - quantisation
     - budget total
     - budget SNDR
     - realised noise, three seeds
     - model SNDR, worst seed
   * - tt
     - 5.61 uV
     - 3.35 uV
     - 9.53 uV
     - 4.56 uV
     - 12.42 uV
     - 86.1 dB
     - 10.72 to 12.27 uV
     - 86.3 dB
   * - ss_cold
     - 4.66 uV
     - 2.96 uV
     - 8.53 uV
     - 4.56 uV
     - 11.13 uV
     - 87.0 dB
     - 9.44 to 10.78 uV
     - 87.3 dB
   * - ss_hot
     - 5.77 uV
     - 3.51 uV
     - 10.29 uV
     - 4.56 uV
     - 13.13 uV
     - 85.6 dB
     - 11.43 to 13.06 uV
     - 85.8 dB
   * - ff_hot
     - 6.52 uV
     - 3.60 uV
     - 9.51 uV
     - 4.56 uV
     - 12.91 uV
     - 85.8 dB
     - 11.16 to 12.85 uV
     - 85.8 dB

The budget columns are the in-band error at the input, printed by the model bench from the
corner's capacitors and .noise figures and the ideal loop's quantisation noise (model/budget.py).
The realised noise is the in-band rms of the three seeds' noise records at the input, against
the budget's noise without quantisation. 84 dB allows 15.8 uV. The worst corner, ff_hot, gives
85.8 dB against the specification's 84 dB, with ss_hot 0.03 dB above it, and the 90 dB stretch
figure is met at no corner. Op-amp 1's folded noise is the largest term. Without its noise
sequences the model gives 94.4 to 96.0 dB, and the ideal loop 94.8 dB. The figures come from the
model bench in the CI run of commit b5d8f7c.

.. figure:: spectrum.png

   Output spectrum of the model at ff_hot, the worst corner, with its worst noise seed, -3 dBFS
   near 500 Hz, 2^16 bits under a 4-term Blackman-Harris window, in dB against a full-scale sine.
   Made by ``doc/plots/spectrum.py`` from the model bench's bitstream of the CI run of commit
   b5d8f7c.

Model and transistors
---------------------

At each corner and at 0.65, 0.9 and 1.15 V DC, the transistor modulator (the mod bench's deck)
and the model with that corner's parameters run from en low through the same wake. Both are
weighted as the mod bench weighs them, a triangular-weighted mean of bits 33 to 160, and the
agree bench prints the difference of the two means. The model runs without its noise
sequences here, because the transistor run is noiseless.

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.65 V
     - 0.9 V
     - 1.15 V
   * - tt
     - 0.00024
     - 0
     - 0.00072
   * - ss_cold
     - 0.00024
     - 0.00024
     - 0.00024
   * - ss_hot
     - 0
     - 0.00024
     - 0.00024
   * - ff_hot
     - 0.00024
     - 0.00072
     - 0.00072

The specification allows 0.005 at each point. The figures come from the agree bench in the CI
run of commit b5d8f7c. The triangular weights add up to 4160, so a weighted mean moves in steps
of 0.00024 (a bit at the middle of the window weighs 0.0154), and every point differs by at most
three such steps. Op-amp 1's offset at ff_hot is 4.4 mV, which the model takes from its
transfer curve.

DC transfer
-----------

.. figure:: dc_transfer.png

   DC transfer of the model and the decimator at tt, and its integral nonlinearity against the
   best straight line from 0.45 to 1.35 V, in LSB of 16 bits. Each point is the mean of 16
   words after 4, at 101 inputs from 0.4 to 1.4 V. Made by ``make dc-transfer`` at commit
   6af4509 (the model's parameters from its bench at tt, extracted integrators). The INL is at
   most 0.18 LSB, the gain 0.99978, and the offset about -86 LSB (-1.3 mV), from op-amp 1's
   offset. At 0.4 V the word clamps at 0, and at 1.4 V it is 9 LSB under the line. The model
   leaves out switch charge injection, slewing and integrator 2's settling, so this curve shows
   the loop and the decimator, not every nonlinearity of the transistors.

Decimator
---------

The sinc3 decimator (rtl/sinc3.sv) is described in doc/decimator.rst. Its self-checking bench
runs it in Icarus on the model's stream with default parameters and compares every word with
its own reference arithmetic. The flow takes it through the stock OpenROAD flow on
sky130_fd_sc_hd at 1 MHz and times the routed layout at a slow and a fast corner with a 5 %
derate.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Row and limit
   * - words compared
     - 174
     - dec_words, at least 100
   * - words that differ from the reference
     - 0
     - dec_mismatches, at most 0
   * - unknown bits on dout and dvalid after reset
     - 0
     - dec_reset_unknown, at most 0
   * - worst slack, slow corner
     - 0.3605 ns
     - dec_slack_slow, at least 0
   * - worst slack, fast corner
     - 0.1159 ns
     - dec_slack_fast, at least 0
   * - detailed-routing violations
     - 0
     - dec_route_violations, at most 0

The figures come from the dec_sim and dec_flow benches in the CI run of commit b5d8f7c. The
kit has no Liberty file of the cells at 1.62 V or 1.98 V, so the slow corner is ss at 1.60 V
(-40 C and 100 C) and the fast corner ff at 1.95 V and -40 C, the nearest that it has. The
flow placed 961 cells, 161 of them flip-flops.

Area
----

integ1 and integ2 are drawn, and their areas are the lvs figures (integ1.area_um2 and
integ2.area_um2) of the CI run of commit b5d8f7c. cmp, phases and bias are not drawn. Their areas
are estimates from their devices, made by ``python3 scripts/area_estimate.py``. Each transistor
counts as W x (L + 0.58 um), and each MIM capacitor as W x L. The sum is multiplied by a layout
factor. For bias it is 2.89, the drawn area of the op-amp (79.7 x 96.6 um) over its own device
area. For cmp and phases, whose devices are near minimum size, it is 6.23, the area of the kit's
sky130_fd_sc_hd__inv_1 over its device area, at half that cell's density. A res_high_po
resistor of 0.35 um width is added at 1.16 um2 for each um of its length, the area that the
kit's Magic generator takes for six 45 um segments with their guard ring (6.2 x 50.8 um); the
preamplifier's 630 um of resistor is most of the comparator's area.

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Source
   * - integ1
     - 27,638 um2 (207.3 x 133.3 um)
     - drawn
   * - integ2
     - 23,227 um2 (172.8 x 134.4 um)
     - drawn
   * - cmp
     - 981 um2
     - estimate, 31 devices
   * - phases
     - 923 um2
     - estimate, 186 devices
   * - bias
     - 702 um2
     - estimate, 10 devices
   * - modulator blocks
     - about 53,500 um2
     - sum, without the wiring between the blocks
   * - sinc3
     - 31,881 um2 core (33,544 um2 die)
     - routed by the decimator's flow at 35 % utilisation

.. figure:: integ1_layout.png

   integ1 as drawn by layout/integ1.tcl: op-amp 1 on the left, the MIM array of Cs1 and Ci1
   with its ring of dummy units on the right, and the switches under the array. Made by
   ``klayout -zz -r layout/plot_integ.py`` after ``make layout`` at commit 0439792.

.. figure:: integ2_layout.png

   integ2 as drawn by layout/integ2.tcl, with the same floorplan and its own capacitors. Made
   with integ1's plot at the same commit.
