fully differential modulator on transistors, dc input
.include ../cells/abbdsm_fd.spice
.include ../cells/otafd.spice
.include ../cells/integ1fd.spice
.include ../cells/integ2fd.spice
.include ../cells/cmp.spice
.include ../cells/phases.spice
.include ../cells/phasesfd.spice
.include ../cells/bias.spice
.param v_id=0.3 chop_on=1

* supply
vdda vdda 0 {vdd}

* inputs through 1 kohm each about 0.9 V, references through 50 ohm; vid_s only records the
* differential input for the bit reader
vinp vinp_s 0 {0.9 + v_id/2}
rinp vinp_s vinp 1k
vinn vinn_s 0 {0.9 - v_id/2}
rinn vinn_s vinn 1k
vid vid_s 0 {v_id}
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
vchop chop_s 0 {vdd*chop_on}
rchop chop_s chop 50

xdut vinp vinn vrefp vrefn vcm vgnd ibias clk en chop bs vdda 0 abbdsm_fd

* decimator input and pin
cbs bs 0 10f

* the single-ended modulator's settings, from its convergence record
.options reltol=1e-4 klu
.tran 10n 82.2u 0 20n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(bs) v(vid_s) v(xdut.rstb) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) i(vdda)
run
meas tran bs_before_en find v(bs) at=0.65u
meas tran ivdda avg i(vdda) from=18u to=82u
let ivdda_ua = -ivdda * 1e6
print ivdda_ua
let y1d = v(xdut.y1p) - v(xdut.y1n)
let y1c = (v(xdut.y1p) + v(xdut.y1n)) / 2
let y2d = v(xdut.y2p) - v(xdut.y2n)
meas tran y1d_peak max y1d from=0.7u to=82u
meas tran y1d_low min y1d from=0.7u to=82u
meas tran y2d_peak max y2d from=0.7u to=82u
meas tran y2d_low min y2d from=0.7u to=82u
meas tran y1c_peak max y1c from=2u to=82u
meas tran y1c_low min y1c from=2u to=82u
wrdata fd_mod_bits.txt v(clk) v(bs) v(vid_s) v(xdut.rstb)
.endc
.end
