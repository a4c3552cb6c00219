op-amp 1 offset in unity gain
.include ../cells/integ1.spice
.include ../cells/ota.spice
.include ../cells/bias.spice

* supply and references
vdda vdda 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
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
iibias 0 ibias {i_bias}
xbias ibias hi ib1 ib2 vdda 0 bias
vib2 ib2 0 0.6

* inn tied to out by a dc-only path, gates at their p1 levels
xdut vin vrefp vrefn vgnd vcm sum sum out ib1 hi lo hi lo lo hi lo hi lo hi lo hi hi vdda 0 integ1
lfb out sum 1000
cload out 0 0.3p

.control
set num_threads=1
op
let vos_mv = (v(out) - v(vgnd)) * 1000
print vos_mv
.endc
.end
