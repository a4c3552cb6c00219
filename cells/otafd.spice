* fully differential two-stage miller op-amp, chopped inside, switched-capacitor cmfb
.subckt otafd inp inn outp outn vcm ib ch chb cmr cmrb rst rstb en vdda vssa cc=40

* enable: en powers the op-amp, rstb then releases the output stages
xmeninvp enb en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmeninvn enb en vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmholdp1 hold en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmholdp2 hold rstb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmholdn1 hold en holdn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmholdn2 holdn rstb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrunp run hold vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrunn run hold vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bias mirror, units of ib/2 as in ota
xmpb ib ib vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpb2 ib ib vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtail1 tail ib vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 8 units, 4 x ib
xmtail2 tail ib vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmtail3 tail ib vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmtail4 tail ib vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmtopa topa ib vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ floating pair, 1 unit a side
xmtopb topb ib vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrefnp vbnp ib vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ nmos stack, 1 unit a side
xmrefnn vbnn ib vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrefnb nbias ib vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sink bias, 1 unit
xmrefcm cmbias ib vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ error pair bias, 2 units drawn as a tail device

* sinks
xmnb nbias nbias vssa vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbota bota nbias vssa vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ equal to the top source
xmbotb botb nbias vssa vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrefpp vbpp nbias vssa vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pmos stack sink
xmrefpn vbpn nbias vssa vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58

* nbias boost while rst: nbias charges many long gates from one unit, so a source of about
* 4 units helps it until the detector sees it close to its level
xmdetp det ib vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so det falls just below the level
xmdetn det nbias detn vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, as the sinks
xmdets detn rst vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbst nbst ib vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsbst1 nbst det nbsw vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsbst2 nbsw rst nbias vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* the sinks' drains step up when rst falls and kick nbias up by about 40 mV, which decays
* slowly and shifts the output common mode at the first sample. hold falls at the same time
* and takes that charge back
xcnk nbias hold sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 $ 125 fF unit

* error pair tail on its own diode. Tied to nbias, whose long gates charge from one unit, the
* cmfb of op-amp 2 was still off when rst fell, and both outputs ran down to vssa. Long, since
* cmtail sits about 0.3 V below the diode and any ratio error becomes output common mode
xmcb1 cmbias cmbias vssa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcb2 cmbias cmbias vssa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcmt1 cmtail cmbias vssa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 units
xmcmt2 cmtail cmbias vssa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input chopper, normal vt at the summing nodes' 0.4 to 0.6 V; wide, since its resistance
* and the pair's gate capacitance make a pole inside the loop
xcia inp ch ga vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcib inn ch gb vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcxa inn chb ga vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcxb inp chb gb vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* input pair, as ota, with ga on inp when straight and driving side n
xm1a da ga tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm1b da ga tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm1c da ga tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm1d da ga tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2a db gb tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2b db gb tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2c db gb tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2d db gb tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* first-stage loads, 4 units of the cmfb diode a side; small against ota's mirror, since their
* gates set the cmfb loop's second pole, and chopping takes their flicker to fs/2
xm3a da cmfb vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3b da cmfb vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3c da cmfb vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3d da cmfb vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4a db cmfb vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4b db cmfb vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4c db cmfb vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4d db cmfb vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output chopper between the loads and the second-stage gates, so the miller capacitors stay
* on their own side; each switch is in series with a current source
xcoa da ch gatenn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcob db ch gatenp vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcxc da chb gatenp vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcxd db chb gatenn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* source chopper: the floating pairs' sources and sinks feed the second-stage gates, outside
* the other two choppers, so their mismatch would stay as offset unless they swap sides too
xcta topa chb gatepp vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pmos, since the gates sit near 1.4 V
xctb topb chb gatepn vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xctc topa ch gatepn vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xctd topb ch gatepp vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcba bota ch gatenp vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcbb botb ch gatenn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcbc bota chb gatenn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcbd botb chb gatenp vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cmfb sense and refresh capacitors, 250 fF units; cr holds zero volts while cmr is low and is
* laid across cs while cmr is high, so the charge on cs is pulled towards zero every period
xcsp outp sense sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn outn sense sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcrp crtp crbp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcrn crtn crbn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* refresh switches, lvt transmission gates, since every terminal sits near 0.9 V
xsrtpn outp cmr crtp vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrtpp outp cmrb crtp vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrtnn outn cmr crtn vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrtnp outn cmrb crtn vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrbpn sense cmr crbp vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrbpp sense cmrb crbp vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrbnn sense cmr crbn vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrbnp sense cmrb crbn vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshtpn vcm cmrb crtp vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshtpp vcm cmr crtp vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshtnn vcm cmrb crtn vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshtnp vcm cmr crtn vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshbpn vcm cmrb crbp vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshbpp vcm cmr crbp vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshbnn vcm cmrb crbn vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshbnp vcm cmr crbn vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset: cs starts empty, as the integrators hold both outputs at vcm
xrsen sense rst vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrsep sense rstb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* error pair, nmos for headroom at 0.9 V; long, since its gm sets the common-mode loop's crossover
xme1 ed1 sense cmtail vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xme2 ed2 vcm cmtail vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xme3 ed1 ed1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for headroom at 1.62 V
xme4 ed2 ed2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xme5 me5d ed2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the vcm side, so a high common mode lowers the loads
xmc5 cmfb ib me5d me5d sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds me5d near ed2 at every supply
xme6 cmfb cmfb vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one load unit

