v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=avdd}
C {opin.sym} -400 -370 0 0 {name=p2 lab=tap}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=en}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=vss}
T {five equal units, 3 above the tap and 2 below} -20 -560 0 0 0.3 0.3 {}
T {each unit two strings of two 240 kOhm pieces, 20 pieces in a 4 x 5 common-centroid array} -20 -530 0 0 0.2 0.2 {}
T {4980 um2 a unit: ratio 0.04% at 1 sigma, 3.7 mV at the rail at 3 sigma, under the trim residual} -20 -505 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 -400 0 0 {name=R1a1 w=2.72e-6 l=458e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -430 0 0 {name=l100 lab=avdd}
C {lab_pin.sym} 0 -370 0 0 {name=l101 lab=n1s1}
C {sg13g2_pr/rhigh.sym} 0 -280 0 0 {name=R1a2 w=2.72e-6 l=458e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -310 0 0 {name=l102 lab=n1s1}
C {lab_pin.sym} 0 -250 0 0 {name=l103 lab=n1}
C {sg13g2_pr/rhigh.sym} 200 -400 0 0 {name=R1b1 w=2.72e-6 l=458e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -430 0 0 {name=l104 lab=avdd}
C {lab_pin.sym} 200 -370 0 0 {name=l105 lab=n1s2}
C {sg13g2_pr/rhigh.sym} 200 -280 0 0 {name=R1b2 w=2.72e-6 l=458e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -310 0 0 {name=l106 lab=n1s2}
C {lab_pin.sym} 200 -250 0 0 {name=l107 lab=n1}
C {sg13g2_pr/rhigh.sym} 400 -400 0 0 {name=R2a1 w=2.72e-6 l=458e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -430 0 0 {name=l108 lab=n1}
C {lab_pin.sym} 400 -370 0 0 {name=l109 lab=n2s1}
C {sg13g2_pr/rhigh.sym} 400 -280 0 0 {name=R2a2 w=2.72e-6 l=458e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -310 0 0 {name=l110 lab=n2s1}
C {lab_pin.sym} 400 -250 0 0 {name=l111 lab=n2}
C {sg13g2_pr/rhigh.sym} 600 -400 0 0 {name=R2b1 w=2.72e-6 l=458e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -430 0 0 {name=l112 lab=n1}
C {lab_pin.sym} 600 -370 0 0 {name=l113 lab=n2s2}
C {sg13g2_pr/rhigh.sym} 600 -280 0 0 {name=R2b2 w=2.72e-6 l=458e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -310 0 0 {name=l114 lab=n2s2}
C {lab_pin.sym} 600 -250 0 0 {name=l115 lab=n2}
C {sg13g2_pr/rhigh.sym} 800 -400 0 0 {name=R3a1 w=2.72e-6 l=458e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -430 0 0 {name=l116 lab=n2}
C {lab_pin.sym} 800 -370 0 0 {name=l117 lab=n3s1}
C {sg13g2_pr/rhigh.sym} 800 -280 0 0 {name=R3a2 w=2.72e-6 l=458e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -310 0 0 {name=l118 lab=n3s1}
C {lab_pin.sym} 800 -250 0 0 {name=l119 lab=tap}
C {sg13g2_pr/rhigh.sym} 1000 -400 0 0 {name=R3b1 w=2.72e-6 l=458e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -430 0 0 {name=l120 lab=n2}
C {lab_pin.sym} 1000 -370 0 0 {name=l121 lab=n3s2}
C {sg13g2_pr/rhigh.sym} 1000 -280 0 0 {name=R3b2 w=2.72e-6 l=458e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -310 0 0 {name=l122 lab=n3s2}
C {lab_pin.sym} 1000 -250 0 0 {name=l123 lab=tap}
C {sg13g2_pr/rhigh.sym} 1200 -400 0 0 {name=R4a1 w=2.72e-6 l=458e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -430 0 0 {name=l124 lab=tap}
C {lab_pin.sym} 1200 -370 0 0 {name=l125 lab=n4s1}
C {sg13g2_pr/rhigh.sym} 1200 -280 0 0 {name=R4a2 w=2.72e-6 l=458e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -310 0 0 {name=l126 lab=n4s1}
C {lab_pin.sym} 1200 -250 0 0 {name=l127 lab=n4}
C {sg13g2_pr/rhigh.sym} 1400 -400 0 0 {name=R4b1 w=2.72e-6 l=458e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -430 0 0 {name=l128 lab=tap}
C {lab_pin.sym} 1400 -370 0 0 {name=l129 lab=n4s2}
C {sg13g2_pr/rhigh.sym} 1400 -280 0 0 {name=R4b2 w=2.72e-6 l=458e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -310 0 0 {name=l130 lab=n4s2}
C {lab_pin.sym} 1400 -250 0 0 {name=l131 lab=n4}
C {sg13g2_pr/rhigh.sym} 1600 -400 0 0 {name=R5a1 w=2.72e-6 l=458e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -430 0 0 {name=l132 lab=n4}
C {lab_pin.sym} 1600 -370 0 0 {name=l133 lab=n5s1}
C {sg13g2_pr/rhigh.sym} 1600 -280 0 0 {name=R5a2 w=2.72e-6 l=458e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -310 0 0 {name=l134 lab=n5s1}
C {lab_pin.sym} 1600 -250 0 0 {name=l135 lab=bot}
C {sg13g2_pr/rhigh.sym} 1800 -400 0 0 {name=R5b1 w=2.72e-6 l=458e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -430 0 0 {name=l136 lab=n4}
C {lab_pin.sym} 1800 -370 0 0 {name=l137 lab=n5s2}
C {sg13g2_pr/rhigh.sym} 1800 -280 0 0 {name=R5b2 w=2.72e-6 l=458e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -310 0 0 {name=l138 lab=n5s2}
C {lab_pin.sym} 1800 -250 0 0 {name=l139 lab=bot}
T {power-down switch} -20 -280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=M1 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {about 100 Ohm at 2.7 V, moves the ratio by 0.01%} 40 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -230 0 0 {name=l11 lab=bot}
C {lab_pin.sym} -20 -200 0 0 {name=l12 lab=en}
C {lab_pin.sym} 20 -170 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 20 -200 0 0 {name=l14 lab=vss}
T {speed-up capacitor} 1980 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2000 -340 0 0 {name=C1 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -370 0 0 {name=l15 lab=tap}
C {lab_pin.sym} 2000 -310 0 0 {name=l16 lab=avdd}
T {1 pF against the units' 2.7 pF to the substrate, so the tap follows a 50 ns dip. Top plate on the tap.} 2030 -300 0 0 0.2 0.2 {}
