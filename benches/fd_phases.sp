fully differential phase generator timing with the gate loads of both sides
.include ../cells/phasesfd.spice
.include ../cells/phases.spice
.include ../cells/cmp.spice

* one side's switch gates in integ1fd and integ2fd, each line's gates of one kind lumped into one
* device of their total width, its channel at the level that they switch
.subckt side_load p1 p1b p1e p2 p2b p2p p2pb p2n p2nb rst rstb vcm vgnd vrefp vrefn vdda vssa
xp1 vcm p1 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ input, y1 and dac vcm switches
xp1b vcm p1b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp1e vgnd p1e vgnd vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ both plates to vgnd
xp2 vgnd p2 vgnd vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ both plates to the sums
xp2cm vcm p2 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ integ2's vcm switch
xp2b vcm p2b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2p vrefp p2p vrefp vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one dac switch in each integrator
xp2pb vrefp p2pb vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp2n vrefn p2n vrefn vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2nb vrefn p2nb vrefn vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrst vgnd rst vgnd vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ both sum resets
xrstcm vcm rst vcm vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ both output resets
xrstb vcm rstb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends side_load

* one op-amp's own gates, estimated until otafd is placed here: the wake gates of ota, two cmfb
* reset switches and six refresh switches on each of cmr and cmrb, all w=1
.subckt opamp_load cmr cmrb rst rstb vcm vdda vssa
xholdp vdda rstb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdn vssa rstb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset vcm rst vcm vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefresh vcm cmr vcm vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrefreshb vcm cmrb vcm vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends opamp_load

* supply and references
vdda vdda 0 {vdd}
vrefp vrefp_s 0 {v_refp}
rrefp vrefp_s vrefp 50
vrefn vrefn_s 0 {v_refn}
rrefn vrefn_s vrefn 50
vcm vcm_s 0 {v_cm}
rcm vcm_s vcm 50
vgnd vgnd_s 0 {v_gnd}
rgnd vgnd_s vgnd 50

* clock 1 MHz with 5 ns edges through 50 ohm, first rising at 0.5 us. en rises at 0.3 us while
* clk is low, falls at 2.6 us inside p1 and rises again at 2.8 us while clk is high, so both wakes
* are seen and the first ends with ch low. chop rises in the first reset and falls at 6.75 us
* inside p1, so that the p1 ending at 7.0 us leaves ch held.
vclk clk_s 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk clk_s clk 50
ven en_s 0 pwl(0 0 0.3u 0 0.305u {vdd} 2.6u {vdd} 2.605u 0 2.8u 0 2.805u {vdd})
ren en_s en 50
vchop chop_s 0 pwl(0 0 1.25u 0 1.255u {vdd} 6.75u {vdd} 6.755u 0)
rchop chop_s chop 50

* decision 1, 0, 0, 1 repeated, changing 20 ns after each clk rise as the comparator's does
vd d_s 0 pulse(0 {vdd} 520n 1n 1n 999n 4u)
vd2 d_s2 0 pulse(0 {vdd} 3.52u 1n 1n 999n 4u)
bd d_sum 0 v = v(d_s) + v(d_s2)
rd d_sum d 1k
cd d 0 10f

* generator, both sides of both integrators, both op-amps and the comparator
xfd clk en chop d p1 p1b p1e p1eb p2 p2b p2p p2pb p2n p2nb ch chb cmr cmrb rst rstb cmp_rstb vdda 0 phasesfd
xloadp p1 p1b p1e p2 p2b p2p p2pb p2n p2nb rst rstb vcm vgnd vrefp vrefn vdda 0 side_load
xloadn p1 p1b p1e p2 p2b p2p p2pb p2n p2nb rst rstb vcm vgnd vrefn vrefp vdda 0 side_load
xopamp1 cmr cmrb rst rstb vcm vdda 0 opamp_load
xopamp2 cmr cmrb rst rstb vcm vdda 0 opamp_load
xchop vgnd ch vgnd 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ op-amp 1's choppers, eight w=2 gates at the sums
xchopb vgnd chb vgnd 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
vy2p y2p_s 0 {v_cm + 0.01}
ry2p y2p_s y2p 1k
vy2n y2n_s 0 {v_cm}
ry2n y2n_s y2n 1k
xcmp y2p y2n p1 cmp_rstb bs bsb vdda 0 cmp
cbs bs 0 10f

* wire estimates, the modulator's half as long again for the two sides
cwp1 p1 0 45f
cwp1b p1b 0 45f
cwp2 p2 0 45f
cwp2b p2b 0 45f
cwp1e p1e 0 30f
cwp1eb p1eb 0 30f
cwp2p p2p 0 30f
cwp2pb p2pb 0 30f
cwp2n p2n 0 30f
cwp2nb p2nb 0 30f
cwrst rst 0 30f
cwrstb rstb 0 30f
cwcmprstb cmp_rstb 0 5f
cwch ch 0 20f
cwchb chb 0 20f
cwcmr cmr 0 20f
cwcmrb cmrb 0 20f

* step and tolerance as phases_timing
.options reltol=1e-4 klu
.tran 1n 7.1u 0 0.25n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(en) v(chop) v(p1) v(p1e) v(p2) v(p2p) v(p2n) v(rst) v(cmp_rstb) v(ch) v(chb) v(cmr) v(cmrb)
+ v(xfd.xph.clkb) v(xfd.xph.phase1) v(xfd.xph.phase2) v(xfd.xph.late1) v(xfd.xph.extb) v(xfd.xph.wake1)
+ v(xfd.xph.wake2) v(xfd.xph.wake3) v(xfd.xph.release) v(xfd.xph.run) v(xfd.xph.cmp_run)
run
wrdata fd_phases.txt v(clk) v(en) v(chop) v(p1) v(p1e) v(p2) v(p2p) v(p2n) v(rst) v(cmp_rstb) v(ch) v(chb)
+ v(cmr) v(cmrb) v(xfd.xph.clkb) v(xfd.xph.phase1) v(xfd.xph.phase2) v(xfd.xph.late1) v(xfd.xph.extb)
+ v(xfd.xph.wake1) v(xfd.xph.wake2) v(xfd.xph.wake3) v(xfd.xph.release) v(xfd.xph.run) v(xfd.xph.cmp_run)
.endc
.end
