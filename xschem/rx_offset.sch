v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_offset.sch  Offset integrator with acquire and hold} -200 -400 0 0 0.5 0.5 {}
T {A gm-C integrator senses the chain output and steers a correction pair into the stage 1 loads.
The OTA balance level d1 is held beside its output, so the loop settles with no systematic offset.
Both hold capacitors and the correction pair refer to vssa, so supply bounce does not move the correction.} -200 -340 0 0 0.3 0.3 {}

T {Sense amplifier} -200 -220 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l1 lab=d1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vop}
C {lab_pin.sym} 20 30 2 0 {name=l3 lab=st}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=vssa}
T {sense pair, 8 um2 for offset,
45 fF on the chain output} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 2 0 {name=l5 lab=ota}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=von}
C {lab_pin.sym} 320 30 2 0 {name=l7 lab=st}
C {lab_pin.sym} 320 0 2 0 {name=l8 lab=vssa}
T {matches M1} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M3 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 2 0 {name=l9 lab=vdda}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=d1}
C {lab_pin.sym} 620 30 2 0 {name=l11 lab=d1}
C {lab_pin.sym} 620 0 2 0 {name=l12 lab=vdda}
T {mirror diode, weak inversion
puts d1 near 0.8 V} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M4 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 2 0 {name=l13 lab=vdda}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=d1}
C {lab_pin.sym} 920 30 2 0 {name=l15 lab=ota}
C {lab_pin.sym} 920 0 2 0 {name=l16 lab=vdda}
T {matches M3} 840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M5 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 2 0 {name=l17 lab=st}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=ib}
C {lab_pin.sym} 1220 30 2 0 {name=l19 lab=sw1}
C {lab_pin.sym} 1220 0 2 0 {name=l20 lab=vssa}
T {tail 20 uA, 1:1
with the diode} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 2 0 {name=l21 lab=sw1}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=en}
C {lab_pin.sym} 1520 30 2 0 {name=l23 lab=vssa}
C {lab_pin.sym} 1520 0 2 0 {name=l24 lab=vssa}
T {power-down switch} 1440 50 0 0 0.2 0.2 {}

T {Acquire switch and hold capacitor} -200 180 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 2 0 {name=l25 lab=ota}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=acq}
C {lab_pin.sym} 20 430 2 0 {name=l27 lab=vc}
C {lab_pin.sym} 20 400 2 0 {name=l28 lab=vssa}
T {2 um, so the hold capacitor
follows at ss_cold, where
neither half is well on} -60 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 370 2 0 {name=l29 lab=ota}
C {lab_pin.sym} 280 400 0 0 {name=l30 lab=acq_n}
C {lab_pin.sym} 320 430 2 0 {name=l31 lab=vc}
C {lab_pin.sym} 320 400 2 0 {name=l32 lab=vdda}
T {complement cancels
part of the charge} 240 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=CH model=cap_cmim w=22.4u l=22.4u m=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l33 lab=vc}
C {lab_pin.sym} 600 430 0 0 {name=l34 lab=vssa}
T {0.75 pF, loop crossing near
6 MHz, tau 25 ns} 540 450 0 0 0.2 0.2 {}

T {Correction pair into the stage 1 loads} 800 180 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=M9 l=2u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 2 0 {name=l35 lab=cp}
C {lab_pin.sym} 880 400 0 0 {name=l36 lab=vc}
C {lab_pin.sym} 920 430 2 0 {name=l37 lab=sc}
C {lab_pin.sym} 920 400 2 0 {name=l38 lab=vssa}
T {gm 2.4 mS at 70 uA, weak inversion
and L 2 um for a low VGS at -40 C,
so the tail keeps its room} 840 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=M10 l=2u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 2 0 {name=l39 lab=cn}
C {lab_pin.sym} 1180 400 0 0 {name=l40 lab=vr}
C {lab_pin.sym} 1220 430 2 0 {name=l41 lab=sc}
C {lab_pin.sym} 1220 400 2 0 {name=l42 lab=vssa}
T {matches M9, gate on the
sampled reference} 1140 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=M11 l=1u w=28u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 2 0 {name=l43 lab=sc}
C {lab_pin.sym} 1480 400 0 0 {name=l44 lab=ib}
C {lab_pin.sym} 1520 430 2 0 {name=l45 lab=sw2}
C {lab_pin.sym} 1520 400 2 0 {name=l46 lab=vssa}
T {tail 140 uA, range +/-150 mV
at the output, so 60 mV uses
less than half of it} 1440 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=M12 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 2 0 {name=l47 lab=sw2}
C {lab_pin.sym} 1780 400 0 0 {name=l48 lab=en}
C {lab_pin.sym} 1820 430 2 0 {name=l49 lab=vssa}
C {lab_pin.sym} 1820 400 2 0 {name=l50 lab=vssa}
T {power-down switch} 1740 450 0 0 0.2 0.2 {}

