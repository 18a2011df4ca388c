v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_tia.sch  Pseudo-differential shunt-feedback TIA} -200 -400 0 0 0.5 0.5 {}
T {Half A takes the photodiode, half B its board dummy, so bounce arrives in common mode.
The feedback node fb is a port of its own: the macro joins it to the input, and the loop bench breaks it there.} -200 -340 0 0 0.3 0.3 {}

T {Half A} -200 -220 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MA1 l=0.13u w=230u ng=46 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l1 lab=xa}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 2 0 {name=l3 lab=vssa}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=vssa}
T {input, gm 45 mS at 3.5 mA, short L;
its Cgs is small beside the 1.7 pF
of the diode, so width buys GBW} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MA2 l=0.13u w=150u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 2 0 {name=l5 lab=outp}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=vcas}
C {lab_pin.sym} 320 30 2 0 {name=l7 lab=xa}
C {lab_pin.sym} 320 0 2 0 {name=l8 lab=vssa}
T {cascode, same size as MA1,
removes the Miller Cgd} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MA3 l=0.45u w=180u ng=36 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 2 0 {name=l9 lab=sa}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=ib_tia}
C {lab_pin.sym} 620 30 2 0 {name=l11 lab=outp}
C {lab_pin.sym} 620 0 2 0 {name=l12 lab=vdda}
T {load, 72 x the diode, L 0.45 um
keeps Ro at 1.14 V and 125 C} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MA4 l=0.13u w=240u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 2 0 {name=l13 lab=vdda}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=en_n}
C {lab_pin.sym} 920 30 2 0 {name=l15 lab=sa}
C {lab_pin.sym} 920 0 2 0 {name=l16 lab=vdda}
T {power-down switch,
wide for 15 mV drop} 840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RFA w=2u l=34.4u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l17 lab=fbp}
C {lab_pin.sym} 1200 30 0 0 {name=l18 lab=outp}
T {Rf 4.5 kOhm, w 2 um
so halves match to 0.2%} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MA5 l=0.5u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 2 0 {name=l19 lab=fbp}
C {lab_pin.sym} 1480 0 0 0 {name=l20 lab=fbp}
C {lab_pin.sym} 1520 30 2 0 {name=l21 lab=outp}
C {lab_pin.sym} 1520 0 2 0 {name=l22 lab=vssa}
T {clamp across Rf, carries 1.8 mA,
off at bias where Vgs = 0} 1440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MA6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 2 0 {name=l23 lab=outp}
C {lab_pin.sym} 1780 0 0 0 {name=l24 lab=en_n}
C {lab_pin.sym} 1820 30 2 0 {name=l25 lab=vssa}
C {lab_pin.sym} 1820 0 2 0 {name=l26 lab=vssa}
T {output pull-down
in power-down} 1740 50 0 0 0.2 0.2 {}

T {Half B, dummy input} -200 180 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MB1 l=0.13u w=230u ng=46 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 2 0 {name=l31 lab=xb}
C {lab_pin.sym} -20 400 0 0 {name=l32 lab=inn}
C {lab_pin.sym} 20 430 2 0 {name=l33 lab=vssa}
C {lab_pin.sym} 20 400 2 0 {name=l34 lab=vssa}
T {matches MA1} -60 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MB2 l=0.13u w=150u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 2 0 {name=l35 lab=outn}
C {lab_pin.sym} 280 400 0 0 {name=l36 lab=vcas}
C {lab_pin.sym} 320 430 2 0 {name=l37 lab=xb}
C {lab_pin.sym} 320 400 2 0 {name=l38 lab=vssa}
T {matches MA2} 240 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MB3 l=0.45u w=180u ng=36 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 370 2 0 {name=l39 lab=sb}
C {lab_pin.sym} 580 400 0 0 {name=l40 lab=ib_tia}
C {lab_pin.sym} 620 430 2 0 {name=l41 lab=outn}
C {lab_pin.sym} 620 400 2 0 {name=l42 lab=vdda}
T {matches MA3} 540 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=MB4 l=0.13u w=240u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 370 2 0 {name=l43 lab=vdda}
C {lab_pin.sym} 880 400 0 0 {name=l44 lab=en_n}
C {lab_pin.sym} 920 430 2 0 {name=l45 lab=sb}
C {lab_pin.sym} 920 400 2 0 {name=l46 lab=vdda}
T {matches MA4} 840 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=RFB w=2u l=34.4u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 370 0 0 {name=l47 lab=fbn}
C {lab_pin.sym} 1200 430 0 0 {name=l48 lab=outn}
T {matches RFA} 1140 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=MB5 l=0.5u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 2 0 {name=l49 lab=fbn}
C {lab_pin.sym} 1480 400 0 0 {name=l50 lab=fbn}
C {lab_pin.sym} 1520 430 2 0 {name=l51 lab=outn}
C {lab_pin.sym} 1520 400 2 0 {name=l52 lab=vssa}
T {matches MA5} 1440 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=MB6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 2 0 {name=l53 lab=outn}
C {lab_pin.sym} 1780 400 0 0 {name=l54 lab=en_n}
C {lab_pin.sym} 1820 430 2 0 {name=l55 lab=vssa}
C {lab_pin.sym} 1820 400 2 0 {name=l56 lab=vssa}
T {matches MA6} 1740 450 0 0 0.2 0.2 {}

