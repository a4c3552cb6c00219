integrator 1 settling of a full-scale step
.include ../cells/integ1.spice
.include ../cells/integ2.spice
.include ../cells/ota.spice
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

* en rises at 0.7 us; the phases start at the second clk rise, so one p1 from 2.0 us, then p2
* held for 5 us
vclk clk_s 0 pwl(0 0 1u 0 1.005u {vdd} 1.5u {vdd} 1.505u 0 2u 0 2.005u {vdd} 2.5u {vdd} 2.505u 0)
rclk clk_s clk 50
ven en_s 0 pwl(0 0 0.7u 0 0.705u {vdd})
ren en_s en 50

* rising step: vin 1.4 V with d = 0
vin_rise vin_s_rise 0 1.4
rin_rise vin_s_rise vin_rise 1k
iibias_rise 0 ibias_rise {i_bias}
xbias_rise ibias_rise en ib1_rise ib2_rise vdda 0 bias
xphases_rise clk en lo p1_r p1b_r p1e_r p1eb_r p2_rise p2b_r p2p_r p2pb_r p2n_r p2nb_r rst_r rstb_r cmp_rstb_r vdda 0 phases
xdut_rise vin_rise vrefp vrefn vgnd vcm sum_rise sum_rise out_rise ib1_rise p1_r p1b_r p1e_r p1eb_r p2_rise p2b_r p2p_r p2pb_r p2n_r p2nb_r rst_r rstb_r en vdda 0 integ1
xload_rise out_rise vcm vrefp vrefn vgnd sum2_rise sum2_rise out2_rise ib2_rise p1_r p1b_r p1e_r p1eb_r p2_rise p2b_r p2p_r p2pb_r p2n_r p2nb_r rst_r rstb_r en vdda 0 integ2

* falling step: vin 0.4 V with d = 1
vin_fall vin_s_fall 0 0.4
rin_fall vin_s_fall vin_fall 1k
iibias_fall 0 ibias_fall {i_bias}
xbias_fall ibias_fall en ib1_fall ib2_fall vdda 0 bias
xphases_fall clk en hi p1_f p1b_f p1e_f p1eb_f p2_fall p2b_f p2p_f p2pb_f p2n_f p2nb_f rst_f rstb_f cmp_rstb_f vdda 0 phases
xdut_fall vin_fall vrefp vrefn vgnd vcm sum_fall sum_fall out_fall ib1_fall p1_f p1b_f p1e_f p1eb_f p2_fall p2b_f p2p_f p2pb_f p2n_f p2nb_f rst_f rstb_f en vdda 0 integ1
xload_fall out_fall vcm vrefp vrefn vgnd sum2_fall sum2_fall out2_fall ib2_fall p1_f p1b_f p1e_f p1eb_f p2_fall p2b_f p2p_f p2pb_f p2n_f p2nb_f rst_f rstb_f en vdda 0 integ2

* against a reltol 1e-5, 0.25 ns run at tt and ss_hot, this setting gave t_settle within 0.4 ns
* and the model's settling errors within 7 ppm, where the default reltol at 1 ns was 37 ppm out
.options klu reltol=1e-4
.tran 1n 7.6u 0 5n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(p2_rise) v(out_rise) v(out2_rise) v(p2_fall) v(out_fall) v(out2_fall)
run
wrdata int1_settle.txt v(p2_rise) v(out_rise) v(out2_rise) v(p2_fall) v(out_fall) v(out2_fall)
.endc
.end
