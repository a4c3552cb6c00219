op-amp 1 input noise in the signal band
.include ../cells/integ1.spice
.include ../cells/ota.spice
.include ../cells/bias.spice

* supply and references
vdda vdda 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
vgnd vgnd_s 0 {v_gnd} ac 1
rgnd vgnd_s vgnd 50
vcm vcm_s 0 {v_cm}
rcm vcm_s vcm 50
vrefp vrefp_s 0 {v_refp}
rrefp vrefp_s vrefp 50
vrefn vrefn_s 0 {v_refn}
rrefn vrefn_s vrefn 50
vin vin_s 0 0.9
rin vin_s vin 1k

* bias from the bias block, op-amp 2's share into a stand-in load
iibias 0 ibias {i_bias}
xbias ibias hi ib1 ib2 vdda 0 bias
vib2 ib2 0 0.6

* integ1 frozen in p2 with vrefp selected; out at 0.9 V by a dc-only path, and inn held for ac
* by 1 F so that the loop is open above a few mHz
xdut vin vrefp vrefn vgnd vcm sum inn out ib1 lo hi lo hi hi lo hi lo lo hi lo hi hi vdda 0 integ1
lfb out fb 1000
vfb fb inn {v_cm - v_gnd}
chold inn 0 1
rsum sum inn 1
cload out 0 0.3p

.control
set num_threads=1
op
let out_v = v(out)
print out_v
if abs(out_v - 0.9) > 0.02
  echo "error: out is $&out_v V, more than 20 mV from 0.9 V"
end
noise v(out) vgnd dec 20 92 2k 1
setplot noise2
let vn_uv = inoise_total * 1e6
print vn_uv
print all > ota1_noise.txt
.endc
.end