T {Load mirror, cascode bias, enable} -200 580 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M7 l=0.45u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 2 0 {name=l61 lab=pbs}
C {lab_pin.sym} -20 800 0 0 {name=l62 lab=ib_tia}
C {lab_pin.sym} 20 830 2 0 {name=l63 lab=ib_tia}
C {lab_pin.sym} 20 800 2 0 {name=l64 lab=vdda}
T {load diode, one finger
of MA3, 50 uA} -60 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 800 0 0 {name=M8 l=0.13u w=3.33u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 770 2 0 {name=l65 lab=vdda}
C {lab_pin.sym} 280 800 0 0 {name=l66 lab=en_n}
C {lab_pin.sym} 320 830 2 0 {name=l67 lab=pbs}
C {lab_pin.sym} 320 800 2 0 {name=l68 lab=vdda}
T {MA4 / 72, same drop} 240 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 770 2 0 {name=l69 lab=vdda}
C {lab_pin.sym} 580 800 0 0 {name=l70 lab=en}
C {lab_pin.sym} 620 830 2 0 {name=l71 lab=ib_tia}
C {lab_pin.sym} 620 800 2 0 {name=l72 lab=vdda}
T {gate clamp
in power-down} 540 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 800 0 0 {name=M10 l=0.3u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 770 2 0 {name=l73 lab=vcs}
C {lab_pin.sym} 880 800 0 0 {name=l74 lab=ib_tia}
C {lab_pin.sym} 920 830 2 0 {name=l75 lab=vcas}
C {lab_pin.sym} 920 800 2 0 {name=l76 lab=vdda}
T {50 uA for the
cascode bias} 840 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=M11 l=0.13u w=3.33u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 770 2 0 {name=l77 lab=vdda}
C {lab_pin.sym} 1180 800 0 0 {name=l78 lab=en_n}
C {lab_pin.sym} 1220 830 2 0 {name=l79 lab=vcs}
C {lab_pin.sym} 1220 800 2 0 {name=l80 lab=vdda}
T {series switch} 1140 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 800 0 0 {name=M12 l=0.13u w=2.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 770 2 0 {name=l81 lab=vcas}
C {lab_pin.sym} 1480 800 0 0 {name=l82 lab=vcas}
C {lab_pin.sym} 1520 830 2 0 {name=l83 lab=vcr}
C {lab_pin.sym} 1520 800 2 0 {name=l84 lab=vssa}
T {replica of MA2 at its
current density} 1440 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 800 0 0 {name=RCAS w=1u l=13u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 770 0 0 {name=l85 lab=vcr}
C {lab_pin.sym} 1800 830 0 0 {name=l86 lab=vssa}
T {3.4 kOhm, low enough that MA2
stays saturated at ff_hot} 1740 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 800 0 0 {name=CCAS model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 770 0 0 {name=l87 lab=vcas}
C {lab_pin.sym} 2100 830 0 0 {name=l88 lab=vssa}
T {0.5 pF, holds vcas
against Cgs coupling} 2040 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 800 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 770 2 0 {name=l89 lab=vdda}
C {lab_pin.sym} 2380 800 0 0 {name=l90 lab=en}
C {lab_pin.sym} 2420 830 2 0 {name=l91 lab=en_n}
C {lab_pin.sym} 2420 800 2 0 {name=l92 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1000 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 970 2 0 {name=l93 lab=en_n}
C {lab_pin.sym} 2380 1000 0 0 {name=l94 lab=en}
C {lab_pin.sym} 2420 1030 2 0 {name=l95 lab=vssa}
C {lab_pin.sym} 2420 1000 2 0 {name=l96 lab=vssa}
T {enable inverter} 2340 1050 0 0 0.2 0.2 {}

C {iopin.sym} -200 -120 0 0 {name=p1 lab=inp}
C {iopin.sym} -200 -100 0 0 {name=p2 lab=inn}
C {iopin.sym} -200 -160 0 0 {name=p9 lab=fbp}
C {iopin.sym} -200 -140 0 0 {name=p10 lab=fbn}
C {opin.sym} -100 -120 0 0 {name=p3 lab=outp}
C {opin.sym} -100 -100 0 0 {name=p4 lab=outn}
C {iopin.sym} -200 -80 0 0 {name=p5 lab=ib_tia}
C {ipin.sym} -200 -60 0 0 {name=p6 lab=en}
C {iopin.sym} -200 -40 0 0 {name=p7 lab=vdda}
C {iopin.sym} -200 -20 0 0 {name=p8 lab=vssa}
