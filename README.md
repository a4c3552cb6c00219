# abbdsm

abbdsm is a second-order, single-bit switched-capacitor delta-sigma modulator for the
housekeeping ADC of a SKY130 power-management chip, on sky130A 1.8 V devices. It takes a
single-ended input of 0.4 to 1.4 V and gives a 1-bit stream of density (vin - 0.4 V)/1.0 V at a
1 MHz clock, for 84 dB SNDR in a 2 kHz band. A sinc3 decimator by 128 turns the stream into
16-bit words at 7.8125 kS/s. The reference manual is doc/datasheet.rst.

Two non-inverting integrators sample against 0.9 V onto a 0.5 V virtual ground. Each op-amp is
a two-stage Miller amplifier whose PMOS input pair drives a class-AB common-source output. A
floating control pair, biased by diode-connected replica stacks through translinear loops, sets
both output gates, so the output can source and sink many times its quiescent current. The
mirror load, the class-AB sinks and the bias mirrors are long-channel lvt devices, sized so that
op-amp 1's flicker noise stays under 5 uV in the band.

## Block diagram

```
                  vrefp, vrefn (p2p, p2n)          vrefp, vrefn, vcm
                        |                              |
   vin --1k--> +--------v---------+   y1   +-----------v-------+   y2   +-----------+
               | integ1           |------->| integ2            |------->| cmp       |--+--> bs
               | Cs1 1 pF         |        | Cs2 0.25 pF       |        | StrongARM |  |
               | Ci1 4 pF         |        | Cd2 0.125 pF      |  vcm ->| SR latch  |  |
               | op-amp 1         |        | Ci2 1 pF, op-amp 2|        +-----^-----+  |
               +--------^---------+        +---------^---------+              | p1     |
                        |   p1 p1e p2 p2p p2n rst    |                        |        |
               +--------+----------------------------+------------------------+--+     |
   clk, en --->| phases                                                          |<----+ d
               +-----------------------------------------------------------------+
   ibias ----->| bias |---> ib1 (5 uA), ib2 (2.5 uA)

   bs, clk, en --> sinc3 (vddd) --> dout[15:0], dvalid
```

The loop is `y1 += (vin - vdac)/4`, `y2 += (y1 - vcm)/4 - (vdac - vcm)/8`, `d = y2 > vcm`,
with `vdac` = 1.4 V when d = 1 and 0.4 V otherwise.

## Results

The figures below come from the `.ci/run` of commit 1131232 on a clean clone with an empty HOME
(ngspice 45, sky130A, Icarus Verilog 13). integ1 and integ2 are simulated from their drawn
layouts, extracted with capacitance only. The comparator, the phase generator and the bias
block are not drawn and are simulated from their netlists, with junction areas and estimated
wire loads, which is why signoff labels every transistor row "on the schematic". The view
column names the netlist of the block that each row judges. The two offset rows are simulated
on the schematic, as the specification asks. The SNDR is a figure of the model, whose
parameters come from block simulations at the same corner. Each figure is the worst of the four
corners. In that run signoff gave SIGNOFF PASS for integ1 and integ2 and SIGNOFF OPEN for
abbdsm, where 38 of 39 rows were met, the standby current row is open in `signoff/pending`, and
3 of 3 planted faults were caught. abbdsm is therefore not signed off.

