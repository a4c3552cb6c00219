op-amp 1 peak output current against quiescent
.include ../cells/integ1.spice
.include ../cells/ota.spice
.include ../cells/bias.spice

* supplies, one for each copy
vdda_rest vdda_rest 0 {vdd}
vdda_up vdda_up 0 {vdd}
vdda_down vdda_down 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0

* references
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

* a bias block for each copy, op-amp 2's share into a stand-in load
iibias_rest 0 ibias_rest {i_bias}
xbias_rest ibias_rest hi ib_rest ib2_rest vdda_rest 0 bias
vib2_rest ib2_rest 0 0.6
iibias_up 0 ibias_up {i_bias}
xbias_up ibias_up hi ib_up ib2_up vdda_up 0 bias
vib2_up ib2_up 0 0.6
iibias_down 0 ibias_down {i_bias}
xbias_down ibias_down hi ib_down ib2_down vdda_down 0 bias
vib2_down ib2_down 0 0.6

* at rest: closed loop, out at 0.9 V by a dc-only path
xrest vin vrefp vrefn vgnd vcm sum_rest sum_rest out_rest ib_rest lo hi lo hi hi lo hi lo lo hi lo hi hi vdda_rest 0 integ1
lfb out_rest fb 1000
vfb fb sum_rest {v_cm - v_gnd}
cload_rest out_rest 0 0.3p

* overdriven 100 mV each way about vgnd, out held at 0.9 V
xup vin vrefp vrefn vgnd vcm sum_up sum_up out_up ib_up lo hi lo hi hi lo hi lo lo hi lo hi hi vdda_up 0 integ1
vinn_up sum_up 0 {v_gnd - 0.1}
vhold_up out_up 0 {v_cm}
xdown vin vrefp vrefn vgnd vcm sum_down sum_down out_down ib_down lo hi lo hi hi lo hi lo lo hi lo hi hi vdda_down 0 integ1
vinn_down sum_down 0 {v_gnd + 0.1}
vhold_down out_down 0 {v_cm}

.control
set num_threads=1
op
let out_rest_v = v(out_rest)
let iq_ua = -i(vdda_rest) * 1e6
let iout_up_ua = i(vhold_up) * 1e6
let iout_down_ua = i(vhold_down) * 1e6
print out_rest_v iq_ua iout_up_ua iout_down_ua
.endc
.end
