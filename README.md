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

The figures below come from the `.ci/run` of commit b5d8f7c on a clean clone with an empty HOME
(ngspice 45, sky130A, Icarus Verilog 13). integ1 and integ2 are simulated from their drawn
layouts, extracted with capacitance only. The comparator, the phase generator and the bias
block are not drawn and are simulated from their netlists, with junction areas and estimated
wire loads, which is why signoff labels every transistor row "on the schematic". The view
column names the netlist of the block that each row judges. The specification asks for the
offset rows on the schematic, but signoff runs them on the extracted integ1, since that cell is
drawn. The schematic gives 1.22 mV (design note on op-amp 1 offset). The SNDR is a figure of the
model, whose parameters come from block simulations at the same corner. Each figure is the worst
of the four corners. In that run signoff gave SIGNOFF PASS for abbdsm, integ1 and integ2, with
39 of 39 rows met and 3 of 3 planted faults caught in abbdsm.

| row | specification | figure | worst at | view |
|---|---|---|---|---|
| pm_int1, integrator 1 loop phase margin, p1 and p2 | at least 55 deg | 70.3 deg | ss_hot | extracted |
| pm_int2, integrator 2 loop phase margin, p1 and p2 | at least 55 deg | 66.8 deg | ss_hot | extracted |
| settle_int1, 0.1 % settling of a 0.25 V step | at most 450 ns | 288 ns | ss_hot | extracted |
| peak_source, sourced peak over quiescent | at least 5 | 17.7 | ss_hot | extracted |
| peak_sink, sunk peak over quiescent | at least 5 | 7.13 | ff_hot | extracted |
| offset_sigma, op-amp 1, 40 samples at tt | at most 2 mV | 1.07 mV | tt | extracted |
| dc_115, weighted mean at 1.15 V | 0.73 to 0.77 | 0.7447 to 0.7483 | ff_hot | modulator |
| sndr, -3 dBFS near 500 Hz, 2 kHz band, worst of three noise seeds | at least 84 dB | 85.8 dB | ff_hot | model |
| current, analog supply at tt | at most 250 uA | 99.4 uA | tt, 0.45 V | modulator |
| function_tt, error of the weighted mean, 5 inputs | at most 0.02 | 0.0022 | tt, 1.15 V | modulator |
| function_corners, error, 3 inputs | at most 0.02 | 0.0058 | ff_hot, 1.35 V | modulator |
| agreement, model against transistors, 3 inputs | at most 0.005 | 0.0007 | tt and ff_hot | model and modulator |
| dec_mismatches, decimator words that differ from the reference | 0 | 0 of 174 | | RTL |
| dec_words, words compared | at least 100 | 174 | | RTL |
| dec_reset_unknown, unknown output bits after reset | 0 | 0 | | RTL |
| dec_slack_slow, worst slack, slow, 5 % derate | at least 0 ns | 0.361 ns | | routed |
| dec_slack_fast, worst slack, fast, 5 % derate | at least 0 ns | 0.116 ns | | routed |
| dec_route_violations | 0 | 0 | | routed |
| stack_headroom, class-AB PMOS stack sink Vds (own row) | at least 100 mV | 471 mV | ss_cold | extracted |
| source_headroom, op-amp 1 current sources, Vds less Vdsat (own row) | at least 50 mV | 53.1 mV | ff_hot | extracted |
| gap12_min and gap12_max, p1 falling to p2 rising (own rows) | 5 to 30 ns | 10.2 to 19.4 ns | ff_hot, ss_hot | schematic |
| gap21_min and gap21_max, p2 falling to p1 rising (own rows) | 5 to 30 ns | 9.46 to 19.3 ns | ff_hot, ss_hot | schematic |
| p1e_lead, p1e falling ahead of p1 (own row) | at least 3 ns | 7.28 ns | ff_hot | schematic |
| wake_race, least race margin of the wake sequence (own row) | at least 3 ns | 9.67 ns | ff_hot | schematic |
| switch_tau, (Ron + 1 kohm) x Cs1 (own row) | at most 40 ns | 11.3 ns | ss_cold | extracted |
| noise_ota1, op-amp 1 input noise, 92 Hz to 2 kHz (own row) | at most 5 uV | 3.60 uV | ff_hot | extracted |
| wake1_first_p1, en rising to the first p1 (own row) | 1.0 to 2.03 periods | 1.1105 to 1.1218 | ss_hot | modulator |
| wake2_first_p1, the same after a short en low pulse (own row) | 1.0 to 2.03 periods | 1.7105 to 1.7218 | ss_hot | modulator |
| wake_y1_start, y1 from vcm after the first p1 (own row) | at most 5 mV | 1.18 mV | ss_hot | modulator |
| wake_y2_start, y2 from vcm after the first p1 (own row) | at most 5 mV | 2.78 mV | ff_hot | modulator |
| bs_en_low, bitstream while en is low (own row) | at most 0.1 V | 0.0000 V | every corner | modulator |
| standby_current, vdda current while en is low (own row) | at most 1 uA | 0.593 uA | ff_hot | modulator |
| cmp_decide_time, decision at 1 mV overdrive (own row) | at most 20 ns | 2.58 ns | ss_hot | schematic |
| cmp_trip_sigma, comparator trip point, 20 samples at tt (own row) | at most 20 mV | 7.59 mV | tt | schematic |
| ratio_a1, Cs1/Ci1 (own row) | 0.2475 to 0.2525 | 0.25047 to 0.25060 | ff_hot | extracted |
| ratio_a2, Cs2/Ci2 (own row) | 0.2475 to 0.2525 | 0.25072 to 0.25093 | ff_hot | extracted |
| ratio_b2, Cd2/Ci2 (own row) | 0.12375 to 0.12625 | 0.12569 to 0.12590 | ff_hot | extracted |
| sndr_stretch | at least 90 dB | 85.8 dB, missed | ff_hot | model |
| offset_sigma_stretch | at most 1.2 mV | 1.07 mV extracted, met; 1.22 mV on the schematic, missed | tt | extracted and schematic |