| row | specification | figure | worst at | view |
|---|---|---|---|---|
| pm_int1, integrator 1 loop phase margin, p1 and p2 | at least 55 deg | 70.7 deg | ff_hot | extracted |
| pm_int2, integrator 2 loop phase margin, p1 and p2 | at least 55 deg | 67.0 deg | ss_hot | extracted |
| settle_int1, 0.1 % settling of a 0.25 V step | at most 450 ns | 289 ns | ss_hot | extracted |
| peak_source, sourced peak over quiescent | at least 5 | 30.1 | ss_hot | extracted |
| peak_sink, sunk peak over quiescent | at least 5 | 6.89 | ff_hot | extracted |
| offset_sigma, op-amp 1, 40 samples at tt | at most 2 mV | 1.25 mV | tt | schematic |
| dc_115, weighted mean at 1.15 V | 0.73 to 0.77 | 0.7445 to 0.7486 | ff_hot | modulator |
| sndr, -3 dBFS near 500 Hz, 2 kHz band, worst of three noise seeds | at least 84 dB | 85.7 dB | ss_hot | model |
| current, analog supply at tt | at most 250 uA | 100.7 uA | tt, 0.45 V | modulator |
| function_tt, error of the weighted mean, 5 inputs | at most 0.02 | 0.0017 | tt, 0.65 V | modulator |
| function_corners, error, 3 inputs | at most 0.02 | 0.0055 | ff_hot, 1.15 V | modulator |
| agreement, model against transistors, 3 inputs | at most 0.005 | 0.0017 | ff_hot, 1.15 V | model and modulator |
| dec_mismatches, decimator words that differ from the reference | 0 | 0 of 174 | | RTL |
| dec_words, words compared | at least 100 | 174 | | RTL |
| dec_reset_unknown, unknown output bits after reset | 0 | 0 | | RTL |
| dec_slack_slow, worst slack, slow, 5 % derate | at least 0 ns | 0.361 ns | | routed |
| dec_slack_fast, worst slack, fast, 5 % derate | at least 0 ns | 0.116 ns | | routed |
| dec_route_violations | 0 | 0 | | routed |
| stack_headroom, class-AB PMOS stack sink Vds (own row) | at least 100 mV | 471 mV | ss_cold | extracted |
| source_headroom, op-amp 1 current sources, Vds less Vdsat (own row) | at least 50 mV | 51.8 mV | ff_hot | extracted |
| gap12_min and gap12_max, p1 falling to p2 rising (own rows) | 5 to 30 ns | 10.2 to 19.3 ns | ff_hot, ss_hot | schematic |
| gap21_min and gap21_max, p2 falling to p1 rising (own rows) | 5 to 30 ns | 9.50 to 19.3 ns | ff_hot, ss_hot | schematic |
| p1e_lead, p1e falling ahead of p1 (own row) | at least 3 ns | 7.27 ns | ff_hot | schematic |
| wake_race, least race margin of the wake sequence (own row) | at least 3 ns | 9.67 ns | ff_hot | schematic |
| switch_tau, (Ron + 1 kohm) x Cs1 (own row) | at most 40 ns | 11.3 ns | ss_cold | extracted |
| noise_ota1, op-amp 1 input noise, 92 Hz to 2 kHz (own row) | at most 5 uV | 3.61 uV | ff_hot | extracted |
| wake1_first_p1, en rising to the first p1 (own row) | 1.0 to 2.03 periods | 1.1104 to 1.1217 | ss_hot | modulator |
| wake2_first_p1, the same after a short en low pulse (own row) | 1.0 to 2.03 periods | 1.7104 to 1.7217 | ss_hot | modulator |
| wake_y1_start, y1 from vcm after the first p1 (own row) | at most 5 mV | 1.66 mV | ff_hot | modulator |
| wake_y2_start, y2 from vcm after the first p1 (own row) | at most 5 mV | 1.36 mV | tt | modulator |
| bs_en_low, bitstream while en is low (own row) | at most 0.1 V | 0.0001 V | ff_hot | modulator |
| standby_current, vdda current while en is low (own row) | at most 1 uA | 8.05 uA, missed | ff_hot | modulator |
| cmp_decide_time, decision at 1 mV overdrive (own row) | at most 20 ns | 2.45 ns | ss_hot | schematic |
| cmp_trip_sigma, comparator trip point, 20 samples at tt (own row) | at most 20 mV | 8.48 mV | tt | schematic |
| ratio_a1, Cs1/Ci1 (own row) | 0.2475 to 0.2525 | 0.25047 to 0.25060 | ff_hot | extracted |
| ratio_a2, Cs2/Ci2 (own row) | 0.2475 to 0.2525 | 0.25072 to 0.25093 | ff_hot | extracted |
| ratio_b2, Cd2/Ci2 (own row) | 0.12375 to 0.12625 | 0.12569 to 0.12590 | ff_hot | extracted |
| sndr_stretch | at least 90 dB | 85.7 dB, missed | ss_hot | model |
| offset_sigma_stretch | at most 1.2 mV | 1.25 mV, missed | tt | schematic |

The drive ratios divide the peak output current by the whole supply current of op-amp 1 at
rest (59 uA at tt), not by the output stage's quiescent current alone (about 24 uA), so they
are the harder figures. The current row counts the current from vdda alone. The 10 uA
reference that the bench sources into ibias flows through the bias block's NMOS diode to vssa
and is not part of it, and the same holds for the standby current row. The noise figure is a
.noise estimate of op-amp 1 with integrator 1 frozen in p2, since ngspice has no periodic noise
analysis and its devices are silent in transient. The model's noise sequences are sized from
the closed-loop density of the same kind of estimate.

