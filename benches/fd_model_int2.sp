fully differential integrator 2 transfer curve for the model
.include ../cells/integ2fd.spice
.include ../cells/otafd.spice
.include ../cells/bias.spice

* supply and references
vdda vdda 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
vcm vcm_s 0 {v_cm}
rcm vcm_s vcm 50
vgnd vgnd_s 0 {v_gnd}
rgnd vgnd_s vgnd 50
vrefp vrefp_s 0 {v_refp}
rrefp vrefp_s vrefp 50
vrefn vrefn_s 0 {v_refn}
rrefn vrefn_s vrefn 50
iibias 0 ibias {i_bias}
xbias ibias hi ib1 ib2 vdda 0 bias

* frozen in p2 with d = 1, the outputs set by dc-only paths as in fd_model_int1, the op-amp
* inputs held for ac by 1 F
vsweep sweep 0 0
xint2 vcm vcm vcm vrefp vrefn vgnd sum2p sum2n inn2p inn2n out2p out2n ib2 lo hi lo hi hi lo hi lo lo hi
+ lo hi lo hi hi vdda 0 integ2fd
rsensep out2p xint2.xota.sense 1g
rsensen out2n xint2.xota.sense 1g
lfbp out2p fbp 1000
vfbp fbp midp {v_cm - v_gnd}
efbp midp inn2p sweep 0 0.5
lfbn out2n fbn 1000
vfbn fbn midn {v_cm - v_gnd}
efbn midn inn2n sweep 0 -0.5
choldp inn2p 0 1
choldn inn2n 0 1
rsump sum2p inn2p 1
rsumn sum2n inn2n 1
cloadp out2p 0 20f
cloadn out2n 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let out_cm = (v(out2p) + v(out2n)) / 2
let out_d = v(out2p) - v(out2n)
print out_cm out_d
if abs(out_cm - v(vcm)) > 0.05 | abs(out_d) > 0.02
  echo "error: the integrator output is off vcm at rest"
  quit 1
end

dc vsweep -2.2 2.2 40m
let y2d = v(out2p) - v(out2n)
wrdata fd_curve2.txt y2d v(inn2p) v(inn2n) v(out2p) v(out2n)
.endc
.end
