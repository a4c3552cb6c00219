fully differential integrator 1 headroom at an input common mode off 0.9 V
.include ../cells/integ1fd.spice
.include ../cells/integ2fd.spice
.include ../cells/otafd.spice
.include ../cells/phases.spice
.include ../cells/phasesfd.spice
.include ../cells/bias.spice
.param vin_cm=0.9

* supply and references
vdda vdda 0 {vdd}
vgnd vgnd_s 0 {v_gnd}
rgnd vgnd_s vgnd 50
vcm vcm_s 0 {v_cm}
rcm vcm_s vcm 50
vrefp vrefp_s 0 {v_refp}
rrefp vrefp_s vrefp 50
vrefn vrefn_s 0 {v_refn}
rrefn vrefn_s vrefn 50
vhi hi 0 {vdd}

* both inputs at vin_cm through 1 kohm, so the summing nodes drift to vgnd + 0.9 V - vin_cm
vin vin_s 0 {vin_cm}
rinp vin_s vinp 1k
rinn vin_s vinn 1k

* clock 1 MHz; en rises at 0.7 us and the phases start at 2 us. d alternates every period
* from the bench, so that y1d stays within +-0.25 V while the common mode settles.
vclk clk_s 0 pulse(0 {vdd} 0 5n 5n 495n 1u)
rclk clk_s clk 50
ven en_s 0 pwl(0 0 0.7u 0 0.705u {vdd})
ren en_s en 50
vd d_s 0 pulse(0 {vdd} 2.2u 5n 5n 995n 2u)
rd d_s d 50

iibias 0 ibias {i_bias}
xbias ibias en ib1 ib2 vdda 0 bias
xphases clk en hi d p1 p1b p1e p1eb p2 p2b p2p p2pb p2n p2nb ch chb cmr cmrb rst rstb cmp_rstb vdda 0 phasesfd
xdut vinp vinn vrefp vrefn vgnd vcm sump sumn sump sumn y1p y1n ib1 p1 p1b p1e p1eb p2 p2b p2p p2pb p2n p2nb
+ ch chb cmr cmrb rst rstb en vdda 0 integ1fd
xload y1p y1n vcm vrefp vrefn vgnd sum2p sum2n sum2p sum2n y2p y2n ib2 p1 p1b p1e p1eb p2 p2b p2p p2pb p2n
+ p2nb cmr cmrb rst rstb en vdda 0 integ2fd

.options klu reltol=1e-4
.tran 10n 20u 0 5n
.control
set num_threads=1
save v(vdda) v(sump) v(sumn) v(xdut.xota.tail) v(ch) v(p2)
save @m.xdut.xota.xmtail1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xsidep.xssum.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xsidep.xssum.msky130_fd_pr__nfet_01v8[vth]
save @m.xdut.xsiden.xssum.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xsiden.xssum.msky130_fd_pr__nfet_01v8[vth]
save @m.xdut.xota.xcia.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xota.xcia.msky130_fd_pr__nfet_01v8[vth]
save @m.xdut.xota.xcib.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xota.xcib.msky130_fd_pr__nfet_01v8[vth]
save @m.xdut.xota.xcxa.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xota.xcxa.msky130_fd_pr__nfet_01v8[vth]
save @m.xdut.xota.xcxb.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xota.xcxb.msky130_fd_pr__nfet_01v8[vth]
run
let tail_room = v(vdda) - v(xdut.xota.tail) - abs(@m.xdut.xota.xmtail1.msky130_fd_pr__pfet_01v8[vdsat])
let sum_p = @m.xdut.xsidep.xssum.msky130_fd_pr__nfet_01v8[vgs] - @m.xdut.xsidep.xssum.msky130_fd_pr__nfet_01v8[vth]
let sum_n = @m.xdut.xsiden.xssum.msky130_fd_pr__nfet_01v8[vgs] - @m.xdut.xsiden.xssum.msky130_fd_pr__nfet_01v8[vth]
let chop_a = @m.xdut.xota.xcia.msky130_fd_pr__nfet_01v8[vgs] - @m.xdut.xota.xcia.msky130_fd_pr__nfet_01v8[vth]
let chop_b = @m.xdut.xota.xcib.msky130_fd_pr__nfet_01v8[vgs] - @m.xdut.xota.xcib.msky130_fd_pr__nfet_01v8[vth]
let cross_a = @m.xdut.xota.xcxa.msky130_fd_pr__nfet_01v8[vgs] - @m.xdut.xota.xcxa.msky130_fd_pr__nfet_01v8[vth]
let cross_b = @m.xdut.xota.xcxb.msky130_fd_pr__nfet_01v8[vgs] - @m.xdut.xota.xcxb.msky130_fd_pr__nfet_01v8[vth]
let sum_cm = (v(sump) + v(sumn)) / 2
set wr_singlescale
set wr_vecnames
wrdata fd_headroom.txt v(p2) v(ch) sum_cm tail_room sum_p sum_n chop_a chop_b cross_a cross_b
.endc
.end