The model's SNDR over its three seeds was 85.96 to 86.72 dB at ff_hot, and the worst seeds gave
86.41 dB at tt, 87.25 dB at ss_cold and 85.67 dB at ss_hot. At ff_hot its noise budget is
12.2 uV in the band for 85.7 dB, and the three records realised 11.2 to 12.9 uV.

The standby current is 0.020 to 0.126 uA at the other three corners. At ff_hot each op-amp's
lvt output PMOS leaks into its output, which reset holds at vcm, and the row stands in
`signoff/pending` after three recorded attempts (see the design note on standby current).
source_headroom is met by 1.8 mV at ff_hot, where the class-AB top source xmtop keeps 51.8 mV.
The capacitor ratios count the MIM units at the corner's unit capacitance and the extracted
wiring between the same nets.

The planted faults are caught. A third Cs2 unit in integrator 2, drawn and in its schematic,
reads a2 = 0.37584 to 0.37609 and fails ratio_a2 at every corner. A wake flag clocked like its
neighbour moves the first p1 to 0.11 to 0.12 periods after en and fails wake1_first_p1 at every
corner. A metal3 track set too close to the MIM units fails Magic's DRC of integ1 (128 errors).
The decimator with its clamp left out gives 9 words that differ from the reference.

Under mismatch, `make mismatch` ran the modulator at tt, 10 fixed-seed samples at each of 0.65
and 1.15 V, outside CI. The weighted mean spread with a sigma of 0.0013 at both inputs, the
largest error was 0.0029 and the vdda current was at most 109.2 uA (design note on the
modulator under mismatch). That run was made before the phase generator's clear latch.

The shortest bench of each block, the comparator bench, the phase generator bench and the
modulator at 0.45 and 1.35 V were also run at the five crossings of process, supply,
temperature and passives, outside CI (`make crossings`, recorded in doc/crossings.rst). Every
row was met there. The phase generator bench was run there with the clear latch, the comparator
bench with the preamplifier, and the other benches before both. The model and the decimator
were never run at the crossings.

## Model and decimator

The model (model/abbdsm.sv) is the loop's difference equations in real numbers, one update a
clock period. Each integrator keeps the charge on its summing node through the measured input
error of its op-amp against its output, which carries the finite and varying gain, the offset
and the output swing. The model bench runs the block simulations at the corner through the
extracted integrators, writes the parameters, prints the noise budget and runs the model in
Icarus for 2^16 bits with three fixed noise seeds, the worst of which is the sndr figure. Its
design note lists each parameter's source and what the model leaves out. The agree bench runs
the modulator bench's deck and the noiseless model, with only the block decks that it uses, at
0.65, 0.9 and 1.15 V and compares their weighted means. The decimator is described in doc/decimator.rst.

`make dc-transfer` runs the model with its parameters from the model bench at tt and the
decimator at 101 inputs from 0.4 to 1.4 V. At commit 6af4509 it gave an INL of at most 0.18 LSB
of 16 bits from 0.45 to 1.35 V, a gain of 0.99978 and an offset of about -86 LSB (model, with
extracted integrators). The curve is in the datasheet.

## Layout

integ1 and integ2 are drawn by `layout/integ1.tcl` and `layout/integ2.tcl`, which share
`layout/integ_common.tcl`. They place the kit's device generators and the op-amp cell of
`layout/ota.tcl`, and wire them by hand. `make layout` writes all three cells into
`build/layout/`. Each integrator has its op-amp on the left, mirrored so that its signal pins
face the capacitor array. The MIM units sit on the right in one array with a ring of dummy units,
whose plates are tied to vssa, and the sampling units are spread through the integrating units
about the array centre. The switches stand under the array between two channels of metal1
trunks, the signal trunks above them and the clock trunks below them, so the summing node runs
beside no clock line. Every port is a labelled trunk end on the right edge.

The op-amp (73.5 x 94.7 um) stands in device rows with metal2 wiring channels between them. Its
input pair is two rows in ABBA order with a dummy finger at each end, common-centroid across the
rows, in an n-well tied to the tail. The mirror load is one ABBA row, and the nbias diode sits
between its two sinks. The floating PMOS and the PMOS replica each have a well of their own tied
to their source. The Miller MIM capacitor sits beside the input pair.

