v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1000 -380 0 0 {name=p1 lab=start}
C {iopin.sym} -1000 -340 0 0 {name=p2 lab=ib}
C {ipin.sym} -1000 -300 0 0 {name=p3 lab=vref}
C {ipin.sym} -1000 -260 0 0 {name=p4 lab=en}
C {opin.sym} -880 -220 0 0 {name=p5 lab=done}
C {iopin.sym} -1000 -180 0 0 {name=p6 lab=avdd}
C {iopin.sym} -1000 -140 0 0 {name=p7 lab=vss}
T {enable gating} -700 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -660 -280 0 0 {name=M1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -640 -310 2 0 {name=l1 lab=avdd}
C {lab_pin.sym} -680 -280 0 0 {name=l2 lab=start}
C {lab_pin.sym} -640 -250 2 0 {name=l3 lab=gob}
C {lab_pin.sym} -640 -280 2 0 {name=l4 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -460 -280 0 0 {name=M2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -440 -310 2 0 {name=l5 lab=avdd}
C {lab_pin.sym} -480 -280 0 0 {name=l6 lab=en}
C {lab_pin.sym} -440 -250 2 0 {name=l7 lab=gob}
C {lab_pin.sym} -440 -280 2 0 {name=l8 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} -660 -160 0 0 {name=M3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -640 -190 2 0 {name=l9 lab=gob}
C {lab_pin.sym} -680 -160 0 0 {name=l10 lab=start}
C {lab_pin.sym} -640 -130 2 0 {name=l11 lab=gate_mid}
C {lab_pin.sym} -640 -160 2 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -660 -40 0 0 {name=M4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -640 -70 2 0 {name=l13 lab=gate_mid}
C {lab_pin.sym} -680 -40 0 0 {name=l14 lab=en}
C {lab_pin.sym} -640 -10 2 0 {name=l15 lab=vss}
C {lab_pin.sym} -640 -40 2 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -660 120 0 0 {name=M5 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -640 90 2 0 {name=l17 lab=avdd}
C {lab_pin.sym} -680 120 0 0 {name=l18 lab=gob}
C {lab_pin.sym} -640 150 2 0 {name=l19 lab=go}
C {lab_pin.sym} -640 120 2 0 {name=l20 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} -660 240 0 0 {name=M6 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -640 210 2 0 {name=l21 lab=go}
C {lab_pin.sym} -680 240 0 0 {name=l22 lab=gob}
C {lab_pin.sym} -640 270 2 0 {name=l23 lab=vss}
C {lab_pin.sym} -640 240 2 0 {name=l24 lab=vss}
T {bias reference} -200 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -160 -280 0 0 {name=M7 l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -140 -310 2 0 {name=l25 lab=avdd}
C {lab_pin.sym} -180 -280 0 0 {name=l26 lab=bias}
C {lab_pin.sym} -140 -250 2 0 {name=l27 lab=bias}
C {lab_pin.sym} -140 -280 2 0 {name=l28 lab=avdd}
T {0.5 uA diode, four units} -200 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -280 0 0 {name=M8 l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -310 2 0 {name=l29 lab=avdd}
C {lab_pin.sym} 20 -280 0 0 {name=l30 lab=bias}
C {lab_pin.sym} 60 -250 2 0 {name=l31 lab=bias}
C {lab_pin.sym} 60 -280 2 0 {name=l32 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -280 0 0 {name=M9 l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -310 2 0 {name=l33 lab=avdd}
C {lab_pin.sym} 220 -280 0 0 {name=l34 lab=bias}
C {lab_pin.sym} 260 -250 2 0 {name=l35 lab=bias}
C {lab_pin.sym} 260 -280 2 0 {name=l36 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -280 0 0 {name=M10 l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -310 2 0 {name=l37 lab=avdd}
C {lab_pin.sym} 420 -280 0 0 {name=l38 lab=bias}
C {lab_pin.sym} 460 -250 2 0 {name=l39 lab=bias}
C {lab_pin.sym} 460 -280 2 0 {name=l40 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -160 -100 0 0 {name=M11 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -140 -130 2 0 {name=l41 lab=bias}
C {lab_pin.sym} -180 -100 0 0 {name=l42 lab=runb}
C {lab_pin.sym} -140 -70 2 0 {name=l43 lab=cascode}
C {lab_pin.sym} -140 -100 2 0 {name=l44 lab=avdd}
T {ib switch} -200 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -160 60 0 0 {name=M12 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -140 30 2 0 {name=l45 lab=cascode}
C {lab_pin.sym} -180 60 0 0 {name=l46 lab=vref}
C {lab_pin.sym} -140 90 2 0 {name=l47 lab=ib}
C {lab_pin.sym} -140 60 2 0 {name=l48 lab=vss}
T {holds ib near 0.4 V} -200 110 0 0 0.2 0.2 {}
T {ib falls to 0 V while idle and the charge it takes on restart
shifts the release, so the cascode keeps the pin low} -200 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -100 0 0 {name=M13 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -130 2 0 {name=l49 lab=avdd}
C {lab_pin.sym} 20 -100 0 0 {name=l50 lab=run}
C {lab_pin.sym} 60 -70 2 0 {name=l51 lab=bias}
C {lab_pin.sym} 60 -100 2 0 {name=l52 lab=avdd}
T {park bias at avdd} 0 -50 0 0 0.2 0.2 {}
T {ramp} 700 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 -280 0 0 {name=M14 l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -310 2 0 {name=l53 lab=avdd}
C {lab_pin.sym} 720 -280 0 0 {name=l54 lab=bias}
C {lab_pin.sym} 760 -250 2 0 {name=l55 lab=feed}
C {lab_pin.sym} 760 -280 2 0 {name=l56 lab=avdd}
T {0.25 uA charge, two units} 700 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 -280 0 0 {name=M15 l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 960 -310 2 0 {name=l57 lab=avdd}
C {lab_pin.sym} 920 -280 0 0 {name=l58 lab=bias}
C {lab_pin.sym} 960 -250 2 0 {name=l59 lab=feed}
C {lab_pin.sym} 960 -280 2 0 {name=l60 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 -120 0 0 {name=M16 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -150 2 0 {name=l61 lab=feed}
C {lab_pin.sym} 720 -120 0 0 {name=l62 lab=gob}
C {lab_pin.sym} 760 -90 2 0 {name=l63 lab=ramp}
C {lab_pin.sym} 760 -120 2 0 {name=l64 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 40 0 0 {name=M17 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 760 10 2 0 {name=l65 lab=ramp}
C {lab_pin.sym} 720 40 0 0 {name=l66 lab=gob}
C {lab_pin.sym} 760 70 2 0 {name=l67 lab=vss}
C {lab_pin.sym} 760 40 2 0 {name=l68 lab=vss}
T {discharge, 3 ns from 1.2 V} 700 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 940 -60 0 0 {name=C1 model=cap_cmim w=20.1u l=20.1u m=1 spiceprefix=X}
C {lab_pin.sym} 940 -90 2 0 {name=l69 lab=ramp}
C {lab_pin.sym} 940 -30 2 0 {name=l70 lab=vss}
T {0.61 pF, 3.2 us at 0.25 uA to vref} 880 0 0 0 0.2 0.2 {}
T {threshold comparator} 1300 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 -280 0 0 {name=M18 l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 -310 2 0 {name=l71 lab=avdd}
C {lab_pin.sym} 1320 -280 0 0 {name=l72 lab=bias}
C {lab_pin.sym} 1360 -250 2 0 {name=l73 lab=tail}
C {lab_pin.sym} 1360 -280 2 0 {name=l74 lab=avdd}
T {0.125 uA tail, one unit} 1300 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 -120 0 0 {name=M19 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 -150 2 0 {name=l75 lab=tail}
C {lab_pin.sym} 1320 -120 0 0 {name=l76 lab=ramp}
C {lab_pin.sym} 1360 -90 2 0 {name=l77 lab=mirror}
C {lab_pin.sym} 1360 -120 2 0 {name=l78 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 -120 0 0 {name=M20 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 -150 2 0 {name=l79 lab=tail}
C {lab_pin.sym} 1520 -120 0 0 {name=l80 lab=vref}
C {lab_pin.sym} 1560 -90 2 0 {name=l81 lab=trip}
C {lab_pin.sym} 1560 -120 2 0 {name=l82 lab=tail}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 40 0 0 {name=M21 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 10 2 0 {name=l83 lab=mirror}
C {lab_pin.sym} 1320 40 0 0 {name=l84 lab=mirror}
C {lab_pin.sym} 1360 70 2 0 {name=l85 lab=vss}
C {lab_pin.sym} 1360 40 2 0 {name=l86 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 40 0 0 {name=M22 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 10 2 0 {name=l87 lab=trip}
C {lab_pin.sym} 1520 40 0 0 {name=l88 lab=mirror}
C {lab_pin.sym} 1560 70 2 0 {name=l89 lab=vss}
C {lab_pin.sym} 1560 40 2 0 {name=l90 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1740 40 0 0 {name=M23 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 10 2 0 {name=l91 lab=trip}
C {lab_pin.sym} 1720 40 0 0 {name=l92 lab=gob}
C {lab_pin.sym} 1760 70 2 0 {name=l93 lab=vss}
C {lab_pin.sym} 1760 40 2 0 {name=l94 lab=vss}
T {clear trip while idle} 1700 90 0 0 0.2 0.2 {}
T {pair wells tied to tail for headroom at 2.7 V} 1300 120 0 0 0.2 0.2 {}
T {release gate} 2100 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2140 -280 0 0 {name=M24 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2160 -310 2 0 {name=l95 lab=avdd}
C {lab_pin.sym} 2120 -280 0 0 {name=l96 lab=go}
C {lab_pin.sym} 2160 -250 2 0 {name=l97 lab=qb}
C {lab_pin.sym} 2160 -280 2 0 {name=l98 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 -280 0 0 {name=M25 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 -310 2 0 {name=l99 lab=avdd}
C {lab_pin.sym} 2320 -280 0 0 {name=l100 lab=trip}
C {lab_pin.sym} 2360 -250 2 0 {name=l101 lab=qb}
C {lab_pin.sym} 2360 -280 2 0 {name=l102 lab=avdd}
T {qb = NAND(go, trip): a gate, not a latch, so it has one state for each input} 2300 -230 0 0 0.2 0.2 {}
T {go at the foot: a rising go finds qb cut off by trip, so no charge is shared} 2100 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 -160 0 0 {name=M26 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2160 -190 2 0 {name=l103 lab=set_mid}
C {lab_pin.sym} 2120 -160 0 0 {name=l104 lab=go}
C {lab_pin.sym} 2160 -130 2 0 {name=l105 lab=vss}
C {lab_pin.sym} 2160 -160 2 0 {name=l106 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 -40 0 0 {name=M27 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2160 -70 2 0 {name=l107 lab=qb}
C {lab_pin.sym} 2120 -40 0 0 {name=l108 lab=trip}
C {lab_pin.sym} 2160 -10 2 0 {name=l109 lab=set_mid}
C {lab_pin.sym} 2160 -40 2 0 {name=l110 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2140 120 0 0 {name=M31 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2160 90 2 0 {name=l123 lab=avdd}
C {lab_pin.sym} 2120 120 0 0 {name=l124 lab=go}
C {lab_pin.sym} 2160 150 2 0 {name=l125 lab=runb}
C {lab_pin.sym} 2160 120 2 0 {name=l126 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 240 0 0 {name=M33 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2160 210 2 0 {name=l131 lab=runb}
C {lab_pin.sym} 2120 240 0 0 {name=l132 lab=go}
C {lab_pin.sym} 2160 270 2 0 {name=l133 lab=vss}
C {lab_pin.sym} 2160 240 2 0 {name=l134 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2540 120 0 0 {name=M35 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2560 90 2 0 {name=l139 lab=avdd}
C {lab_pin.sym} 2520 120 0 0 {name=l140 lab=runb}
C {lab_pin.sym} 2560 150 2 0 {name=l141 lab=run}
C {lab_pin.sym} 2560 120 2 0 {name=l142 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2540 240 0 0 {name=M36 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2560 210 2 0 {name=l143 lab=run}
C {lab_pin.sym} 2520 240 0 0 {name=l144 lab=runb}
C {lab_pin.sym} 2560 270 2 0 {name=l145 lab=vss}
C {lab_pin.sym} 2560 240 2 0 {name=l146 lab=vss}
T {the ramp and the comparator run while go is high, so done follows trip; 0.9 uA in RUN} 2100 420 0 0 0.2 0.2 {}
T {output} 2800 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2840 -280 0 0 {name=M37 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2860 -310 2 0 {name=l147 lab=avdd}
C {lab_pin.sym} 2820 -280 0 0 {name=l148 lab=qb}
C {lab_pin.sym} 2860 -250 2 0 {name=l149 lab=done}
C {lab_pin.sym} 2860 -280 2 0 {name=l150 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2840 -160 0 0 {name=M38 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2860 -190 2 0 {name=l151 lab=done}
C {lab_pin.sym} 2820 -160 0 0 {name=l152 lab=qb}
C {lab_pin.sym} 2860 -130 2 0 {name=l153 lab=vss}
C {lab_pin.sym} 2860 -160 2 0 {name=l154 lab=vss}
