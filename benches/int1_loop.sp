integrator 1 loop gain, frozen in p1 and in p2
.include ../cells/integ1.spice
.include ../cells/integ2.spice
.include ../cells/ota.spice
.include ../cells/bias.spice

* frozen phase and out level, changed from .control
.param in_p1=0 out_mv=900

* supply and frozen phases; the p2 side selects vrefp
vdda vdda 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
ven en 0 {vdd}
vph1 ph1 0 {vdd*in_p1}
vph1b ph1b 0 {vdd*(1-in_p1)}
vph2 ph2 0 {vdd*(1-in_p1)}
vph2b ph2b 0 {vdd*in_p1}

* references of the voltage-injection copy, apart so that the copies do not couple
vgnd_v vgnd_s_v 0 {v_gnd}
rgnd_v vgnd_s_v vgnd_v 50
vcm_v vcm_s_v 0 {v_cm}
rcm_v vcm_s_v vcm_v 50
vrefp_v vrefp_s_v 0 {v_refp}
rrefp_v vrefp_s_v vrefp_v 50
vrefn_v vrefn_s_v 0 {v_refn}
rrefn_v vrefn_s_v vrefn_v 50
vin_v vin_s_v 0 0.9
rin_v vin_s_v vin_v 1k
iibias_v 0 ibias_v {i_bias}
xbias_v ibias_v en ib1_v ib2_v vdda 0 bias

* references of the current-injection copy
vgnd_i vgnd_s_i 0 {v_gnd}
rgnd_i vgnd_s_i vgnd_i 50
vcm_i vcm_s_i 0 {v_cm}
rcm_i vcm_s_i vcm_i 50
vrefp_i vrefp_s_i 0 {v_refp}
rrefp_i vrefp_s_i vrefp_i 50
vrefn_i vrefn_s_i 0 {v_refn}
rrefn_i vrefn_s_i vrefn_i 50
vin_i vin_s_i 0 0.9
rin_i vin_s_i vin_i 1k
iibias_i 0 ibias_i {i_bias}
xbias_i ibias_i en ib1_i ib2_i vdda 0 bias

* loop broken between sum and inn, with a dc-only path from out to sum. The two copies take
* the voltage and the current injection of the same loop, so both land in one plot. Integrator
* 2 loads out in the same phase, sampling it on cs2 in p1.
xdut_v vin_v vrefp_v vrefn_v vgnd_v vcm_v sum_v inn_v out_v ib1_v ph1 ph1b ph1 ph1b ph2 ph2b ph2 ph2b lo hi lo hi en vdda 0 integ1
vi_v inn_v sum_v dc 0 ac 1
ii_v 0 inn_v dc 0 ac 0
lfb_v out_v fb_v 1000
vfb_v fb_v sum_v {out_mv/1000 - v_gnd}
xload_v out_v vcm_v vrefp_v vrefn_v vgnd_v sum2_v sum2_v out2_v ib2_v ph1 ph1b ph1 ph1b ph2 ph2b ph2 ph2b lo hi lo hi en vdda 0 integ2
lfb2_v out2_v fb2_v 1000
vfb2_v fb2_v sum2_v {v_cm - v_gnd}

xdut_i vin_i vrefp_i vrefn_i vgnd_i vcm_i sum_i inn_i out_i ib1_i ph1 ph1b ph1 ph1b ph2 ph2b ph2 ph2b lo hi lo hi en vdda 0 integ1
vi_i inn_i sum_i dc 0 ac 0
ii_i 0 inn_i dc 0 ac 1
lfb_i out_i fb_i 1000
vfb_i fb_i sum_i {out_mv/1000 - v_gnd}
xload_i out_i vcm_i vrefp_i vrefn_i vgnd_i sum2_i sum2_i out2_i ib2_i ph1 ph1b ph1 ph1b ph2 ph2b ph2 ph2b lo hi lo hi en vdda 0 integ2
lfb2_i out2_i fb2_i 1000
vfb2_i fb2_i sum2_i {v_cm - v_gnd}

.control
set num_threads=1
set pm_deg = 1000

foreach phase 1 2
  if $phase = 1
    alterparam in_p1 = 1
  else
    alterparam in_p1 = 0
  end

  foreach level 500 900 1330
    alterparam out_mv = $level
    reset
    op
    let out_dc = v(out_v)
    echo "out_v_p{$phase}_{$level}mv = $&out_dc"
    if abs(out_dc - $level/1000) > 0.02
      echo "error: out is $&out_dc V in p$phase, more than 20 mV from $level mV"
    end

    ac dec 40 10k 1g
    let tv = -v(sum_v)/v(inn_v)
    let ti = i(vi_i)/(1 - i(vi_i))
    let loop = (tv*ti - 1)/(tv + ti + 2)
    let loop_db = db(loop)
    let loop_deg = 180/pi*cph(loop)
    meas ac ugf_p{$phase}_{$level}mv when loop_db=0 fall=last
    meas ac phase_p{$phase}_{$level}mv find loop_deg at=ugf_p{$phase}_{$level}mv
    let pm = 180 + phase_p{$phase}_{$level}mv
    echo "pm_deg_p{$phase}_{$level}mv = $&pm"
    if pm < $pm_deg
      set pm_deg = $&pm
    end

    * loop gain of the p2 mid-level case for the datasheet's plot
    if $phase = 2
      if $level = 900
        set wr_singlescale
        set wr_vecnames
        wrdata int1_loop_p2_900mv.txt loop_db loop_deg
      end
    end
  end
end

echo "pm_deg = $pm_deg"
.endc
.end
