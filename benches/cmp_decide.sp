comparator trip point, hysteresis and decision time
.include ../cells/cmp.spice
.include ../cells/phases.spice
.csparam half={vdd / 2}
.param mode=0 centre=0 fine_low=-8m up_level=1m down_level=-1m

* supply
vdda vdda 0 {vdd}
vcm vcm_s 0 {v_cm}
rcm vcm_s vcm 50

* clock 1 MHz with 5 ns edges through 50 ohm. The comparator is clocked as in the modulator by
* p1 and cmp_rstb, made here by the phase generator's own gates from ideal edges: clkb from its
* clock inverter, the p1 core as a nor of clkb and stop, the p1 output driver with its sizes and
* the phase loads below, and the cmp_rstb inverter. stop falls at 1.7 us while clk is low, so the
* first p1 rises at 2 us as after en at 0.7 us; cmp_runb falls at 2.6 us, in the first p2, where
* the generator releases the comparator, so that it decides from the p1 at 3 us on.
vclk clk_s 0 pulse(0 {vdd} 0 5n 5n 495n 1u)
rclk clk_s clk 50
vstop stop 0 pwl(0 {vdd} 1.7u {vdd} 1.7001u 0)
vcmprun cmp_runb 0 pwl(0 {vdd} 2.6u {vdd} 2.6001u 0)

* y2 about vcm, one level a period, changed in the middle of p2 from 2.75 us on. mode 0 is a
* ramp of 12 mV steps from -192 mV. Modes 1 and 2 run in groups of four periods, 20 mV under the
* centre, a test level, 20 mV over the centre, the test level again, so that each test follows
* a known decision. In mode 1 the test level rises 1 mV a group from fine_low, in mode 2 it
* is up_level after the low period and down_level after the high one.
bstep step 0 v = floor((time - 2.75u) / 1u)
bgroup group 0 v = floor(v(step) / 4)
bslot slot 0 v = v(step) - 4 * floor(v(step) / 4)
bramp inp_s 0 v = {v_cm} + (mode < 0.5
+ ? -192m + 12m * (v(step) < 0 ? 0 : (v(step) > 32 ? 32 : v(step)))
+ : (v(step) < 0 || v(slot) < 0.5 ? centre - 20m : (v(slot) > 1.5 && v(slot) < 2.5 ? centre + 20m
+ : (mode < 1.5 ? fine_low + 1m * v(group) : (v(slot) < 1.5 ? up_level : down_level)))))

* decisions after a low and after a high period: d through the period after each test
bdone after_low 0 v = (time > 3u && v(slot_d) > 0.5 && v(slot_d) < 1.5 && v(phase_d) > 0.05 && v(phase_d) < 0.98) ? v(d) : 0
bdtwo after_high 0 v = (time > 3u && v(slot_d) > 2.5 && v(phase_d) > 0.05 && v(phase_d) < 0.98) ? v(d) : 0
bsd slot_d 0 v = floor((time - 3u) / 1u) - 4 * floor(floor((time - 3u) / 1u) / 4)
bpd phase_d 0 v = (time - 3u) / 1u - floor((time - 3u) / 1u)

* op-amp 2 output: closed-loop resistance and the node's capacitance
rout inp_s y2 2k
cout y2 0 0.3p

* the phase generator's gates that make p1 and cmp_rstb (cells/phases.spice: xck, xcore1, xo1,
* xcmprstb), and its d inverter as the load on d
xck clk clkb vdda 0 phases_inv wp=1.2 wn=0.6
xcore1 clkb stop core1 vdda 0 phases_nor2
xo1 core1 p1 p1b vdda 0 phases_driver wp=2.5 wn=1
xcmprstb cmp_runb cmp_rstb vdda 0 phases_inv
xdload d d_b vdda 0 phases_inv
xdut y2 vcm p1 cmp_rstb d db vdda 0 cmp

