phase generator timing with its loads in the modulator
.include ../cells/phases.spice
.include ../cells/integ1.spice
.include ../cells/integ2.spice
.include ../cells/ota.spice
.include ../cells/cmp.spice
.include ../cells/bias.spice

* supply and references
vdda vdda 0 {vdd}
vin vin_s 0 0.9
rin vin_s vin 1k
vrefp vrefp_s 0 {v_refp}
rrefp vrefp_s vrefp 50
vrefn vrefn_s 0 {v_refn}
rrefn vrefn_s vrefn 50
vcm vcm_s 0 {v_cm}
rcm vcm_s vcm 50
vgnd vgnd_s 0 {v_gnd}
rgnd vgnd_s vgnd 50
iibias 0 ibias {i_bias}

* clock 1 MHz with 5 ns edges through 50 ohm. en rises at 0.9 us while clk is low, falls at
* 4.1 us and rises again at 4.3 us while clk is high, so both wakes are seen.
vclk clk_s 0 pulse(0 {vdd} 0 5n 5n 495n 1u)
rclk clk_s clk 50
ven en_s 0 pwl(0 0 0.9u 0 0.905u {vdd} 4.1u {vdd} 4.105u 0 4.3u 0 4.305u {vdd})
ren en_s en 50

* decision 1, 0, 0, 1 repeated, changing 20 ns after each clk rise as the comparator's does,
* so that both dac selects run and y1 stays near vcm
vd d_s 0 pulse(0 {vdd} 20n 1n 1n 999n 4u)
vd2 d_s2 0 pulse(0 {vdd} 3.02u 1n 1n 999n 4u)
bd d_sum 0 v = v(d_s) + v(d_s2)
rd d_sum d 1k
cd d 0 10f

* the blocks that the phases drive, wired as in the modulator
xph clk en d p1 p1b p1e p1eb p2 p2b p2p p2pb p2n p2nb rst rstb cmp_rstb vdda 0 phases
xbias ibias en ib1 ib2 vdda 0 bias
xint1 vin vrefp vrefn vgnd vcm sum1 sum1 y1 ib1 p1 p1b p1e p1eb p2 p2b p2p p2pb p2n p2nb rst rstb en vdda 0 integ1
xint2 y1 vcm vrefp vrefn vgnd sum2 sum2 y2 ib2 p1 p1b p1e p1eb p2 p2b p2p p2pb p2n p2nb rst rstb en vdda 0 integ2
xcmp y2 vcm p1 cmp_rstb bs bsb vdda 0 cmp
cbs bs 0 10f

* the modulator's wire estimates on the phase lines
cwp1 p1 0 30f
cwp1b p1b 0 30f
cwp2 p2 0 30f
cwp2b p2b 0 30f
cwp1e p1e 0 20f
cwp1eb p1eb 0 20f
cwp2p p2p 0 20f
cwp2pb p2pb 0 20f
cwp2n p2n 0 20f
cwp2nb p2nb 0 20f
cwrst rst 0 20f
cwrstb rstb 0 20f
cwcmprstb cmp_rstb 0 5f

* 0.25 ns maximum step, under a tenth of the 3 ns margins that the bench reads. KLU left every
* printed figure as it was at all four corners, in 0.86 of the CPU at tt
.options reltol=1e-4 klu
.tran 1n 7.6u 0 0.25n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(en) v(p1) v(p1e) v(p2) v(p2p) v(p2n) v(rst) v(cmp_rstb) v(xph.clkb) v(xph.phase1)
+ v(xph.phase2) v(xph.late1) v(xph.extb) v(xph.wake1) v(xph.wake2) v(xph.wake3) v(xph.release) v(xph.run)
+ v(xph.cmp_run)
run
wrdata phases_timing.txt v(clk) v(en) v(p1) v(p1e) v(p2) v(p2p) v(p2n) v(rst) v(cmp_rstb) v(xph.clkb)
+ v(xph.phase1) v(xph.phase2) v(xph.late1) v(xph.extb) v(xph.wake1) v(xph.wake2) v(xph.wake3)
+ v(xph.release) v(xph.run) v(xph.cmp_run)
.endc
.end