* class-ab stacks per side, replicas at 1/5 of the output devices
xmnrepp xnp xnp vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfnrepp vbnp vbnp xnp vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmprepp xpp xpp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfprepp vbpp vbpp xpp xpp sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnrepn xnn xnn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfnrepn vbnn vbnn xnn vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmprepn xpn xpn vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfprepn vbpn vbpn xpn xpn sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* floating control pairs
xmfnp gatepp vbnp gatenp vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfpp fpdp vbpp gatepp gatepp sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfcutp fpdp run gatenp vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfnn gatepn vbnn gatenn vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfpn fpdn vbpn gatepn gatepn sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfcutn fpdn run gatenn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* outputs
xmnp outp gatenp vssa vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmheadp psp hold vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpp outp gatepp psp vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmnn outn gatenn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmheadn psn hold vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpn outn gatepn psn vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58

* compensation, on the second-stage side of the output chopper; cc is the miller capacitor's
* side in um, 40 for op-amp 1's folded noise and smaller in op-amp 2, which then wakes faster
xccp gatenp czp sky130_fd_pr__cap_mim_m3_1 w={cc} l={cc}
xrzp czp outp vssa sky130_fd_pr__res_high_po w=0.7 l=3.5
xccn gatenn czn sky130_fd_pr__cap_mim_m3_1 w={cc} l={cc}
xrzn czn outn vssa sky130_fd_pr__res_high_po w=0.7 l=3.5

* class-ab gate bypass, 2 units a side. Without it the pmos gate follows the floating pair alone
* above the loop's crossover, and the bias sources' and floating pairs' noise there reaches the
* output unattenuated, to be folded by the end of p2
xcbpa gatepp gatenp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcbpb gatepp gatenp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcbna gatepn gatenn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcbnb gatepn gatenn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* off state, as ota, with the cmfb diode held low
xmoffb ib en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffnb nbias enb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffcb cmbias enb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffcm cmfb enb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffpp gatepp run vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffnp gatenp hold vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffvnp vbnp hold vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffvpp vbpp run vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffpn gatepn run vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffnn gatenn hold vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffvnn vbnn hold vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffvpn vbpn run vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimates
cwire1 ga vssa 5f
cwire2 gb vssa 5f
cwire3 da vssa 5f
cwire4 db vssa 5f
cwire5 gatenp vssa 5f
cwire6 gatenn vssa 5f
cwire7 gatepp vssa 5f
cwire8 gatepn vssa 5f
cwire9 outp vssa 10f
cwire10 outn vssa 10f
cwire11 tail vssa 5f
cwire12 sense vssa 3f
cwire13 cmfb vssa 5f
cwire14 ed2 vssa 2f
cwire15 det vssa 1f
cwire16 me5d vssa 1f
.ends otafd