| cell | capacitor array | size | area |
|---|---|---|---|
| integ1 | 4 Cs1 and 16 Ci1 units of 11.03 um, 5 x 4 inside a ring of 22 dummies | 201.1 x 131.5 um | 26,443 um2 |
| integ2 | 2 Cs2, 1 Cd2, 8 Ci2 and 1 dummy unit of 7.76 um, 4 x 3 inside a ring of 18 dummies | 166.6 x 132.6 um | 22,089 um2 |

The areas are the lvs figures of the `.ci/run` of commit 3456262, where both cells have no DRC
error in Magic's full rules nor in the kit's KLayout deck and match their schematics in LVS.
Their extracted wiring adds 1,604 fF (integ1) and 1,265 fF (integ2). The wire-estimate capacitors
are gone from the schematics of ota, integ1 and integ2, since the extracted capacitance takes
their place. `klayout -zz -r layout/plot_integ.py`, run after `make layout`, draws
`doc/integ1_layout.png` and `doc/integ2_layout.png` from the GDS that Magic writes.

## Getting started

The project needs these tools on the machine: `signoff`, the project's sign-off command (its
last line is the verdict, and only SIGNOFF PASS is signed off), ngspice, Python 3 and the
sky130A kit under `$PDK_ROOT`, Magic, netgen and KLayout for the layouts, xschem for the top
schematic, Icarus Verilog for the model and the decimator, and Yosys, OpenROAD and the stock
OpenROAD flow scripts under `$FLOW_HOME` for the decimator's flow. `scripts/tools.sh` installs
what Debian can give (ngspice, Icarus Verilog) and stops if anything else is missing. The plot
scripts under doc/plots/ also need matplotlib (`pip install matplotlib`), which CI does not use.
Two commands do the rest:

```
make mod VIN=1.15     # the modulator on transistors at tt for one DC input; prints mean and err
make test             # unit tests, the layouts, signoff run on every configuration, signoff/pending
```

`make bench BENCH=int1_loop CORNER=ss_cold` runs one bench at one corner while designing, and
`make layout` builds the drawn cells alone. `make schematic` netlists the xschem top level,
which a unit test compares with cells/abbdsm.spice. `make model` runs the model bench at
`CORNER`, `make dec-sim` the decimator's bench and `make dec-flow` its flow. Outside CI,
`make crossings` runs the shortest bench of each block, the comparator and phase generator
benches and the modulator at the five crossings,
`make dc-transfer` the model and the decimator from 0.4 to 1.4 V, `make power-ramp` the
modulator started by vdda ramping with en high, and `make mismatch` the modulator at tt under
mismatch, 10 fixed-seed samples at 0.65 and 1.15 V. The last two run the configuration in
records/ and are recorded in the design notes.
CI runs `.ci/run`, which calls `make test`. SIGNOFF FAIL fails it, and SIGNOFF OPEN passes it
while every failure stands in `signoff/pending`.

## Pins

| pin | direction | level |
|---|---|---|
| vdda, vssa | supply | 1.62 to 1.98 V |
| vin | input | 0.4 to 1.4 V, through 1 kohm |
| vrefp, vrefn | input | 1.4 V and 0.4 V |
| vcm | input | 0.9 V: comparator threshold, reset level of both outputs |
| vgnd | input | 0.5 V: op-amp virtual ground |
| ibias | input | 10 uA into an NMOS diode, tied to vssa while en is low |
| clk | input | 1 MHz, 50 %: p1 while high, p2 while low |
| en | input | low: op-amps and bias off, clocks stopped, integrators in reset, bs low |
| bs | output | bitstream, read at the falling edge of clk |
| vddd, vssd | supply | 1.8 V, decimator |
| dout[15:0] | output | decimator word, offset binary, vin = 0.4 V + 1.0 V x dout/65536 |
| dvalid | output | high for one clk period with each word |

