modulator on transistors, dc input
.include ../cells/abbdsm.spice
.include ../cells/ota.spice
.include ../cells/integ1.spice
.include ../cells/integ2.spice
.include ../cells/cmp.spice
.include ../cells/phases.spice
.include ../cells/bias.spice
.param v_in=0.9

* supply
vdda vdda 0 {vdd}

* input through 1 kohm, references through 50 ohm
vin vin_s 0 {v_in}
rin vin_s vin 1k
vrefp vrefp_s 0 {v_refp}
rrefp vrefp_s vrefp 50
vrefn vrefn_s 0 {v_refn}
rrefn vrefn_s vrefn 50
vcm vcm_s 0 {v_cm}
rcm vcm_s vcm 50
vgnd vgnd_s 0 {v_gnd}
rgnd vgnd_s vgnd 50
iibias 0 ibias {i_bias}

* clock 1 MHz with 5 ns edges through 50 ohm; en rises at 0.7 us, while clk is low, and the
* phases start at the second clk rise after it, at 2 us
vclk clk_s 0 pulse(0 {vdd} 0 5n 5n 495n 1u)
rclk clk_s clk 50
ven en_s 0 pwl(0 0 0.7u 0 0.705u {vdd})
ren en_s en 50

xdut vin vrefp vrefn vcm vgnd ibias clk en bs vdda 0 abbdsm

* decimator input and pin
cbs bs 0 10f

* reltol 1e-4: at the default reltol the solver let the comparator's latch drop its decision as
* p1 fell in some runs, which the circuit does not do at finer settings. Between the clock edges
* the step grows to 20 ns, where the weighted mean stayed within 0.0005 of a 0.25 ns run.
.options reltol=1e-4 klu
.tran 10n 162.2u 0 20n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(bs) v(vin_s) v(xdut.rstb) v(xdut.y1) v(xdut.y2) i(vdda)
run
meas tran bs_before_en find v(bs) at=0.65u
meas tran y1_peak max v(xdut.y1) from=0.7u to=162u
meas tran y1_low min v(xdut.y1) from=0.7u to=162u
meas tran y2_peak max v(xdut.y2) from=0.7u to=162u
meas tran y2_low min v(xdut.y2) from=0.7u to=162u
meas tran ivdda avg i(vdda) from=34u to=162u
let ivdda_ua = -ivdda * 1e6
print ivdda_ua
wrdata mod_bits.txt v(clk) v(bs) v(vin_s) v(xdut.rstb)
.endc
.end
