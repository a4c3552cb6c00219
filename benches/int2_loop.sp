integrator 2 loop gain in p2
.include ../cells/integ2.spice
.include ../cells/cmp.spice
.include ../cells/ota.spice
.include ../cells/bias.spice

* supply
vdda vdda 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
ven en 0 {vdd}

* references of the voltage-injection copy, apart so that the copies do not couple
vgnd_v vgnd_s_v 0 {v_gnd}
rgnd_v vgnd_s_v vgnd_v 50
vcm_v vcm_s_v 0 {v_cm}
rcm_v vcm_s_v vcm_v 50
vrefp_v vrefp_s_v 0 {v_refp}
rrefp_v vrefp_s_v vrefp_v 50
vrefn_v vrefn_s_v 0 {v_refn}
rrefn_v vrefn_s_v vrefn_v 50
vy1_v y1_s_v 0 0.9
ry1_v y1_s_v y1_v 1k
iibias_v 0 ibias_v {i_bias}
xbias_v ibias_v en ib1_v ib2_v vdda 0 bias

* references of the current-injection copy, apart so that the copies do not couple
vgnd_i vgnd_s_i 0 {v_gnd}
rgnd_i vgnd_s_i vgnd_i 50
vcm_i vcm_s_i 0 {v_cm}
rcm_i vcm_s_i vcm_i 50
vrefp_i vrefp_s_i 0 {v_refp}
rrefp_i vrefp_s_i vrefp_i 50
vrefn_i vrefn_s_i 0 {v_refn}
rrefn_i vrefn_s_i vrefn_i 50
vy1_i y1_s_i 0 0.9
ry1_i y1_s_i y1_i 1k
iibias_i 0 ibias_i {i_bias}
xbias_i ibias_i en ib1_i ib2_i vdda 0 bias

* loop broken between sum and inn, with a dc-only path from out to sum; the copies
* take the voltage and the current injection of the same loop, so both runs share one plot
* the comparator loads each copy, in reset as in p2
xdut_v y1_v vcm_v vrefp_v vrefn_v vgnd_v sum_v inn_v out_v ib2_v lo hi lo hi hi lo hi lo lo hi lo hi en vdda 0 integ2
vi_v inn_v sum_v dc 0 ac 1
ii_v 0 inn_v dc 0 ac 0
lfb_v out_v fb_v 1000
vfb_v fb_v sum_v 0
xload_v out_v vcm_v lo hi d_v db_v vdda 0 cmp
vib1_v ib1_v 0 0.6

xdut_i y1_i vcm_i vrefp_i vrefn_i vgnd_i sum_i inn_i out_i ib2_i lo hi lo hi hi lo hi lo lo hi lo hi en vdda 0 integ2
vi_i inn_i sum_i dc 0 ac 0
ii_i 0 inn_i dc 0 ac 1
lfb_i out_i fb_i 1000
vfb_i fb_i sum_i 0
xload_i out_i vcm_i lo hi d_i db_i vdda 0 cmp
vib1_i ib1_i 0 0.6


.control
set num_threads=1
alter vfb_v dc = 0.0
alter vfb_i dc = 0.0
op
let out_dc_low = v(out_v)
print out_dc_low
if abs(out_dc_low - 0.5) > 0.02
  echo "error: out is $&out_dc_low V, more than 20 mV from 0.5 V"
end
ac dec 40 10k 1g
let tv = -v(sum_v)/v(inn_v)
let ti = i(vi_i)/(1 - i(vi_i))
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf_low when loop_db=0 fall=last
meas ac phase_low find loop_deg at=ugf_low
let pm = 180 + phase_low
set pm_low = $&pm
echo "pm_deg_low = $pm_low"
alter vfb_v dc = 0.4
alter vfb_i dc = 0.4
op
let out_dc_mid = v(out_v)
print out_dc_mid
if abs(out_dc_mid - 0.9) > 0.02
  echo "error: out is $&out_dc_mid V, more than 20 mV from 0.9 V"
end
ac dec 40 10k 1g
let tv = -v(sum_v)/v(inn_v)
let ti = i(vi_i)/(1 - i(vi_i))
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf_mid when loop_db=0 fall=last
meas ac phase_mid find loop_deg at=ugf_mid
let pm = 180 + phase_mid
set pm_mid = $&pm
echo "pm_deg_mid = $pm_mid"
alter vfb_v dc = 0.8300000000000001
alter vfb_i dc = 0.8300000000000001
op
let out_dc_high = v(out_v)
print out_dc_high
if abs(out_dc_high - 1.33) > 0.02
  echo "error: out is $&out_dc_high V, more than 20 mV from 1.33 V"
end
ac dec 40 10k 1g
let tv = -v(sum_v)/v(inn_v)
let ti = i(vi_i)/(1 - i(vi_i))
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf_high when loop_db=0 fall=last
meas ac phase_high find loop_deg at=ugf_high
let pm = 180 + phase_high
set pm_high = $&pm
echo "pm_deg_high = $pm_high"
compose margins values $pm_low $pm_mid $pm_high
let pm_deg = vecmin(margins)
print pm_deg
.endc
.end
