driven switch on-resistance from 0.4 to 1.4 V
.include ../cells/integ1.spice
.include ../cells/integ2.spice
.include ../cells/ota.spice
.include ../cells/bias.spice

* supply and fixed levels
vdda vdda 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
vgnd vgnd 0 {v_gnd}

* op-amp bias from one bias block for each pair of copies, off like the op-amps
iibias_ac 0 ibias_ac {i_bias}
xbias_ac ibias_ac lo ib_a ib2_c vdda 0 bias
iibias_bd 0 ibias_bd {i_bias}
xbias_bd ibias_bd lo ib_b ib2_d vdda 0 bias
iibias_fe 0 ibias_fe {i_bias}
xbias_fe ibias_fe lo ib_f ib2_e vdda 0 bias

* swept level; each pair of switches in series passes 10 mV across it
vsweep s 0 0.9

* integ1: vin then vrefp, and vin then vrefn
xa in_a s vrefn_a vgnd s sum_a sum_a out_a ib_a hi lo lo hi lo hi hi lo lo hi lo hi lo vdda 0 integ1
vdelta_a in_a s 0.01
vrefn_a vrefn_a 0 {v_refn}
xb in_b vrefp_b s vgnd s sum_b sum_b out_b ib_b hi lo lo hi lo hi lo hi hi lo lo hi lo vdda 0 integ1
vdelta_b in_b s 0.01
vrefp_b vrefp_b 0 {v_refp}

* integ2: y1 then vcm, vcm then vrefp, vcm then vrefn
xc y1_c s vrefp_c vrefn_c vgnd sum_c sum_c out_c ib2_c hi lo lo hi hi lo lo hi lo hi lo hi lo vdda 0 integ2
vdelta_c y1_c s 0.01
vrefp_c vrefp_c 0 {v_refp}
vrefn_c vrefn_c 0 {v_refn}
xd s cm_d s vrefn_d vgnd sum_d sum_d out_d ib2_d hi lo lo hi lo hi hi lo lo hi lo hi lo vdda 0 integ2
vdelta_d cm_d s 0.01
vrefn_d vrefn_d 0 {v_refn}
xe s cm_e vrefp_e s vgnd sum_e sum_e out_e ib2_e hi lo lo hi lo hi lo hi hi lo lo hi lo vdda 0 integ2
vdelta_e cm_e s 0.01
vrefp_e vrefp_e 0 {v_refp}

* cs1 from its current at 1 kHz, with vin and vgnd switches closed
xf vin_f s s vgnd s sum_f sum_f out_f ib_f hi lo hi lo lo hi lo hi lo hi lo hi lo vdda 0 integ1
vcap vin_f 0 0.9 ac 1

.control
set num_threads=1
ac lin 1 1k 1k
let cs1 = abs(i(vcap)) / (2 * pi * 1e3)
let cs1_pf = cs1 * 1e12
set cs1 = $&cs1
print cs1_pf
dc vsweep 0.4 1.4 0.02
let i_a = -i(vdelta_a)
let i_b = -i(vdelta_b)
let i_c = -i(vdelta_c)
let i_d = -i(vdelta_d)
let i_e = -i(vdelta_e)
let ron_vin = (v(in_a) - v(xa.drive)) / i_a
let ron_vrefp1 = (v(xa.drive) - v(s)) / i_a
let ron_vrefn1 = (v(xb.drive) - v(s)) / i_b
let ron_y1 = (v(y1_c) - v(xc.sample)) / i_c
let ron_vcm2 = (v(xc.sample) - v(s)) / i_c
let ron_vcmd = (v(cm_d) - v(xd.dac)) / i_d
let ron_vrefp2 = (v(xd.dac) - v(s)) / i_d
let ron_vrefn2 = (v(xe.dac) - v(s)) / i_e
let worst = vector(8)
let worst[0] = vecmax(ron_vin)
let worst[1] = vecmax(ron_vrefp1)
let worst[2] = vecmax(ron_vrefn1)
let worst[3] = vecmax(ron_y1)
let worst[4] = vecmax(ron_vcm2)
let worst[5] = vecmax(ron_vcmd)
let worst[6] = vecmax(ron_vrefp2)
let worst[7] = vecmax(ron_vrefn2)
let ron_worst_kohm = vecmax(worst) / 1000
let ron_vin_kohm = worst[0] / 1000
let tau_ns = (vecmax(worst) + 1000) * $cs1 * 1e9
print ron_vin_kohm ron_worst_kohm tau_ns
.endc
.end
