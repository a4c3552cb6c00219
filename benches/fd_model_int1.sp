fully differential integrator 1 transfer curve and op-amp 1 noise, mim units for the model
.include ../cells/integ1fd.spice
.include ../cells/otafd.spice
.include ../cells/bias.spice
.param unit1_w=11.03 unit2_w=7.76 noise1=1
.csparam sweep_noise={noise1}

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
vinp vinp_s 0 {v_cm}
rinp vinp_s vinp 1k
vinn vinn_s 0 {v_cm}
rinn vinn_s vinn 1k
iibias 0 ibias {i_bias}
xbias ibias hi ib1 ib2 vdda 0 bias

* frozen in p2 with d = 1 and the chopper straight. The outputs are set by dc-only paths, one a
* side, that add half the swept differential level to each side; the op-amp inputs are held for
* ac by 1 F to a differential source, so that the loop is open above a few mHz and that source
* is the noise input. The cmfb sense node gets its dc from two 1 Gohm resistors to the outputs,
* which stand for the charge that the refresh sets.
vac ac 0 0 ac 1
eacp acp 0 ac 0 0.5
eacn acn 0 ac 0 -0.5
vsweep sweep 0 0
xint1 vinp vinn vrefp vrefn vgnd vcm sum1p sum1n inn1p inn1n out1p out1n ib1 lo hi lo hi hi lo hi lo lo hi
+ hi lo lo hi lo hi hi vdda 0 integ1fd
rsensep out1p xint1.xota.sense 1g
rsensen out1n xint1.xota.sense 1g
lfbp out1p fbp 1000
vfbp fbp midp {v_cm - v_gnd}
efbp midp inn1p sweep 0 0.5
lfbn out1n fbn 1000
vfbn fbn midn {v_cm - v_gnd}
efbn midn inn1n sweep 0 -0.5
choldp inn1p acp 1
choldn inn1n acn 1
rsump sum1p inn1p 1
rsumn sum1n inn1n 1
cloadp out1p 0 0.3p
cloadn out1n 0 0.3p

* one mim unit of each integrator, driven for its capacitance
vunit unit 0 0 ac 1
xunit1 unit 0 sky130_fd_pr__cap_mim_m3_1 w={unit1_w} l={unit1_w}
vunit2 unit2 0 0 ac 1
xunit2 unit2 0 sky130_fd_pr__cap_mim_m3_1 w={unit2_w} l={unit2_w}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let out_cm = (v(out1p) + v(out1n)) / 2
let out_d = v(out1p) - v(out1n)
print out_cm out_d
if abs(out_cm - v(vcm)) > 0.05 | abs(out_d) > 0.02
  echo "error: the integrator output is off vcm at rest"
  quit 1
end

* op-amp 1 input noise in the band as one figure, and its density where it is white; noise1=0
* leaves them out
if sweep_noise > 0.5
  noise v(out1p, out1n) vac dec 20 92 2k 1
  setplot noise2
  let vn1_band_uv = 1e6 * inoise_total
  print vn1_band_uv
  noise v(out1p, out1n) vac dec 20 100k 1meg
  setplot noise3
  wrdata fd_noise1.txt inoise_spectrum
end

* transfer curve through the dc-only paths, the outputs swept past both rails
dc vsweep -2.2 2.2 40m
let y1d = v(out1p) - v(out1n)
wrdata fd_curve1.txt y1d v(inn1p) v(inn1n) v(out1p) v(out1n)

* mim units at 1 MHz
ac lin 1 1meg 1meg
let unit1_ff = 1e15 * imag(-i(vunit)) / (2 * pi * 1e6)
let unit2_ff = 1e15 * imag(-i(vunit2)) / (2 * pi * 1e6)
print unit1_ff unit2_ff
.endc
.end
