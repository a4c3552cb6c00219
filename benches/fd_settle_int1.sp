fully differential integrator 1 settling of a full-scale step from y1d = +0.8 V, chopped
.include ../cells/integ1fd.spice
.include ../cells/integ2fd.spice
.include ../cells/otafd.spice
.include ../cells/phases.spice
.include ../cells/phasesfd.spice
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

* en rises at 0.7 us and the phases start at the second clk rise, at 2 us. Two periods take
* y1d to +0.8 V, then the third p2, from 4.5 us, is held for 5 us with the step of -0.5 V
* after the chopper has swapped in the gap before it.
vclk clk_s 0 pwl(0 0 1u 0 1.005u {vdd} 1.5u {vdd} 1.505u 0 2u 0 2.005u {vdd} 2.5u {vdd} 2.505u 0
+ 3u 0 3.005u {vdd} 3.5u {vdd} 3.505u 0 4u 0 4.005u {vdd} 4.5u {vdd} 4.505u 0)
rclk clk_s clk 50
ven en_s 0 pwl(0 0 0.7u 0 0.705u {vdd})
ren en_s en 50

* falling step: vid 0.6 V with d = 0 for two periods, then vid -1.0 V with d = 1. vid changes
* in the second p2, while the inputs are open, and d in the third p1, before the dac is taken.
* The rising step from y1d = -0.8 V is this one with the sides swapped, which the symmetric
* circuit repeats exactly without mismatch, so it is not run.
vinp_fall vinp_s_fall 0 pwl(0 1.2 3.7u 1.2 3.705u 0.4)
rinp_fall vinp_s_fall vinp_fall 1k
vinn_fall vinn_s_fall 0 pwl(0 0.6 3.7u 0.6 3.705u 1.4)
rinn_fall vinn_s_fall vinn_fall 1k
vd_fall d_s_fall 0 pwl(0 0 4.2u 0 4.205u {vdd})
rd_fall d_s_fall d_fall 50
iibias_fall 0 ibias_fall {i_bias}
xbias_fall ibias_fall en ib1_fall ib2_fall vdda 0 bias
xphases_fall clk en hi d_fall p1_f p1b_f p1e_f p1eb_f p2_fall p2b_f p2p_f p2pb_f p2n_f p2nb_f ch_f chb_f
+ cmr_f cmrb_f rst_f rstb_f cmp_rstb_f vdda 0 phasesfd
xdut_fall vinp_fall vinn_fall vrefp vrefn vgnd vcm sump_f sumn_f sump_f sumn_f y1p_fall y1n_fall ib1_fall
+ p1_f p1b_f p1e_f p1eb_f p2_fall p2b_f p2p_f p2pb_f p2n_f p2nb_f ch_f chb_f cmr_f cmrb_f rst_f rstb_f en vdda 0
+ integ1fd
xload_fall y1p_fall y1n_fall vcm vrefp vrefn vgnd sum2p_f sum2n_f sum2p_f sum2n_f y2p_fall y2n_fall ib2_fall
+ p1_f p1b_f p1e_f p1eb_f p2_fall p2b_f p2p_f p2pb_f p2n_f p2nb_f cmr_f cmrb_f rst_f rstb_f en vdda 0 integ2fd

* the single-ended settling bench's settings
.options klu reltol=1e-4
.tran 1n 9.6u 0 5n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(p2_fall) v(y1p_fall) v(y1n_fall) v(y2p_fall) v(y2n_fall) v(ch_f)
run
let y1d_fall = v(y1p_fall) - v(y1n_fall)
let y1c_fall = (v(y1p_fall) + v(y1n_fall)) / 2
let y2d_fall = v(y2p_fall) - v(y2n_fall)
wrdata fd_settle_int1.txt v(p2_fall) y1d_fall y1c_fall y2d_fall v(ch_f)
.endc
.end
