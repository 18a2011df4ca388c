v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
rx_dac.sch  Six-bit rppd string threshold DAC
------------------------------------------------------------} -900 -900 0 0 0.3 0.3 {}
T {String and top resistor} -560 -420 0 0 0.3 0.3 {}
T {Code inverters} -560 120 0 0 0.3 0.3 {}
T {Predecoders} -560 700 0 0 0.3 0.3 {}
T {thp selector, taps 63 to 126} 400 -420 0 0 0.3 0.3 {}
T {thn selector, taps 63 down to 0} 400 80 0 0 0.3 0.3 {}
T {RTOP is 136 units (10.3 kOhm at tt) so that tap 63 sits 0.30 V
below vdda at 20 uA, matching the post-amplifier output
common mode. Retune the count when the post-amplifier
stage 2 load is final.} -900 -420 0 0 0.2 0.2 {}
T {Each output reaches its tap through two switches, a group
switch from the low three code bits and a column switch from
the high three, so the differential path is about 6 kOhm.
CD across the outputs takes the charge that the comparator
input pair couples in. The predecoders use single devices. With
every device doubled in series, the stack midpoints were held
by leakage alone, and at ss_cold the operating point of the
whole macro failed among them.} 400 600 0 0 0.2 0.2 {}

C {ipin.sym} -900 -700 0 0 {name=p1 lab=code[5:0]}
C {opin.sym} -860 -560 0 0 {name=p2 lab=thp}
C {opin.sym} -860 -520 0 0 {name=p3 lab=thn}
C {ipin.sym} -900 -660 0 0 {name=p4 lab=idac}
C {iopin.sym} -900 -620 0 0 {name=p5 lab=vdda}
C {iopin.sym} -900 -600 0 0 {name=p6 lab=vssa}