The drive ratios divide the peak output current by the whole supply current of op-amp 1 at
rest (59 uA at tt), not by the output stage's quiescent current alone (about 24 uA), so they
are the harder figures. The current row counts the current from vdda alone. The 10 uA
reference that the bench sources into ibias flows through the bias block's NMOS diode to vssa
and is not part of it, and the same holds for the standby current row. The noise figure is a
.noise estimate of op-amp 1 with integrator 1 frozen in p2 and op-amp 1's inverting input held
for AC, so that the figure is the op-amp's own noise with that of the bias block, which gives
its ib, since ngspice has no periodic noise
analysis and its devices are silent in transient. The model's noise sequences are sized from
the closed-loop density of the same kind of estimate.

The model's SNDR over its three seeds was 85.81 to 86.35 dB at ff_hot, and the worst seeds gave
86.26 dB at tt, 87.29 dB at ss_cold and 85.84 dB at ss_hot. At ff_hot its noise budget is
12.9 uV in the band for 85.8 dB, and the three records realised 11.2 to 12.8 uV.

The standby current is 0.020 to 0.050 uA at the other three corners. While en is low, a
normal-Vt header cuts each op-amp's lvt output PMOS from vdda and a normal-Vt switch cuts its
floating PMOS, and the phase generator's output pull-ups, its p2 cores and the comparator's d
buffer, which sit off with the supply across them, are hvt (see the design note on standby
current). Of the 0.593 uA at ff_hot, the phase generator's other gates leak 0.26 to 0.35 uA
and the op-amps 0.13 uA (device currents of a scratch copy of the ff_hot deck on the
schematic), and the clk fall inside the bench's window adds the rest.
source_headroom is met by 3.1 mV at ff_hot, where the class-AB top source xmtop keeps 53.1 mV.
The capacitor ratios count the MIM units at the corner's unit capacitance and the extracted
wiring between the same nets.

The planted faults are caught. A third Cs2 unit in integrator 2, drawn and in its schematic,
reads a2 = 0.37584 to 0.37609 and fails ratio_a2 at every corner. A wake flag clocked like its
neighbour moves the first p1 to 0.11 to 0.12 periods after en and fails wake1_first_p1 at every
corner. A metal3 track set too close to the MIM units fails Magic's DRC of integ1 (128 errors)
and of integ2 (133 errors), which the integ1 configuration loads.
The decimator with its clamp left out gives 9 words that differ from the reference.

