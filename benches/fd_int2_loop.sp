fully differential integrator 2 loop gain, frozen in p1 and in p2
.include ../cells/integ2fd.spice
.include ../cells/cmp.spice
.include ../cells/otafd.spice
.include ../cells/bias.spice

* frozen phase and outp level (outn mirrored about vcm), changed from .control
.param in_p1=0 outp_mv=900

* supply and frozen phases; the p2 sides select vrefp on p and vrefn on n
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
vy1p_v y1p_s_v 0 0.9
ry1p_v y1p_s_v y1p_v 1k
vy1n_v y1n_s_v 0 0.9
ry1n_v y1n_s_v y1n_v 1k
iibias_v 0 ibias_v {i_bias}
xbias_v ibias_v en ib1_v ib2_v vdda 0 bias
vib1_v ib1_v 0 0.6

* references of the current-injection copy
vgnd_i vgnd_s_i 0 {v_gnd}
rgnd_i vgnd_s_i vgnd_i 50
vcm_i vcm_s_i 0 {v_cm}
rcm_i vcm_s_i vcm_i 50
vrefp_i vrefp_s_i 0 {v_refp}
rrefp_i vrefp_s_i vrefp_i 50
vrefn_i vrefn_s_i 0 {v_refn}
rrefn_i vrefn_s_i vrefn_i 50
vy1p_i y1p_s_i 0 0.9
ry1p_i y1p_s_i y1p_i 1k
vy1n_i y1n_s_i 0 0.9
ry1n_i y1n_s_i y1n_i 1k
iibias_i 0 ibias_i {i_bias}
xbias_i ibias_i en ib1_i ib2_i vdda 0 bias
vib1_i ib1_i 0 0.6

* loop broken between sum and in on both sides, injected antisymmetrically, with a dc-only
* path from each out to its sum. The comparator loads both outs, clocked by p1: evaluating in
* p1, in reset in p2. The op-amp's cmfb sense node gets its dc from two 1 Gohm resistors to the
* outs: they give the capacitors' (outp + outn)/2 and stand for the charge that the refresh sets.
vsup2 vdda vdda2_v 0
xdut_v y1p_v y1n_v vcm_v vrefp_v vrefn_v vgnd_v sump_v sumn_v inp_v inn_v outp_v outn_v ib2_v ph1 ph1b ph1 ph1b ph2 ph2b ph2 ph2b lo hi lo hi lo hi en vdda2_v 0 integ2fd
vip_v inp_v sump_v dc 0 ac 0.5
vin_v inn_v sumn_v dc 0 ac 0.5 180
iip_v 0 inp_v dc 0 ac 0
iin_v 0 inn_v dc 0 ac 0
lfbp_v outp_v fbp_v 1000
vfbp_v fbp_v sump_v {outp_mv/1000 - v_gnd}
lfbn_v outn_v fbn_v 1000
vfbn_v fbn_v sumn_v {2*v_cm - outp_mv/1000 - v_gnd}
rsep_v outp_v xdut_v.xota.sense 1g
rsen_v outn_v xdut_v.xota.sense 1g
xload_v outp_v outn_v ph1 hi d_v db_v vdda 0 cmp

xdut_i y1p_i y1n_i vcm_i vrefp_i vrefn_i vgnd_i sump_i sumn_i inp_i inn_i outp_i outn_i ib2_i ph1 ph1b ph1 ph1b ph2 ph2b ph2 ph2b lo hi lo hi lo hi en vdda 0 integ2fd
vip_i inp_i sump_i dc 0 ac 0
vin_i inn_i sumn_i dc 0 ac 0
iip_i 0 inp_i dc 0 ac 0.5
iin_i 0 inn_i dc 0 ac 0.5 180
lfbp_i outp_i fbp_i 1000
vfbp_i fbp_i sump_i {outp_mv/1000 - v_gnd}
lfbn_i outn_i fbn_i 1000
vfbn_i fbn_i sumn_i {2*v_cm - outp_mv/1000 - v_gnd}
rsep_i outp_i xdut_i.xota.sense 1g
rsen_i outn_i xdut_i.xota.sense 1g
xload_i outp_i outn_i ph1 hi d_i db_i vdda 0 cmp

.control
set num_threads=1
set pm_deg = 1000
set ota2_ua = -1
set cm_mv = -1

foreach phase 1 2
  if $phase = 1
    alterparam in_p1 = 1
  else
    alterparam in_p1 = 0
  end

  foreach level 500 900 1300
    alterparam outp_mv = $level
    reset
    op
    let outd = v(outp_v) - v(outn_v)
    let outc = (v(outp_v) + v(outn_v))/2
    let supply = i(vsup2)*1e6
    echo "outd_v_p{$phase}_outp{$level}mv = $&outd"
    echo "outc_v_p{$phase}_outp{$level}mv = $&outc"
    let outd_set = 2*($level/1000 - v(vcm_s_v))
    if abs(outd - outd_set) > 0.02
      echo "error: the differential out is $&outd V in p$phase, more than 20 mV from $&outd_set V"
      set pm_deg = 0
    end
    let cm_error = 1000*abs(outc - v(vcm_s_v))
    if cm_error > $cm_mv
      set cm_mv = $&cm_error
    end
    if abs(outc - v(vcm_s_v)) > 0.02
      echo "error: the out common mode is $&outc V in p$phase, more than 20 mV from vcm"
      set pm_deg = 0
    end
    if supply > $ota2_ua
      set ota2_ua = $&supply
    end

    ac dec 40 10k 1g
    let tv = -(v(sump_v) - v(sumn_v))/(v(inp_v) - v(inn_v))
    let iy = i(vip_i) - i(vin_i)
    let ti = iy/(1 - iy)
    let loop = (tv*ti - 1)/(tv + ti + 2)
    let loop_db = db(loop)
    let loop_deg = 180/pi*cph(loop)
    meas ac ugf_p{$phase}_outp{$level}mv when loop_db=0 fall=last
    meas ac phase_p{$phase}_outp{$level}mv find loop_deg at=ugf_p{$phase}_outp{$level}mv
    let pm = 180 + phase_p{$phase}_outp{$level}mv
    echo "pm_deg_p{$phase}_outp{$level}mv = $&pm"
    if pm < $pm_deg
      set pm_deg = $&pm
    end
  end
end

echo "ota2_current_ua = $ota2_ua"
echo "cm_error_mv = $cm_mv"
echo "pm_deg = $pm_deg"
.endc
.end
