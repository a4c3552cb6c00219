modulator power-up with en held high
.include ../cells/abbdsm.spice
.include ../cells/ota.spice
.include ../cells/integ1.spice
.include ../cells/integ2.spice
.include ../cells/cmp.spice
.include ../cells/phases.spice
.include ../cells/bias.spice
.param v_in=1.15

* vdda ramps from 0 to its corner value in 10 us, and en is tied to it
vdda vdda 0 pwl(0 0 10u {vdd})
ren vdda en 50

* input through 1 kohm, references through 50 ohm, present from the start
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

* clock 1 MHz at the final supply level from the start
vclk clk_s 0 pulse(0 {vdd} 0 5n 5n 495n 1u)
rclk clk_s clk 50

xdut vin vrefp vrefn vcm vgnd ibias clk en bs vdda 0 abbdsm
cbs bs 0 10f

.options reltol=1e-4 klu
.tran 10n 172.2u 0 5n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(bs) v(vin_s) v(vdda) v(xdut.rstb) v(xdut.y1) v(xdut.y2) v(xdut.xphases.wake1) v(xdut.xphases.wake2)
+ v(xdut.xphases.wake3) v(xdut.xphases.run) v(xdut.cmp_rstb) v(xdut.p1)
run
wrdata power_ramp.txt v(clk) v(bs) v(vin_s) v(xdut.rstb) v(vdda) v(xdut.y1) v(xdut.y2) v(xdut.xphases.wake1)
+ v(xdut.xphases.wake2) v(xdut.xphases.wake3) v(xdut.xphases.run) v(xdut.cmp_rstb) v(xdut.p1)
.endc
.end