Under mismatch, `make mismatch` ran the modulator at tt, 10 fixed-seed samples at each of 0.65
and 1.15 V, outside CI. The weighted mean spread with a sigma of 0.0013 at both inputs, the
largest error was 0.0029 and the vdda current was at most 109.2 uA (design note on the
modulator under mismatch). That run was made before the phase generator's clear latch and
before the standby change of the op-amps, the phase generator and the comparator.

The shortest bench of each block, the comparator bench, the phase generator bench and the
modulator at 0.45 and 1.35 V were also run at the five crossings of process, supply,
temperature and passives, outside CI (`make crossings`, recorded in doc/crossings.rst). Every
row was met there. The phase generator, comparator, wake and settling benches were last run
there with the standby change, and the loop, switch, drive, noise and modulator benches at
commit c15ec81, before the comparator's preamplifier, the new phase generator and the standby
change. The model and the decimator were never run at the crossings.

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

The op-amp (79.7 x 96.6 um) stands in device rows with metal2 wiring channels between them. Its
input pair is two rows in ABBA order with a dummy finger at each end, common-centroid across the
rows, in an n-well tied to the tail. The mirror load is one ABBA row, and the nbias diode sits
between its two sinks. The floating PMOS and the PMOS replica each have a well of their own tied
to their source. The output PMOS's standby header is drawn as two 10 um halves in the row
beside it. The Miller MIM capacitor sits beside the input pair.

| cell | capacitor array | size | area |
|---|---|---|---|
| integ1 | 4 Cs1 and 16 Ci1 units of 11.03 um, 5 x 4 inside a ring of 22 dummies | 207.3 x 133.3 um | 27,638 um2 |
| integ2 | 2 Cs2, 1 Cd2, 8 Ci2 and 1 dummy unit of 7.76 um, 4 x 3 inside a ring of 18 dummies | 172.8 x 134.4 um | 23,227 um2 |

The areas are the lvs figures of the `.ci/run` of commit b5d8f7c, where both cells have no DRC
error in Magic's full rules nor in the kit's KLayout deck and match their schematics in LVS, and
the sizes are the bounding boxes of the GDS that `make layout` wrote in that run. Their
extracted wiring adds 1,653 fF (integ1) and 1,314 fF (integ2). The wire-estimate capacitors
are gone from the schematics of ota, integ1 and integ2, since the extracted capacitance takes
their place. `klayout -zz -r layout/plot_integ.py`, run after `make layout`, draws
`doc/integ1_layout.png` and `doc/integ2_layout.png` from the GDS that Magic writes.

## Fully differential variant

abbdsm_fd is the same loop on differential quantities, with op-amp 1 chopped. It serves the
housekeeping inputs that need microvolt offset and a flat noise floor down to DC, such as a
current sensed across a shunt, a bridge or a thermal diode pair, where op-amp 1's flicker noise
and its millivolt offset limit the single-ended modulator. Its gain is in offset, low-frequency
noise and common-mode rejection, not in SNDR: the ideal loop's quantisation noise and kT/C cap
both variants near 91 dB. Its rows are the project's own, in signoff/abbdsm_fd.toml, at the four
corners of the single-ended lock.

```
              vrefp, vrefn (crossed on side n)            vrefp, vrefn, vcm
                        |                                      |
   vinp --1k-->+--------v----------+  y1p, y1n  +--------------v-----+  y2p, y2n  +-----------+
   vinn --1k-->| integ1fd          |===========>| integ2fd           |===========>| cmp       |--+--> bs
               | Cs1 1 pF, Ci1 4 pF|            | Cs2, Cd2, Ci2      |            | StrongARM |  |
               | a side            |            | a side             |            | SR latch  |  |
               | otafd, chopped    |            | otafd, unchopped   |            +-----^-----+  |
               +--------^----------+            +---------^----------+                  | p1     |
                        | p1 p1e p2 p2p p2n rst ch chb cmr |                             |        |
               +--------+----------------------------------+-----------------------------+--+     |
   clk, en --->| phasesfd: phases, chopper flip-flop on p1 falling, cmfb refresh before p1   |<----+ d
   chop ------>|                                                                             |
               +-----------------------------------------------------------------------------+
   ibias ----->| bias |---> ib1 (5 uA), ib2 (2.5 uA)
```

