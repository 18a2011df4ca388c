v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
rx_dac.sch  Six-bit rppd two-section threshold DAC
------------------------------------------------------------} -900 -900 0 0 0.3 0.3 {}
T {Top resistor and string} -560 -420 0 0 0.3 0.3 {}
T {Code inverters} -560 120 0 0 0.3 0.3 {}
T {thp tree, coarse taps} 400 -420 0 0 0.3 0.3 {}
T {thn tree, fine taps} 400 80 0 0 0.3 0.3 {}
T {idac runs through RTOP, seven coarse units of 8 LSB above the
junction jn and seven fine units of 1 LSB below it. thp takes
coarse tap code[5:3] and thn fine tap code[2:0], so thp - thn
is the code times 3.016 mV. The output common mode rises with
the coarse code, and RTOP places it where code 9 needs it,
0.30 V below vdda at 20 uA, to match the post-amplifier output.} -900 -420 0 0 0.2 0.2 {}
T {Each output reaches its tap through three switches, one for
each code bit, with no predecoder. Every tree node is driven
through exactly one closed switch at every code, so none is
left to leakage. CD across the outputs takes the charge that
the comparator input pair couples in.} 400 600 0 0 0.2 0.2 {}

C {ipin.sym} -900 -700 0 0 {name=p1 lab=code[5:0]}
C {opin.sym} -860 -560 0 0 {name=p2 lab=thp}
C {opin.sym} -860 -520 0 0 {name=p3 lab=thn}
C {ipin.sym} -900 -660 0 0 {name=p4 lab=idac}
C {iopin.sym} -900 -620 0 0 {name=p5 lab=vdda}
C {iopin.sym} -900 -600 0 0 {name=p6 lab=vssa}

C {sg13g2_pr/rppd.sym} -500 -300 0 0 {name=RTOP w=4u l=109.7u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 -330 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} -500 -270 0 0 {name=l2 lab=ct[7]}
T {7.12 kOhm, sets the common mode only} -480 -350 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} -500 -100 0 0 {name=RC[6:0] w=1.99u l=9.02u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 -130 0 0 {name=l3 lab=ct[7:1]}
C {lab_pin.sym} -500 -70 0 0 {name=l4 lab=ct[6:1],jn}
T {8 LSB, 1.21 kOhm. RF's length and one eighth of its width,} -480 -170 0 0 0.2 0.2 {}
T {less the 12 nm width bias of the model. Body and contact} -480 -160 0 0 0.2 0.2 {}
T {heads then both scale by eight, so the ratio holds at every} -480 -150 0 0 0.2 0.2 {}
T {corner. Eight times RF's length drifts by 1 % with the heads.} -480 -140 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} -500 50 0 0 {name=RF[6:0] w=16u l=9.02u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 20 0 0 {name=l7 lab=ft[6:1],jn}
C {lab_pin.sym} -500 80 0 0 {name=l8 lab=idac,ft[6:1]}
T {1 LSB, 150.8 Ohm, 144 um2 for matching} -480 0 0 0 0.2 0.2 {}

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

C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=MUA[7:0] l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -300 0 0 {name=l21 lab=code_n[3],code[3],code_n[3],code[3],code_n[3],code[3],code_n[3],code[3]}
C {lab_pin.sym} 520 -330 0 0 {name=l22 lab=ct[7:1],jn}
C {lab_pin.sym} 520 -270 0 0 {name=l23 lab=pa[3],pa[3],pa[2],pa[2],pa[1],pa[1],pa[0],pa[0]}
C {lab_pin.sym} 520 -300 0 0 {name=l24 lab=vdda}
T {code[3], 0.7 kOhm} 480 -255 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MUB[3:0] l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -300 0 0 {name=l25 lab=code_n[4],code[4],code_n[4],code[4]}
C {lab_pin.sym} 820 -330 0 0 {name=l26 lab=pa[3:0]}
C {lab_pin.sym} 820 -270 0 0 {name=l27 lab=pb[1],pb[1],pb[0],pb[0]}
C {lab_pin.sym} 820 -300 0 0 {name=l28 lab=vdda}
T {code[4], as MUA} 780 -255 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -300 0 0 {name=MUC[1:0] l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -300 0 0 {name=l29 lab=code_n[5],code[5]}
C {lab_pin.sym} 1120 -330 0 0 {name=l30 lab=pb[1:0]}
C {lab_pin.sym} 1120 -270 0 0 {name=l31 lab=thp}
C {lab_pin.sym} 1120 -300 0 0 {name=l32 lab=vdda}
T {code[5], as MUA} 1080 -255 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 500 200 0 0 {name=MLA[7:0] l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 200 0 0 {name=l41 lab=code_n[0],code[0],code_n[0],code[0],code_n[0],code[0],code_n[0],code[0]}
C {lab_pin.sym} 520 170 0 0 {name=l42 lab=idac,ft[6:1],jn}
C {lab_pin.sym} 520 230 0 0 {name=l43 lab=na[3],na[3],na[2],na[2],na[1],na[1],na[0],na[0]}
C {lab_pin.sym} 520 200 0 0 {name=l44 lab=vdda}
T {code[0], as MUA} 480 245 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MLB[3:0] l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 200 0 0 {name=l45 lab=code_n[1],code[1],code_n[1],code[1]}
C {lab_pin.sym} 820 170 0 0 {name=l46 lab=na[3:0]}
C {lab_pin.sym} 820 230 0 0 {name=l47 lab=nb[1],nb[1],nb[0],nb[0]}
C {lab_pin.sym} 820 200 0 0 {name=l48 lab=vdda}
T {code[1], as MUA} 780 245 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1100 200 0 0 {name=MLC[1:0] l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 200 0 0 {name=l49 lab=code_n[2],code[2]}
C {lab_pin.sym} 1120 170 0 0 {name=l50 lab=nb[1:0]}
C {lab_pin.sym} 1120 230 0 0 {name=l51 lab=thn}
C {lab_pin.sym} 1120 200 0 0 {name=l52 lab=vdda}
T {code[2], as MUA} 1080 245 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 1350 -225 0 0 {name=CTHP model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1350 -255 0 0 {name=l135 lab=thp}
C {lab_pin.sym} 1350 -195 0 0 {name=l136 lab=vssa}
T {route to comparator} 1370 -240 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 1350 275 0 0 {name=CTHN model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1350 245 0 0 {name=l137 lab=thn}
C {lab_pin.sym} 1350 305 0 0 {name=l138 lab=vssa}
T {route to comparator} 1370 260 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=CD model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l139 lab=thp}
C {lab_pin.sym} 1600 30 0 0 {name=l140 lab=thn}
T {0.94 pF, comparator kick under 0.3 mV} 1620 -10 0 0 0.2 0.2 {}
