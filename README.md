# abbdsm

abbdsm is a second-order, single-bit switched-capacitor delta-sigma modulator for the
housekeeping ADC of a SKY130 power-management chip, on sky130A 1.8 V devices. It takes a
single-ended input of 0.4 to 1.4 V and gives a 1-bit stream of density (vin - 0.4 V)/1.0 V at a
1 MHz clock, aiming at 84 dB SNDR in a 2 kHz band. A sinc3 decimator by 128 will follow.

Two non-inverting integrators sample against 0.9 V onto a 0.5 V virtual ground. Each op-amp is
a two-stage Miller amplifier whose PMOS input pair drives a class-AB common-source output. A
floating control pair, biased by diode-connected replica stacks through translinear loops, sets
both output gates, so the output can source and sink many times its quiescent current.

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
```

The loop is `y1 += (vin - vdac)/4`, `y2 += (y1 - vcm)/4 - (vdac - vcm)/8`, `d = y2 > vcm`,
with `vdac` = 1.4 V when d = 1 and 0.4 V otherwise.

## Results

Every figure below comes from the schematic, with junction areas and estimated wire loads, in
the `.ci/run` of commit 3abb999 on a clean clone, before the integrators were drawn
(ngspice 45, sky130A). The worst corner of the four is given.

| row | specification | figure | worst at |
|---|---|---|---|
| pm_int1, integrator 1 loop phase margin | at least 55 deg | 84.6 deg | ff_hot |
| pm_int2, integrator 2 loop phase margin | at least 55 deg | 82.8 deg | ff_hot |
| settle_int1, 0.1 % settling of a 0.25 V step | at most 450 ns | 186 ns | ss_hot |
| peak_source, sourced peak over quiescent | at least 5 | 31.5 | ss_hot |
| peak_sink, sunk peak over quiescent | at least 5 | 7.6 | ff_hot |
| offset_sigma, op-amp 1, 40 samples at tt | at most 2 mV | 1.59 mV | tt |
| dc_115, weighted mean at 1.15 V | 0.73 to 0.77 | 0.7488 to 0.7490 | ss_hot |
| function_tt, error of the weighted mean, 5 inputs | at most 0.02 | 0.0017 | tt, 0.45 V |
| function_corners, error, 3 inputs | at most 0.02 | 0.0046 | ff_hot, 1.35 V |
| current, analog supply at tt | at most 250 uA | 96.6 uA | tt, 0.45 V |
| stack_headroom, class-AB PMOS stack sink Vds (own row) | at least 100 mV | 474 mV | ss_cold |
| switch_tau, (Ron + 1 kohm) x Cs1 (own row) | at most 40 ns | 10.2 ns | ss_cold |
| offset_sigma_stretch | at most 1.2 mV | 1.59 mV, missed | tt |

Not built yet, and listed in `signoff/pending`: the model and its SNDR and agreement rows, the
decimator and its rows, and three of the four planted faults.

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

| cell | capacitor array | size | area |
|---|---|---|---|
| integ1 | 4 Cs1 and 16 Ci1 units of 11.03 um, 5 x 4 inside a ring of 22 dummies | 201.1 x 131.5 um | 26,443 um2 |
| integ2 | 2 Cs2, 1 Cd2, 8 Ci2 and 1 dummy unit of 7.76 um, 4 x 3 inside a ring of 18 dummies | 166.6 x 132.6 um | 22,089 um2 |

Both cells have no DRC error in Magic's full rules nor in the kit's KLayout deck, and match
their schematics in LVS. Their wire-estimate capacitors are gone from `cells/integ1.spice` and
`cells/integ2.spice`, since the extracted capacitance takes their place.
`klayout -zz -r layout/plot_integ.py`, run after `make layout`, draws
`doc/integ1_layout.png` and `doc/integ2_layout.png` from the GDS that Magic writes.

Extracted (capacitance only), worst of the four corners:

| row | specification | figure | worst at |
|---|---|---|---|
| pm_int1, integrator 1 loop phase margin | at least 55 deg | 70.7 deg | tt |
| pm_int2, integrator 2 loop phase margin | at least 55 deg | 69.3 deg | ss_hot |
| settle_int1, 0.1 % settling of a 0.25 V step | at most 450 ns | 289 ns | ss_hot |
| peak_source, sourced peak over quiescent | at least 5 | 29.8 | ss_hot |
| peak_sink, sunk peak over quiescent | at least 5 | 6.9 | ff_hot |
| stack_headroom (own row) | at least 100 mV | 471 mV | ss_cold |
| switch_tau (own row) | at most 40 ns | 11.3 ns | ss_cold |
| noise_ota1, .noise estimate (own row) | at most 5 uV | 3.6 uV | ff_hot |

The phase margins come from `signoff run` on `signoff/integ1.toml` and `signoff/integ2.toml`.
The other rows come from `signoff sim signoff/abbdsm.toml BENCH --corner C`, one corner at a time,
with the bias block and the phase generator on their schematics. The integ1 loop bench loads
integ1 with the extracted integ2, which `signoff/integ1.toml` lists for that reason.

## Getting started

The project needs these tools on the machine: `signoff`, the project's sign-off command (its
last line is the verdict, and only SIGNOFF PASS is signed off), ngspice, Python 3 and the
sky130A kit under `$PDK_ROOT`. `scripts/tools.sh` installs what Debian can give and stops if
signoff or the kit is missing. Two commands do the rest:

```
make mod VIN=1.15     # the modulator on transistors at tt for one DC input; prints mean and err
make test             # unit tests, the layouts, signoff run on every configuration, signoff/pending
```

`make bench BENCH=int1_loop CORNER=ss_cold` runs one bench at one corner while designing.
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
| ibias | input | 10 uA into an NMOS diode |
| clk | input | 1 MHz, 50 %: p1 while high, p2 while low |
| en | input | low: op-amps and bias off, clocks stopped, integrators in reset, bs low |
| bs | output | bitstream, read at the falling edge of clk |

After en rises, the integrators stay in reset until the second rising edge of clk, so that the
op-amps wake with their summing nodes held at vgnd. The first p1 starts at that edge. The
comparator stays clear through that first p1, so the first bit after en is always 0. en low,
however short, clears the whole wake sequence. Hold en low until vdda is within 1.62 to
1.98 V: the wake latches are not defined while the supply ramps.

## Files

| folder | contents |
|---|---|
| cells/ | one block a file: ota, integ1, integ2, cmp, phases, bias and the top level abbdsm |
| layout/ | Magic Tcl scripts of the drawn cells, and their plot scripts |
| benches/ | ngspice decks, one a bench |
| meas/ | measurement code run after the decks: weighted mean, drive ratio, settling time |
| tests/ | unit tests of meas/, with their inputs in tests/cases/ |
| signoff/ | the configurations, the locked limits and the pending list |
| doc/ | the design review and the design notes |


## Run time

The modulator bench runs with a 1 ns maximum time step (see the design note on the phase
generator and the time step). One modulator run (162 us at one DC input) took 326 s of CPU at
tt, v_in = 1.35 V. The whole `.ci/run` on a clean clone with an empty HOME took 13 min 2 s on
8 cores (88 min of CPU), and it holds 14 modulator runs.