The loop is `y1d += (vid - vdacd)/4`, `y2d += y1d/4 - vdacd/8`, `d = y2d > 0`, with
`vdacd` = +1.0 V when d = 1 and -1.0 V otherwise, where each differential quantity is side p
less side n. Each side is the single-ended integrator, and side n takes the references crossed,
so the density of bs is (1 + vid/1.0 V)/2.

otafd is one PMOS input pair with two class-AB Miller output stages, each with its own floating
control pair and replica stacks as in the single-ended op-amp. A switched-capacitor common-mode
feedback senses the two outputs on 250 fF capacitors, is refreshed by cmr in the gap before
p1 and is reset with rst, and sets the first stage's NMOS loads. In op-amp 1 the input chopper
sits at the pair's gates and the output chopper between the first stage's outputs and the
second stages' gates, so no chopper switch is in series with Ci1 and the Miller capacitors
never swap. A third chopper swaps the class-AB stages' top sources and bottom sinks between the
sides with the output chopper. ch and chb change once a period, in the gap after p1 falls,
while chop and en are high. Op-amp 2 is the same cell with its choppers held straight and
smaller Miller capacitors (30 um against 40 um a side), since its noise is shaped by the loop.

| pin | direction | level |
|---|---|---|
| vinp, vinn | input | each through 1 kohm; common mode 0.9 V +- 0.1 V; vid = vinp - vinn from -1.0 to +1.0 V |
| chop | input | vdda logic; high: op-amp 1 chopped; low: held straight, for comparison |
| vdda, vssa, vrefp, vrefn, vcm, vgnd, ibias, clk, en, bs | | as in abbdsm |

The summing nodes have no DC path, so their common mode settles to vgnd + 0.9 V - vin_cm within
about 15 periods. The input common-mode range keeps them within 0.4 to 0.6 V, where op-amp 1's
tail source and the normal-Vt summing-node and chopper switches keep their headroom at every
corner (rows fd_tail_headroom and fd_switch_overdrive). The sinc3 decimator is the same.


### Results of the variant

The figures below come from the `.ci/run` of commit 206d0a3 on a clean clone with an empty
HOME. Every block of the variant is simulated from its netlist, with junction areas and
estimated wire loads, since none is drawn yet; the view column says "schematic" for a block
bench, "modulator" for the whole variant on transistors and "model" for the real-number model
with parameters from block benches at the same corner. Each figure is the worst of the four
corners unless the row names one. In that run signoff gave SIGNOFF OPEN for abbdsm_fd: every
failed row stands in signoff/pending, and both planted faults were caught.

