op-amp 1 headroom at rest
.include ../cells/integ1.spice
.include ../cells/ota.spice
.include ../cells/bias.spice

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
vin vin_s 0 0.9
rin vin_s vin 1k

* bias from the bias block
iibias 0 ibias {i_bias}
xbias ibias en ib1 ib2 vdda 0 bias
vib2 ib2 0 0.6

* phases frozen in p1, enabled
von hi 0 {vdd}
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp1e p1e 0 {vdd}
vp1eb p1eb 0 0
rp2 p2 0 1
rp2b p2b hi 1
rp2p p2p 0 1
rp2pb p2pb hi 1
rp2n p2n 0 1
rp2nb p2nb hi 1
rrst rst 0 1
rrstb rstb hi 1
ren en hi 1

* out held at 0.9 V by a dc-only path to the summing node
xdut vin vrefp vrefn vgnd vcm sum sum out ib1 p1 p1b p1e p1eb p2 p2b p2p p2pb p2n p2nb rst rstb en vdda 0 integ1
lfb out fb 1000
vfb fb sum {v_cm - v_gnd}
cload out 0 0.3p

.control
set num_threads=1
op
let out_v = v(out)
let iq_ua = -i(vdda) * 1e6
print out_v iq_ua
.endc
.end
