fully differential integrator 1 summing-node noise in p2 that the model folds
.include ../cells/integ1fd.spice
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
vinp vinp_s 0 {v_cm} ac 1
rinp vinp_s vinp 1k
vinn vinn_s 0 {v_cm}
rinn vinn_s vinn 1k
iibias 0 ibias {i_bias}
xbias ibias hi ib1 ib2 vdda 0 bias

* frozen in p2 with d = 1 and the chopper straight, the loop closed through the integrator's own
* capacitors; the dc-only paths and the sense resistors only hold its operating point
xint1 vinp vinn vrefp vrefn vgnd vcm sum1p sum1n sum1p sum1n out1p out1n ib1 lo hi lo hi hi lo hi lo lo hi
+ hi lo lo hi lo hi hi vdda 0 integ1fd
rsensep out1p xint1.xota.sense 1g
rsensen out1n xint1.xota.sense 1g
lfbp out1p fbp 1000
vfbp fbp sum1p {v_cm - v_gnd}
lfbn out1n fbn 1000
vfbn fbn sum1n {v_cm - v_gnd}
cloadp out1p 0 0.3p
cloadn out1n 0 0.3p

.control
set num_threads=1

op
let out_cm = (v(out1p) + v(out1n)) / 2
let out_d = v(out1p) - v(out1n)
print out_cm out_d
if abs(out_cm - v(vcm)) > 0.05 | abs(out_d) > 0.02
  echo "error: the integrator output is off vcm at rest"
  quit 1
end

* the summing nodes' noise from half the clock rate up, where the end of p2 samples and folds it
noise v(sum1p, sum1n) vinp dec 20 500k 1g 1
setplot noise2
let fold1_uv = 1e6 * onoise_total
print fold1_uv
.endc
.end
