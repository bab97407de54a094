v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=iref}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=fb}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=g}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=ib_cmp}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=ib_dly}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=en}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=avdd}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=vss}
T {input cut} -20 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {gate at vss, source near 2 V: fully on, a few mV drop} 40 -420 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=iref}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=en_b}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=x}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=avdd}
T {filter and dominant pole} 380 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 400 -400 0 0 {name=C1 model=cap_cmim w=57.5u l=57.5u m=1 spiceprefix=X}
T {20 pF, loop crossover near 0.2 MHz} 420 -420 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -430 0 0 {name=l5 lab=x}
C {lab_pin.sym} 400 -370 0 0 {name=l6 lab=vss}
T {four units, since one MIM may not exceed 5625 um2} 600 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -400 0 0 {name=C2 model=cap_cmim w=57.5u l=57.5u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -430 0 0 {name=l101 lab=x}
C {lab_pin.sym} 600 -370 0 0 {name=l102 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 680 -400 0 0 {name=C3 model=cap_cmim w=57.5u l=57.5u m=1 spiceprefix=X}
C {lab_pin.sym} 680 -430 0 0 {name=l103 lab=x}
C {lab_pin.sym} 680 -370 0 0 {name=l104 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 760 -400 0 0 {name=C4 model=cap_cmim w=57.5u l=57.5u m=1 spiceprefix=X}
C {lab_pin.sym} 760 -430 0 0 {name=l105 lab=x}
C {lab_pin.sym} 760 -370 0 0 {name=l106 lab=vss}
T {mirror input, 20 unit fingers} -20 -280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=M2 l=8u w=20u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
T {0.5 uA a finger, long for rout and matching} 40 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -230 0 0 {name=l7 lab=x}
C {lab_pin.sym} -20 -200 0 0 {name=l8 lab=g}
C {lab_pin.sym} 20 -170 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 20 -200 0 0 {name=l10 lab=vss}
T {follower} 380 -280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -200 0 0 {name=M3 l=1u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {wide, so x sits only one vgs above g} 440 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -230 0 0 {name=l11 lab=fd}
C {lab_pin.sym} 380 -200 0 0 {name=l12 lab=x}
C {lab_pin.sym} 420 -170 0 0 {name=l13 lab=fb}
C {lab_pin.sym} 420 -200 0 0 {name=l14 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {follower supply switch} 840 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -230 0 0 {name=l15 lab=avdd}
C {lab_pin.sym} 780 -200 0 0 {name=l16 lab=en_b}
C {lab_pin.sym} 820 -170 0 0 {name=l17 lab=fd}
C {lab_pin.sym} 820 -200 0 0 {name=l18 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -200 0 0 {name=M5 l=8u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {follower load, two units, 1 uA} 1240 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -230 0 0 {name=l19 lab=fb}
C {lab_pin.sym} 1180 -200 0 0 {name=l20 lab=g}
C {lab_pin.sym} 1220 -170 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 1220 -200 0 0 {name=l22 lab=vss}
T {outputs} -20 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M6 l=8u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {comparator bias, two units, 1 uA} 40 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l23 lab=ib_cmp}
C {lab_pin.sym} -20 0 0 0 {name=l24 lab=g}
C {lab_pin.sym} 20 30 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M7 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {delay bias, one unit, 0.5 uA} 440 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l27 lab=ib_dly}
C {lab_pin.sym} 380 0 0 0 {name=l28 lab=g}
C {lab_pin.sym} 420 30 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l30 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {gates to vss while off} 840 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 0 {name=l31 lab=g}
C {lab_pin.sym} 780 0 0 0 {name=l32 lab=en_b}
C {lab_pin.sym} 820 30 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l34 lab=vss}
T {start-up kick} -20 120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M9 l=8u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {output branch sense, two units} 40 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 0 {name=l35 lab=sense}
C {lab_pin.sym} -20 200 0 0 {name=l36 lab=g}
C {lab_pin.sym} 20 230 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l38 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=M10 l=100u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak pull-up, 0.2 uA, trips near a quarter of the bias} 440 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 170 0 0 {name=l39 lab=pu}
C {lab_pin.sym} 380 200 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 420 230 0 0 {name=l41 lab=sense}
C {lab_pin.sym} 420 200 0 0 {name=l42 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 200 0 0 {name=M11 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l43 lab=avdd}
C {lab_pin.sym} 780 200 0 0 {name=l44 lab=en_b}
C {lab_pin.sym} 820 230 0 0 {name=l45 lab=pu}
C {lab_pin.sym} 820 200 0 0 {name=l46 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=M12 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sense low while off, so the inverter never floats} 1240 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 170 0 0 {name=l47 lab=sense}
C {lab_pin.sym} 1180 200 0 0 {name=l48 lab=en_b}
C {lab_pin.sym} 1220 230 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=M13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l51 lab=avdd}
C {lab_pin.sym} -20 400 0 0 {name=l52 lab=sense}
C {lab_pin.sym} 20 430 0 0 {name=l53 lab=kick_n}
C {lab_pin.sym} 20 400 0 0 {name=l54 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=M14 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l55 lab=kick_n}
C {lab_pin.sym} 380 400 0 0 {name=l56 lab=sense}
C {lab_pin.sym} 420 430 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l58 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 400 0 0 {name=M15 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l59 lab=avdd}
C {lab_pin.sym} 780 400 0 0 {name=l60 lab=en_b}
C {lab_pin.sym} 820 430 0 0 {name=l61 lab=ke}
C {lab_pin.sym} 820 400 0 0 {name=l62 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 400 0 0 {name=M16 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {kick, about 60 uA into x until the output branch conducts} 1240 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 370 0 0 {name=l63 lab=ke}
C {lab_pin.sym} 1180 400 0 0 {name=l64 lab=kick_n}
C {lab_pin.sym} 1220 430 0 0 {name=l65 lab=x}
C {lab_pin.sym} 1220 400 0 0 {name=l66 lab=avdd}
T {enable} -20 520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=M17 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l67 lab=avdd}
C {lab_pin.sym} -20 600 0 0 {name=l68 lab=en}
C {lab_pin.sym} 20 630 0 0 {name=l69 lab=en_b}
C {lab_pin.sym} 20 600 0 0 {name=l70 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 600 0 0 {name=M18 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l71 lab=en_b}
C {lab_pin.sym} 380 600 0 0 {name=l72 lab=en}
C {lab_pin.sym} 420 630 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l74 lab=vss}
