v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_postamp.sch  Resistively loaded differential gain stage} -200 -400 0 0 0.5 0.5 {}
T {Gain is gm x RL with the tail from the constant-gm core, so it is a resistor ratio.} -200 -340 0 0 0.3 0.3 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.3u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l1 lab=outn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 2 0 {name=l3 lab=s}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=vssa}
T {pair, gm 10 mS at 0.95 mA,
L 0.3 um for gm per fF} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.3u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 2 0 {name=l5 lab=outp}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 320 30 2 0 {name=l7 lab=s}
C {lab_pin.sym} 320 0 2 0 {name=l8 lab=vssa}
T {matches M1} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R1 w=4u l=6u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l9 lab=vdda}
C {lab_pin.sym} 600 30 0 0 {name=l10 lab=outp}
T {RL 400 Ohm for gain 3.2,
pole above 1.5 GHz} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R2 w=4u l=6u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l11 lab=vdda}
C {lab_pin.sym} 900 30 0 0 {name=l12 lab=outn}
T {matches R1} 840 50 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M3 l=0.5u w=190u ng=38 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 2 0 {name=l17 lab=s}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=ib}
C {lab_pin.sym} 20 430 2 0 {name=l19 lab=sw}
C {lab_pin.sym} 20 400 2 0 {name=l20 lab=vssa}
T {tail 1.9 mA, 38 x the diode,
wide for 0.12 V of headroom} -60 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=M4 l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 2 0 {name=l21 lab=sw}
C {lab_pin.sym} 280 400 0 0 {name=l22 lab=en}
C {lab_pin.sym} 320 430 2 0 {name=l23 lab=vssa}
C {lab_pin.sym} 320 400 2 0 {name=l24 lab=vssa}
T {power-down switch,
10 mV drop} 240 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=M5 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 2 0 {name=l25 lab=ib}
C {lab_pin.sym} 580 400 0 0 {name=l26 lab=ib}
C {lab_pin.sym} 620 430 2 0 {name=l27 lab=swd}
C {lab_pin.sym} 620 400 2 0 {name=l28 lab=vssa}
T {diode, 50 uA from
the constant-gm core} 540 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=M6 l=0.13u w=2.63u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 2 0 {name=l29 lab=swd}
C {lab_pin.sym} 880 400 0 0 {name=l30 lab=en}
C {lab_pin.sym} 920 430 2 0 {name=l31 lab=vssa}
C {lab_pin.sym} 920 400 2 0 {name=l32 lab=vssa}
T {M4 / 38, same drop} 840 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 2 0 {name=l33 lab=ib}
C {lab_pin.sym} 1180 400 0 0 {name=l34 lab=en_n}
C {lab_pin.sym} 1220 430 2 0 {name=l35 lab=vssa}
C {lab_pin.sym} 1220 400 2 0 {name=l36 lab=vssa}
T {gate clamp
in power-down} 1140 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 370 2 0 {name=l37 lab=vdda}
C {lab_pin.sym} 1480 400 0 0 {name=l38 lab=en}
C {lab_pin.sym} 1520 430 2 0 {name=l39 lab=en_n}
C {lab_pin.sym} 1520 400 2 0 {name=l40 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 2 0 {name=l41 lab=en_n}
C {lab_pin.sym} 1480 600 0 0 {name=l42 lab=en}
C {lab_pin.sym} 1520 630 2 0 {name=l43 lab=vssa}
C {lab_pin.sym} 1520 600 2 0 {name=l44 lab=vssa}
T {enable inverter} 1440 650 0 0 0.2 0.2 {}

C {ipin.sym} -200 -120 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 -100 0 0 {name=p2 lab=inn}
C {opin.sym} -100 -120 0 0 {name=p3 lab=outp}
C {opin.sym} -100 -100 0 0 {name=p4 lab=outn}
C {iopin.sym} -200 -80 0 0 {name=p5 lab=ib}
C {ipin.sym} -200 -60 0 0 {name=p6 lab=en}
C {iopin.sym} -200 -40 0 0 {name=p7 lab=vdda}
C {iopin.sym} -200 -20 0 0 {name=p8 lab=vssa}
