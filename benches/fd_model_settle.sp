fully differential integrator 1 settling of a full-scale step, integrator 2 as its load
.include ../cells/integ1fd.spice
.include ../cells/integ2fd.spice
.include ../cells/otafd.spice
.include ../cells/phasesfd.spice
.include ../cells/phases.spice
.include ../cells/bias.spice

* supply and references
vdda vdda 0 {vdd}
vgnd vgnd_s 0 {v_gnd}
rgnd vgnd_s vgnd 50
vcm vcm_s 0 {v_cm}
rcm vcm_s vcm 50
vrefp vrefp_s 0 {v_refp}
rrefp vrefp_s vrefp 50
vrefn vrefn_s 0 {v_refn}
rrefn vrefn_s vrefn 50
vhi hi 0 {vdd}
vlo lo 0 0

* en rises at 0.7 us; the phases start at the second clk rise, so one p1 from 2.0 us with the
* chopper changing state after it, then p2 held for 5 us
vclk clk_s 0 pwl(0 0 1u 0 1.005u {vdd} 1.5u {vdd} 1.505u 0 2u 0 2.005u {vdd} 2.5u {vdd} 2.505u 0)
rclk clk_s clk 50
ven en_s 0 pwl(0 0 0.7u 0 0.705u {vdd})
ren en_s en 50

* rising step: vid +1 V with d = 0
vinp_r vinp_s_r 0 {v_cm + 0.5}
rinp_r vinp_s_r vinp_r 1k
vinn_r vinn_s_r 0 {v_cm - 0.5}
rinn_r vinn_s_r vinn_r 1k
iibias_r 0 ibias_r {i_bias}
xbias_r ibias_r en ib1_r ib2_r vdda 0 bias
xph_r clk en hi lo p1_r p1b_r p1e_r p1eb_r p2_rise p2b_r p2p_r p2pb_r p2n_r p2nb_r ch_r chb_r cmr_r cmrb_r rst_r
+ rstb_r cmp_rstb_r vdda 0 phasesfd
xint1_r vinp_r vinn_r vrefp vrefn vgnd vcm s1p_r s1n_r s1p_r s1n_r y1p_r y1n_r ib1_r p1_r p1b_r p1e_r p1eb_r
+ p2_rise p2b_r p2p_r p2pb_r p2n_r p2nb_r ch_r chb_r cmr_r cmrb_r rst_r rstb_r en vdda 0 integ1fd
xint2_r y1p_r y1n_r vcm vrefp vrefn vgnd s2p_r s2n_r s2p_r s2n_r y2p_r y2n_r ib2_r p1_r p1b_r p1e_r p1eb_r
+ p2_rise p2b_r p2p_r p2pb_r p2n_r p2nb_r cmr_r cmrb_r rst_r rstb_r en vdda 0 integ2fd
cy2p_r y2p_r 0 20f
cy2n_r y2n_r 0 20f

* falling step: vid -1 V with d = 1
vinp_f vinp_s_f 0 {v_cm - 0.5}
rinp_f vinp_s_f vinp_f 1k
vinn_f vinn_s_f 0 {v_cm + 0.5}
rinn_f vinn_s_f vinn_f 1k
iibias_f 0 ibias_f {i_bias}
xbias_f ibias_f en ib1_f ib2_f vdda 0 bias
xph_f clk en hi hi p1_f p1b_f p1e_f p1eb_f p2_fall p2b_f p2p_f p2pb_f p2n_f p2nb_f ch_f chb_f cmr_f cmrb_f rst_f
+ rstb_f cmp_rstb_f vdda 0 phasesfd
xint1_f vinp_f vinn_f vrefp vrefn vgnd vcm s1p_f s1n_f s1p_f s1n_f y1p_f y1n_f ib1_f p1_f p1b_f p1e_f p1eb_f
+ p2_fall p2b_f p2p_f p2pb_f p2n_f p2nb_f ch_f chb_f cmr_f cmrb_f rst_f rstb_f en vdda 0 integ1fd
xint2_f y1p_f y1n_f vcm vrefp vrefn vgnd s2p_f s2n_f s2p_f s2n_f y2p_f y2n_f ib2_f p1_f p1b_f p1e_f p1eb_f
+ p2_fall p2b_f p2p_f p2pb_f p2n_f p2nb_f cmr_f cmrb_f rst_f rstb_f en vdda 0 integ2fd
cy2p_f y2p_f 0 20f
cy2n_f y2n_f 0 20f

* the single-ended settling bench's settings
.options klu reltol=1e-4
.tran 1n 7.6u 0 5n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(p2_rise) v(y1p_r) v(y1n_r) v(y2p_r) v(y2n_r) v(p2_fall) v(y1p_f) v(y1n_f) v(y2p_f) v(y2n_f)
run
let y1d_rise = v(y1p_r) - v(y1n_r)
let y2d_rise = v(y2p_r) - v(y2n_r)
let y1d_fall = v(y1p_f) - v(y1n_f)
let y2d_fall = v(y2p_f) - v(y2n_f)
wrdata fd_model_settle.txt v(p2_rise) y1d_rise y2d_rise v(p2_fall) y1d_fall y2d_fall
.endc
.end