After en rises, the integrators stay in reset until the second rising edge of clk, so that the
op-amps wake with their summing nodes held at vgnd. The reset ends at that edge and the first
p1 starts a gap later. Through reset and the first p1, p1e stays high, so the far plate of every
sampling capacitor is held at vgnd as well. The comparator stays clear through that first p1,
so the first bit after en is always 0. en low clears the whole wake sequence and holds it
clear for 10 to 16 ns, and a pulse too short to do so is ignored, so no pulse leaves it part
cleared.
Hold en low until vdda is within 1.62 to 1.98 V. With en high while vdda ramped in 10 us, the
modulator still started from reset at tt, ss_cold and ff_hot (see the design note on power-up
with en high), but that is a record of three runs and not a guarantee.

## Files

| folder | contents |
|---|---|
| cells/ | one block a file: ota, integ1, integ2, cmp, phases, bias and the top level abbdsm |
| xschem/ | the top level drawn in xschem, with a symbol for each block |
| layout/ | Magic Tcl scripts of the drawn cells, and their plot scripts |
| model/ | the real-number SystemVerilog model, its block simulations, noise budget and benches |
| rtl/ | the sinc3 decimator |
| flow/ | the decimator's flow configuration and constraints |
| crossings/ | the configuration of the five crossings, run by `make crossings` |
| records/ | the configuration of the power ramp and mismatch records, run by `make power-ramp` and `make mismatch` |
| scripts/ | the tool check, the decimator's bench and flow scripts, the DC transfer, the datasheet table and area estimate, and the run-time table |
| benches/ | ngspice decks, one a bench, and the Icarus benches |
| meas/ | measurement code run after the decks: weighted mean, SNDR, drive ratio, settling time, noise contributors, wake figures and standby current, phase generator timing; the command benches of current-source headroom and capacitor ratios |
| tests/ | unit tests, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the configurations, the locked limits and the pending list |
| doc/ | the datasheet, the decimator, the design review, the design notes, the crossings record and the plots |

## Run time

The modulator bench runs the transistor modulator for 162 us with KLU, a 5 ns maximum time step
and reltol 1e-4 (see the design note on simulation accuracy). The figures below come from the
`.ci/run` of commit 1131232 on a clean clone with an empty HOME, on 8 cores with nothing else
running. It took 47 min 16 s and 361.7 minutes of CPU (21,570 s user and 130 s system, from
`/usr/bin/time -v`). CI's aims of 180 minutes of CPU and 30 minutes on 8 cores are not met.

The run times of each bench come from `python3 scripts/run_times.py` on the run folders, from
the first file of each run's folder to its last. Each run is one ngspice or Icarus process on
one core, with eight at a time, and the runs add up to 359.4 minutes.

| bench | runs | minutes, all runs | longest run, minutes |
|---|---|---|---|
| agree | 12 | 145.9 | 13.6 |
| mod | 14 | 104.2 | 9.0 |
| cmp_decide | 24 | 53.5 | 2.5 |
| model | 4 | 31.4 | 8.1 |
| phases_timing | 4 | 8.2 | 2.3 |
| int1_settle | 4 | 7.4 | 2.2 |
| dec_flow | 1 | 4.6 | 4.6 |
| en_off_on | 4 | 1.4 | 0.4 |
| int1_loop | 8 | 1.3 | 0.2 |
| int2_loop | 8 | 0.8 | 0.1 |
| the other seven | 61 | 0.9 | 0.1 |

One modulator run at tt and 1.15 V took 6.88 minutes, 2.55 s of CPU a clock cycle, and the 14
mod runs took 6.3 to 9.0 minutes. Each agree run simulates the same modulator deck at its DC
point and then the block benches of the model at its corner: of the 145.9 minutes, the
modulator took 89.5, the comparator bench 26.7, the settling bench 16.8 and the two block decks
12.7. Six of agree's twelve modulator runs are at a DC point and corner that mod also runs, and
every agree run repeats the block benches that the model bench runs at its corner, since the
benches share no results. The comparator bench takes 2.2 minutes a run because it clocks the
comparator with the whole phase generator, and its 20 mismatch samples run it 20 times.

The modulator configuration's rows took 2736 s of the wall time and its three planted faults
44 s. The unit tests, the layouts and both integrator configurations took the rest, about
one minute.

A second clean-clone `.ci/run` at commit c661a0a, where only documents and one test comment had
changed, gave the same figures in every row, the same verdicts, 45 min 47 s and 347.6 minutes
of CPU (20,734 s user and 124 s system).

The last clean-clone `.ci/run`, at commit 1b254a5 (a document changed since), exited with
status 0 in 50 min 40 s and 389.7 minutes of CPU (23,238 s user and 142 s system), with
the same verdicts.
