* clock phases of the differential modulator, with the chopper clock and the cmfb refresh

* transmission gate of the chopper flip-flop
.subckt phasesfd_pass a b on onb vdda vssa
xn a on b vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xp a onb b vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos for the mobility
.ends phasesfd_pass

.subckt phasesfd clk en chop d p1 p1b p1e p1eb p2 p2b p2p p2pb p2n p2nb ch chb cmr cmrb rst rstb cmp_rstb vdda vssa

xph clk en d p1 p1b p1e p1eb p2 p2b p2p p2pb p2n p2nb rst rstb cmp_rstb vdda vssa phases

* chopper hold, while chop is low or the op-amps are in reset
xhold chop rstb hold vdda vssa phases_nand2
xholdb hold holdb vdda vssa phases_inv

* chopper clock: p1 delayed, so that ch moves near the middle of the gap after p1. The long
* devices set the delay and l=0.5 sharpens the ramp, as in the gap delays of phases.
xckd1 p1 ck_1 vdda vssa phases_inv wp=0.42 wn=0.42 l=2.3
xckd2 ck_1 ck_2 vdda vssa phases_inv wp=0.42 wn=0.42 l=2.3
xckd3 ck_2 ckb vdda vssa phases_inv l=0.5
xckd4 ckb ck vdda vssa phases_inv

* toggle flip-flop: the master is open while ck is high, the slave while it is low. hold forces
* mb high and sb low, the same state in both, so that ch stays high when hold ends in either
* half of the clock.
xmin toggle m ck ckb vdda vssa phasesfd_pass
xmfwd m holdb mb vdda vssa phases_nand2
xmfb mb mfb vdda vssa phases_inv
xmkeep mfb m ckb ck vdda vssa phasesfd_pass
xsin mb s ckb ck vdda vssa phasesfd_pass
xsfwd s hold sb vdda vssa phases_nor2
xsfb sb sfb vdda vssa phases_inv
xskeep sfb s ck ckb vdda vssa phasesfd_pass
xtoggle sb toggle vdda vssa phases_inv
xoch toggle ch chb vdda vssa phases_driver wp=1.25 wn=0.5 $ 50 fF, eight chopper gates on each output

* cmfb refresh: high from a short delay after p2 falls until well ahead of p1e
xcmd1 p2 cm_1 vdda vssa phases_inv wp=0.42 wn=0.42 l=1.5
xcmd2 cm_1 cm_2 vdda vssa phases_inv wp=0.42 wn=0.42 l=1.5
xcmd3 cm_2 cm_3 vdda vssa phases_inv l=0.5
xcmd4 cm_3 p2_late vdda vssa phases_inv
xcmd5 p2_late cm_5 vdda vssa phases_inv wp=0.42 wn=0.42 l=2.5
xcmd6 cm_5 cm_6 vdda vssa phases_inv wp=0.42 wn=0.42 l=2.5
xcmd7 cm_6 p2_laterb vdda vssa phases_inv l=0.5
xcmr p2_late p2_laterb refresh vdda vssa phases_nor2
xocmr refresh cmr cmrb vdda vssa phases_driver wp=1 wn=0.42 $ 40 fF, twelve refresh gates

* wire estimates
cwhold hold vssa 2f
cwholdb holdb vssa 1f
cwck_1 ck_1 vssa 1f
cwck_2 ck_2 vssa 1f
cwckb ckb vssa 3f
cwck ck vssa 3f
cwm m vssa 1f
cwmb mb vssa 2f
cwmfb mfb vssa 1f
cws s vssa 1f
cwsb sb vssa 2f
cwsfb sfb vssa 1f
cwtoggle toggle vssa 2f
cwcm_1 cm_1 vssa 1f
cwcm_2 cm_2 vssa 1f
cwcm_3 cm_3 vssa 1f
cwp2_late p2_late vssa 2f
cwcm_5 cm_5 vssa 1f
cwcm_6 cm_6 vssa 1f
cwp2_laterb p2_laterb vssa 1f
cwrefresh refresh vssa 2f

.ends phasesfd
