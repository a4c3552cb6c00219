* second-order single-bit modulator
.subckt abbdsm vin vrefp vrefn vcm vgnd ibias clk en bs vdda vssa

xbias ibias en ib1 ib2 vdda vssa bias
xphases clk en bs p1 p1b p1e p1eb p2 p2b p2p p2pb p2n p2nb rst rstb cmp_rstb vdda vssa phases

* each summing node is joined to its op-amp input here
xint1 vin vrefp vrefn vgnd vcm sum1 sum1 y1 ib1 p1 p1b p1e p1eb p2 p2b p2p p2pb p2n p2nb rst rstb en vdda vssa integ1
xint2 y1 vcm vrefp vrefn vgnd sum2 sum2 y2 ib2 p1 p1b p1e p1eb p2 p2b p2p p2pb p2n p2nb rst rstb en vdda vssa integ2

* the latch output is the bitstream
xcmp y2 vcm p1 cmp_rstb bs db vdda vssa cmp

* wire estimates
cwire1 y1 vssa 20f
cwire2 y2 vssa 15f
cwire3 bs vssa 10f
cwire4 sum1 vssa 3f
cwire5 sum2 vssa 3f
cwire6 p1 vssa 30f
cwire7 p1b vssa 30f
cwire8 p2 vssa 30f
cwire9 p2b vssa 30f
cwire10 p1e vssa 20f
cwire11 p1eb vssa 20f
cwire12 p2p vssa 20f
cwire13 p2pb vssa 20f
cwire14 p2n vssa 20f
cwire15 p2nb vssa 20f
cwire16 rst vssa 20f
cwire17 rstb vssa 20f
cwire18 cmp_rstb vssa 5f
.ends abbdsm