| row | limit | figure | worst at | view |
|---|---|---|---|---|
| fd_function_tt, error of the weighted mean at vid = -0.8, 0 and +0.6 V | at most 0.02 | 0.0013 | tt, -0.8 V | modulator |
| fd_function, the same at vid = 0.3 V | at most 0.02 | 0.0015 | tt | modulator |
| fd_agreement, model against transistors at vid = 0.3 V | at most 0.005 | 0.00095 | tt, ss_cold, ss_hot | model and modulator |
| fd_current, analog supply at tt | at most 250 uA | 165.7 uA | tt, 0 V | modulator |
| fd_sndr, -3 dBFS near 500 Hz, worst of three noise seeds, chopped | at least 88 dB | 88.42 dB | ff_hot | model |
| fd_offset, integrator 1 chopped, sigma of 20 samples at tt | at most 20 uV | 348.6 uV, missed | tt | schematic |
| fd_offset_unchopped, the same with chop low (stretch) | at most 2000 uV | 2029 uV, missed | tt | schematic |
| fd_offset_check, a 50 uV source read by the offset bench | 45 to 55 uV | 50.79 uV | tt | schematic |
| fd_pm_int1, integrator 1 differential loop, p1 and p2, three levels | at least 55 deg | 86.0 deg | ss_cold | schematic |
| fd_pm_int2, integrator 2 differential loop | at least 55 deg | 80.0 deg | ss_cold | schematic |
| fd_pm_cmfb, integrator 1 common-mode loop, holding and refreshed | at least 55 deg | 79.8 deg | ff_hot | schematic |
| fd_settle_int1, 0.1 % of a -0.5 V step from y1d = +0.8 V after a chopper swap | at most 450 ns | 318 ns | ss_hot | schematic |
| fd_cm_ota1 and fd_cm_ota2, output common mode from vcm over the swing | at most 50 mV | 7.9 and 5.6 mV | ss_cold | schematic |
| fd_ota1_current and fd_ota2_current, op-amp supply at tt | at most 120 and 60 uA | 101.6 and 57.5 uA | tt | schematic |
| fd_tail_headroom, op-amp 1 tail, vin_cm = 0.8 and 1.0 V | at least 50 mV | 135 mV | ss_cold, 0.8 V | schematic |
| fd_switch_overdrive, summing-node and input chopper switches | at least 50 mV | 105 mV | ss_cold, 0.8 V | schematic |
| fd_ch_lead and fd_ch_margin, ch edges after p1 falls and before p2 rises | at least 1 ns | 4.45 and 5.62 ns | ff_hot | schematic |
| fd_cmr_gap, cmr clear of p2 falling and p1e, p1 rising | at least 1 ns | 2.36 ns | ff_hot | schematic |
| fd_ch_toggles, fd_cmr_pulses, fd_ch_hold | one a period, none while held | as required | every corner | schematic |
| fd_gap12 and fd_gap21, non-overlap gaps | 5 to 30 ns | 9.44 to 19.3 ns | ff_hot, ss_hot | schematic |
| fd_p1e_lead and fd_wake_race | at least 3 ns | 7.30 and 9.67 ns | ff_hot | schematic |
| fd_wake1_first_p1 and fd_wake2_first_p1 | 1.0 to 2.03 periods | 1.1105 to 1.7218 | | modulator |
| fd_wake_y1_p, _n, _cm, y1 from vcm after the first p1 | at most 5 mV | 10.92 mV, missed | ff_hot | modulator |
| fd_wake_y2_p, _n, _cm, y2 from vcm after the first p1 | at most 5 mV | 5.48 mV, missed | ff_hot | modulator |
| fd_bs_en_low, bitstream while en is low | at most 0.1 V | 0.0000 V | every corner | modulator |
| fd_standby, vdda current while en is low | at most 1 uA | 0.856 uA | ff_hot | modulator |

The wake rows are met at tt, ss_cold and ss_hot (y1 at most 1.43 mV, y2 at most 3.81 mV) and
missed at ff_hot, where a steady offset of the CMFB and the charge of integrator 2's sampling
switches at the p1 fall move both outputs' common mode (design note on the output common mode
at the first sample after reset). The offset rows are missed because the class-AB second
stages' offset reaches the input past the choppers through a first-stage gain of about 60
(design note on the op-amp 1 chopper). The worst SNDR seed gave 88.42 dB at ff_hot, 88.64 dB
at ss_hot, 89.34 dB at tt and 89.55 dB at ss_cold, and the same seed with chop low 0.2 to 1.3
dB less. fd_function holds the end points at tt alone, and 0.3 V at every corner, to keep the
transistor runs within the variant's CPU (in signoff/pending).

The planted faults are caught. A chopper flip-flop clocked from clk in place of p1 moves the ch
edges ahead of p1's fall (fd_ch_lead -2.69 to -5.60 ns) and fails at every corner, and CMFB
loads of sixteen times their gate area bring fd_pm_cmfb to 40.7 to 47.0 deg at the four
corners.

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