C {sg13g2_pr/rppd.sym} -500 -300 0 0 {name=RTOP[135:0] w=8u l=2.06u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 -330 0 0 {name=l1 lab=vdda,top[134:0]}
C {lab_pin.sym} -500 -270 0 0 {name=l2 lab=top[134:0],tap[126]}
T {same unit as the string, tracks it} -480 -350 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} -500 -100 0 0 {name=RS[125:0] w=8u l=2.06u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 -130 0 0 {name=l3 lab=tap[126:1]}
C {lab_pin.sym} -500 -70 0 0 {name=l4 lab=tap[125:1],idac}
T {75.6 Ohm, 16 um2 for matching} -480 -150 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} -300 -100 0 0 {name=CIDAC model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -300 -130 0 0 {name=l5 lab=idac}
C {lab_pin.sym} -300 -70 0 0 {name=l6 lab=vssa}
T {route to bias cell} -280 -150 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -500 300 0 0 {name=MIP[5:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -520 300 0 0 {name=l11 lab=code[5:0]}
C {lab_pin.sym} -480 270 0 0 {name=l12 lab=vdda}
C {lab_pin.sym} -480 330 0 0 {name=l13 lab=code_n[5:0]}
C {lab_pin.sym} -480 300 0 0 {name=l14 lab=vdda}
T {minimum size, drives gates only} -520 345 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -500 400 0 0 {name=MIN[5:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -520 400 0 0 {name=l15 lab=code[5:0]}
C {lab_pin.sym} -480 370 0 0 {name=l16 lab=code_n[5:0]}
C {lab_pin.sym} -480 430 0 0 {name=l17 lab=vssa}
C {lab_pin.sym} -480 400 0 0 {name=l18 lab=vssa}
T {minimum size, drives gates only} -520 445 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -500 920 0 0 {name=MAP0[7:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -520 920 0 0 {name=l27 lab=code[0],code_n[0],code[0],code_n[0],code[0],code_n[0],code[0],code_n[0]}
C {lab_pin.sym} -480 890 0 0 {name=l28 lab=vdda}
C {lab_pin.sym} -480 950 0 0 {name=l29 lab=asel_b[7:0]}
C {lab_pin.sym} -480 920 0 0 {name=l30 lab=vdda}
T {NAND3 pull-up} -520 965 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -250 920 0 0 {name=MAP1[7:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -270 920 0 0 {name=l35 lab=code[1],code[1],code_n[1],code_n[1],code[1],code[1],code_n[1],code_n[1]}
C {lab_pin.sym} -230 890 0 0 {name=l36 lab=vdda}
C {lab_pin.sym} -230 950 0 0 {name=l37 lab=asel_b[7:0]}
C {lab_pin.sym} -230 920 0 0 {name=l38 lab=vdda}
T {NAND3 pull-up} -270 965 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 920 0 0 {name=MAP2[7:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 920 0 0 {name=l43 lab=code[2],code[2],code[2],code[2],code_n[2],code_n[2],code_n[2],code_n[2]}
C {lab_pin.sym} 20 890 0 0 {name=l44 lab=vdda}
C {lab_pin.sym} 20 950 0 0 {name=l45 lab=asel_b[7:0]}
C {lab_pin.sym} 20 920 0 0 {name=l46 lab=vdda}
T {NAND3 pull-up} -20 965 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -500 1100 0 0 {name=MAN0[7:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -520 1100 0 0 {name=l47 lab=code[0],code_n[0],code[0],code_n[0],code[0],code_n[0],code[0],code_n[0]}
C {lab_pin.sym} -480 1070 0 0 {name=l48 lab=asel_b[7:0]}
C {lab_pin.sym} -480 1130 0 0 {name=l49 lab=a_n0[7:0]}
C {lab_pin.sym} -480 1100 0 0 {name=l50 lab=vssa}
T {NAND3 stack} -520 1145 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MAN1[7:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1100 0 0 {name=l55 lab=code[1],code[1],code_n[1],code_n[1],code[1],code[1],code_n[1],code_n[1]}
C {lab_pin.sym} 20 1070 0 0 {name=l56 lab=a_n0[7:0]}
C {lab_pin.sym} 20 1130 0 0 {name=l57 lab=a_n1[7:0]}
C {lab_pin.sym} 20 1100 0 0 {name=l58 lab=vssa}
T {NAND3 stack} -20 1145 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 500 1100 0 0 {name=MAN2[7:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1100 0 0 {name=l63 lab=code[2],code[2],code[2],code[2],code_n[2],code_n[2],code_n[2],code_n[2]}
C {lab_pin.sym} 520 1070 0 0 {name=l64 lab=a_n1[7:0]}
C {lab_pin.sym} 520 1130 0 0 {name=l65 lab=vssa}
C {lab_pin.sym} 520 1100 0 0 {name=l66 lab=vssa}
T {NAND3 stack} 480 1145 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -500 1520 0 0 {name=MBP0[7:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -520 1520 0 0 {name=l75 lab=code[3],code_n[3],code[3],code_n[3],code[3],code_n[3],code[3],code_n[3]}
C {lab_pin.sym} -480 1490 0 0 {name=l76 lab=vdda}
C {lab_pin.sym} -480 1550 0 0 {name=l77 lab=bsel_b[7:0]}
C {lab_pin.sym} -480 1520 0 0 {name=l78 lab=vdda}
T {NAND3 pull-up} -520 1565 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -250 1520 0 0 {name=MBP1[7:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -270 1520 0 0 {name=l83 lab=code[4],code[4],code_n[4],code_n[4],code[4],code[4],code_n[4],code_n[4]}
C {lab_pin.sym} -230 1490 0 0 {name=l84 lab=vdda}
C {lab_pin.sym} -230 1550 0 0 {name=l85 lab=bsel_b[7:0]}
C {lab_pin.sym} -230 1520 0 0 {name=l86 lab=vdda}
T {NAND3 pull-up} -270 1565 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 1520 0 0 {name=MBP2[7:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1520 0 0 {name=l91 lab=code[5],code[5],code[5],code[5],code_n[5],code_n[5],code_n[5],code_n[5]}
C {lab_pin.sym} 20 1490 0 0 {name=l92 lab=vdda}
C {lab_pin.sym} 20 1550 0 0 {name=l93 lab=bsel_b[7:0]}
C {lab_pin.sym} 20 1520 0 0 {name=l94 lab=vdda}
T {NAND3 pull-up} -20 1565 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -500 1700 0 0 {name=MBN0[7:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -520 1700 0 0 {name=l95 lab=code[3],code_n[3],code[3],code_n[3],code[3],code_n[3],code[3],code_n[3]}
C {lab_pin.sym} -480 1670 0 0 {name=l96 lab=bsel_b[7:0]}
C {lab_pin.sym} -480 1730 0 0 {name=l97 lab=b_n0[7:0]}
C {lab_pin.sym} -480 1700 0 0 {name=l98 lab=vssa}
T {NAND3 stack} -520 1745 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 1700 0 0 {name=MBN1[7:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1700 0 0 {name=l103 lab=code[4],code[4],code_n[4],code_n[4],code[4],code[4],code_n[4],code_n[4]}
C {lab_pin.sym} 20 1670 0 0 {name=l104 lab=b_n0[7:0]}
C {lab_pin.sym} 20 1730 0 0 {name=l105 lab=b_n1[7:0]}
C {lab_pin.sym} 20 1700 0 0 {name=l106 lab=vssa}
T {NAND3 stack} -20 1745 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 500 1700 0 0 {name=MBN2[7:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1700 0 0 {name=l111 lab=code[5],code[5],code[5],code[5],code_n[5],code_n[5],code_n[5],code_n[5]}
C {lab_pin.sym} 520 1670 0 0 {name=l112 lab=b_n1[7:0]}
C {lab_pin.sym} 520 1730 0 0 {name=l113 lab=vssa}
C {lab_pin.sym} 520 1700 0 0 {name=l114 lab=vssa}
T {NAND3 stack} 480 1745 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=MUA[63:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -300 0 0 {name=l119 lab=asel_b[7],asel_b[6],asel_b[5],asel_b[4],asel_b[3],asel_b[2],asel_b[1],asel_b[0],asel_b[7],asel_b[6],asel_b[5],asel_b[4],asel_b[3],asel_b[2],asel_b[1],asel_b[0],asel_b[7],asel_b[6],asel_b[5],asel_b[4],asel_b[3],asel_b[2],asel_b[1],asel_b[0],asel_b[7],asel_b[6],asel_b[5],asel_b[4],asel_b[3],asel_b[2],asel_b[1],asel_b[0],asel_b[7],asel_b[6],asel_b[5],asel_b[4],asel_b[3],asel_b[2],asel_b[1],asel_b[0],asel_b[7],asel_b[6],asel_b[5],asel_b[4],asel_b[3],asel_b[2],asel_b[1],asel_b[0],asel_b[7],asel_b[6],asel_b[5],asel_b[4],asel_b[3],asel_b[2],asel_b[1],asel_b[0],asel_b[7],asel_b[6],asel_b[5],asel_b[4],asel_b[3],asel_b[2],asel_b[1],asel_b[0]}
C {lab_pin.sym} 520 -330 0 0 {name=l120 lab=tap[126],tap[125],tap[124],tap[123],tap[122],tap[121],tap[120],tap[119],tap[118],tap[117],tap[116],tap[115],tap[114],tap[113],tap[112],tap[111],tap[110],tap[109],tap[108],tap[107],tap[106],tap[105],tap[104],tap[103],tap[102],tap[101],tap[100],tap[99],tap[98],tap[97],tap[96],tap[95],tap[94],tap[93],tap[92],tap[91],tap[90],tap[89],tap[88],tap[87],tap[86],tap[85],tap[84],tap[83],tap[82],tap[81],tap[80],tap[79],tap[78],tap[77],tap[76],tap[75],tap[74],tap[73],tap[72],tap[71],tap[70],tap[69],tap[68],tap[67],tap[66],tap[65],tap[64],tap[63]}
C {lab_pin.sym} 520 -270 0 0 {name=l121 lab=gu[7],gu[7],gu[7],gu[7],gu[7],gu[7],gu[7],gu[7],gu[6],gu[6],gu[6],gu[6],gu[6],gu[6],gu[6],gu[6],gu[5],gu[5],gu[5],gu[5],gu[5],gu[5],gu[5],gu[5],gu[4],gu[4],gu[4],gu[4],gu[4],gu[4],gu[4],gu[4],gu[3],gu[3],gu[3],gu[3],gu[3],gu[3],gu[3],gu[3],gu[2],gu[2],gu[2],gu[2],gu[2],gu[2],gu[2],gu[2],gu[1],gu[1],gu[1],gu[1],gu[1],gu[1],gu[1],gu[1],gu[0],gu[0],gu[0],gu[0],gu[0],gu[0],gu[0],gu[0]}
C {lab_pin.sym} 520 -300 0 0 {name=l122 lab=vdda}
T {group switch, 1.7 kOhm, no DC current} 480 -255 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MUB[7:0] l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -300 0 0 {name=l123 lab=bsel_b[7:0]}
C {lab_pin.sym} 820 -330 0 0 {name=l124 lab=gu[7:0]}
C {lab_pin.sym} 820 -270 0 0 {name=l125 lab=thp}
C {lab_pin.sym} 820 -300 0 0 {name=l126 lab=vdda}
T {column switch, 0.9 kOhm} 780 -255 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 500 200 0 0 {name=MLA[63:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 200 0 0 {name=l127 lab=asel_b[7],asel_b[6],asel_b[5],asel_b[4],asel_b[3],asel_b[2],asel_b[1],asel_b[0],asel_b[7],asel_b[6],asel_b[5],asel_b[4],asel_b[3],asel_b[2],asel_b[1],asel_b[0],asel_b[7],asel_b[6],asel_b[5],asel_b[4],asel_b[3],asel_b[2],asel_b[1],asel_b[0],asel_b[7],asel_b[6],asel_b[5],asel_b[4],asel_b[3],asel_b[2],asel_b[1],asel_b[0],asel_b[7],asel_b[6],asel_b[5],asel_b[4],asel_b[3],asel_b[2],asel_b[1],asel_b[0],asel_b[7],asel_b[6],asel_b[5],asel_b[4],asel_b[3],asel_b[2],asel_b[1],asel_b[0],asel_b[7],asel_b[6],asel_b[5],asel_b[4],asel_b[3],asel_b[2],asel_b[1],asel_b[0],asel_b[7],asel_b[6],asel_b[5],asel_b[4],asel_b[3],asel_b[2],asel_b[1],asel_b[0]}
C {lab_pin.sym} 520 170 0 0 {name=l128 lab=idac,tap[1],tap[2],tap[3],tap[4],tap[5],tap[6],tap[7],tap[8],tap[9],tap[10],tap[11],tap[12],tap[13],tap[14],tap[15],tap[16],tap[17],tap[18],tap[19],tap[20],tap[21],tap[22],tap[23],tap[24],tap[25],tap[26],tap[27],tap[28],tap[29],tap[30],tap[31],tap[32],tap[33],tap[34],tap[35],tap[36],tap[37],tap[38],tap[39],tap[40],tap[41],tap[42],tap[43],tap[44],tap[45],tap[46],tap[47],tap[48],tap[49],tap[50],tap[51],tap[52],tap[53],tap[54],tap[55],tap[56],tap[57],tap[58],tap[59],tap[60],tap[61],tap[62],tap[63]}
C {lab_pin.sym} 520 230 0 0 {name=l129 lab=gl[7],gl[7],gl[7],gl[7],gl[7],gl[7],gl[7],gl[7],gl[6],gl[6],gl[6],gl[6],gl[6],gl[6],gl[6],gl[6],gl[5],gl[5],gl[5],gl[5],gl[5],gl[5],gl[5],gl[5],gl[4],gl[4],gl[4],gl[4],gl[4],gl[4],gl[4],gl[4],gl[3],gl[3],gl[3],gl[3],gl[3],gl[3],gl[3],gl[3],gl[2],gl[2],gl[2],gl[2],gl[2],gl[2],gl[2],gl[2],gl[1],gl[1],gl[1],gl[1],gl[1],gl[1],gl[1],gl[1],gl[0],gl[0],gl[0],gl[0],gl[0],gl[0],gl[0],gl[0]}
C {lab_pin.sym} 520 200 0 0 {name=l130 lab=vdda}
T {as MUA} 480 245 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MLB[7:0] l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 200 0 0 {name=l131 lab=bsel_b[7:0]}
C {lab_pin.sym} 820 170 0 0 {name=l132 lab=gl[7:0]}
C {lab_pin.sym} 820 230 0 0 {name=l133 lab=thn}
C {lab_pin.sym} 820 200 0 0 {name=l134 lab=vdda}
T {as MUB} 780 245 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 1050 -225 0 0 {name=CTHP model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1050 -255 0 0 {name=l135 lab=thp}
C {lab_pin.sym} 1050 -195 0 0 {name=l136 lab=vssa}
T {route to comparator} 1070 -240 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 1050 275 0 0 {name=CTHN model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1050 245 0 0 {name=l137 lab=thn}
C {lab_pin.sym} 1050 305 0 0 {name=l138 lab=vssa}
T {route to comparator} 1070 260 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=CD model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l139 lab=thp}
C {lab_pin.sym} 1300 30 0 0 {name=l140 lab=thn}
T {0.94 pF, comparator kick under 0.3 mV} 1320 -10 0 0 0.2 0.2 {}
