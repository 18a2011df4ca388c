v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_core.sch  TIA, post-amplifiers and offset loop} -200 -500 0 0 0.5 0.5 {}
T {The drawn and extracted unit. A pulse into inp makes vop - von positive.
The macro joins inp to fbp, inn to fbn, vop to senp and von to senn. The loop benches break them there.} -200 -440 0 0 0.3 0.3 {}
C {rx_tia.sym} 0 0 0 0 {name=xtia}
C {lab_pin.sym} -80 -80 0 0 {name=l1 lab=inp}
C {lab_pin.sym} -80 -60 0 0 {name=l2 lab=inn}
C {lab_pin.sym} -80 -40 0 0 {name=l38 lab=fbp}
C {lab_pin.sym} -80 -20 0 0 {name=l39 lab=fbn}
C {lab_pin.sym} 80 -80 2 0 {name=l3 lab=tp}
C {lab_pin.sym} 80 -60 2 0 {name=l4 lab=tn}
C {lab_pin.sym} -80 20 0 0 {name=l5 lab=ib_tia}
C {lab_pin.sym} -80 40 0 0 {name=l6 lab=amp_en}
C {lab_pin.sym} 0 -120 0 0 {name=l7 lab=vdda}
C {lab_pin.sym} 0 120 0 0 {name=l8 lab=vssa}
C {rx_postamp.sym} 400 0 0 0 {name=xpa1}
C {lab_pin.sym} 320 -80 0 0 {name=l9 lab=tn}
C {lab_pin.sym} 320 -60 0 0 {name=l10 lab=tp}
C {lab_pin.sym} 480 -80 2 0 {name=l11 lab=o1p}
C {lab_pin.sym} 480 -60 2 0 {name=l12 lab=o1n}
C {lab_pin.sym} 320 20 0 0 {name=l13 lab=ib_pa1}
C {lab_pin.sym} 320 40 0 0 {name=l14 lab=amp_en}
C {lab_pin.sym} 400 -120 0 0 {name=l15 lab=vdda}
C {lab_pin.sym} 400 120 0 0 {name=l16 lab=vssa}
T {tn drives the non-inverting input: outp falls on a pulse} 260 150 0 0 0.2 0.2 {}
C {rx_postamp.sym} 800 0 0 0 {name=xpa2}
C {lab_pin.sym} 720 -80 0 0 {name=l17 lab=o1p}
C {lab_pin.sym} 720 -60 0 0 {name=l18 lab=o1n}
C {lab_pin.sym} 880 -80 2 0 {name=l19 lab=vop}
C {lab_pin.sym} 880 -60 2 0 {name=l20 lab=von}
C {lab_pin.sym} 720 20 0 0 {name=l21 lab=ib_pa2}
C {lab_pin.sym} 720 40 0 0 {name=l22 lab=amp_en}
C {lab_pin.sym} 800 -120 0 0 {name=l23 lab=vdda}
C {lab_pin.sym} 800 120 0 0 {name=l24 lab=vssa}
C {rx_offset.sym} 400 400 0 0 {name=xoff}
C {lab_pin.sym} 320 320 0 0 {name=l25 lab=senp}
C {lab_pin.sym} 320 340 0 0 {name=l26 lab=senn}
C {lab_pin.sym} 480 320 2 0 {name=l27 lab=o1p}
C {lab_pin.sym} 480 340 2 0 {name=l28 lab=o1n}
C {lab_pin.sym} 320 420 0 0 {name=l29 lab=ib_off}
C {lab_pin.sym} 320 440 0 0 {name=l30 lab=acquire}
C {lab_pin.sym} 320 460 0 0 {name=l31 lab=amp_en}
C {lab_pin.sym} 400 280 0 0 {name=l32 lab=vdda}
C {lab_pin.sym} 400 520 0 0 {name=l33 lab=vssa}
T {pulls current from o1p while vop is above von} 260 550 0 0 0.2 0.2 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=inp}
C {iopin.sym} -300 -280 0 0 {name=p2 lab=inn}
C {iopin.sym} -300 -340 0 0 {name=p13 lab=fbp}
C {iopin.sym} -300 -320 0 0 {name=p14 lab=fbn}
C {opin.sym} -200 -300 0 0 {name=p3 lab=vop}
C {opin.sym} -200 -280 0 0 {name=p4 lab=von}
C {ipin.sym} -200 -340 0 0 {name=p15 lab=senp}
C {ipin.sym} -200 -320 0 0 {name=p16 lab=senn}
C {iopin.sym} -300 -260 0 0 {name=p5 lab=ib_tia}
C {iopin.sym} -300 -240 0 0 {name=p6 lab=ib_pa1}
C {iopin.sym} -300 -220 0 0 {name=p7 lab=ib_pa2}
C {iopin.sym} -300 -200 0 0 {name=p8 lab=ib_off}
C {ipin.sym} -300 -180 0 0 {name=p9 lab=amp_en}
C {ipin.sym} -300 -160 0 0 {name=p10 lab=acquire}
C {iopin.sym} -300 -140 0 0 {name=p11 lab=vdda}
C {iopin.sym} -300 -120 0 0 {name=p12 lab=vssa}
