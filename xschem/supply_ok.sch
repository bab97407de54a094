v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=avdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=dvdd}
C {opin.sym} -400 -340 0 0 {name=p3 lab=por_n}
C {opin.sym} -400 -310 0 0 {name=p4 lab=dvdd_alive}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=vss}
T {avdd alive, read on dvdd} -20 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {off once the rail passes dvdd, so no static current} 40 -420 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=dvdd}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=avdd}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=a_n}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=dvdd}
T {long and narrow: must reach its threshold and more before it beats M1} 40 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -280 0 0 {name=M2 l=20u w=0.15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -310 0 0 {name=l5 lab=a_n}
C {lab_pin.sym} -20 -280 0 0 {name=l6 lab=avdd}
C {lab_pin.sym} 20 -250 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 -280 0 0 {name=l8 lab=vss}
T {dvdd alive, read on avdd} 380 -480 0 0 0.3 0.3 {}
T {latch set by dvdd through M5, cleared through M19 once dvdd falls below dref less a threshold} 380 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -400 0 0 {name=M4 l=20u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=lM4s lab=avdd}
C {lab_pin.sym} 380 -400 0 0 {name=lM4g lab=d_ok}
C {lab_pin.sym} 420 -370 0 0 {name=lM4d lab=d_n}
C {lab_pin.sym} 420 -400 0 0 {name=lM4b lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -280 0 0 {name=M5 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -310 0 0 {name=lM5d lab=d_n}
C {lab_pin.sym} 380 -280 0 0 {name=lM5g lab=dvdd}
C {lab_pin.sym} 420 -250 0 0 {name=lM5s lab=vss}
C {lab_pin.sym} 420 -280 0 0 {name=lM5b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=M18 l=20u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=lM18s lab=avdd}
C {lab_pin.sym} 580 -400 0 0 {name=lM18g lab=d_n}
C {lab_pin.sym} 620 -370 0 0 {name=lM18d lab=d_ok}
C {lab_pin.sym} 620 -400 0 0 {name=lM18b lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -280 0 0 {name=M19 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -310 0 0 {name=lM19d lab=d_ok}
C {lab_pin.sym} 580 -280 0 0 {name=lM19g lab=dref}
C {lab_pin.sym} 620 -250 0 0 {name=lM19s lab=dvdd}
C {lab_pin.sym} 620 -280 0 0 {name=lM19b lab=vss}
T {dref near three sevenths of the rail, carried by leakage and held by C1 and C2 on rail steps} 380 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=M20 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=lM20s lab=avdd}
C {lab_pin.sym} 380 300 0 0 {name=lM20g lab=ch1}
C {lab_pin.sym} 420 330 0 0 {name=lM20d lab=ch1}
C {lab_pin.sym} 420 300 0 0 {name=lM20b lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 300 0 0 {name=M21 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 0 {name=lM21s lab=ch1}
C {lab_pin.sym} 480 300 0 0 {name=lM21g lab=ch2}
C {lab_pin.sym} 520 330 0 0 {name=lM21d lab=ch2}
C {lab_pin.sym} 520 300 0 0 {name=lM21b lab=ch1}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 300 0 0 {name=M22 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=lM22s lab=ch2}
C {lab_pin.sym} 580 300 0 0 {name=lM22g lab=ch3}
C {lab_pin.sym} 620 330 0 0 {name=lM22d lab=ch3}
C {lab_pin.sym} 620 300 0 0 {name=lM22b lab=ch2}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 300 0 0 {name=M23 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 270 0 0 {name=lM23s lab=ch3}
C {lab_pin.sym} 680 300 0 0 {name=lM23g lab=dref}
C {lab_pin.sym} 720 330 0 0 {name=lM23d lab=dref}
C {lab_pin.sym} 720 300 0 0 {name=lM23b lab=ch3}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 300 0 0 {name=M24 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=lM24s lab=dref}
C {lab_pin.sym} 780 300 0 0 {name=lM24g lab=ch5}
C {lab_pin.sym} 820 330 0 0 {name=lM24d lab=ch5}
C {lab_pin.sym} 820 300 0 0 {name=lM24b lab=dref}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 300 0 0 {name=M25 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=lM25s lab=ch5}
C {lab_pin.sym} 880 300 0 0 {name=lM25g lab=ch6}
C {lab_pin.sym} 920 330 0 0 {name=lM25d lab=ch6}
C {lab_pin.sym} 920 300 0 0 {name=lM25b lab=ch5}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 300 0 0 {name=M26 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=lM26s lab=ch6}
C {lab_pin.sym} 980 300 0 0 {name=lM26g lab=vss}
C {lab_pin.sym} 1020 330 0 0 {name=lM26d lab=vss}
C {lab_pin.sym} 1020 300 0 0 {name=lM26b lab=ch6}
C {sg13g2_pr/cap_cmim.sym} 1300 300 0 0 {name=C1 model=cap_cmim w=4.5u l=4.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 270 0 0 {name=lC1a lab=avdd}
C {lab_pin.sym} 1300 330 0 0 {name=lC1b lab=dref}
C {sg13g2_pr/cap_cmim.sym} 1400 300 0 0 {name=C2 model=cap_cmim w=5.2u l=5.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 270 0 0 {name=lC2a lab=dref}
C {lab_pin.sym} 1400 330 0 0 {name=lC2b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -400 0 0 {name=M6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 0 {name=l21 lab=avdd}
C {lab_pin.sym} 780 -400 0 0 {name=l22 lab=d_n}
C {lab_pin.sym} 820 -370 0 0 {name=l23 lab=dvdd_alive}
C {lab_pin.sym} 820 -400 0 0 {name=l24 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -280 0 0 {name=M7 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -310 0 0 {name=l25 lab=dvdd_alive}
C {lab_pin.sym} 780 -280 0 0 {name=l26 lab=d_n}
C {lab_pin.sym} 820 -250 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 820 -280 0 0 {name=l28 lab=vss}
T {dvdd alive back on dvdd} 1180 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -400 0 0 {name=M8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l29 lab=dvdd}
C {lab_pin.sym} 1180 -400 0 0 {name=l30 lab=dvdd_alive}
C {lab_pin.sym} 1220 -370 0 0 {name=l31 lab=dd_n}
C {lab_pin.sym} 1220 -400 0 0 {name=l32 lab=dvdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -280 0 0 {name=M9 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -310 0 0 {name=l33 lab=dd_n}
C {lab_pin.sym} 1180 -280 0 0 {name=l34 lab=dvdd_alive}
C {lab_pin.sym} 1220 -250 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1220 -280 0 0 {name=l36 lab=vss}
T {latch a_n low once the rail is up, so the nor never sees a mid level} 1180 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -400 0 0 {name=M15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 0 {name=l57 lab=dvdd}
C {lab_pin.sym} 1580 -400 0 0 {name=l58 lab=a_n}
C {lab_pin.sym} 1620 -370 0 0 {name=l59 lab=a_ok}
C {lab_pin.sym} 1620 -400 0 0 {name=l60 lab=dvdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -280 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -310 0 0 {name=l61 lab=a_ok}
C {lab_pin.sym} 1580 -280 0 0 {name=l62 lab=a_n}
C {lab_pin.sym} 1620 -250 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1620 -280 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -160 0 0 {name=M17 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weaker than M1, so a dead rail still wins} 1640 -180 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -190 0 0 {name=l65 lab=a_n}
C {lab_pin.sym} 1580 -160 0 0 {name=l66 lab=a_ok}
C {lab_pin.sym} 1620 -130 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1620 -160 0 0 {name=l68 lab=vss}
T {por_n, nor of both dead flags} 380 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -40 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -70 0 0 {name=l37 lab=dvdd}
C {lab_pin.sym} 380 -40 0 0 {name=l38 lab=a_n}
C {lab_pin.sym} 420 -10 0 0 {name=l39 lab=nor_m}
C {lab_pin.sym} 420 -40 0 0 {name=l40 lab=dvdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 80 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 50 0 0 {name=l41 lab=nor_m}
C {lab_pin.sym} 380 80 0 0 {name=l42 lab=dd_n}
C {lab_pin.sym} 420 110 0 0 {name=l43 lab=por_n}
C {lab_pin.sym} 420 80 0 0 {name=l44 lab=dvdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 80 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 50 0 0 {name=l45 lab=por_n}
C {lab_pin.sym} 780 80 0 0 {name=l46 lab=a_n}
C {lab_pin.sym} 820 110 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 820 80 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 80 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 50 0 0 {name=l49 lab=por_n}
C {lab_pin.sym} 1180 80 0 0 {name=l50 lab=dd_n}
C {lab_pin.sym} 1220 110 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1220 80 0 0 {name=l52 lab=vss}
