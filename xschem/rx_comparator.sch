v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 0 -270 2000 -270 {}
L 4 0 -200 2000 -200 {}
T {rx_comparator.sch  Hysteretic threshold comparator} 0 -255 0 0 0.5 0.5 {}
C {ipin.sym} 100 -50 0 0 {name=p1 lab=vip}
C {ipin.sym} 250 -50 0 0 {name=p2 lab=vin}
C {ipin.sym} 400 -50 0 0 {name=p3 lab=thp}
C {ipin.sym} 550 -50 0 0 {name=p4 lab=thn}
C {opin.sym} 700 -50 0 0 {name=p5 lab=out}
C {ipin.sym} 850 -50 0 0 {name=p6 lab=ib}
C {ipin.sym} 1000 -50 0 0 {name=p7 lab=en}
C {iopin.sym} 1150 -50 0 0 {name=p8 lab=vdda}
C {iopin.sym} 1300 -50 0 0 {name=p9 lab=vssa}
C {iopin.sym} 1450 -50 0 0 {name=p10 lab=vddd}
C {iopin.sym} 1600 -50 0 0 {name=p11 lab=vssd}
L 4 0 60 2000 60 {}
T {Bias and enable} 0 70 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=MB l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l1 lab=ib}
C {lab_pin.sym} 80 200 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 120 230 0 1 {name=l3 lab=nbs}
C {lab_pin.sym} 120 200 0 1 {name=l4 lab=vssa}
T {unit diode, 20 uA} 40 245 0 0 0.2 0.2 {}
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
T {holds the mirrors off in power-down} 540 245 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 1370 170 0 1 {name=l21 lab=ib}
C {lab_pin.sym} 1370 230 0 1 {name=l22 lab=vssa}
T {0.34 pF, holds ib when the tails switch} 1290 250 0 0 0.2 0.2 {}
L 4 0 400 2000 400 {}
T {Summing preamplifier} 0 410 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 540 0 0 {name=M1A l=0.5u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 510 0 1 {name=l23 lab=cn}
C {lab_pin.sym} 80 540 0 0 {name=l24 lab=vip}
C {lab_pin.sym} 120 570 0 1 {name=l25 lab=s1a}
C {lab_pin.sym} 120 540 0 1 {name=l26 lab=vssa}
T {24 um2, 0.8 mV sigma Vt} 40 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 540 0 0 {name=M1B l=0.5u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 510 0 1 {name=l27 lab=cp}
C {lab_pin.sym} 330 540 0 0 {name=l28 lab=vin}
C {lab_pin.sym} 370 570 0 1 {name=l29 lab=s1b}
C {lab_pin.sym} 370 540 0 1 {name=l30 lab=vssa}
T {24 um2, 0.8 mV sigma Vt} 290 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 540 0 0 {name=M2A l=0.5u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 510 0 1 {name=l31 lab=cp}
C {lab_pin.sym} 580 540 0 0 {name=l32 lab=thp}
C {lab_pin.sym} 620 570 0 1 {name=l33 lab=s2a}
C {lab_pin.sym} 620 540 0 1 {name=l34 lab=vssa}
T {copy of M1A, trip at vt} 540 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 540 0 0 {name=M2B l=0.5u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 510 0 1 {name=l35 lab=cn}
C {lab_pin.sym} 830 540 0 0 {name=l36 lab=thn}
C {lab_pin.sym} 870 570 0 1 {name=l37 lab=s2b}
C {lab_pin.sym} 870 540 0 1 {name=l38 lab=vssa}
T {copy of M1A, trip at vt} 790 585 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 540 0 0 {name=RLN w=2e-6 l=34e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 510 0 1 {name=l39 lab=vdda}
C {lab_pin.sym} 1120 570 0 1 {name=l40 lab=xn}
T {4.4 kOhm, gain near 4} 1040 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1370 540 0 0 {name=RLP w=2e-6 l=34e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1370 510 0 1 {name=l41 lab=vdda}
C {lab_pin.sym} 1370 570 0 1 {name=l42 lab=xp}
T {4.4 kOhm, gain near 4} 1290 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1620 540 0 0 {name=RBN w=10e-6 l=4.8e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1620 510 0 1 {name=l43 lab=vdda}
C {lab_pin.sym} 1620 570 0 1 {name=l44 lab=bsn}
T {125 Ohm, 50 mV, cuts MPN mismatch} 1540 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1870 540 0 0 {name=RBP w=10e-6 l=4.8e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1870 510 0 1 {name=l45 lab=vdda}
C {lab_pin.sym} 1870 570 0 1 {name=l46 lab=bsp}
T {125 Ohm, 50 mV, cuts MPP mismatch} 1790 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 790 0 0 {name=RD1A w=4e-6 l=2.3e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 760 0 1 {name=l47 lab=s1a}
C {lab_pin.sym} 120 820 0 1 {name=l48 lab=t1}
T {150 Ohm, linear past 250 mV} 40 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 370 790 0 0 {name=RD1B w=4e-6 l=2.3e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 370 760 0 1 {name=l49 lab=s1b}
C {lab_pin.sym} 370 820 0 1 {name=l50 lab=t1}
T {150 Ohm, linear past 250 mV} 290 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 790 0 0 {name=RD2A w=4e-6 l=2.3e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 760 0 1 {name=l51 lab=s2a}
C {lab_pin.sym} 620 820 0 1 {name=l52 lab=t2}
T {150 Ohm, linear past 250 mV} 540 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 870 790 0 0 {name=RD2B w=4e-6 l=2.3e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 870 760 0 1 {name=l53 lab=s2b}
C {lab_pin.sym} 870 820 0 1 {name=l54 lab=t2}
T {150 Ohm, linear past 250 mV} 790 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 790 0 0 {name=MPN l=0.75u w=200u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 760 0 1 {name=l55 lab=bsn}
C {lab_pin.sym} 1080 790 0 0 {name=l56 lab=pb}
C {lab_pin.sym} 1120 820 0 1 {name=l57 lab=xn}
C {lab_pin.sym} 1120 790 0 1 {name=l58 lab=vdda}
T {0.4 mA, ten fingers of MPR, wide for headroom} 1040 835 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 790 0 0 {name=MPP l=0.75u w=200u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 760 0 1 {name=l59 lab=bsp}
C {lab_pin.sym} 1330 790 0 0 {name=l60 lab=pb}
C {lab_pin.sym} 1370 820 0 1 {name=l61 lab=xp}
C {lab_pin.sym} 1370 790 0 1 {name=l62 lab=vdda}
T {0.4 mA, ten fingers of MPR, wide for headroom} 1290 835 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 790 0 0 {name=MPR l=0.75u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 760 0 1 {name=l63 lab=bsr}
C {lab_pin.sym} 1580 790 0 0 {name=l64 lab=pb}
C {lab_pin.sym} 1620 820 0 1 {name=l65 lab=pb}
C {lab_pin.sym} 1620 790 0 1 {name=l66 lab=vdda}
T {bleeder reference, 40 uA} 1540 835 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1870 790 0 0 {name=RBR w=1e-6 l=4.8e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1870 760 0 1 {name=l67 lab=vdda}
C {lab_pin.sym} 1870 820 0 1 {name=l68 lab=bsr}
T {ten times RBN} 1790 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1040 0 0 {name=MT1 l=0.5u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1010 0 1 {name=l69 lab=t1}
C {lab_pin.sym} 80 1040 0 0 {name=l70 lab=ib}
C {lab_pin.sym} 120 1070 0 1 {name=l71 lab=t1s}
C {lab_pin.sym} 120 1040 0 1 {name=l72 lab=vssa}
T {0.48 mA, 24 units} 40 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 1040 0 0 {name=MS1 l=0.13u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 1010 0 1 {name=l73 lab=t1s}
C {lab_pin.sym} 330 1040 0 0 {name=l74 lab=en}
C {lab_pin.sym} 370 1070 0 1 {name=l75 lab=vssa}
C {lab_pin.sym} 370 1040 0 1 {name=l76 lab=vssa}
T {10 mV drop at 0.5 mA} 290 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1040 0 0 {name=MT2 l=0.5u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1010 0 1 {name=l77 lab=t2}
C {lab_pin.sym} 580 1040 0 0 {name=l78 lab=ib}
C {lab_pin.sym} 620 1070 0 1 {name=l79 lab=t2s}
C {lab_pin.sym} 620 1040 0 1 {name=l80 lab=vssa}
T {0.48 mA, 24 units} 540 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 1040 0 0 {name=MS2 l=0.13u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 1010 0 1 {name=l81 lab=t2s}
C {lab_pin.sym} 830 1040 0 0 {name=l82 lab=en}
C {lab_pin.sym} 870 1070 0 1 {name=l83 lab=vssa}
C {lab_pin.sym} 870 1040 0 1 {name=l84 lab=vssa}
T {10 mV drop at 0.5 mA} 790 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1040 0 0 {name=MNR l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1010 0 1 {name=l85 lab=pb}
C {lab_pin.sym} 1080 1040 0 0 {name=l86 lab=ib}
C {lab_pin.sym} 1120 1070 0 1 {name=l87 lab=tbs}
C {lab_pin.sym} 1120 1040 0 1 {name=l88 lab=vssa}
T {40 uA, 2 units} 1040 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 1040 0 0 {name=MSR l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 1010 0 1 {name=l89 lab=tbs}
C {lab_pin.sym} 1330 1040 0 0 {name=l90 lab=en}
C {lab_pin.sym} 1370 1070 0 1 {name=l91 lab=vssa}
C {lab_pin.sym} 1370 1040 0 1 {name=l92 lab=vssa}
T {same density as MBS} 1290 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1290 0 0 {name=MCN l=0.3u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1260 0 1 {name=l93 lab=xn}
C {lab_pin.sym} 80 1290 0 0 {name=l94 lab=vcas}
C {lab_pin.sym} 120 1320 0 1 {name=l95 lab=cn}
C {lab_pin.sym} 120 1290 0 1 {name=l96 lab=vssa}
T {cascode, low Vt at 0.3 um} 40 1335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 1290 0 0 {name=MCP l=0.3u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 1260 0 1 {name=l97 lab=xp}
C {lab_pin.sym} 330 1290 0 0 {name=l98 lab=vcas}
C {lab_pin.sym} 370 1320 0 1 {name=l99 lab=cp}
C {lab_pin.sym} 370 1290 0 1 {name=l100 lab=vssa}
T {cascode, low Vt at 0.3 um} 290 1335 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 1290 0 0 {name=RCAS w=1e-6 l=5e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 1260 0 1 {name=l101 lab=vdda}
C {lab_pin.sym} 620 1320 0 1 {name=l102 lab=vcas}
T {1.3 kOhm, vcas 26 mV below vdda} 540 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 1290 0 0 {name=MCAS l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 1260 0 1 {name=l103 lab=vcas}
C {lab_pin.sym} 830 1290 0 0 {name=l104 lab=ib}
C {lab_pin.sym} 870 1320 0 1 {name=l105 lab=tcs}
C {lab_pin.sym} 870 1290 0 1 {name=l106 lab=vssa}
T {20 uA, 1 unit} 790 1335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1290 0 0 {name=MSC l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1260 0 1 {name=l107 lab=tcs}
C {lab_pin.sym} 1080 1290 0 0 {name=l108 lab=en}
C {lab_pin.sym} 1120 1320 0 1 {name=l109 lab=vssa}
C {lab_pin.sym} 1120 1290 0 1 {name=l110 lab=vssa}
T {same density as MBS} 1040 1335 0 0 0.2 0.2 {}
T {MPN and MPP carry most of the tail current, so the
loads set a gain near 5 with 0.35 V of drop.
RBN and RBP cut the bleeder mismatch, which
would otherwise dominate the offset. The
cascodes keep the input drains, and with them
the threshold lines, off the load swing.} 1300 1350 0 0 0.2 0.2 {}
L 4 0 1560 2000 1560 {}
T {Latch} 0 1570 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1700 0 0 {name=M3A l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1670 0 1 {name=l111 lab=ya}
C {lab_pin.sym} 80 1700 0 0 {name=l112 lab=xp}
C {lab_pin.sym} 120 1730 0 1 {name=l113 lab=t3}
C {lab_pin.sym} 120 1700 0 1 {name=l114 lab=vssa}
T {4 um2, behind a gain of 5} 40 1745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 1700 0 0 {name=M3B l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 1670 0 1 {name=l115 lab=yb}
C {lab_pin.sym} 330 1700 0 0 {name=l116 lab=xn}
C {lab_pin.sym} 370 1730 0 1 {name=l117 lab=t3}
C {lab_pin.sym} 370 1700 0 1 {name=l118 lab=vssa}
T {4 um2, behind a gain of 5} 290 1745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1700 0 0 {name=MT3 l=0.5u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1670 0 1 {name=l119 lab=t3}
C {lab_pin.sym} 580 1700 0 0 {name=l120 lab=ib}
C {lab_pin.sym} 620 1730 0 1 {name=l121 lab=t3s}
C {lab_pin.sym} 620 1700 0 1 {name=l122 lab=vssa}
T {200 uA, 10 units} 540 1745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 1700 0 0 {name=MS3 l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 1670 0 1 {name=l123 lab=t3s}
C {lab_pin.sym} 830 1700 0 0 {name=l124 lab=en}
C {lab_pin.sym} 870 1730 0 1 {name=l125 lab=vssa}
C {lab_pin.sym} 870 1700 0 1 {name=l126 lab=vssa}
T {same density as MS1} 790 1745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1700 0 0 {name=MUA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1670 0 1 {name=l127 lab=vdda}
C {lab_pin.sym} 1080 1700 0 0 {name=l128 lab=en}
C {lab_pin.sym} 1120 1730 0 1 {name=l129 lab=ya}
C {lab_pin.sym} 1120 1700 0 1 {name=l130 lab=vdda}
T {holds ya high in power-down} 1040 1745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 1700 0 0 {name=MUB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 1670 0 1 {name=l131 lab=vdda}
C {lab_pin.sym} 1330 1700 0 0 {name=l132 lab=en}
C {lab_pin.sym} 1370 1730 0 1 {name=l133 lab=yb}
C {lab_pin.sym} 1370 1700 0 1 {name=l134 lab=vdda}
T {holds yb high in power-down} 1290 1745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1950 0 0 {name=MDA l=0.26u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1920 0 1 {name=l135 lab=vdda}
C {lab_pin.sym} 80 1950 0 0 {name=l136 lab=ya}
C {lab_pin.sym} 120 1980 0 1 {name=l137 lab=ya}
C {lab_pin.sym} 120 1950 0 1 {name=l138 lab=vdda}
T {diode load, 1 um2 for matching} 40 1995 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 1950 0 0 {name=MDB l=0.26u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 370 1920 0 1 {name=l139 lab=vdda}
C {lab_pin.sym} 330 1950 0 0 {name=l140 lab=yb}
C {lab_pin.sym} 370 1980 0 1 {name=l141 lab=yb}
C {lab_pin.sym} 370 1950 0 1 {name=l142 lab=vdda}
T {diode load, 1 um2 for matching} 290 1995 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1950 0 0 {name=MXA l=0.26u w=8.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1920 0 1 {name=l143 lab=vdda}
C {lab_pin.sym} 580 1950 0 0 {name=l144 lab=yb}
C {lab_pin.sym} 620 1980 0 1 {name=l145 lab=ya}
C {lab_pin.sym} 620 1950 0 1 {name=l146 lab=vdda}
T {2.2 x MDA, sets the hysteresis} 540 1995 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 1950 0 0 {name=MXB l=0.26u w=8.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 1920 0 1 {name=l147 lab=vdda}
C {lab_pin.sym} 830 1950 0 0 {name=l148 lab=ya}
C {lab_pin.sym} 870 1980 0 1 {name=l149 lab=yb}
C {lab_pin.sym} 870 1950 0 1 {name=l150 lab=vdda}
T {2.2 x MDA, sets the hysteresis} 790 1995 0 0 0.2 0.2 {}
L 4 0 2160 2000 2160 {}
T {Output stage} 0 2170 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2300 0 0 {name=MH l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2270 0 1 {name=l151 lab=vdda}
C {lab_pin.sym} 80 2300 0 0 {name=l152 lab=enb}
C {lab_pin.sym} 120 2330 0 1 {name=l153 lab=vh}
C {lab_pin.sym} 120 2300 0 1 {name=l154 lab=vdda}
T {second off device in power-down} 40 2345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 2300 0 0 {name=MOA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 370 2270 0 1 {name=l155 lab=vh}
C {lab_pin.sym} 330 2300 0 0 {name=l156 lab=yb}
C {lab_pin.sym} 370 2330 0 1 {name=l157 lab=zq}
C {lab_pin.sym} 370 2300 0 1 {name=l158 lab=vdda}
T {half of MDB, same W/L} 290 2345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2300 0 0 {name=MOB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2270 0 1 {name=l159 lab=vh}
C {lab_pin.sym} 580 2300 0 0 {name=l160 lab=ya}
C {lab_pin.sym} 620 2330 0 1 {name=l161 lab=s4}
C {lab_pin.sym} 620 2300 0 1 {name=l162 lab=vdda}
T {half of MDA, same W/L} 540 2345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 2300 0 0 {name=P5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 2270 0 1 {name=l163 lab=vddd}
C {lab_pin.sym} 830 2300 0 0 {name=l164 lab=s4}
C {lab_pin.sym} 870 2330 0 1 {name=l165 lab=s5}
C {lab_pin.sym} 870 2300 0 1 {name=l166 lab=vddd}
T {small, light load on s4} 790 2345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2300 0 0 {name=PO l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 2270 0 1 {name=l167 lab=vddd}
C {lab_pin.sym} 1080 2300 0 0 {name=l168 lab=s5}
C {lab_pin.sym} 1120 2330 0 1 {name=l169 lab=out}
C {lab_pin.sym} 1120 2300 0 1 {name=l170 lab=vddd}
T {drives two gates and 20 fF} 1040 2345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2550 0 0 {name=MD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2520 0 1 {name=l171 lab=s4}
C {lab_pin.sym} 80 2550 0 0 {name=l172 lab=enb}
C {lab_pin.sym} 120 2580 0 1 {name=l173 lab=vssa}
C {lab_pin.sym} 120 2550 0 1 {name=l174 lab=vssa}
T {holds s4 low in power-down} 40 2595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 2550 0 0 {name=MNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 2520 0 1 {name=l175 lab=zq}
C {lab_pin.sym} 330 2550 0 0 {name=l176 lab=zq}
C {lab_pin.sym} 370 2580 0 1 {name=l177 lab=vssa}
C {lab_pin.sym} 370 2550 0 1 {name=l178 lab=vssa}
T {mirror diode} 290 2595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2550 0 0 {name=MNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2520 0 1 {name=l179 lab=s4}
C {lab_pin.sym} 580 2550 0 0 {name=l180 lab=zq}
C {lab_pin.sym} 620 2580 0 1 {name=l181 lab=vssa}
C {lab_pin.sym} 620 2550 0 1 {name=l182 lab=vssa}
T {copy of MNA} 540 2595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 2550 0 0 {name=N5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 2520 0 1 {name=l183 lab=s5}
C {lab_pin.sym} 830 2550 0 0 {name=l184 lab=s4}
C {lab_pin.sym} 870 2580 0 1 {name=l185 lab=vssd}
C {lab_pin.sym} 870 2550 0 1 {name=l186 lab=vssd}
T {small, light load on s4} 790 2595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2550 0 0 {name=NO l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 2520 0 1 {name=l187 lab=out}
C {lab_pin.sym} 1080 2550 0 0 {name=l188 lab=s5}
C {lab_pin.sym} 1120 2580 0 1 {name=l189 lab=vssd}
C {lab_pin.sym} 1120 2550 0 1 {name=l190 lab=vssd}
T {drives two gates and 20 fF} 1040 2595 0 0 0.2 0.2 {}