* loads and wire estimates as in the generator's cell; p1 and p1b carry the switch gates of both
* integrators and the modulator's wire estimates
cwclkb clkb 0 3f
cwcore1 core1 0 2f
cwd_b d_b 0 1f
cp1 p1 0 45f
cp1b p1b 0 75f
ccmprstb cmp_rstb 0 7f

* bitstream wire and decimator input
cbs d 0 10f

* the modulator bench's settings, which hold the latch's decision as p1 falls
.options reltol=1e-4 klu
.control
set num_threads=1

* coarse ramp, 33 periods. The trip point is read from the count of decisions along the ramp,
* which also averages any chatter near it.
tran 10n 36.1u 0 5n
meas tran high_coarse integ v(d) from=3.02u to=36.02u
let ones_coarse = high_coarse / (2 * half * 1u)
if ones_coarse < 0.5 | ones_coarse > 32.5
  echo "error: the coarse ramp does not cross the trip point"
end
let centre = -192m + 12m * (33 - ones_coarse - 0.5)

* fine test levels, 1 mV apart over 8 mV each side of the centre, each after a low and after
* a high period; let vectors belong to the plot of their run, so the values are kept as variables
let fine_low = centre - 8m
set centre_text = $&centre
set fine_low_text = $&fine_low
alterparam mode = 1
alterparam centre = $&centre
alterparam fine_low = $&fine_low
reset
tran 10n 67.1u 0 5n
let centre = $centre_text
let fine_low = $fine_low_text
meas tran high_after_low integ v(after_low) from=3u to=67u
meas tran high_after_high integ v(after_high) from=3u to=67u
let ones_after_low = high_after_low / (2 * half * 0.93u)
let ones_after_high = high_after_high / (2 * half * 0.93u)
if ones_after_low < 0.5 | ones_after_low > 15.5 | ones_after_high < 0.5 | ones_after_high > 15.5
  echo "error: the fine test levels do not cross both trip points"
end

* trip points after a 0 and after a 1, each half a step inside the first level past it
let trip_after_low = fine_low + 1m * (16 - ones_after_low - 0.5)
let trip_after_high = fine_low + 1m * (16 - ones_after_high - 0.5)
let trip_mv = 500 * (trip_after_low + trip_after_high)
let hyst_mv = 1000 * (trip_after_low - trip_after_high)
print trip_mv hyst_mv

* 1 mV over the trip point after a 0, then 1 mV under it after a 1, read in the second group
let over_up = trip_after_low + 1m
let under_down = trip_after_high - 1m
alterparam mode = 2
alterparam up_level = $&over_up
alterparam down_level = $&under_down
reset
tran 10n 10.6u 0 5n

* a decision that does not come keeps the -1, since a failed meas keeps the old value
let t_d_up = -1
let t_d_down = -1
meas tran t_p1_up when v(p1)=$&half rise=7
meas tran t_d_up when v(d)=$&half rise=1 from=$&t_p1_up
meas tran t_p1_down when v(p1)=$&half rise=9
meas tran t_d_down when v(d)=$&half fall=1 from=$&t_p1_down
* a decision later than 400 ns belongs to a later period, so it counts as none
let late_up = t_p1_up + 400n
let late_down = t_p1_down + 400n
if t_d_up > 0 & t_d_down > 0 & t_d_up < late_up & t_d_down < late_down
  let settled_up = t_d_up + 20n
  let settled_down = t_d_down + 20n
  meas tran d_low_after_up min v(d) from=$&settled_up to=9u
  meas tran d_high_after_down max v(d) from=$&settled_down to=10.6u
  let t_rise_ns = 1e9 * (t_d_up - t_p1_up)
  let t_fall_ns = 1e9 * (t_d_down - t_p1_down)
  let t_decide_ns = t_rise_ns
  if t_fall_ns > t_rise_ns
    let t_decide_ns = t_fall_ns
  end
  if d_low_after_up < $&half | d_high_after_down > $&half
    echo "no decision time: d went back within the period"
  else
    print t_rise_ns t_fall_ns t_decide_ns
  end
else
  echo "no decision time: no decision within 400 ns at 1 mV overdrive"
end
.endc
.end
