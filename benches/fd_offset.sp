fully differential integrator 1 offset, chopped then unchopped
.include ../cells/integ1fd.spice
.include ../cells/integ2fd.spice
.include ../cells/otafd.spice
.include ../cells/phases.spice
.include ../cells/phasesfd.spice
.include ../cells/bias.spice
.param check_uv=0

* supply; inputs and references all at 0.9 V, so y1d moves only by the offset
vdda vdda 0 {vdd}
vgnd vgnd_s 0 {v_gnd}
rgnd vgnd_s vgnd 50
vcm vcm_s 0 {v_cm}
rcm vcm_s vcm 50
vmid mid_s 0 0.9
rmidp mid_s vinp 1k
rmidn mid_s vinn 1k
rmidr mid_s vmid 50
vlo lo 0 0

* integrator 2 loads y1 with its own references
vrefp vrefp_s 0 {v_refp}
rrefp vrefp_s vrefp 50
vrefn vrefn_s 0 {v_refn}
rrefn vrefn_s vrefn 50

* clock 1 MHz, en rises at 0.7 us and the phases start at 2 us; chop falls in the p1 of the
* seventeenth period, so periods 1 to 16 are chopped and 18 to 25 are not
vclk clk_s 0 pulse(0 {vdd} 0 5n 5n 495n 1u)
rclk clk_s clk 50
ven en_s 0 pwl(0 0 0.7u 0 0.705u {vdd})
ren en_s en 50
vchop chop_s 0 pwl(0 {vdd} 18.25u {vdd} 18.255u 0)
rchop chop_s chop 50

iibias 0 ibias {i_bias}
xbias ibias en ib1 ib2 vdda 0 bias
xphases clk en chop lo p1 p1b p1e p1eb p2 p2b p2p p2pb p2n p2nb ch chb cmr cmrb rst rstb cmp_rstb vdda 0 phasesfd

* the method's own check: a known offset in series with the p-side op-amp input, outside the
* chopper, so it is read whether or not the chopper runs
vcheck inp sump {check_uv * 1e-6}
xdut vinp vinn vmid vmid vgnd vcm sump sumn inp sumn y1p y1n ib1 p1 p1b p1e p1eb p2 p2b p2p p2pb p2n p2nb
+ ch chb cmr cmrb rst rstb en vdda 0 integ1fd
xload y1p y1n vcm vrefp vrefn vgnd sum2p sum2n sum2p sum2n y2p y2n ib2 p1 p1b p1e p1eb p2 p2b p2p p2pb p2n
+ p2nb cmr cmrb rst rstb en vdda 0 integ2fd

.options klu reltol=1e-4
.tran 10n 26.6u 0 5n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(p1) v(chop) v(y1p) v(y1n)
run
let y1d = v(y1p) - v(y1n)
wrdata fd_offset.txt v(p1) v(chop) y1d
.endc
.end
