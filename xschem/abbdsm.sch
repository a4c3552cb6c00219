v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wire estimates of the clock lines} -140 720 0 0 0.3 0.3 {}
N -260 -80 -170 -80 {lab=vin}
N -260 -60 -170 -60 {lab=vrefp}
N -260 -40 -170 -40 {lab=vrefn}
N -260 -20 -170 -20 {lab=vgnd}
N -260 0 -170 0 {lab=vcm}
N -560 -300 -480 -300 {lab=ibias}
N -560 -280 -480 -280 {lab=en}
N -560 -240 -480 -240 {lab=vdda}
N -560 -220 -480 -220 {lab=vssa}
N -260 520 -170 520 {lab=clk}
N -320 -280 -100 -280 {lab=ib1}
N -100 -280 -100 -120 {lab=ib1}
N -320 -300 500 -300 {lab=ib2}
N 500 -300 500 -120 {lab=ib2}
N 170 -80 300 -80 {lab=y1}
N 300 -80 430 -80 {lab=y1}
N 170 -40 200 -40 {lab=sum1}
N 170 -20 200 -20 {lab=sum1}
N 200 -40 200 -20 {lab=sum1}
N 200 -20 240 -20 {lab=sum1}
N 770 -80 900 -80 {lab=y2}
N 900 -80 980 -80 {lab=y2}
N 770 -40 800 -40 {lab=sum2}
N 770 -20 800 -20 {lab=sum2}
N 800 -40 800 -20 {lab=sum2}
N 800 -20 840 -20 {lab=sum2}
N 1140 -80 1180 -80 {lab=bs}
N 1180 -80 1240 -80 {lab=bs}
N 1240 -80 1280 -80 {lab=bs}
N 1240 -80 1240 640 {lab=bs}
N 210 640 1240 640 {lab=bs}
N 210 560 210 640 {lab=bs}
N 170 560 210 560 {lab=bs}
N 170 540 900 540 {lab=cmp_rstb}
N 900 540 1080 540 {lab=cmp_rstb}
N 1080 40 1080 540 {lab=cmp_rstb}
N -120 120 -120 160 {lab=p1}
N -120 160 -120 440 {lab=p1}
N -120 160 300 160 {lab=p1}
N 300 160 480 160 {lab=p1}
N 480 120 480 160 {lab=p1}
N 480 160 1040 160 {lab=p1}
N 1040 40 1040 160 {lab=p1}
N -100 120 -100 180 {lab=p1b}
N -100 180 -100 440 {lab=p1b}
N -100 180 300 180 {lab=p1b}
N 300 180 500 180 {lab=p1b}
N 500 120 500 180 {lab=p1b}
N -80 120 -80 200 {lab=p1e}
N -80 200 -80 440 {lab=p1e}
N -80 200 300 200 {lab=p1e}
N 300 200 520 200 {lab=p1e}
N 520 120 520 200 {lab=p1e}
N -60 120 -60 220 {lab=p1eb}
N -60 220 -60 440 {lab=p1eb}
N -60 220 300 220 {lab=p1eb}
N 300 220 540 220 {lab=p1eb}
N 540 120 540 220 {lab=p1eb}
N -40 120 -40 240 {lab=p2}
N -40 240 -40 440 {lab=p2}
N -40 240 300 240 {lab=p2}
N 300 240 560 240 {lab=p2}
N 560 120 560 240 {lab=p2}
N -20 120 -20 260 {lab=p2b}
N -20 260 -20 440 {lab=p2b}
N -20 260 300 260 {lab=p2b}
N 300 260 580 260 {lab=p2b}
N 580 120 580 260 {lab=p2b}
N 0 120 0 280 {lab=p2p}
N 0 280 0 440 {lab=p2p}
N 0 280 300 280 {lab=p2p}
N 300 280 600 280 {lab=p2p}
N 600 120 600 280 {lab=p2p}
N 20 120 20 300 {lab=p2pb}
N 20 300 20 440 {lab=p2pb}
N 20 300 300 300 {lab=p2pb}
N 300 300 620 300 {lab=p2pb}
N 620 120 620 300 {lab=p2pb}
N 40 120 40 320 {lab=p2n}
N 40 320 40 440 {lab=p2n}
N 40 320 300 320 {lab=p2n}
N 300 320 640 320 {lab=p2n}
N 640 120 640 320 {lab=p2n}
N 60 120 60 340 {lab=p2nb}
N 60 340 60 440 {lab=p2nb}
N 60 340 300 340 {lab=p2nb}
N 300 340 660 340 {lab=p2nb}
N 660 120 660 340 {lab=p2nb}
N 80 120 80 360 {lab=rst}
N 80 360 80 440 {lab=rst}
N 80 360 300 360 {lab=rst}
N 300 360 680 360 {lab=rst}
N 680 120 680 360 {lab=rst}
N 100 120 100 380 {lab=rstb}
N 100 380 100 440 {lab=rstb}
N 100 380 300 380 {lab=rstb}
N 300 380 700 380 {lab=rstb}
N 700 120 700 380 {lab=rstb}
N 120 120 120 400 {lab=en}
N 120 400 120 440 {lab=en}
N 120 400 300 400 {lab=en}
N 300 400 720 400 {lab=en}
N 720 120 720 400 {lab=en}
C {ipin.sym} -260 -80 0 0 {name=p1 lab=vin}
C {ipin.sym} -260 -60 0 0 {name=p2 lab=vrefp}
C {ipin.sym} -260 -40 0 0 {name=p3 lab=vrefn}
C {ipin.sym} -260 0 0 0 {name=p4 lab=vcm}
C {ipin.sym} -260 -20 0 0 {name=p5 lab=vgnd}
C {ipin.sym} -560 -300 0 0 {name=p6 lab=ibias}
C {ipin.sym} -260 520 0 0 {name=p7 lab=clk}
C {ipin.sym} -560 -280 0 0 {name=p8 lab=en}
C {opin.sym} 1280 -80 0 0 {name=p9 lab=bs}
C {iopin.sym} -560 -240 0 1 {name=p10 lab=vdda}
C {iopin.sym} -560 -220 0 1 {name=p11 lab=vssa}
C {bias.sym} -400 -260 0 0 {name=xbias}
C {phases.sym} 0 520 0 0 {name=xphases}
C {integ1.sym} 0 0 0 0 {name=xint1}
C {integ2.sym} 600 0 0 0 {name=xint2}
C {cmp.sym} 1060 -40 0 0 {name=xcmp}
C {lab_pin.sym} -170 60 0 0 {name=l2 lab=vdda}
C {lab_pin.sym} -170 80 0 0 {name=l3 lab=vssa}
C {lab_pin.sym} 430 -60 0 0 {name=l4 lab=vrefp}
C {lab_pin.sym} 430 -40 0 0 {name=l5 lab=vrefn}
C {lab_pin.sym} 430 -20 0 0 {name=l6 lab=vgnd}
C {lab_pin.sym} 430 0 0 0 {name=l7 lab=vcm}
C {lab_pin.sym} 430 60 0 0 {name=l8 lab=vdda}
C {lab_pin.sym} 430 80 0 0 {name=l9 lab=vssa}
C {lab_pin.sym} 980 -60 0 0 {name=l10 lab=vcm}
C {lab_pin.sym} 980 -20 0 0 {name=l11 lab=vdda}
C {lab_pin.sym} 980 0 0 0 {name=l12 lab=vssa}
C {lab_pin.sym} 1140 -60 0 1 {name=l13 lab=db}
C {lab_pin.sym} -170 540 0 0 {name=l14 lab=vdda}
C {lab_pin.sym} -170 560 0 0 {name=l15 lab=vssa}
C {lab_pin.sym} 300 -80 0 1 {name=l16 lab=y1}
C {lab_pin.sym} 200 -40 0 1 {name=l17 lab=sum1}
C {lab_pin.sym} 900 -80 0 1 {name=l18 lab=y2}
C {lab_pin.sym} 800 -40 0 1 {name=l19 lab=sum2}
C {lab_pin.sym} 1080 540 0 1 {name=l20 lab=cmp_rstb}
C {lab_pin.sym} -100 -280 0 1 {name=l21 lab=ib1}
C {lab_pin.sym} 500 -300 0 1 {name=l22 lab=ib2}
C {lab_wire.sym} 300 160 0 0 {name=l23 lab=p1}
C {lab_wire.sym} 300 180 0 0 {name=l24 lab=p1b}
C {lab_wire.sym} 300 200 0 0 {name=l25 lab=p1e}
C {lab_wire.sym} 300 220 0 0 {name=l26 lab=p1eb}
C {lab_wire.sym} 300 240 0 0 {name=l27 lab=p2}
C {lab_wire.sym} 300 260 0 0 {name=l28 lab=p2b}
C {lab_wire.sym} 300 280 0 0 {name=l29 lab=p2p}
C {lab_wire.sym} 300 300 0 0 {name=l30 lab=p2pb}
C {lab_wire.sym} 300 320 0 0 {name=l31 lab=p2n}
C {lab_wire.sym} 300 340 0 0 {name=l32 lab=p2nb}
C {lab_wire.sym} 300 360 0 0 {name=l33 lab=rst}
C {lab_wire.sym} 300 380 0 0 {name=l34 lab=rstb}
C {lab_wire.sym} 300 400 0 0 {name=l35 lab=en}
C {capa.sym} 300 -50 0 0 {name=cwire1 value=20f}
C {lab_pin.sym} 300 -20 0 0 {name=l36 lab=vssa}
C {capa.sym} 900 -50 0 0 {name=cwire2 value=15f}
C {lab_pin.sym} 900 -20 0 0 {name=l37 lab=vssa}
C {capa.sym} 1180 -50 0 0 {name=cwire3 value=10f}
C {lab_pin.sym} 1180 -20 0 0 {name=l38 lab=vssa}
C {capa.sym} 240 10 0 0 {name=cwire4 value=3f}
C {lab_pin.sym} 240 40 0 0 {name=l39 lab=vssa}
C {capa.sym} 840 10 0 0 {name=cwire5 value=3f}
C {lab_pin.sym} 840 40 0 0 {name=l40 lab=vssa}
C {capa.sym} -120 790 0 0 {name=cwire6 value=30f}
C {lab_pin.sym} -120 760 0 0 {name=l41 lab=p1}
C {lab_pin.sym} -120 820 0 0 {name=l42 lab=vssa}
C {capa.sym} -20 790 0 0 {name=cwire7 value=30f}
C {lab_pin.sym} -20 760 0 0 {name=l43 lab=p1b}
C {lab_pin.sym} -20 820 0 0 {name=l44 lab=vssa}
C {capa.sym} 80 790 0 0 {name=cwire8 value=30f}
C {lab_pin.sym} 80 760 0 0 {name=l45 lab=p2}
C {lab_pin.sym} 80 820 0 0 {name=l46 lab=vssa}
C {capa.sym} 180 790 0 0 {name=cwire9 value=30f}
C {lab_pin.sym} 180 760 0 0 {name=l47 lab=p2b}
C {lab_pin.sym} 180 820 0 0 {name=l48 lab=vssa}
C {capa.sym} 280 790 0 0 {name=cwire10 value=20f}
C {lab_pin.sym} 280 760 0 0 {name=l49 lab=p1e}
C {lab_pin.sym} 280 820 0 0 {name=l50 lab=vssa}
C {capa.sym} 380 790 0 0 {name=cwire11 value=20f}
C {lab_pin.sym} 380 760 0 0 {name=l51 lab=p1eb}
C {lab_pin.sym} 380 820 0 0 {name=l52 lab=vssa}
C {capa.sym} 480 790 0 0 {name=cwire12 value=20f}
C {lab_pin.sym} 480 760 0 0 {name=l53 lab=p2p}
C {lab_pin.sym} 480 820 0 0 {name=l54 lab=vssa}
C {capa.sym} 580 790 0 0 {name=cwire13 value=20f}
C {lab_pin.sym} 580 760 0 0 {name=l55 lab=p2pb}
C {lab_pin.sym} 580 820 0 0 {name=l56 lab=vssa}
C {capa.sym} 680 790 0 0 {name=cwire14 value=20f}
C {lab_pin.sym} 680 760 0 0 {name=l57 lab=p2n}
C {lab_pin.sym} 680 820 0 0 {name=l58 lab=vssa}
C {capa.sym} 780 790 0 0 {name=cwire15 value=20f}
C {lab_pin.sym} 780 760 0 0 {name=l59 lab=p2nb}
C {lab_pin.sym} 780 820 0 0 {name=l60 lab=vssa}
C {capa.sym} 880 790 0 0 {name=cwire16 value=20f}
C {lab_pin.sym} 880 760 0 0 {name=l61 lab=rst}
C {lab_pin.sym} 880 820 0 0 {name=l62 lab=vssa}
C {capa.sym} 980 790 0 0 {name=cwire17 value=20f}
C {lab_pin.sym} 980 760 0 0 {name=l63 lab=rstb}
C {lab_pin.sym} 980 820 0 0 {name=l64 lab=vssa}
C {capa.sym} 900 570 0 0 {name=cwire18 value=5f}
C {lab_pin.sym} 900 600 0 0 {name=l65 lab=vssa}
