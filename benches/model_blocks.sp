integrator transfer curves, op-amp 1 noise density and mim units for the model
.include ../cells/integ1.spice
.include ../cells/integ2.spice
.include ../cells/ota.spice
.include ../cells/bias.spice
.param unit1_w=11.03 unit2_w=7.76 noise1=1
.csparam sweep_noise={noise1}

* supply and references
vdda vdda 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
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

* each integrator frozen in p2 with vrefp selected, its own vgnd source for the noise input.
* out is set by a dc-only path, and inn is held for ac by 1 F so that the loop is open above a
* few mHz, as in the op-amp noise bench.
vgnd1 vgnd1_s 0 {v_gnd} ac 1
rgnd1 vgnd1_s vgnd1 50
xint1 vin vrefp vrefn vgnd1 vcm sum1 inn1 out1 ib1 lo hi lo hi hi lo hi lo lo hi lo hi hi vdda 0 integ1
lfb1 out1 fb1 1000
vfb1 fb1 inn1 {v_cm - v_gnd}
chold1 inn1 0 1
rsum1 sum1 inn1 1
cload1 out1 0 0.3p

vgnd2 vgnd2_s 0 {v_gnd}
rgnd2 vgnd2_s vgnd2 50
xint2 vcm vcm vrefp vrefn vgnd2 sum2 inn2 out2 ib2 lo hi lo hi hi lo hi lo lo hi lo hi hi vdda 0 integ2
lfb2 out2 fb2 1000
vfb2 fb2 inn2 {v_cm - v_gnd}
chold2 inn2 0 1
rsum2 sum2 inn2 1
cload2 out2 0 20f

* one mim unit of each integrator, driven for its capacitance
vunit unit 0 0 ac 1
xunit1 unit 0 sky130_fd_pr__cap_mim_m3_1 w={unit1_w} l={unit1_w}
vunit2 unit2 0 0 ac 1
xunit2 unit2 0 sky130_fd_pr__cap_mim_m3_1 w={unit2_w} l={unit2_w}


.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* op-amp 1 input noise density over the loop bench's sweep, for the noise that folds; noise1=0
* leaves it out for a bench that runs the model without noise
if sweep_noise > 0.5
  noise v(out1) vgnd1 dec 20 1k 1g
  setplot noise1
  wrdata model_noise1.txt inoise_spectrum
end

* transfer curves through the dc-only paths, out swept past both rails
op
let out1_v = v(out1)
let out2_v = v(out2)
print out1_v out2_v
if abs(out1_v - v(vcm)) > 0.02 | abs(out2_v - v(vcm)) > 0.02
  echo "error: an integrator output is more than 20 mV from vcm at rest"
  quit 1
end
dc vfb1 -0.45 1.55 20m
wrdata model_curve1.txt v(out1) v(inn1) v(vgnd1)
dc vfb2 -0.45 1.55 20m
wrdata model_curve2.txt v(out2) v(inn2) v(vgnd2)

* mim units at 1 MHz
ac lin 1 1meg 1meg
let unit1_ff = 1e15 * imag(-i(vunit)) / (2 * pi * 1e6)
let unit2_ff = 1e15 * imag(-i(vunit2)) / (2 * pi * 1e6)
print unit1_ff unit2_ff
.endc
.end
