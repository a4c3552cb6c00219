* fully differential second-order single-bit modulator, op-amp 1 chopped
.subckt abbdsm_fd vinp vinn vrefp vrefn vcm vgnd ibias clk en chop bs vdda vssa

xbias ibias en ib1 ib2 vdda vssa bias
xphases clk en chop bs p1 p1b p1e p1eb p2 p2b p2p p2pb p2n p2nb ch chb cmr cmrb rst rstb cmp_rstb vdda vssa
+ phasesfd

* each summing node is joined to its op-amp input here
xint1 vinp vinn vrefp vrefn vgnd vcm sum1p sum1n sum1p sum1n y1p y1n ib1 p1 p1b p1e p1eb p2 p2b p2p p2pb p2n
+ p2nb ch chb cmr cmrb rst rstb en vdda vssa integ1fd
xint2 y1p y1n vcm vrefp vrefn vgnd sum2p sum2n sum2p sum2n y2p y2n ib2 p1 p1b p1e p1eb p2 p2b p2p p2pb p2n
+ p2nb cmr cmrb rst rstb en vdda vssa integ2fd

* the latch output is the bitstream
xcmp y2p y2n p1 cmp_rstb bs db vdda vssa cmp

* wire estimates, both sides of each differential net
cwire1 y1p vssa 20f
cwire2 y1n vssa 20f
cwire3 y2p vssa 15f
cwire4 y2n vssa 15f
cwire5 bs vssa 10f
cwire6 sum1p vssa 3f
cwire7 sum1n vssa 3f
cwire8 sum2p vssa 3f
cwire9 sum2n vssa 3f
cwire10 p1 vssa 45f
cwire11 p1b vssa 45f
cwire12 p2 vssa 45f
cwire13 p2b vssa 45f
cwire14 p1e vssa 30f
cwire15 p1eb vssa 30f
cwire16 p2p vssa 30f
cwire17 p2pb vssa 30f
cwire18 p2n vssa 30f
cwire19 p2nb vssa 30f
cwire20 rst vssa 30f
cwire21 rstb vssa 30f
cwire22 cmp_rstb vssa 5f
cwire23 ch vssa 20f
cwire24 chb vssa 20f
cwire25 cmr vssa 20f
cwire26 cmrb vssa 20f
.ends abbdsm_fd