`make bench BENCH=int1_loop CORNER=ss_cold` runs one bench at one corner while designing
(`CONFIG=signoff/abbdsm_fd.toml` for the variant's benches), and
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
| cells/ | one block a file: ota, integ1, integ2, cmp, phases, bias and the top level abbdsm; otafd, integ1fd, integ2fd, phasesfd and the top level abbdsm_fd of the fully differential variant |
| xschem/ | the top level drawn in xschem, with a symbol for each block |
| layout/ | Magic Tcl scripts of the drawn cells, and their plot scripts |
| model/ | the real-number SystemVerilog models of both variants, their block simulations, the noise budget and the model and agreement benches |
| rtl/ | the sinc3 decimator |
| flow/ | the decimator's flow configuration and constraints |
| crossings/ | the configuration of the five crossings, run by `make crossings` |
| records/ | the configuration of the power ramp and mismatch records, run by `make power-ramp` and `make mismatch` |
| scripts/ | the tool check, the decimator's bench and flow scripts, the DC transfer, the datasheet table and area estimate, and the run-time table |
| benches/ | ngspice decks, one a bench, and the Icarus benches |
| meas/ | measurement code run after the decks: weighted mean, SNDR, drive ratio, settling time, noise contributors, wake figures and standby current, phase generator timing; the command benches of current-source headroom and capacitor ratios; for the variant, its offset drift, settling after a chopper swap, headroom, wake of each side and phase timing |
| tests/ | unit tests, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the configurations (abbdsm, integ1, integ2 and the variant abbdsm_fd), the locked limits and the pending list |
| doc/ | the datasheet, the decimator, the design review, the design notes, the crossings record and the plots |

## Run time

The variant's configuration, run alone with `signoff run signoff/abbdsm_fd.toml` at commit
aeac987 (the variant's code of commit 206d0a3) on 8 cores, took 29 min 16 s and 190.2 minutes
of CPU (11,349 s user and 64 s system, from `/usr/bin/time -v`), against the variant's budget
of 100 minutes, which is missed (in signoff/pending). Each run is one ngspice or Icarus process
on one core, eight at a time, and the runs add up to 181.1 minutes:

| bench | runs | minutes, all runs | longest run, minutes |
|---|---|---|---|
| fd_mod | 7 | 82.4 | 13.6 |
| fd_offset | 21 | 51.2 | 2.9 |
| fd_headroom | 8 | 16.1 | 2.5 |
| fd_model | 4 | 16.0 | 4.2 |
| fd_phases | 4 | 4.3 | 1.1 |
| fd_en_off_on | 4 | 3.4 | 0.9 |
| fd_cmfb_loop | 4 | 2.5 | 0.8 |
| fd_int1_loop | 4 | 2.3 | 0.7 |
| fd_settle_int1 | 4 | 2.1 | 0.6 |
| fd_int2_loop | 4 | 0.8 | 0.2 |

The seven transistor modulator runs of fd_mod, 82 us each, took 9.5 to 9.9 minutes of CPU each
with eight runs at a time, and the four at vid = 0.3 V also run the noiseless model's block
decks, 2.7 to 3.7 minutes a run. A first version of the cells took 5.5 minutes in the same deck
at tt, with one other run beside it. fd_offset's 21 runs of integrator 1 with its load and the phase generator for
26.6 us take about 2.4 minutes each. The variant's rows need these runs as they stand, so the
budget needs cheaper runs (fewer periods, or a run that serves more rows), which were not made.

Each row below is a `.ci/run` on a clean clone with an empty HOME on 8 cores, timed by GNU time
(`/usr/bin/time -v`): its elapsed wall-clock time, and its user and system seconds, whose sum is
the CPU time. The rows stand in the order of the commits. The first three runs had the three
single-ended configurations, one after another. From commit 206d0a3 to commit 4ae832c,
`make test` ran all four side by side, and the run of 4ae832c failed on a time-out (see the
design note on configurations run side by side); it now runs them one after another again. A
CI run may take at most 120 minutes. The specification's aim of 30 minutes, the project's aim
of 40 minutes on 8 cores and the architecture plan's 180 minutes of CPU are missed, and are in
signoff/pending as ci_budget. The exit status of the first two runs was not written down when
they were made.

| commit | configurations | exit status | wall clock (h:mm:ss) | user (s) | system (s) | CPU (min) |
|---|---|---|---|---|---|---|
| b5d8f7c | abbdsm, integ1, integ2 | not recorded | 0:39:47 | 16,912 | 111 | 283.7 |
| b1b6592 | abbdsm, integ1, integ2 | not recorded | 0:31:54 | 13,708 | 94 | 230.0 |
| f318285 | abbdsm, integ1, integ2 | 0 | 0:40:34 | 17,149 | 111 | 287.7 |
| 206d0a3 | all four, side by side | 0 | 1:23:44 | 38,137 | 215 | 639.2 |
| 5d588a4 | all four, side by side | 0 | 1:43:13 | 46,897 | 229 | 785.4 |
| 4ae832c | all four, side by side | 2 (abbdsm SIGNOFF FAIL: a mod run timed out) | 1:43:48 | 47,231 | 225 | 790.9 |

In the runs of commits 206d0a3 and 5d588a4, abbdsm, integ1 and integ2 gave SIGNOFF PASS (abbdsm
39 of 39 rows and 3 of 3 faults) and abbdsm_fd SIGNOFF OPEN, with every failed row in
signoff/pending and both planted faults caught. The variant's values of 206d0a3 were equal, row
for row, to those of its run alone above. Side by side, the variant's runs took 2.5 to 3 times
the time of that run, since sixteen processes shared the eight cores, and CPU time rose with
them. Commit 5d588a4 differs from 206d0a3 in documents, one pending reason and the text of two
rows alone; the datasheet table, regenerated from its run, shows the same figures as the run of
commit b5d8f7c. Its runs' spans from `scripts/run_times.py` were longer throughout (fd_mod 236.0
and mod 383.5 run-minutes); where its extra 146 minutes of CPU went was not traced. In the run of
4ae832c, three of the four mod runs at 1.15 V had not finished in the 30 minutes that signoff
gives a deck, so dc_115, function_tt and function_corners failed; every value that it gave was
equal to the run of 5d588a4.

The single-ended configurations, as run alone before the variant existed:

The modulator bench runs the transistor modulator for 162 us with KLU, a 20 ns maximum time
step and reltol 1e-4 (see the design note on simulation accuracy). The figures below come from
the `.ci/run` of commit f318285 (in the table above), on 8 cores with nothing else running,
which gave the same value in every row as the run of commit b5d8f7c that the results above come
from.

The run times of each bench come from `python3 scripts/run_times.py` on the run folders, from
the first file of each run's folder to its last. Each run is one ngspice or Icarus process on
one core, with eight at a time, and the runs add up to 282.8 minutes.

| bench | runs | minutes, all runs | longest run, minutes |
|---|---|---|---|
| mod | 14 | 122.0 | 10.1 |
| agree | 12 | 120.9 | 11.3 |
| model | 4 | 13.3 | 3.5 |
| phases_timing | 4 | 8.9 | 2.5 |
| cmp_decide | 24 | 6.0 | 0.3 |
| dec_flow | 1 | 4.9 | 4.9 |
| int1_settle | 4 | 3.0 | 0.9 |
| en_off_on | 4 | 1.8 | 0.5 |
| int1_loop | 4 | 0.7 | 0.2 |
| the other eight | 65 | 1.4 | 0.1 |

The 26 transistor modulator runs of mod and agree took 217.8 minutes, 7.2 to 10.1 minutes
each, and the one at tt and 1.15 V took 9.94 minutes, 3.7 s of CPU a clock cycle. Of agree's
120.9 minutes, the modulator took 95.8 and the block decks of the model 24.9. Six of agree's
twelve modulator runs are at a DC point and corner that mod also runs, and every agree run
repeats the block decks that the model bench runs at its corner, since the benches share no
results. The locked rows name both benches, so only the lock's keeper could let one bench serve
both.

Against the CI run of commit 1131232 (361.7 minutes), the comparator bench fell from 53.5 to
6.0 minutes and its share of agree and model from 36.0 to 3.8, since it now clocks the
comparator through the generator's own p1 and cmp_rstb gates in place of the whole generator.
The model's Icarus runs fell from about 200 s to 35 to 41 s a corner, as each update is now
solved on its curve's grid interval, and the settling bench from 7.4 to 3.0 minutes at its new
setting (16.8 to 7.0 in agree). The 20 ns step takes a fifth fewer time points in a modulator
run, and the standby change adds 3 % more Newton iterations (both on a 22 us copy of the deck).

CPU time is not repeatable on this machine. The clean-clone runs of commits b5d8f7c and b1b6592
(in the table above) ran the same code as f318285 and gave the same values in every row; the
modulator runs of b1b6592 took 5.5 to 7.8 minutes each. The same 22 us deck took 52.6 s and
68.4 s of CPU in two runs one after the other with nothing else running.

The modulator configuration's rows took 2280 s of the wall time and its three planted faults
87 s. The unit tests, the layouts and both integrator configurations took the rest, about one
minute.
