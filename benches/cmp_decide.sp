comparator trip point, hysteresis and decision time
.include ../cells/cmp.spice
.include ../cells/phases.spice
.csparam half={vdd / 2}
.csparam vcm_v={v_cm}
.param ramp_low=-0.1 ramp_step=8m ramp_steps=25 ramp_back=0 mode_alternate=0 level_up=1m level_down=-1m

* supply
vdda vdda 0 {vdd}
vcm vcm_s 0 {v_cm}
rcm vcm_s vcm 50

* clock 1 MHz with 5 ns edges through 50 ohm; en rises at 0.7 us, so the comparator decides
* from the p1 at 3 us on
vclk clk_s 0 pulse(0 {vdd} 0 5n 5n 495n 1u)
rclk clk_s clk 50
ven en_s 0 pwl(0 0 0.7u 0 0.705u {vdd})
ren en_s en 50

* y2 as a staircase about vcm, one step a period in the middle of p2, from 2.75 us. It runs up
* ramp_steps steps and, with ramp_back, down again. mode_alternate gives level_up and
* level_down in turn instead.
bstep step 0 v = max(floor((time - 2.75u) / 1u), -1)
bramp inp_s 0 v = {v_cm} + (mode_alternate > 0.5
+ ? (v(step) < 0 ? level_down : ((v(step) - 2 * floor(v(step) / 2)) < 0.5 ? level_up : level_down))
+ : ramp_low + ramp_step * max(v(step) < ramp_steps ? v(step) : (ramp_back > 0.5 ? 2 * ramp_steps - v(step) : ramp_steps), 0))

* op-amp 2 output: closed-loop resistance and the node's capacitance
rout inp_s y2 2k
cout y2 0 0.3p

xph clk en d p1 p1b p1e p1eb p2 p2b p2p p2pb p2n p2nb rst rstb cmp_rstb vdda 0 phases
xdut y2 vcm p1 cmp_rstb d db vdda 0 cmp

* phase loads: the switch gates of both integrators and the modulator's wire estimates
cp1 p1 0 45f
cp1b p1b 0 75f
cp1e p1e 0 30f
cp1eb p1eb 0 20f
cp2 p2 0 40f
cp2b p2b 0 45f
cp2p p2p 0 30f
cp2pb p2pb 0 50f
cp2n p2n 0 30f
cp2nb p2nb 0 50f
crst rst 0 35f
crstb rstb 0 50f
ccmprstb cmp_rstb 0 5f

* bitstream wire and decimator input
cbs d 0 10f

* the modulator bench's step and reltol, which hold the wake latches
.options reltol=1e-4
.control
set num_threads=1

* coarse ramp, 8 mV a period from -100 mV. Each threshold is read from the count of each
* decision along a ramp, which averages any chatter of the decisions near it.
tran 10n 28.1u 0 1n
meas tran high_coarse integ v(d) from=3.02u to=28.02u
let zeros_coarse = 25 - high_coarse / (2 * half * 1u)
if zeros_coarse < 0.5 | zeros_coarse > 24.5
  echo "error: the coarse ramp does not cross the trip point"
end
let coarse = -0.1 + 8m * (zeros_coarse - 0.5)

* fine ramp, 0.5 mV a period from 8 mV under the coarse trip to 4 mV over it, and back
* let vectors belong to the plot of their run, so the ramp's start is kept as a variable
let fine_low = coarse - 8m
set fine_low_text = $&fine_low
alterparam ramp_low = $&fine_low
alterparam ramp_step = 0.5m
alterparam ramp_steps = 24
alterparam ramp_back = 1
reset
tran 10n 52.1u 0 1n
let fine_low = $fine_low_text
meas tran high_up integ v(d) from=3.02u to=27.02u
meas tran high_down integ v(d) from=28.02u to=52.02u
let zeros_up = 24 - high_up / (2 * half * 1u)
let ones_down = high_down / (2 * half * 1u)
if zeros_up < 0.5 | zeros_up > 23.5 | ones_down < 0.5 | ones_down > 23.5
  echo "error: the fine ramp does not cross both trip points"
end
let trip_up = fine_low + 0.5m * (zeros_up - 0.5)
let trip_down = fine_low + 0.5m * (24 - ones_down - 0.5)
let trip_mv = 500 * (trip_up + trip_down)
let hyst_mv = 1000 * (trip_up - trip_down)
print trip_mv hyst_mv

* 1 mV over the rising trip and under the falling one, in turn
alterparam mode_alternate = 1
let over_up = trip_up + 1m
let under_down = trip_down - 1m
alterparam level_up = $&over_up
alterparam level_down = $&under_down
reset
tran 10n 9u 0 1n
meas tran t_p1_up when v(p1)=$&half rise=6
meas tran t_d_up when v(d)=$&half rise=1 from=$&t_p1_up
meas tran t_p1_down when v(p1)=$&half rise=7
meas tran t_d_down when v(d)=$&half fall=1 from=$&t_p1_down
let t_rise_ns = 1e9 * (t_d_up - t_p1_up)
let t_fall_ns = 1e9 * (t_d_down - t_p1_down)
if t_rise_ns <= 0 | t_rise_ns > 400 | t_fall_ns <= 0 | t_fall_ns > 400
  echo "error: no decision in the p1 of the alternating input"
  quit 1
end
let t_decide_ns = t_rise_ns
if t_fall_ns > t_rise_ns
  let t_decide_ns = t_fall_ns
end
print t_rise_ns t_fall_ns t_decide_ns
.endc
.end
