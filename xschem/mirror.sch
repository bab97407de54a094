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
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -400 0 0 {name=M19 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {x to vss while off} 440 -420 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -430 0 0 {name=l5 lab=x}
C {lab_pin.sym} 380 -400 0 0 {name=l6 lab=en_b}
C {lab_pin.sym} 420 -370 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 -400 0 0 {name=l8 lab=vss}
T {loop filter and dominant pole} 780 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 800 -400 0 0 {name=C1a model=cap_cmim w=57.5u l=57.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 960 -400 0 0 {name=C1b model=cap_cmim w=57.5u l=57.5u m=1 spiceprefix=X}
C {lab_pin.sym} 960 -430 0 0 {name=l201 lab=x}
C {lab_pin.sym} 960 -370 0 0 {name=l202 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1120 -400 0 0 {name=C1c model=cap_cmim w=57.5u l=57.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1120 -430 0 0 {name=l203 lab=x}
C {lab_pin.sym} 1120 -370 0 0 {name=l204 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1280 -400 0 0 {name=C1d model=cap_cmim w=57.5u l=57.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 -430 0 0 {name=l205 lab=x}
C {lab_pin.sym} 1280 -370 0 0 {name=l206 lab=vss}
T {20 pF, loop crossover near 0.4 MHz} 820 -460 0 0 0.2 0.2 {}
T {four units, each inside the kit's largest MIM} 820 -480 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -430 0 0 {name=l9 lab=x}
C {lab_pin.sym} 800 -370 0 0 {name=l10 lab=vss}
T {mirror input, 20 unit fingers} -20 -280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=M2 l=8u w=20u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
T {0.5 uA a finger, long for rout and matching} 40 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -230 0 0 {name=l11 lab=x}
C {lab_pin.sym} -20 -200 0 0 {name=l12 lab=g}
C {lab_pin.sym} 20 -170 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 20 -200 0 0 {name=l14 lab=vss}
T {follower} 380 -280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -200 0 0 {name=M3 l=1u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {wide, so x sits only one vgs above g} 440 -220 0 0 0.2 0.2 {}
T {off while x and g are held low} 440 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -230 0 0 {name=l15 lab=avdd}
C {lab_pin.sym} 380 -200 0 0 {name=l16 lab=x}
C {lab_pin.sym} 420 -170 0 0 {name=l17 lab=fb}
C {lab_pin.sym} 420 -200 0 0 {name=l18 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -200 0 0 {name=M5 l=8u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {follower load, two units, 1 uA} 840 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -230 0 0 {name=l19 lab=fb}
C {lab_pin.sym} 780 -200 0 0 {name=l20 lab=g}
C {lab_pin.sym} 820 -170 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 820 -200 0 0 {name=l22 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -200 0 0 {name=M8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {g to vss while off} 1240 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -230 0 0 {name=l23 lab=g}
C {lab_pin.sym} 1180 -200 0 0 {name=l24 lab=en_b}
C {lab_pin.sym} 1220 -170 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 1220 -200 0 0 {name=l26 lab=vss}
T {output gate filter} -20 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=R1 w=0.5u l=68u model=rhigh body=vss spiceprefix=X b=39 m=1}
T {8 MOhm with 2 pF: pole near 10 kHz, 40 dB down at 1 MHz} 20 -20 0 0 0.2 0.2 {}
T {the loop passes about 16% of the input ripple to g at 1 MHz} 20 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 0 {name=l27 lab=g}
C {lab_pin.sym} 0 30 0 0 {name=l28 lab=gf}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C2 model=cap_cmim w=37u l=37u m=1 spiceprefix=X}
T {small, so the loop keeps its damping while the bypass ties it to g} 420 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -30 0 0 {name=l29 lab=gf}
C {lab_pin.sym} 400 30 0 0 {name=l30 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M20 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bypass while t is high, precharges gf at every enable} 840 -20 0 0 0.2 0.2 {}
T {minimum width, to keep its charge off gf as it opens} 840 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 0 {name=l31 lab=g}
C {lab_pin.sym} 780 0 0 0 {name=l32 lab=t}
C {lab_pin.sym} 820 30 0 0 {name=l33 lab=gf}
C {lab_pin.sym} 820 0 0 0 {name=l34 lab=vss}
T {outputs} -20 120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M6 l=8u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {comparator bias, two units, 1 uA} 40 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 0 {name=l35 lab=ib_cmp}
C {lab_pin.sym} -20 200 0 0 {name=l36 lab=gf}
C {lab_pin.sym} 20 230 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l38 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=M7 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {delay bias, one unit, 0.5 uA} 440 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 170 0 0 {name=l39 lab=ib_dly}
C {lab_pin.sym} 380 200 0 0 {name=l40 lab=gf}
C {lab_pin.sym} 420 230 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l42 lab=vss}
T {bypass timer} -20 320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=M21 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {t to avdd while off} 40 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 0 {name=l43 lab=avdd}
C {lab_pin.sym} -20 400 0 0 {name=l44 lab=en}
C {lab_pin.sym} 20 430 0 0 {name=l45 lab=t}
C {lab_pin.sym} 20 400 0 0 {name=l46 lab=avdd}
C {sg13g2_pr/cap_cmim.sym} 400 400 0 0 {name=C3 model=cap_cmim w=34u l=34u m=1 spiceprefix=X}
T {1.7 pF to avdd, so t starts high when the rail comes up} 420 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 370 0 0 {name=l47 lab=avdd}
C {lab_pin.sym} 400 430 0 0 {name=l48 lab=t}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 400 0 0 {name=M22 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {one unit, 0.5 uA once the loop is up} 840 380 0 0 0.2 0.2 {}
T {bypass opens 6.3 us into a 3.3 V power-up, 4.7 us at 2.7 V} 840 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 370 0 0 {name=l49 lab=t}
C {lab_pin.sym} 780 400 0 0 {name=l50 lab=g}
C {lab_pin.sym} 820 430 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 820 400 0 0 {name=l52 lab=vss}
T {start-up kick} -20 520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=M9 l=8u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {loop sense, two units} 40 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 0 {name=l53 lab=sense}
C {lab_pin.sym} -20 600 0 0 {name=l54 lab=g}
C {lab_pin.sym} 20 630 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 600 0 0 {name=M10_1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l207 lab=avdd}
C {lab_pin.sym} 1580 600 0 0 {name=l208 lab=en_b}
C {lab_pin.sym} 1620 630 0 0 {name=l209 lab=pu1}
C {lab_pin.sym} 1620 600 0 0 {name=l210 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 600 0 0 {name=M10_2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 570 0 0 {name=l211 lab=pu1}
C {lab_pin.sym} 1740 600 0 0 {name=l212 lab=en_b}
C {lab_pin.sym} 1780 630 0 0 {name=l213 lab=pu2}
C {lab_pin.sym} 1780 600 0 0 {name=l214 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 600 0 0 {name=M10_3 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 570 0 0 {name=l215 lab=pu2}
C {lab_pin.sym} 1900 600 0 0 {name=l216 lab=en_b}
C {lab_pin.sym} 1940 630 0 0 {name=l217 lab=pu3}
C {lab_pin.sym} 1940 600 0 0 {name=l218 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 600 0 0 {name=M10_4 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 570 0 0 {name=l219 lab=pu3}
C {lab_pin.sym} 2060 600 0 0 {name=l220 lab=en_b}
C {lab_pin.sym} 2100 630 0 0 {name=l221 lab=pu4}
C {lab_pin.sym} 2100 600 0 0 {name=l222 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 600 0 0 {name=M10_5 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 570 0 0 {name=l223 lab=pu4}
C {lab_pin.sym} 2220 600 0 0 {name=l224 lab=en_b}
C {lab_pin.sym} 2260 630 0 0 {name=l225 lab=pu5}
C {lab_pin.sym} 2260 600 0 0 {name=l226 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 600 0 0 {name=M10_6 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 0 {name=l227 lab=pu5}
C {lab_pin.sym} 2380 600 0 0 {name=l228 lab=en_b}
C {lab_pin.sym} 2420 630 0 0 {name=l229 lab=pu6}
C {lab_pin.sym} 2420 600 0 0 {name=l230 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2560 600 0 0 {name=M10_7 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 570 0 0 {name=l231 lab=pu6}
C {lab_pin.sym} 2540 600 0 0 {name=l232 lab=en_b}
C {lab_pin.sym} 2580 630 0 0 {name=l233 lab=pu7}
C {lab_pin.sym} 2580 600 0 0 {name=l234 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2720 600 0 0 {name=M10_8 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 570 0 0 {name=l235 lab=pu7}
C {lab_pin.sym} 2700 600 0 0 {name=l236 lab=en_b}
C {lab_pin.sym} 2740 630 0 0 {name=l237 lab=pu8}
C {lab_pin.sym} 2740 600 0 0 {name=l238 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2880 600 0 0 {name=M10_9 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2900 570 0 0 {name=l271 lab=pu8}
C {lab_pin.sym} 2860 600 0 0 {name=l272 lab=en_b}
C {lab_pin.sym} 2900 630 0 0 {name=l273 lab=sense}
C {lab_pin.sym} 2900 600 0 0 {name=l274 lab=avdd}
T {weak pull-up, about 0.35 uA, trips near half of the bias} 1640 540 0 0 0.2 0.2 {}
T {nine 0.3u x 10u units in series: a longer stack charged sense too slowly on a 1 us ramp} 1640 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=M12 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sense low while off, so the inverter never floats} 840 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 570 0 0 {name=l61 lab=sense}
C {lab_pin.sym} 780 600 0 0 {name=l62 lab=en_b}
C {lab_pin.sym} 820 630 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=M13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l65 lab=avdd}
C {lab_pin.sym} -20 800 0 0 {name=l66 lab=sense}
C {lab_pin.sym} 20 830 0 0 {name=l67 lab=kick_n}
C {lab_pin.sym} 20 800 0 0 {name=l68 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 800 0 0 {name=M14 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l69 lab=kick_n}
C {lab_pin.sym} 380 800 0 0 {name=l70 lab=sense}
C {lab_pin.sym} 420 830 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 420 800 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 800 0 0 {name=M16 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {kick, about 60 uA into x until the loop conducts} 840 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 770 0 0 {name=l73 lab=avdd}
C {lab_pin.sym} 780 800 0 0 {name=l74 lab=kick_n}
C {lab_pin.sym} 820 830 0 0 {name=l75 lab=x}
C {lab_pin.sym} 820 800 0 0 {name=l76 lab=avdd}
T {enable} -20 920 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=M17 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l77 lab=avdd}
C {lab_pin.sym} -20 1000 0 0 {name=l78 lab=en}
C {lab_pin.sym} 20 1030 0 0 {name=l79 lab=en_b}
C {lab_pin.sym} 20 1000 0 0 {name=l80 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1000 0 0 {name=M18 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l81 lab=en_b}
C {lab_pin.sym} 380 1000 0 0 {name=l82 lab=en}
C {lab_pin.sym} 420 1030 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 420 1000 0 0 {name=l84 lab=vss}
