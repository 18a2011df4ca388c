v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 0 -270 1900 -270 {}
L 4 0 -200 1900 -200 {}
T {rx_comparator.sch  Hysteretic threshold comparator} 0 -255 0 0 0.5 0.5 {}
L 4 0 60 1900 60 {}
T {Bias and enable} 0 70 0 0 0.4 0.4 {}
L 4 0 360 1900 360 {}
T {Input stage} 0 370 0 0 0.4 0.4 {}
T {Hysteresis} 1580 370 0 0 0.4 0.4 {}
L 4 0 1160 1900 1160 {}
T {Gain stages} 0 1170 0 0 0.4 0.4 {}
L 4 0 1760 1900 1760 {}
T {Output stage and logic} 0 1770 0 0 0.4 0.4 {}
C {ipin.sym} 100 -50 0 0 {name=p1 lab=vip}
C {ipin.sym} 250 -50 0 0 {name=p2 lab=vin}
C {ipin.sym} 400 -50 0 0 {name=p3 lab=thp}
C {ipin.sym} 550 -50 0 0 {name=p4 lab=thn}
C {opin.sym} 1000 -50 0 0 {name=p5 lab=out}
C {ipin.sym} 700 -50 0 0 {name=p6 lab=ib}
C {ipin.sym} 850 -50 0 0 {name=p7 lab=en}
C {iopin.sym} 1150 -50 0 0 {name=p8 lab=vdda}
C {iopin.sym} 1300 -50 0 0 {name=p9 lab=vssa}
C {iopin.sym} 1450 -50 0 0 {name=p10 lab=vddd}
C {iopin.sym} 1600 -50 0 0 {name=p11 lab=vssd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=MB l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l1 lab=ib}
C {lab_pin.sym} 80 200 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 120 230 0 1 {name=l3 lab=nbs}
C {lab_pin.sym} 120 200 0 1 {name=l4 lab=vssa}
T {unit diode, 10 uA/um} 40 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 200 0 0 {name=MBS l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 170 0 1 {name=l5 lab=nbs}
C {lab_pin.sym} 330 200 0 0 {name=l6 lab=en}
C {lab_pin.sym} 370 230 0 1 {name=l7 lab=vssa}
C {lab_pin.sym} 370 200 0 1 {name=l8 lab=vssa}
T {copies the tail switch drop} 290 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MBP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l9 lab=ib}
C {lab_pin.sym} 580 200 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 620 230 0 1 {name=l11 lab=vssa}
C {lab_pin.sym} 620 200 0 1 {name=l12 lab=vssa}
T {keeps mirrors off in power-down} 540 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 200 0 0 {name=NE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 170 0 1 {name=l13 lab=enb}
C {lab_pin.sym} 830 200 0 0 {name=l14 lab=en}
C {lab_pin.sym} 870 230 0 1 {name=l15 lab=vssd}
C {lab_pin.sym} 870 200 0 1 {name=l16 lab=vssd}
T {light load, static} 790 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 200 0 0 {name=PE l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 170 0 1 {name=l17 lab=vddd}
C {lab_pin.sym} 1080 200 0 0 {name=l18 lab=en}
C {lab_pin.sym} 1120 230 0 1 {name=l19 lab=enb}
C {lab_pin.sym} 1120 200 0 1 {name=l20 lab=vddd}
T {light load, static} 1040 245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1370 200 0 0 {name=CB model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1370 170 0 1 {name=l189 lab=ib}
C {lab_pin.sym} 1370 230 0 1 {name=l190 lab=vssa}
T {0.34 pF, holds ib when the tails switch} 1290 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 500 0 0 {name=M1A l=0.5u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 470 0 1 {name=l21 lab=xn}
C {lab_pin.sym} 80 500 0 0 {name=l22 lab=vip}
C {lab_pin.sym} 120 530 0 1 {name=l23 lab=t1}
C {lab_pin.sym} 120 500 0 1 {name=l24 lab=vssa}
T {24 um2, 0.8 mV sigma Vt} 40 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 500 0 0 {name=M1B l=0.5u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 470 0 1 {name=l25 lab=xp}
C {lab_pin.sym} 330 500 0 0 {name=l26 lab=vin}
C {lab_pin.sym} 370 530 0 1 {name=l27 lab=t1}
C {lab_pin.sym} 370 500 0 1 {name=l28 lab=vssa}
T {24 um2, 0.8 mV sigma Vt} 290 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=M2A l=0.5u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l29 lab=xp}
C {lab_pin.sym} 580 500 0 0 {name=l30 lab=thp}
C {lab_pin.sym} 620 530 0 1 {name=l31 lab=t2}
C {lab_pin.sym} 620 500 0 1 {name=l32 lab=vssa}
T {copy of M1A, so trip is at vt} 540 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 500 0 0 {name=M2B l=0.5u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 470 0 1 {name=l33 lab=xn}
C {lab_pin.sym} 830 500 0 0 {name=l34 lab=thn}
C {lab_pin.sym} 870 530 0 1 {name=l35 lab=t2}
C {lab_pin.sym} 870 500 0 1 {name=l36 lab=vssa}
T {copy of M1A, so trip is at vt} 790 545 0 0 0.2 0.2 {}
T {The pair sources go straight to the tails. Without degeneration the
first-stage gain is 1.4 to 2.3 over the corners, so the later stages add
less offset. Larger loads take the pairs out of saturation at ss_hot.} 40 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1000 0 0 {name=MT1 l=0.5u w=60u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 970 0 1 {name=l45 lab=t1}
C {lab_pin.sym} 80 1000 0 0 {name=l46 lab=ib}
C {lab_pin.sym} 120 1030 0 1 {name=l47 lab=t1s}
C {lab_pin.sym} 120 1000 0 1 {name=l48 lab=vssa}
T {0.6 mA, 30 units} 40 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 1000 0 0 {name=MS1 l=0.13u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 970 0 1 {name=l49 lab=t1s}
C {lab_pin.sym} 330 1000 0 0 {name=l50 lab=en}
C {lab_pin.sym} 370 1030 0 1 {name=l51 lab=vssa}
C {lab_pin.sym} 370 1000 0 1 {name=l52 lab=vssa}
T {10 mV drop at 0.6 mA} 290 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MT2 l=0.5u w=60u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l53 lab=t2}
C {lab_pin.sym} 580 1000 0 0 {name=l54 lab=ib}
C {lab_pin.sym} 620 1030 0 1 {name=l55 lab=t2s}
C {lab_pin.sym} 620 1000 0 1 {name=l56 lab=vssa}
T {0.6 mA, 30 units} 540 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 1000 0 0 {name=MS2 l=0.13u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 970 0 1 {name=l57 lab=t2s}
C {lab_pin.sym} 830 1000 0 0 {name=l58 lab=en}
C {lab_pin.sym} 870 1030 0 1 {name=l59 lab=vssa}
C {lab_pin.sym} 870 1000 0 1 {name=l60 lab=vssa}
T {10 mV drop at 0.6 mA} 790 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 500 0 0 {name=RLN w=10e-6 l=24.63e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 470 0 1 {name=l61 lab=vdda}
C {lab_pin.sym} 1120 530 0 1 {name=l62 lab=xn}
T {650 Ohm, 10 um wide, carries both pairs' mismatch} 1040 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1370 500 0 0 {name=RLP w=10e-6 l=24.63e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1370 470 0 1 {name=l63 lab=vdda}
C {lab_pin.sym} 1370 530 0 1 {name=l64 lab=xp}
T {650 Ohm, 10 um wide, carries both pairs' mismatch} 1290 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1120 750 0 0 {name=CNP model=cap_cmim w=3.9e-6 l=3.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1120 720 0 1 {name=l65 lab=xn}
C {lab_pin.sym} 1120 780 0 1 {name=l66 lab=thp}
T {23 fF, equals Cgd of M2A} 1040 800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1370 750 0 0 {name=CNN model=cap_cmim w=3.9e-6 l=3.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1370 720 0 1 {name=l67 lab=xp}
C {lab_pin.sym} 1370 780 0 1 {name=l68 lab=thn}
T {23 fF, equals Cgd of M2B} 1290 800 0 0 0.2 0.2 {}
T {The DAC drives thp and thn through a few kOhm. CNP and CNN cancel the
Cgd kick of the threshold pair, which would otherwise move the
threshold by 2 mV on a slow crossing.} 1040 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 500 0 0 {name=MHA l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 470 0 1 {name=l69 lab=xn}
C {lab_pin.sym} 1580 500 0 0 {name=l70 lab=out}
C {lab_pin.sym} 1620 530 0 1 {name=l71 lab=hs}
C {lab_pin.sym} 1620 500 0 1 {name=l72 lab=vssa}
T {switch, small Cgd} 1540 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 500 0 0 {name=MHB l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1870 470 0 1 {name=l73 lab=xp}
C {lab_pin.sym} 1830 500 0 0 {name=l74 lab=s5}
C {lab_pin.sym} 1870 530 0 1 {name=l75 lab=hs}
C {lab_pin.sym} 1870 500 0 1 {name=l76 lab=vssa}
T {switch, small Cgd} 1790 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 750 0 0 {name=MHT l=1u w=2.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 720 0 1 {name=l77 lab=hs}
C {lab_pin.sym} 1580 750 0 0 {name=l78 lab=ib}
C {lab_pin.sym} 1620 780 0 1 {name=l79 lab=hts}
C {lab_pin.sym} 1620 750 0 1 {name=l80 lab=vssa}
T {about 20 uA, hysteresis 10 mV or more} 1540 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 750 0 0 {name=MHS l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1870 720 0 1 {name=l81 lab=hts}
C {lab_pin.sym} 1830 750 0 0 {name=l82 lab=en}
C {lab_pin.sym} 1870 780 0 1 {name=l83 lab=vssa}
C {lab_pin.sym} 1870 750 0 1 {name=l84 lab=vssa}
T {same density as MS1, keeps MHT at 20 uA} 1790 795 0 0 0.2 0.2 {}
T {The output steers Ih into the load node of the side it
reports, so the hysteresis is Ih over the pair Gm and
does not depend on the later gain.} 1540 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1300 0 0 {name=M3A l=0.5u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1270 0 1 {name=l85 lab=ya}
C {lab_pin.sym} 80 1300 0 0 {name=l86 lab=xn}
C {lab_pin.sym} 120 1330 0 1 {name=l87 lab=t3}
C {lab_pin.sym} 120 1300 0 1 {name=l88 lab=vssa}
T {16 um2, input stage gain 1.4 to 2.3} 40 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 1300 0 0 {name=M3B l=0.5u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 1270 0 1 {name=l89 lab=yb}
C {lab_pin.sym} 330 1300 0 0 {name=l90 lab=xp}
C {lab_pin.sym} 370 1330 0 1 {name=l91 lab=t3}
C {lab_pin.sym} 370 1300 0 1 {name=l92 lab=vssa}
T {16 um2, input stage gain 1.4 to 2.3} 290 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 1300 0 0 {name=RL2A w=2e-6 l=30.18e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 1270 0 1 {name=l93 lab=vdda}
C {lab_pin.sym} 620 1330 0 1 {name=l94 lab=ya}
T {4 kOhm, 2 um wide for matching} 540 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 870 1300 0 0 {name=RL2B w=2e-6 l=30.18e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 870 1270 0 1 {name=l95 lab=vdda}
C {lab_pin.sym} 870 1330 0 1 {name=l96 lab=yb}
T {4 kOhm, 2 um wide for matching} 790 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1550 0 0 {name=MT3 l=0.5u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1520 0 1 {name=l97 lab=t3}
C {lab_pin.sym} 80 1550 0 0 {name=l98 lab=ib}
C {lab_pin.sym} 120 1580 0 1 {name=l99 lab=t3s}
C {lab_pin.sym} 120 1550 0 1 {name=l100 lab=vssa}
T {200 uA, 10 units} 40 1595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 1550 0 0 {name=MS3 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 1520 0 1 {name=l101 lab=t3s}
C {lab_pin.sym} 330 1550 0 0 {name=l102 lab=en}
C {lab_pin.sym} 370 1580 0 1 {name=l103 lab=vssa}
C {lab_pin.sym} 370 1550 0 1 {name=l104 lab=vssa}
T {same density as MS1} 290 1595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1300 0 0 {name=M4A l=0.25u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1270 0 1 {name=l105 lab=za}
C {lab_pin.sym} 1080 1300 0 0 {name=l106 lab=ya}
C {lab_pin.sym} 1120 1330 0 1 {name=l107 lab=t4}
C {lab_pin.sym} 1120 1300 0 1 {name=l108 lab=vssa}
T {2 um2, behind a gain of 5} 1040 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 1300 0 0 {name=M4B l=0.25u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 1270 0 1 {name=l109 lab=zb}
C {lab_pin.sym} 1330 1300 0 0 {name=l110 lab=yb}
C {lab_pin.sym} 1370 1330 0 1 {name=l111 lab=t4}
C {lab_pin.sym} 1370 1300 0 1 {name=l112 lab=vssa}
T {2 um2, behind a gain of 5} 1290 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1620 1300 0 0 {name=RL4A w=1e-6 l=23e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1620 1270 0 1 {name=l113 lab=vdda}
C {lab_pin.sym} 1620 1330 0 1 {name=l114 lab=za}
T {6 kOhm, 0.3 V drop} 1540 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1870 1300 0 0 {name=RL4B w=1e-6 l=23e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1870 1270 0 1 {name=l115 lab=vdda}
C {lab_pin.sym} 1870 1330 0 1 {name=l116 lab=zb}
T {6 kOhm, 0.3 V drop} 1790 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1550 0 0 {name=MT4 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1520 0 1 {name=l117 lab=t4}
C {lab_pin.sym} 1080 1550 0 0 {name=l118 lab=ib}
C {lab_pin.sym} 1120 1580 0 1 {name=l119 lab=t4s}
C {lab_pin.sym} 1120 1550 0 1 {name=l120 lab=vssa}
T {100 uA, 5 units} 1040 1595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 1550 0 0 {name=MS4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 1520 0 1 {name=l121 lab=t4s}
C {lab_pin.sym} 1330 1550 0 0 {name=l122 lab=en}
C {lab_pin.sym} 1370 1580 0 1 {name=l123 lab=vssa}
C {lab_pin.sym} 1370 1550 0 1 {name=l124 lab=vssa}
T {same density as MS1} 1290 1595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1900 0 0 {name=M6A l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1870 0 1 {name=l125 lab=vdda}
C {lab_pin.sym} 80 1900 0 0 {name=l126 lab=d5}
C {lab_pin.sym} 120 1930 0 1 {name=l127 lab=s3}
C {lab_pin.sym} 120 1900 0 1 {name=l128 lab=vdda}
T {short L for speed} 40 1945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 1900 0 0 {name=M6B l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 370 1870 0 1 {name=l129 lab=vdda}
C {lab_pin.sym} 330 1900 0 0 {name=l130 lab=d5}
C {lab_pin.sym} 370 1930 0 1 {name=l131 lab=d5}
C {lab_pin.sym} 370 1900 0 1 {name=l132 lab=vdda}
T {short L for speed} 290 1945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2100 0 0 {name=M5A l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2070 0 1 {name=l133 lab=s3}
C {lab_pin.sym} 80 2100 0 0 {name=l134 lab=zb}
C {lab_pin.sym} 120 2130 0 1 {name=l135 lab=t5}
C {lab_pin.sym} 120 2100 0 1 {name=l136 lab=vssa}
T {steers fully at 0.15 V} 40 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 2100 0 0 {name=M5B l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 2070 0 1 {name=l137 lab=d5}
C {lab_pin.sym} 330 2100 0 0 {name=l138 lab=za}
C {lab_pin.sym} 370 2130 0 1 {name=l139 lab=t5}
C {lab_pin.sym} 370 2100 0 1 {name=l140 lab=vssa}
T {steers fully at 0.15 V} 290 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2350 0 0 {name=MT5 l=0.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2320 0 1 {name=l141 lab=t5}
C {lab_pin.sym} 80 2350 0 0 {name=l142 lab=ib}
C {lab_pin.sym} 120 2380 0 1 {name=l143 lab=t5s}
C {lab_pin.sym} 120 2350 0 1 {name=l144 lab=vssa}
T {120 uA, 6 units} 40 2395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 2350 0 0 {name=MS5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 2320 0 1 {name=l145 lab=t5s}
C {lab_pin.sym} 330 2350 0 0 {name=l146 lab=en}
C {lab_pin.sym} 370 2380 0 1 {name=l147 lab=vssa}
C {lab_pin.sym} 370 2350 0 1 {name=l148 lab=vssa}
T {same density as MS1} 290 2395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1900 0 0 {name=MU5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1870 0 1 {name=l149 lab=vdda}
C {lab_pin.sym} 580 1900 0 0 {name=l150 lab=en}
C {lab_pin.sym} 620 1930 0 1 {name=l151 lab=s3}
C {lab_pin.sym} 620 1900 0 1 {name=l152 lab=vdda}
T {minimum, static pull-up} 540 1945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 1900 0 0 {name=MH l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 1870 0 1 {name=l153 lab=vdda}
C {lab_pin.sym} 830 1900 0 0 {name=l154 lab=enb}
C {lab_pin.sym} 870 1930 0 1 {name=l155 lab=vh}
C {lab_pin.sym} 870 1900 0 1 {name=l156 lab=vdda}
T {few mV drop at 60 uA} 790 1945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1900 0 0 {name=M9 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1870 0 1 {name=l157 lab=vh}
C {lab_pin.sym} 1080 1900 0 0 {name=l158 lab=s3}
C {lab_pin.sym} 1120 1930 0 1 {name=l159 lab=s4}
C {lab_pin.sym} 1120 1900 0 1 {name=l160 lab=vdda}
T {copy of M6A, trips at d5} 1040 1945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2100 0 0 {name=M10 l=0.5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 2070 0 1 {name=l161 lab=s4}
C {lab_pin.sym} 1080 2100 0 0 {name=l162 lab=ib}
C {lab_pin.sym} 1120 2130 0 1 {name=l163 lab=t9s}
C {lab_pin.sym} 1120 2100 0 1 {name=l164 lab=vssa}
T {60 uA, half of MT5} 1040 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2350 0 0 {name=MS9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 2320 0 1 {name=l165 lab=t9s}
C {lab_pin.sym} 1080 2350 0 0 {name=l166 lab=en}
C {lab_pin.sym} 1120 2380 0 1 {name=l167 lab=vssa}
C {lab_pin.sym} 1120 2350 0 1 {name=l168 lab=vssa}
T {same density as MS1} 1040 2395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 2100 0 0 {name=MD9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 2070 0 1 {name=l169 lab=s4}
C {lab_pin.sym} 830 2100 0 0 {name=l170 lab=enb}
C {lab_pin.sym} 870 2130 0 1 {name=l171 lab=vssa}
C {lab_pin.sym} 870 2100 0 1 {name=l172 lab=vssa}
T {minimum, static pull-down} 790 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 1900 0 0 {name=P5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 1870 0 1 {name=l173 lab=vddd}
C {lab_pin.sym} 1330 1900 0 0 {name=l174 lab=s4}
C {lab_pin.sym} 1370 1930 0 1 {name=l175 lab=s5}
C {lab_pin.sym} 1370 1900 0 1 {name=l176 lab=vddd}
T {small, light load on s4} 1290 1945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 2100 0 0 {name=N5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 2070 0 1 {name=l177 lab=s5}
C {lab_pin.sym} 1330 2100 0 0 {name=l178 lab=s4}
C {lab_pin.sym} 1370 2130 0 1 {name=l179 lab=vssd}
C {lab_pin.sym} 1370 2100 0 1 {name=l180 lab=vssd}
T {small, light load on s4} 1290 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1900 0 0 {name=PO l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1870 0 1 {name=l181 lab=vddd}
C {lab_pin.sym} 1580 1900 0 0 {name=l182 lab=s5}
C {lab_pin.sym} 1620 1930 0 1 {name=l183 lab=out}
C {lab_pin.sym} 1620 1900 0 1 {name=l184 lab=vddd}
T {drives two gates and 20 fF} 1540 1945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2100 0 0 {name=NO l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2070 0 1 {name=l185 lab=out}
C {lab_pin.sym} 1580 2100 0 0 {name=l186 lab=s5}
C {lab_pin.sym} 1620 2130 0 1 {name=l187 lab=vssd}
C {lab_pin.sym} 1620 2100 0 1 {name=l188 lab=vssd}
T {drives two gates and 20 fF} 1540 2145 0 0 0.2 0.2 {}
T {MH gives the path from vdda through M9 its second off device in
power-down, when MU5 holds s3 high and MD9 holds s4 low.} 40 2450 0 0 0.2 0.2 {}
