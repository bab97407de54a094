v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=tap}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=vref}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=ib}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=hyst_en}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=rel}
C {ipin.sym} -400 0 0 0 {name=p6 lab=cal}
C {ipin.sym} -400 40 0 0 {name=p7 lab=eq}
C {ipin.sym} -400 80 0 0 {name=p8 lab=trim4}
C {ipin.sym} -400 120 0 0 {name=p9 lab=trim3}
C {ipin.sym} -400 160 0 0 {name=p10 lab=trim2}
C {ipin.sym} -400 200 0 0 {name=p11 lab=trim1}
C {ipin.sym} -400 240 0 0 {name=p12 lab=trim0}
C {ipin.sym} -400 280 0 0 {name=p13 lab=imon_en}
C {ipin.sym} -400 320 0 0 {name=p14 lab=en}
C {opin.sym} -400 360 0 0 {name=p15 lab=comp_ok}
C {opin.sym} -400 400 0 0 {name=p16 lab=bias_ok}
C {iopin.sym} -400 440 0 0 {name=p17 lab=imon}
C {iopin.sym} -400 480 0 0 {name=p18 lab=avdd}
C {iopin.sym} -400 520 0 0 {name=p19 lab=vss}
T {bias} 0 -110 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPREF l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=pb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pb}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=avdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=avdd}
T {reference diode, 1 uA from ib} 30 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MPIB l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l5 lab=ib}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=en_b}
C {lab_pin.sym} 220 -30 0 0 {name=l7 lab=pb}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MPOFF l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l9 lab=pb}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=en}
C {lab_pin.sym} 420 -30 0 0 {name=l11 lab=avdd}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MNIBOFF l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=ib}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=en_b}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
T {holds ib low while disabled so an external sink has a path} 630 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MPEN l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l17 lab=en_b}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=en}
C {lab_pin.sym} 820 -30 0 0 {name=l19 lab=avdd}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MNEN l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=en_b}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=en}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vss}
T {input stage} 0 190 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MPTAIL l=4u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l25 lab=tail}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=pb}
C {lab_pin.sym} 20 270 0 0 {name=l27 lab=avdd}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 300 0 0 {name=MNTOFF l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 270 0 0 {name=l403 lab=tail}
C {lab_pin.sym} 2180 300 0 0 {name=l404 lab=en_b}
C {lab_pin.sym} 2220 330 0 0 {name=l405 lab=vss}
C {lab_pin.sym} 2220 300 0 0 {name=l406 lab=vss}
T {pair tail to vss while disabled} 2230 345 0 0 0.2 0.2 {}
T {tail, 4 uA} 30 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 300 0 0 {name=MPINR l=2u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 330 0 0 {name=l29 lab=d1}
C {lab_pin.sym} 180 300 0 0 {name=l30 lab=vref}
C {lab_pin.sym} 220 270 0 0 {name=l31 lab=tail}
C {lab_pin.sym} 220 300 0 0 {name=l32 lab=tail}
T {input pair, 32 um2 each for offset} 230 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=MPINT l=2u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 0 {name=l33 lab=o1}
C {lab_pin.sym} 380 300 0 0 {name=l34 lab=gp}
C {lab_pin.sym} 420 270 0 0 {name=l35 lab=tail}
C {lab_pin.sym} 420 300 0 0 {name=l36 lab=tail}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=MNLDR l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l37 lab=d1}
C {lab_pin.sym} 580 300 0 0 {name=l38 lab=d1}
C {lab_pin.sym} 620 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l40 lab=vss}
T {load in strong inversion keeps its offset share low} 630 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=MNLDT l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l41 lab=o1}
C {lab_pin.sym} 780 300 0 0 {name=l42 lab=d1}
C {lab_pin.sym} 820 330 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 300 0 0 {name=MNDIOR l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l45 lab=d1}
C {lab_pin.sym} 980 300 0 0 {name=l46 lab=d1}
C {lab_pin.sym} 1020 330 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1020 300 0 0 {name=l48 lab=vss}
T {weak diodes on both sides set a gain near 60 to cut the lag on slow ramps} 1030 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=MNDIOT l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l49 lab=o1}
C {lab_pin.sym} 1180 300 0 0 {name=l50 lab=o1}
C {lab_pin.sym} 1220 330 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 300 0 0 {name=MNEQ l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=l53 lab=d1}
C {lab_pin.sym} 1380 300 0 0 {name=l54 lab=eq}
C {lab_pin.sym} 1420 330 0 0 {name=l55 lab=o1}
C {lab_pin.sym} 1420 300 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 300 0 0 {name=MNOFF1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l57 lab=d1}
C {lab_pin.sym} 1580 300 0 0 {name=l58 lab=en_b}
C {lab_pin.sym} 1620 330 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1620 300 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 300 0 0 {name=MNOFF2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l61 lab=o1}
C {lab_pin.sym} 1780 300 0 0 {name=l62 lab=en_b}
C {lab_pin.sym} 1820 330 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1820 300 0 0 {name=l64 lab=vss}
T {calibration switch} 0 490 0 0 0.4 0.4 {}
T {nmos only, because a pmos well on avdd would load vref with the rail at 0 V} 430 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MPCALB l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l65 lab=cal_b}
C {lab_pin.sym} -20 600 0 0 {name=l66 lab=cal}
C {lab_pin.sym} 20 570 0 0 {name=l67 lab=avdd}
C {lab_pin.sym} 20 600 0 0 {name=l68 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 600 0 0 {name=MNCALB l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l69 lab=cal_b}
C {lab_pin.sym} 180 600 0 0 {name=l70 lab=cal}
C {lab_pin.sym} 220 630 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 220 600 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 600 0 0 {name=MNTAP l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l73 lab=tap}
C {lab_pin.sym} 380 600 0 0 {name=l74 lab=cal_b}
C {lab_pin.sym} 420 630 0 0 {name=l75 lab=gp}
C {lab_pin.sym} 420 600 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=MNCAL l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l81 lab=vref}
C {lab_pin.sym} 780 600 0 0 {name=l82 lab=cal}
C {lab_pin.sym} 820 630 0 0 {name=l83 lab=gp}
C {lab_pin.sym} 820 600 0 0 {name=l84 lab=vss}
T {second stage} 0 790 0 0 0.4 0.4 {}
T {The logic gates on the rail are 1 um long, so their edges take a few ns. The comparator's timing can spare that, and the solver then follows each switching over several steps.} 30 1015 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=MPLD2 l=4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l89 lab=out2}
C {lab_pin.sym} -20 900 0 0 {name=l90 lab=pb}
C {lab_pin.sym} 20 870 0 0 {name=l91 lab=avdd}
C {lab_pin.sym} 20 900 0 0 {name=l92 lab=avdd}
T {2 uA, half the tail} 30 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 900 0 0 {name=MNCS2 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 0 {name=l93 lab=out2}
C {lab_pin.sym} 180 900 0 0 {name=l94 lab=o1}
C {lab_pin.sym} 220 930 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 220 900 0 0 {name=l96 lab=vss}
T {copy of one load side with its diode} 230 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 900 0 0 {name=MNCS2D l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l97 lab=out2}
C {lab_pin.sym} 380 900 0 0 {name=l98 lab=o1}
C {lab_pin.sym} 420 930 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 420 900 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 900 0 0 {name=MNU2ND l=4u w=8u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l101 lab=out2}
C {lab_pin.sym} 580 900 0 0 {name=l102 lab=cb}
C {lab_pin.sym} 620 930 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 620 900 0 0 {name=l104 lab=vss}
T {16 units, balances the stage at o1 = d1 for every code} 630 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 900 0 0 {name=MNOFF3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l105 lab=out2}
C {lab_pin.sym} 780 900 0 0 {name=l106 lab=en_b}
C {lab_pin.sym} 820 930 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 820 900 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 900 0 0 {name=MPOUT l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 930 0 0 {name=l109 lab=out2_b}
C {lab_pin.sym} 980 900 0 0 {name=l110 lab=out2}
C {lab_pin.sym} 1020 870 0 0 {name=l111 lab=avdd}
C {lab_pin.sym} 1020 900 0 0 {name=l112 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 900 0 0 {name=MNOUT l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l113 lab=out2_b}
C {lab_pin.sym} 1180 900 0 0 {name=l114 lab=out2}
C {lab_pin.sym} 1220 930 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1220 900 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 900 0 0 {name=MPOKa l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 930 0 0 {name=l117 lab=ok_x}
C {lab_pin.sym} 1380 900 0 0 {name=l118 lab=out2_b}
C {lab_pin.sym} 1420 870 0 0 {name=l119 lab=avdd}
C {lab_pin.sym} 1420 900 0 0 {name=l120 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 900 0 0 {name=MPOKb l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 930 0 0 {name=l121 lab=comp_ok}
C {lab_pin.sym} 1580 900 0 0 {name=l122 lab=en_b}
C {lab_pin.sym} 1620 870 0 0 {name=l123 lab=ok_y}
C {lab_pin.sym} 1620 900 0 0 {name=l124 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 900 0 0 {name=MNOKa l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 870 0 0 {name=l125 lab=comp_ok}
C {lab_pin.sym} 1780 900 0 0 {name=l126 lab=out2_b}
C {lab_pin.sym} 1820 930 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1820 900 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 900 0 0 {name=MNOKb l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 0 {name=l129 lab=comp_ok}
C {lab_pin.sym} 1980 900 0 0 {name=l130 lab=en_b}
C {lab_pin.sym} 2020 930 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 2020 900 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 900 0 0 {name=MPOKc l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 930 0 0 {name=l415 lab=ok_y}
C {lab_pin.sym} 2180 900 0 0 {name=l416 lab=low}
C {lab_pin.sym} 2220 870 0 0 {name=l417 lab=ok_x}
C {lab_pin.sym} 2220 900 0 0 {name=l418 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 900 0 0 {name=MNOKc l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 870 0 0 {name=l419 lab=comp_ok}
C {lab_pin.sym} 2380 900 0 0 {name=l420 lab=low}
C {lab_pin.sym} 2420 930 0 0 {name=l421 lab=vss}
C {lab_pin.sym} 2420 900 0 0 {name=l422 lab=vss}
T {rail-low flag forces comp_ok low} 2430 945 0 0 0.2 0.2 {}
T {step reference} 0 1090 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MPSTEP l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l133 lab=ra}
C {lab_pin.sym} -20 1200 0 0 {name=l134 lab=pb}
C {lab_pin.sym} 20 1170 0 0 {name=l135 lab=avdd}
C {lab_pin.sym} 20 1200 0 0 {name=l136 lab=avdd}
T {0.5 uA through R1} 30 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 1200 0 0 {name=R1 w=0.5u l=138u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1170 0 0 {name=l137 lab=ra}
C {lab_pin.sym} 200 1230 0 0 {name=l138 lab=rb}
T {71 kOhm, 37 mV between the replica gates} 230 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1200 0 0 {name=MNSTEP l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l139 lab=rb}
C {lab_pin.sym} 380 1200 0 0 {name=l140 lab=rb}
C {lab_pin.sym} 420 1230 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 420 1200 0 0 {name=l142 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1200 0 0 {name=MNOFF4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l143 lab=rb}
C {lab_pin.sym} 580 1200 0 0 {name=l144 lab=en_b}
C {lab_pin.sym} 620 1230 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 620 1200 0 0 {name=l146 lab=vss}
T {replica pair} 0 1390 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1500 0 0 {name=MPRTAIL l=4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l147 lab=rt}
C {lab_pin.sym} -20 1500 0 0 {name=l148 lab=pb}
C {lab_pin.sym} 20 1470 0 0 {name=l149 lab=avdd}
C {lab_pin.sym} 20 1500 0 0 {name=l150 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 1500 0 0 {name=MNRTOFF l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1470 0 0 {name=l407 lab=rt}
C {lab_pin.sym} 2180 1500 0 0 {name=l408 lab=en_b}
C {lab_pin.sym} 2220 1530 0 0 {name=l409 lab=vss}
C {lab_pin.sym} 2220 1500 0 0 {name=l410 lab=vss}
T {2 uA, replica pair at the main pair density} 30 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1500 0 0 {name=MPRA l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1530 0 0 {name=l151 lab=ca}
C {lab_pin.sym} 180 1500 0 0 {name=l152 lab=ra}
C {lab_pin.sym} 220 1470 0 0 {name=l153 lab=rt}
C {lab_pin.sym} 220 1500 0 0 {name=l154 lab=rt}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1500 0 0 {name=MPRB l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1530 0 0 {name=l155 lab=cb}
C {lab_pin.sym} 380 1500 0 0 {name=l156 lab=rb}
C {lab_pin.sym} 420 1470 0 0 {name=l157 lab=rt}
C {lab_pin.sym} 420 1500 0 0 {name=l158 lab=rt}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1500 0 0 {name=MNRA l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l159 lab=ca}
C {lab_pin.sym} 580 1500 0 0 {name=l160 lab=ca}
C {lab_pin.sym} 620 1530 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 620 1500 0 0 {name=l162 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1500 0 0 {name=MNRB l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 0 {name=l163 lab=cb}
C {lab_pin.sym} 780 1500 0 0 {name=l164 lab=ca}
C {lab_pin.sym} 820 1530 0 0 {name=l165 lab=vss}
C {lab_pin.sym} 820 1500 0 0 {name=l166 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1500 0 0 {name=MNSTEPREF l=4u w=18u ng=36 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1470 0 0 {name=l167 lab=cb}
C {lab_pin.sym} 980 1500 0 0 {name=l168 lab=cb}
C {lab_pin.sym} 1020 1530 0 0 {name=l169 lab=vss}
C {lab_pin.sym} 1020 1500 0 0 {name=l170 lab=vss}
T {replica difference current, 36 units} 1030 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1500 0 0 {name=MNOFF5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l171 lab=ca}
C {lab_pin.sym} 1180 1500 0 0 {name=l172 lab=en_b}
C {lab_pin.sym} 1220 1530 0 0 {name=l173 lab=vss}
C {lab_pin.sym} 1220 1500 0 0 {name=l174 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1500 0 0 {name=MNOFF6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1470 0 0 {name=l175 lab=cb}
C {lab_pin.sym} 1380 1500 0 0 {name=l176 lab=en_b}
C {lab_pin.sym} 1420 1530 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 1420 1500 0 0 {name=l178 lab=vss}
T {trim dac} 0 1690 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1800 0 0 {name=MPT0 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1830 0 0 {name=l179 lab=trim0_b}
C {lab_pin.sym} -20 1800 0 0 {name=l180 lab=trim0}
C {lab_pin.sym} 20 1770 0 0 {name=l181 lab=avdd}
C {lab_pin.sym} 20 1800 0 0 {name=l182 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1800 0 0 {name=MNT0 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1770 0 0 {name=l183 lab=trim0_b}
C {lab_pin.sym} 180 1800 0 0 {name=l184 lab=trim0}
C {lab_pin.sym} 220 1830 0 0 {name=l185 lab=vss}
C {lab_pin.sym} 220 1800 0 0 {name=l186 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1800 0 0 {name=MPT1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1830 0 0 {name=l187 lab=trim1_b}
C {lab_pin.sym} 380 1800 0 0 {name=l188 lab=trim1}
C {lab_pin.sym} 420 1770 0 0 {name=l189 lab=avdd}
C {lab_pin.sym} 420 1800 0 0 {name=l190 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1800 0 0 {name=MNT1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1770 0 0 {name=l191 lab=trim1_b}
C {lab_pin.sym} 580 1800 0 0 {name=l192 lab=trim1}
C {lab_pin.sym} 620 1830 0 0 {name=l193 lab=vss}
C {lab_pin.sym} 620 1800 0 0 {name=l194 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1800 0 0 {name=MPT2 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1830 0 0 {name=l195 lab=trim2_b}
C {lab_pin.sym} 780 1800 0 0 {name=l196 lab=trim2}
C {lab_pin.sym} 820 1770 0 0 {name=l197 lab=avdd}
C {lab_pin.sym} 820 1800 0 0 {name=l198 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1800 0 0 {name=MNT2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1770 0 0 {name=l199 lab=trim2_b}
C {lab_pin.sym} 980 1800 0 0 {name=l200 lab=trim2}
C {lab_pin.sym} 1020 1830 0 0 {name=l201 lab=vss}
C {lab_pin.sym} 1020 1800 0 0 {name=l202 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1800 0 0 {name=MPT3 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1830 0 0 {name=l203 lab=trim3_b}
C {lab_pin.sym} 1180 1800 0 0 {name=l204 lab=trim3}
C {lab_pin.sym} 1220 1770 0 0 {name=l205 lab=avdd}
C {lab_pin.sym} 1220 1800 0 0 {name=l206 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1800 0 0 {name=MNT3 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1770 0 0 {name=l207 lab=trim3_b}
C {lab_pin.sym} 1380 1800 0 0 {name=l208 lab=trim3}
C {lab_pin.sym} 1420 1830 0 0 {name=l209 lab=vss}
C {lab_pin.sym} 1420 1800 0 0 {name=l210 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1800 0 0 {name=MPT4 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1830 0 0 {name=l211 lab=trim4_b}
C {lab_pin.sym} 1580 1800 0 0 {name=l212 lab=trim4}
C {lab_pin.sym} 1620 1770 0 0 {name=l213 lab=avdd}
C {lab_pin.sym} 1620 1800 0 0 {name=l214 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1800 0 0 {name=MNT4 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1770 0 0 {name=l215 lab=trim4_b}
C {lab_pin.sym} 1780 1800 0 0 {name=l216 lab=trim4}
C {lab_pin.sym} 1820 1830 0 0 {name=l217 lab=vss}
C {lab_pin.sym} 1820 1800 0 0 {name=l218 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1800 0 0 {name=MNU0 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 0 {name=l219 lab=k0}
C {lab_pin.sym} 1980 1800 0 0 {name=l220 lab=cb}
C {lab_pin.sym} 2020 1830 0 0 {name=l221 lab=vss}
C {lab_pin.sym} 2020 1800 0 0 {name=l222 lab=vss}
T {unit sink, about 10 nA, 8 um2 to halve the midscale step error} 2030 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 1800 0 0 {name=MNS0R l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1770 0 0 {name=l223 lab=d1}
C {lab_pin.sym} 2180 1800 0 0 {name=l224 lab=trim0}
C {lab_pin.sym} 2220 1830 0 0 {name=l225 lab=k0}
C {lab_pin.sym} 2220 1800 0 0 {name=l226 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1800 0 0 {name=MNS0T l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1770 0 0 {name=l227 lab=o1}
C {lab_pin.sym} 2380 1800 0 0 {name=l228 lab=trim0_b}
C {lab_pin.sym} 2420 1830 0 0 {name=l229 lab=k0}
C {lab_pin.sym} 2420 1800 0 0 {name=l230 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 1800 0 0 {name=MNU1 l=8u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1770 0 0 {name=l231 lab=k1}
C {lab_pin.sym} 2580 1800 0 0 {name=l232 lab=cb}
C {lab_pin.sym} 2620 1830 0 0 {name=l233 lab=vss}
C {lab_pin.sym} 2620 1800 0 0 {name=l234 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1800 0 0 {name=MNS1R l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1770 0 0 {name=l235 lab=d1}
C {lab_pin.sym} 2780 1800 0 0 {name=l236 lab=trim1}
C {lab_pin.sym} 2820 1830 0 0 {name=l237 lab=k1}
C {lab_pin.sym} 2820 1800 0 0 {name=l238 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 1800 0 0 {name=MNS1T l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1770 0 0 {name=l239 lab=o1}
C {lab_pin.sym} 2980 1800 0 0 {name=l240 lab=trim1_b}
C {lab_pin.sym} 3020 1830 0 0 {name=l241 lab=k1}
C {lab_pin.sym} 3020 1800 0 0 {name=l242 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 1800 0 0 {name=MNU2 l=8u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1770 0 0 {name=l243 lab=k2}
C {lab_pin.sym} 3180 1800 0 0 {name=l244 lab=cb}
C {lab_pin.sym} 3220 1830 0 0 {name=l245 lab=vss}
C {lab_pin.sym} 3220 1800 0 0 {name=l246 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 1800 0 0 {name=MNS2R l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 1770 0 0 {name=l247 lab=d1}
C {lab_pin.sym} 3380 1800 0 0 {name=l248 lab=trim2}
C {lab_pin.sym} 3420 1830 0 0 {name=l249 lab=k2}
C {lab_pin.sym} 3420 1800 0 0 {name=l250 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 1800 0 0 {name=MNS2T l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 1770 0 0 {name=l251 lab=o1}
C {lab_pin.sym} 3580 1800 0 0 {name=l252 lab=trim2_b}
C {lab_pin.sym} 3620 1830 0 0 {name=l253 lab=k2}
C {lab_pin.sym} 3620 1800 0 0 {name=l254 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 1800 0 0 {name=MNU3 l=8u w=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 1770 0 0 {name=l255 lab=k3}
C {lab_pin.sym} 3780 1800 0 0 {name=l256 lab=cb}
C {lab_pin.sym} 3820 1830 0 0 {name=l257 lab=vss}
C {lab_pin.sym} 3820 1800 0 0 {name=l258 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 1800 0 0 {name=MNS3R l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 1770 0 0 {name=l259 lab=d1}
C {lab_pin.sym} 3980 1800 0 0 {name=l260 lab=trim3}
C {lab_pin.sym} 4020 1830 0 0 {name=l261 lab=k3}
C {lab_pin.sym} 4020 1800 0 0 {name=l262 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 1800 0 0 {name=MNS3T l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 1770 0 0 {name=l263 lab=o1}
C {lab_pin.sym} 4180 1800 0 0 {name=l264 lab=trim3_b}
C {lab_pin.sym} 4220 1830 0 0 {name=l265 lab=k3}
C {lab_pin.sym} 4220 1800 0 0 {name=l266 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 1800 0 0 {name=MNU4 l=8u w=16u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 1770 0 0 {name=l267 lab=k4}
C {lab_pin.sym} 4380 1800 0 0 {name=l268 lab=cb}
C {lab_pin.sym} 4420 1830 0 0 {name=l269 lab=vss}
C {lab_pin.sym} 4420 1800 0 0 {name=l270 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4600 1800 0 0 {name=MNS4R l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 1770 0 0 {name=l271 lab=d1}
C {lab_pin.sym} 4580 1800 0 0 {name=l272 lab=trim4}
C {lab_pin.sym} 4620 1830 0 0 {name=l273 lab=k4}
C {lab_pin.sym} 4620 1800 0 0 {name=l274 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 1800 0 0 {name=MNS4T l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 1770 0 0 {name=l275 lab=o1}
C {lab_pin.sym} 4780 1800 0 0 {name=l276 lab=trim4_b}
C {lab_pin.sym} 4820 1830 0 0 {name=l277 lab=k4}
C {lab_pin.sym} 4820 1800 0 0 {name=l278 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 1800 0 0 {name=MNUFIX l=8u w=3u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 1770 0 0 {name=l279 lab=kf}
C {lab_pin.sym} 4980 1800 0 0 {name=l280 lab=cb}
C {lab_pin.sym} 5020 1830 0 0 {name=l281 lab=vss}
C {lab_pin.sym} 5020 1800 0 0 {name=l282 lab=vss}
T {three units, on o1 only while cal is high} 5030 1845 0 0 0.2 0.2 {}
T {The search keeps the last code that reads ok, which leaves the trip up to one step low, and the trip on a falling ramp lags the static one by about 0.4 mV. Three units taken off o1 after calibration move the trip up by one and a half steps, which centres the residual over the mismatch samples.} 5030 1875 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5200 1800 0 0 {name=MNUFC l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 1770 0 0 {name=l503 lab=o1}
C {lab_pin.sym} 5180 1800 0 0 {name=l504 lab=cal}
C {lab_pin.sym} 5220 1830 0 0 {name=l505 lab=kf}
C {lab_pin.sym} 5220 1800 0 0 {name=l506 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 5400 1800 0 0 {name=MNUFD l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 1770 0 0 {name=l507 lab=hd}
C {lab_pin.sym} 5380 1800 0 0 {name=l508 lab=cal_b}
C {lab_pin.sym} 5420 1830 0 0 {name=l509 lab=kf}
C {lab_pin.sym} 5420 1800 0 0 {name=l510 lab=vss}
T {hysteresis} 0 1990 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2100 0 0 {name=MNHYS l=4u w=17u ng=34 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l283 lab=kh}
C {lab_pin.sym} -20 2100 0 0 {name=l284 lab=cb}
C {lab_pin.sym} 20 2130 0 0 {name=l285 lab=vss}
C {lab_pin.sym} 20 2100 0 0 {name=l286 lab=vss}
T {34 units, about 18 mV static hysteresis at the input} 30 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2100 0 0 {name=MNHSW l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2070 0 0 {name=l287 lab=d1}
C {lab_pin.sym} 180 2100 0 0 {name=l288 lab=hon}
C {lab_pin.sym} 220 2130 0 0 {name=l289 lab=kh}
C {lab_pin.sym} 220 2100 0 0 {name=l290 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 2100 0 0 {name=MNHSD l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2070 0 0 {name=l395 lab=hd}
C {lab_pin.sym} 2380 2100 0 0 {name=l396 lab=hon_b}
C {lab_pin.sym} 2420 2130 0 0 {name=l397 lab=kh}
C {lab_pin.sym} 2420 2100 0 0 {name=l398 lab=vss}
T {steers the current here while off, so kh holds its level} 2430 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 2100 0 0 {name=MNHDUM l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 2070 0 0 {name=l399 lab=hd}
C {lab_pin.sym} 2580 2100 0 0 {name=l400 lab=hd}
C {lab_pin.sym} 2620 2130 0 0 {name=l401 lab=vss}
C {lab_pin.sym} 2620 2100 0 0 {name=l402 lab=vss}
T {dummy load, a copy of MNLDR, holds hd near d1} 2630 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2100 0 0 {name=MPHAa l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2130 0 0 {name=l291 lab=hg}
C {lab_pin.sym} 380 2100 0 0 {name=l292 lab=comp_ok}
C {lab_pin.sym} 420 2070 0 0 {name=l293 lab=avdd}
C {lab_pin.sym} 420 2100 0 0 {name=l294 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2100 0 0 {name=MPHAb l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2130 0 0 {name=l295 lab=hg}
C {lab_pin.sym} 580 2100 0 0 {name=l296 lab=rel}
C {lab_pin.sym} 620 2070 0 0 {name=l297 lab=avdd}
C {lab_pin.sym} 620 2100 0 0 {name=l298 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2100 0 0 {name=MNHAa l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2070 0 0 {name=l299 lab=hg}
C {lab_pin.sym} 780 2100 0 0 {name=l300 lab=comp_ok}
C {lab_pin.sym} 820 2130 0 0 {name=l301 lab=ha_x}
C {lab_pin.sym} 820 2100 0 0 {name=l302 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 2100 0 0 {name=MNHAb l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2070 0 0 {name=l303 lab=ha_x}
C {lab_pin.sym} 980 2100 0 0 {name=l304 lab=rel}
C {lab_pin.sym} 1020 2130 0 0 {name=l305 lab=vss}
C {lab_pin.sym} 1020 2100 0 0 {name=l306 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2100 0 0 {name=MPHBa l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2130 0 0 {name=l307 lab=hon_b}
C {lab_pin.sym} 1180 2100 0 0 {name=l308 lab=hyst_en}
C {lab_pin.sym} 1220 2070 0 0 {name=l309 lab=avdd}
C {lab_pin.sym} 1220 2100 0 0 {name=l310 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 2100 0 0 {name=MPHBb l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2130 0 0 {name=l311 lab=hon_b}
C {lab_pin.sym} 1380 2100 0 0 {name=l312 lab=hg}
C {lab_pin.sym} 1420 2070 0 0 {name=l313 lab=avdd}
C {lab_pin.sym} 1420 2100 0 0 {name=l314 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2100 0 0 {name=MNHBa l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2070 0 0 {name=l315 lab=hon_b}
C {lab_pin.sym} 1580 2100 0 0 {name=l316 lab=hyst_en}
C {lab_pin.sym} 1620 2130 0 0 {name=l317 lab=hb_x}
C {lab_pin.sym} 1620 2100 0 0 {name=l318 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2100 0 0 {name=MNHBb l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2070 0 0 {name=l319 lab=hb_x}
C {lab_pin.sym} 1780 2100 0 0 {name=l320 lab=hg}
C {lab_pin.sym} 1820 2130 0 0 {name=l321 lab=vss}
C {lab_pin.sym} 1820 2100 0 0 {name=l322 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 2100 0 0 {name=MPHON l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2130 0 0 {name=l323 lab=hon}
C {lab_pin.sym} 1980 2100 0 0 {name=l324 lab=hon_b}
C {lab_pin.sym} 2020 2070 0 0 {name=l325 lab=avdd}
C {lab_pin.sym} 2020 2100 0 0 {name=l326 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 2100 0 0 {name=MNHON l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 2070 0 0 {name=l327 lab=hon}
C {lab_pin.sym} 2180 2100 0 0 {name=l328 lab=hon_b}
C {lab_pin.sym} 2220 2130 0 0 {name=l329 lab=vss}
C {lab_pin.sym} 2220 2100 0 0 {name=l330 lab=vss}
T {current monitor} 0 2290 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2400 0 0 {name=MPMON l=4u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2430 0 0 {name=l331 lab=km}
C {lab_pin.sym} -20 2400 0 0 {name=l332 lab=pb}
C {lab_pin.sym} 20 2370 0 0 {name=l333 lab=avdd}
C {lab_pin.sym} 20 2400 0 0 {name=l334 lab=avdd}
T {copy of the tail} 30 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 2400 0 0 {name=MPMSW l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2430 0 0 {name=l335 lab=imon}
C {lab_pin.sym} 180 2400 0 0 {name=l336 lab=imon_en_b}
C {lab_pin.sym} 220 2370 0 0 {name=l337 lab=km}
C {lab_pin.sym} 220 2400 0 0 {name=l338 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2400 0 0 {name=MPMOFF l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2430 0 0 {name=l339 lab=km}
C {lab_pin.sym} 380 2400 0 0 {name=l340 lab=imon_en}
C {lab_pin.sym} 420 2370 0 0 {name=l341 lab=avdd}
C {lab_pin.sym} 420 2400 0 0 {name=l342 lab=avdd}
T {holds km at avdd while off so the node never floats} 430 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2400 0 0 {name=MPMONB l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2430 0 0 {name=l343 lab=imon_en_b}
C {lab_pin.sym} 580 2400 0 0 {name=l344 lab=imon_en}
C {lab_pin.sym} 620 2370 0 0 {name=l345 lab=avdd}
C {lab_pin.sym} 620 2400 0 0 {name=l346 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2400 0 0 {name=MNMONB l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2370 0 0 {name=l347 lab=imon_en_b}
C {lab_pin.sym} 780 2400 0 0 {name=l348 lab=imon_en}
C {lab_pin.sym} 820 2430 0 0 {name=l349 lab=vss}
C {lab_pin.sym} 820 2400 0 0 {name=l350 lab=vss}
T {bias detector} 0 2590 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2700 0 0 {name=MPBTAIL l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2730 0 0 {name=l351 lab=bt}
C {lab_pin.sym} -20 2700 0 0 {name=l352 lab=pb}
C {lab_pin.sym} 20 2670 0 0 {name=l353 lab=avdd}
C {lab_pin.sym} 20 2700 0 0 {name=l354 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 2700 0 0 {name=MNBTOFF l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 2670 0 0 {name=l411 lab=bt}
C {lab_pin.sym} 2180 2700 0 0 {name=l412 lab=en_b}
C {lab_pin.sym} 2220 2730 0 0 {name=l413 lab=vss}
C {lab_pin.sym} 2220 2700 0 0 {name=l414 lab=vss}
T {tail replica, 0.5 uA} 30 2745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 2700 0 0 {name=MPBIN l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2730 0 0 {name=l355 lab=bd}
C {lab_pin.sym} 180 2700 0 0 {name=l356 lab=vref}
C {lab_pin.sym} 220 2670 0 0 {name=l357 lab=bt}
C {lab_pin.sym} 220 2700 0 0 {name=l358 lab=bt}
T {high density, runs out of headroom before the pair} 230 2745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2700 0 0 {name=MNBD l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2670 0 0 {name=l359 lab=bd}
C {lab_pin.sym} 380 2700 0 0 {name=l360 lab=bd}
C {lab_pin.sym} 420 2730 0 0 {name=l361 lab=vss}
C {lab_pin.sym} 420 2700 0 0 {name=l362 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2700 0 0 {name=MNBM l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2670 0 0 {name=l363 lab=y}
C {lab_pin.sym} 580 2700 0 0 {name=l364 lab=bd}
C {lab_pin.sym} 620 2730 0 0 {name=l365 lab=vss}
C {lab_pin.sym} 620 2700 0 0 {name=l366 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 2700 0 0 {name=MPBHALF l=4u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2730 0 0 {name=l367 lab=y}
C {lab_pin.sym} 780 2700 0 0 {name=l368 lab=pb}
C {lab_pin.sym} 820 2670 0 0 {name=l369 lab=avdd}
C {lab_pin.sym} 820 2700 0 0 {name=l370 lab=avdd}
T {0.2 uA, with MPBPU about half the replica current} 830 2745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 2700 0 0 {name=MPBPU l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2730 0 0 {name=l371 lab=y}
C {lab_pin.sym} 980 2700 0 0 {name=l372 lab=vref}
C {lab_pin.sym} 1020 2670 0 0 {name=l373 lab=avdd}
C {lab_pin.sym} 1020 2700 0 0 {name=l374 lab=avdd}
T {20 to 120 nA, holds y high with no bias} 1030 2745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2700 0 0 {name=MNOFF7 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2670 0 0 {name=l375 lab=bd}
C {lab_pin.sym} 1180 2700 0 0 {name=l376 lab=en_b}
C {lab_pin.sym} 1220 2730 0 0 {name=l377 lab=vss}
C {lab_pin.sym} 1220 2700 0 0 {name=l378 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 2700 0 0 {name=MPBOKa l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2730 0 0 {name=l379 lab=bok_x}
C {lab_pin.sym} 1380 2700 0 0 {name=l380 lab=y}
C {lab_pin.sym} 1420 2670 0 0 {name=l381 lab=avdd}
C {lab_pin.sym} 1420 2700 0 0 {name=l382 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2700 0 0 {name=MPBOKb l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2730 0 0 {name=l383 lab=bias_ok}
C {lab_pin.sym} 1580 2700 0 0 {name=l384 lab=en_b}
C {lab_pin.sym} 1620 2670 0 0 {name=l385 lab=bok_x}
C {lab_pin.sym} 1620 2700 0 0 {name=l386 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2700 0 0 {name=MNBOKa l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2670 0 0 {name=l387 lab=bias_ok}
C {lab_pin.sym} 1780 2700 0 0 {name=l388 lab=y}
C {lab_pin.sym} 1820 2730 0 0 {name=l389 lab=vss}
C {lab_pin.sym} 1820 2700 0 0 {name=l390 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 2700 0 0 {name=MNBOKb l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2670 0 0 {name=l391 lab=bias_ok}
C {lab_pin.sym} 1980 2700 0 0 {name=l392 lab=en_b}
C {lab_pin.sym} 2020 2730 0 0 {name=l393 lab=vss}
C {lab_pin.sym} 2020 2700 0 0 {name=l394 lab=vss}
T {rail-low flag} 0 2890 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3000 0 0 {name=MPGOOD l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3030 0 0 {name=l423 lab=good}
C {lab_pin.sym} -20 3000 0 0 {name=l424 lab=vref}
C {lab_pin.sym} 20 2970 0 0 {name=l425 lab=avdd}
C {lab_pin.sym} 20 3000 0 0 {name=l426 lab=avdd}
T {on above vref + 0.6 to 0.9 V, needs no bias} 30 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 3000 0 0 {name=MNGOOD l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2970 0 0 {name=l427 lab=good}
C {lab_pin.sym} 180 3000 0 0 {name=l428 lab=vref}
C {lab_pin.sym} 220 3030 0 0 {name=l429 lab=gs}
C {lab_pin.sym} 220 3000 0 0 {name=l430 lab=vss}
T {weak sink, 0.3 to 0.5 uA with its gate on vref, so good falls within 0.2 us of a drop to 1 V} 230 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 3000 0 0 {name=MNGEN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2970 0 0 {name=l431 lab=gs}
C {lab_pin.sym} 380 3000 0 0 {name=l432 lab=en}
C {lab_pin.sym} 420 3030 0 0 {name=l433 lab=vss}
C {lab_pin.sym} 420 3000 0 0 {name=l434 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 3000 0 0 {name=MPLOW l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3030 0 0 {name=l435 lab=low}
C {lab_pin.sym} 580 3000 0 0 {name=l436 lab=good}
C {lab_pin.sym} 620 2970 0 0 {name=l437 lab=avdd}
C {lab_pin.sym} 620 3000 0 0 {name=l438 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 3000 0 0 {name=MNLOW l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2970 0 0 {name=l439 lab=low}
C {lab_pin.sym} 780 3000 0 0 {name=l440 lab=good}
C {lab_pin.sym} 820 3030 0 0 {name=l441 lab=vss}
C {lab_pin.sym} 820 3000 0 0 {name=l442 lab=vss}