T {Bias stack and enables} -200 580 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=M14 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 2 0 {name=l55 lab=ib}
C {lab_pin.sym} 280 800 0 0 {name=l56 lab=ib}
C {lab_pin.sym} 320 830 2 0 {name=l57 lab=swd}
C {lab_pin.sym} 320 800 2 0 {name=l58 lab=vssa}
T {mirror diode, 20 uA
from the bias cell} 240 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 2 0 {name=l59 lab=swd}
C {lab_pin.sym} 580 800 0 0 {name=l60 lab=en}
C {lab_pin.sym} 620 830 2 0 {name=l61 lab=vssa}
C {lab_pin.sym} 620 800 2 0 {name=l62 lab=vssa}
T {replica switch} 540 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 770 2 0 {name=l63 lab=ib}
C {lab_pin.sym} 880 800 0 0 {name=l64 lab=en_n}
C {lab_pin.sym} 920 830 2 0 {name=l65 lab=vssa}
C {lab_pin.sym} 920 800 2 0 {name=l66 lab=vssa}
T {gate clamp
in power-down} 840 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 770 2 0 {name=l67 lab=vdda}
C {lab_pin.sym} 1180 800 0 0 {name=l68 lab=en}
C {lab_pin.sym} 1220 830 2 0 {name=l69 lab=en_n}
C {lab_pin.sym} 1220 800 2 0 {name=l70 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 2 0 {name=l71 lab=en_n}
C {lab_pin.sym} 1180 1000 0 0 {name=l72 lab=en}
C {lab_pin.sym} 1220 1030 2 0 {name=l73 lab=vssa}
C {lab_pin.sym} 1220 1000 2 0 {name=l74 lab=vssa}
T {enable inverter} 1140 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 800 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 770 2 0 {name=l75 lab=vdda}
C {lab_pin.sym} 1480 800 0 0 {name=l76 lab=acq}
C {lab_pin.sym} 1520 830 2 0 {name=l77 lab=acq_n}
C {lab_pin.sym} 1520 800 2 0 {name=l78 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1000 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 970 2 0 {name=l79 lab=acq_n}
C {lab_pin.sym} 1480 1000 0 0 {name=l80 lab=acq}
C {lab_pin.sym} 1520 1030 2 0 {name=l81 lab=vssa}
C {lab_pin.sym} 1520 1000 2 0 {name=l82 lab=vssa}
T {acquire inverter} 1440 1050 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 2 0 {name=l83 lab=d1_filtered}
C {lab_pin.sym} -20 1200 0 0 {name=l84 lab=acq}
C {lab_pin.sym} 20 1230 2 0 {name=l85 lab=vr}
C {lab_pin.sym} 20 1200 2 0 {name=l86 lab=vssa}
T {matches M7 so the
hold steps cancel} -60 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=M22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1170 2 0 {name=l87 lab=d1_filtered}
C {lab_pin.sym} 280 1200 0 0 {name=l88 lab=acq_n}
C {lab_pin.sym} 320 1230 2 0 {name=l89 lab=vr}
C {lab_pin.sym} 320 1200 2 0 {name=l90 lab=vdda}
T {matches M8} 240 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1200 0 0 {name=CR model=cap_cmim w=22.4u l=22.4u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1170 0 0 {name=l91 lab=vr}
C {lab_pin.sym} 600 1230 0 0 {name=l92 lab=vssa}
T {matches CH} 540 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -300 1200 0 0 {name=RD w=1e-6 l=57.6e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 1170 0 0 {name=l101 lab=d1}
C {lab_pin.sym} -300 1230 0 0 {name=l102 lab=d1_filtered}
T {15 kOhm, with CR it keeps
the supply bounce on d1 off
the reference; no DC current} -360 1250 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1170 2 0 {name=l93 lab=vc}
C {lab_pin.sym} 880 1200 0 0 {name=l94 lab=en_n}
C {lab_pin.sym} 920 1230 2 0 {name=l95 lab=vr}
C {lab_pin.sym} 920 1200 2 0 {name=l96 lab=vssa}
T {shorts the hold caps in
power-down, so each wake
starts with no correction} 840 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 2 0 {name=l97 lab=vc}
C {lab_pin.sym} 1180 1200 0 0 {name=l98 lab=en}
C {lab_pin.sym} 1220 1230 2 0 {name=l99 lab=vr}
C {lab_pin.sym} 1220 1200 2 0 {name=l100 lab=vdda}
T {complement of M23} 1140 1250 0 0 0.2 0.2 {}

C {ipin.sym} -200 -120 0 0 {name=p1 lab=vop}
C {ipin.sym} -200 -100 0 0 {name=p2 lab=von}
C {iopin.sym} -100 -120 0 0 {name=p3 lab=cp}
C {iopin.sym} -100 -100 0 0 {name=p4 lab=cn}
C {iopin.sym} -200 -80 0 0 {name=p5 lab=ib}
C {ipin.sym} -200 -60 0 0 {name=p6 lab=acq}
C {ipin.sym} -200 -40 0 0 {name=p7 lab=en}
C {iopin.sym} -200 -20 0 0 {name=p8 lab=vdda}
C {iopin.sym} -200 0 0 0 {name=p9 lab=vssa}
