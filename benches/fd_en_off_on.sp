fully differential modulator wake-up, en off and on again
.include ../cells/abbdsm_fd.spice
.include ../cells/otafd.spice
.include ../cells/integ1fd.spice
.include ../cells/integ2fd.spice
.include ../cells/cmp.spice
.include ../cells/phases.spice
.include ../cells/phasesfd.spice
.include ../cells/bias.spice

* supply
vdda vdda 0 {vdd}

* inputs at 0.9 V through 1 kohm, references through 50 ohm
vinp vinp_s 0 0.9
rinp vinp_s vinp 1k
vinn vinn_s 0 0.9
rinn vinn_s vinn 1k
vrefp vrefp_s 0 {v_refp}
rrefp vrefp_s vrefp 50
vrefn vrefn_s 0 {v_refn}
rrefn vrefn_s vrefn 50
vcm vcm_s 0 {v_cm}
rcm vcm_s vcm 50
vgnd vgnd_s 0 {v_gnd}
rgnd vgnd_s vgnd 50
iibias 0 ibias {i_bias}
vchop chop_s 0 {vdd}
rchop chop_s chop 50

* clock 1 MHz with 5 ns edges through 50 ohm
vclk clk_s 0 pulse(0 {vdd} 0 5n 5n 495n 1u)
rclk clk_s clk 50

* en rises at 0.9 us, 0.1 us before a clk rise, so the first wake has nearly the shortest
* window. It falls at 4.1 us and rises at 4.3 us, both while clk is high, and the second
* wake starts from that pulse.
ven en_s 0 pwl(0 0 0.9u 0 0.905u {vdd} 4.1u {vdd} 4.105u 0 4.3u 0 4.305u {vdd})
ren en_s en 50

xdut vinp vinn vrefp vrefn vcm vgnd ibias clk en chop bs vdda 0 abbdsm_fd

* decimator input and pin
cbs bs 0 10f

* the modulator bench's settings
.options reltol=1e-4 klu
.tran 10n 6.7u 0 5n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(en) v(bs) v(vcm) v(xdut.p1) v(xdut.rst) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(ibias) i(vdda)
run
wrdata fd_en_off_on.txt v(clk) v(en) v(bs) v(vcm) v(xdut.p1) v(xdut.rst) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p)
+ v(xdut.y2n) v(ibias) i(vdda)
.endc
.end
