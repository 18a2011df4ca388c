v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* rx_bias.sch  Constant-gm and reference bias cell
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
rx_bias.sch  Constant-gm and reference bias cell
----------------------------------------------------------------} -400 -900 0 0 0.4 0.4 {}
T {-- Ports ---------------} -400 -720 0 0 0.3 0.3 {}
T {-- Constant-gm core -------------------} -40 -720 0 0 0.3 0.3 {}
T {-- Start-up ---------------------------} 720 -720 0 0 0.3 0.3 {}
T {-- Core outputs ------------------------------------} 1460 -720 0 0 0.3 0.3 {}
T {-- Reference from iref, cascode biases --------------------------------------------------} 2210 -720 0 0 0.3 0.3 {}
T {-- Power-down -----------------------------} 3710 -720 0 0 0.3 0.3 {}
T {-- Wiring --------------} 4210 -720 0 0 0.3 0.3 {}
T {The start-up branch also pulls vcasp low, because the core cascodes
block the kick on core_p until vcasp has a current of its own.} 720 -100 0 0 0.2 0.2 {}
T {MNS2, MSS and the feed switches hold a second off device in
every power-down path from a clamped gate to vssa.} -40 -20 0 0 0.2 0.2 {}

C {ipin.sym} -400 -600 0 0 {name=p1 lab=iref}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=bias_en}
C {opin.sym} -300 -600 0 0 {name=p3 lab=ib_tia}
C {opin.sym} -300 -570 0 0 {name=p4 lab=ib_pa1}
C {opin.sym} -300 -540 0 0 {name=p5 lab=ib_pa2}
C {opin.sym} -300 -510 0 0 {name=p6 lab=ib_off}
C {opin.sym} -300 -480 0 0 {name=p7 lab=ib_cmpl}
C {opin.sym} -300 -450 0 0 {name=p8 lab=ib_cmpu}
C {opin.sym} -300 -420 0 0 {name=p9 lab=idac_l}
C {opin.sym} -300 -390 0 0 {name=p10 lab=idac_u}
C {iopin.sym} -400 -480 0 0 {name=p11 lab=vdda}
C {iopin.sym} -400 -450 0 0 {name=p12 lab=vssa}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MP1 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=core_p}
C {lab_pin.sym} 20 -570 0 1 {name=l3 lab=core_cas1}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=vdda}
T {L 1 um, 2.5 uA/um, small gate for wake-up} -40 -555 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -480 0 0 {name=MPC1 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -510 0 1 {name=l5 lab=core_cas1}
C {lab_pin.sym} -20 -480 0 0 {name=l6 lab=vcasp}
C {lab_pin.sym} 20 -450 0 1 {name=l7 lab=core_p}
C {lab_pin.sym} 20 -480 0 1 {name=l8 lab=vdda}
T {cascode, MP1 and MP2 at equal VSD} -40 -435 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MNS2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l9 lab=core_p}
C {lab_pin.sym} -20 -300 0 0 {name=l10 lab=bias_en}
C {lab_pin.sym} 20 -270 0 1 {name=l11 lab=core_drain}
C {lab_pin.sym} 20 -300 0 1 {name=l12 lab=vssa}
T {switch, drop under 10 mV} -40 -255 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 -180 0 0 {name=MN2 l=0.5u w=12.8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -210 0 1 {name=l13 lab=core_drain}
C {lab_pin.sym} -20 -180 0 0 {name=l14 lab=core_n}
C {lab_pin.sym} 20 -150 0 1 {name=l15 lab=core_r}
C {lab_pin.sym} 20 -180 0 1 {name=l16 lab=vssa}
T {4x MN1, gm of MN1 near 1/R1} -40 -135 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 150 -150 0 0 {name=R1 w=1e-6 l=8.4e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 -180 0 1 {name=l17 lab=core_r}
C {lab_pin.sym} 150 -120 0 1 {name=l18 lab=vssa}
T {2.2 kOhm, 50 uA at tt} 110 -95 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 250 -600 0 0 {name=MP2 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -630 0 1 {name=l19 lab=vdda}
C {lab_pin.sym} 230 -600 0 0 {name=l20 lab=core_p}
C {lab_pin.sym} 270 -570 0 1 {name=l21 lab=core_cas2}
C {lab_pin.sym} 270 -600 0 1 {name=l22 lab=vdda}
T {same as MP1} 210 -555 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 250 -480 0 0 {name=MPC2 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -510 0 1 {name=l23 lab=core_cas2}
C {lab_pin.sym} 230 -480 0 0 {name=l24 lab=vcasp}
C {lab_pin.sym} 270 -450 0 1 {name=l25 lab=core_n}
C {lab_pin.sym} 270 -480 0 1 {name=l26 lab=vdda}
T {same as MPC1} 210 -435 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 250 -180 0 0 {name=MN1 l=0.5u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -210 0 1 {name=l27 lab=core_n}
C {lab_pin.sym} 230 -180 0 0 {name=l28 lab=core_n}
C {lab_pin.sym} 270 -150 0 1 {name=l29 lab=vssa}
C {lab_pin.sym} 270 -180 0 1 {name=l30 lab=vssa}
T {15.6 uA/um at L 0.5 um, as the post-amp pair} 210 -135 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 500 -600 0 0 {name=MPB l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -630 0 1 {name=l31 lab=vdda}
C {lab_pin.sym} 480 -600 0 0 {name=l32 lab=vcasp}
C {lab_pin.sym} 520 -570 0 1 {name=l33 lab=vcasp}
C {lab_pin.sym} 520 -600 0 1 {name=l34 lab=vdda}
T {vcasp 0.84 V below vdda at tt} 460 -555 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 500 -300 0 0 {name=MNSFP l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -330 0 1 {name=l35 lab=vcasp}
C {lab_pin.sym} 480 -300 0 0 {name=l36 lab=bias_en}
C {lab_pin.sym} 520 -270 0 1 {name=l37 lab=vcasp_feed}
C {lab_pin.sym} 520 -300 0 1 {name=l38 lab=vssa}
T {series switch for power-down} 460 -255 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 500 -180 0 0 {name=MNFP l=0.5u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -210 0 1 {name=l39 lab=vcasp_feed}
C {lab_pin.sym} 480 -180 0 0 {name=l40 lab=core_n}
C {lab_pin.sym} 520 -150 0 1 {name=l41 lab=vssa}
C {lab_pin.sym} 520 -180 0 1 {name=l42 lab=vssa}
T {full core current into MPB} 460 -135 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 750 -600 0 0 {name=MSU1 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -630 0 1 {name=l43 lab=vdda}
C {lab_pin.sym} 730 -600 0 0 {name=l44 lab=bias_en_b}
C {lab_pin.sym} 770 -570 0 1 {name=l45 lab=start_stack}
C {lab_pin.sym} 770 -600 0 1 {name=l46 lab=vdda}
T {pull-up near 4 uA, kicks within 5 ns} 710 -555 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 750 -480 0 0 {name=MSU2 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -510 0 1 {name=l47 lab=start_stack}
C {lab_pin.sym} 730 -480 0 0 {name=l48 lab=bias_en_b}
C {lab_pin.sym} 770 -450 0 1 {name=l49 lab=start}
C {lab_pin.sym} 770 -480 0 1 {name=l50 lab=vdda}
T {stacked for power-down} 710 -435 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 750 -300 0 0 {name=MSS l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -330 0 1 {name=l51 lab=core_p}
C {lab_pin.sym} 730 -300 0 0 {name=l52 lab=bias_en}
C {lab_pin.sym} 770 -270 0 1 {name=l53 lab=start_p}
C {lab_pin.sym} 770 -300 0 1 {name=l54 lab=vssa}
T {series switch for power-down} 710 -255 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 750 -180 0 0 {name=MS2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -210 0 1 {name=l55 lab=start_p}
C {lab_pin.sym} 730 -180 0 0 {name=l56 lab=start}
C {lab_pin.sym} 770 -150 0 1 {name=l57 lab=vssa}
C {lab_pin.sym} 770 -180 0 1 {name=l58 lab=vssa}
T {kicks core_p low} 710 -135 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -300 0 0 {name=MSSB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l59 lab=vcasp}
C {lab_pin.sym} 980 -300 0 0 {name=l60 lab=bias_en}
C {lab_pin.sym} 1020 -270 0 1 {name=l61 lab=start_c}
C {lab_pin.sym} 1020 -300 0 1 {name=l62 lab=vssa}
T {series switch for power-down} 960 -255 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -180 0 0 {name=MS2B l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -210 0 1 {name=l63 lab=start_c}
C {lab_pin.sym} 980 -180 0 0 {name=l64 lab=start}
C {lab_pin.sym} 1020 -150 0 1 {name=l65 lab=vssa}
C {lab_pin.sym} 1020 -180 0 1 {name=l66 lab=vssa}
T {kicks vcasp low} 960 -135 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1250 -180 0 0 {name=MS3 l=0.5u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 -210 0 1 {name=l67 lab=start}
C {lab_pin.sym} 1230 -180 0 0 {name=l68 lab=core_n}
C {lab_pin.sym} 1270 -150 0 1 {name=l69 lab=vssa}
C {lab_pin.sym} 1270 -180 0 1 {name=l70 lab=vssa}
T {as MN1, overrides the pull-up} 1210 -135 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -600 0 0 {name=MPA[2:1] l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -630 0 1 {name=l71 lab=vdda}
C {lab_pin.sym} 1480 -600 0 0 {name=l72 lab=core_p}
C {lab_pin.sym} 1520 -570 0 1 {name=l73 lab=pa2_src,pa1_src}
C {lab_pin.sym} 1520 -600 0 1 {name=l74 lab=vdda}
T {1:1 with MP1, 50 uA each} 1460 -555 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -480 0 0 {name=MPAC[2:1] l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -510 0 1 {name=l75 lab=pa2_src,pa1_src}
C {lab_pin.sym} 1480 -480 0 0 {name=l76 lab=vcasp}
C {lab_pin.sym} 1520 -450 0 1 {name=l77 lab=ib_pa2,ib_pa1}
C {lab_pin.sym} 1520 -480 0 1 {name=l78 lab=vdda}
T {cascode, pin up to 0.6 V} 1460 -435 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1750 -600 0 0 {name=MPT l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 -630 0 1 {name=l79 lab=vdda}
C {lab_pin.sym} 1730 -600 0 0 {name=l80 lab=core_p}
C {lab_pin.sym} 1770 -570 0 1 {name=l81 lab=tia_feed}
C {lab_pin.sym} 1770 -600 0 1 {name=l82 lab=vdda}
T {1:5 of MP1, 10 uA} 1710 -555 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1750 -480 0 0 {name=MPTC l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 -510 0 1 {name=l83 lab=tia_feed}
C {lab_pin.sym} 1730 -480 0 0 {name=l84 lab=vcasp}
C {lab_pin.sym} 1770 -450 0 1 {name=l85 lab=tia_ref}
C {lab_pin.sym} 1770 -480 0 1 {name=l86 lab=vdda}
T {cascode} 1710 -435 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1750 -300 0 0 {name=MNTRC l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 -330 0 1 {name=l87 lab=tia_ref}
C {lab_pin.sym} 1730 -300 0 0 {name=l88 lab=vcasn}
C {lab_pin.sym} 1770 -270 0 1 {name=l89 lab=tia_ref_src}
C {lab_pin.sym} 1770 -300 0 1 {name=l90 lab=vssa}
T {low-voltage cascode reference} 1710 -255 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1750 -180 0 0 {name=MNTR l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 -210 0 1 {name=l91 lab=tia_ref_src}
C {lab_pin.sym} 1730 -180 0 0 {name=l92 lab=tia_ref}
C {lab_pin.sym} 1770 -150 0 1 {name=l93 lab=vssa}
C {lab_pin.sym} 1770 -180 0 1 {name=l94 lab=vssa}
T {5 uA/um at L 1 um} 1710 -135 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -300 0 0 {name=MNTC l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 1 {name=l95 lab=ib_tia}
C {lab_pin.sym} 1980 -300 0 0 {name=l96 lab=vcasn}
C {lab_pin.sym} 2020 -270 0 1 {name=l97 lab=tia_src}
C {lab_pin.sym} 2020 -300 0 1 {name=l98 lab=vssa}
T {cascode, pin down to 0.39 V} 1960 -255 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -180 0 0 {name=MNT l=1u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -210 0 1 {name=l99 lab=tia_src}
C {lab_pin.sym} 1980 -180 0 0 {name=l100 lab=tia_ref}
C {lab_pin.sym} 2020 -150 0 1 {name=l101 lab=vssa}
C {lab_pin.sym} 2020 -180 0 1 {name=l102 lab=vssa}
T {5x MNTR, 2 um fingers as MNTR} 1960 -135 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 2250 -180 0 0 {name=MNR[1:0] l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 -210 0 1 {name=l103 lab=iref}
C {lab_pin.sym} 2230 -180 0 0 {name=l104 lab=iref}
C {lab_pin.sym} 2270 -150 0 1 {name=l105 lab=vssa}
C {lab_pin.sym} 2270 -180 0 1 {name=l106 lab=vssa}
T {two 5 uA units, 1u/2u for a small iref node} 2210 -135 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -600 0 0 {name=MPR l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -630 0 1 {name=l107 lab=vdda}
C {lab_pin.sym} 2480 -600 0 0 {name=l108 lab=ref_p}
C {lab_pin.sym} 2520 -570 0 1 {name=l109 lab=ref_p_src}
C {lab_pin.sym} 2520 -600 0 1 {name=l110 lab=vdda}
T {20 uA, twice the old feed for speed} 2460 -555 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -480 0 0 {name=MPRC l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -510 0 1 {name=l111 lab=ref_p_src}
C {lab_pin.sym} 2480 -480 0 0 {name=l112 lab=vcasp}
C {lab_pin.sym} 2520 -450 0 1 {name=l113 lab=ref_p}
C {lab_pin.sym} 2520 -480 0 1 {name=l114 lab=vdda}
T {cascode, MPR at the VSD of MPO} 2460 -435 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -300 0 0 {name=MNSFR l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -330 0 1 {name=l115 lab=ref_p}
C {lab_pin.sym} 2480 -300 0 0 {name=l116 lab=bias_en}
C {lab_pin.sym} 2520 -270 0 1 {name=l117 lab=ref_p_feed}
C {lab_pin.sym} 2520 -300 0 1 {name=l118 lab=vssa}
T {series switch for power-down} 2460 -255 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -180 0 0 {name=MNFR[3:0] l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -210 0 1 {name=l119 lab=ref_p_feed}
C {lab_pin.sym} 2480 -180 0 0 {name=l120 lab=iref}
C {lab_pin.sym} 2520 -150 0 1 {name=l121 lab=vssa}
C {lab_pin.sym} 2520 -180 0 1 {name=l122 lab=vssa}
T {four units, 20 uA} 2460 -135 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2750 -600 0 0 {name=MPFN l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2770 -630 0 1 {name=l123 lab=vdda}
C {lab_pin.sym} 2730 -600 0 0 {name=l124 lab=ref_p}
C {lab_pin.sym} 2770 -570 0 1 {name=l125 lab=vcasn_src}
C {lab_pin.sym} 2770 -600 0 1 {name=l126 lab=vdda}
T {quarter of MPR, 5 uA} 2710 -555 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2750 -480 0 0 {name=MPFNC l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2770 -510 0 1 {name=l127 lab=vcasn_src}
C {lab_pin.sym} 2730 -480 0 0 {name=l128 lab=vcasp}
C {lab_pin.sym} 2770 -450 0 1 {name=l129 lab=vcasn}
C {lab_pin.sym} 2770 -480 0 1 {name=l130 lab=vdda}
T {cascode} 2710 -435 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 2750 -180 0 0 {name=MNB l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2770 -210 0 1 {name=l131 lab=vcasn}
C {lab_pin.sym} 2730 -180 0 0 {name=l132 lab=vcasn}
C {lab_pin.sym} 2770 -150 0 1 {name=l133 lab=vssa}
C {lab_pin.sym} 2770 -180 0 1 {name=l134 lab=vssa}
T {vcasn 0.57 V at tt} 2710 -135 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -600 0 0 {name=MPFD l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -630 0 1 {name=l135 lab=vdda}
C {lab_pin.sym} 2980 -600 0 0 {name=l136 lab=ref_p}
C {lab_pin.sym} 3020 -570 0 1 {name=l137 lab=vcasd_src}
C {lab_pin.sym} 3020 -600 0 1 {name=l138 lab=vdda}
T {quarter of MPR, 5 uA} 2960 -555 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -480 0 0 {name=MPFDC l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -510 0 1 {name=l139 lab=vcasd_src}
C {lab_pin.sym} 2980 -480 0 0 {name=l140 lab=vcasp}
C {lab_pin.sym} 3020 -450 0 1 {name=l141 lab=vcasd}
C {lab_pin.sym} 3020 -480 0 1 {name=l142 lab=vdda}
T {cascode} 2960 -435 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -300 0 0 {name=MNBD2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -330 0 1 {name=l143 lab=vcasd}
C {lab_pin.sym} 2980 -300 0 0 {name=l144 lab=vcasd}
C {lab_pin.sym} 3020 -270 0 1 {name=l145 lab=vcasd_mid}
C {lab_pin.sym} 3020 -300 0 1 {name=l146 lab=vssa}
T {MNDC at a quarter of its current} 2960 -255 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -180 0 0 {name=MNBD1 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -210 0 1 {name=l147 lab=vcasd_mid}
C {lab_pin.sym} 2980 -180 0 0 {name=l148 lab=vcasd_mid}
C {lab_pin.sym} 3020 -150 0 1 {name=l149 lab=vssa}
C {lab_pin.sym} 3020 -180 0 1 {name=l150 lab=vssa}
T {copy of an MNR unit} 2960 -135 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 3250 -600 0 0 {name=MPO[2:0] l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3270 -630 0 1 {name=l151 lab=vdda}
C {lab_pin.sym} 3230 -600 0 0 {name=l152 lab=ref_p}
C {lab_pin.sym} 3270 -570 0 1 {name=l153 lab=cmpu_src,cmpl_src,off_src}
C {lab_pin.sym} 3270 -600 0 1 {name=l154 lab=vdda}
T {as MPR, 20 uA each} 3210 -555 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 3250 -480 0 0 {name=MPOC[2:0] l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3270 -510 0 1 {name=l155 lab=cmpu_src,cmpl_src,off_src}
C {lab_pin.sym} 3230 -480 0 0 {name=l156 lab=vcasp}
C {lab_pin.sym} 3270 -450 0 1 {name=l157 lab=ib_cmpu,ib_cmpl,ib_off}
C {lab_pin.sym} 3270 -480 0 1 {name=l158 lab=vdda}
T {cascode, pin up to 0.7 V} 3210 -435 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -300 0 0 {name=MNDC[1:0] l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -330 0 1 {name=l159 lab=idac_u,idac_l}
C {lab_pin.sym} 3480 -300 0 0 {name=l160 lab=vcasd}
C {lab_pin.sym} 3520 -270 0 1 {name=l161 lab=dacu_src,dacl_src}
C {lab_pin.sym} 3520 -300 0 1 {name=l162 lab=vssa}
T {cascode, holds MND at the VDS of MNR} 3460 -255 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -180 0 0 {name=MND[7:0] l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -210 0 1 {name=l163 lab=dacu_sw,dacu_sw,dacu_sw,dacu_sw,dacl_sw,dacl_sw,dacl_sw,dacl_sw}
C {lab_pin.sym} 3480 -180 0 0 {name=l164 lab=iref}
C {lab_pin.sym} 3520 -150 0 1 {name=l165 lab=vssa}
C {lab_pin.sym} 3520 -180 0 1 {name=l166 lab=vssa}
T {four units a DAC, 19 uA} 3460 -135 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 3750 -600 0 0 {name=MINVP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3770 -630 0 1 {name=l167 lab=vdda}
C {lab_pin.sym} 3730 -600 0 0 {name=l168 lab=bias_en}
C {lab_pin.sym} 3770 -570 0 1 {name=l169 lab=bias_en_b}
C {lab_pin.sym} 3770 -600 0 1 {name=l170 lab=vdda}
T {minimum length inverter} 3710 -555 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 3750 -300 0 0 {name=MINVN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3770 -330 0 1 {name=l171 lab=bias_en_b}
C {lab_pin.sym} 3730 -300 0 0 {name=l172 lab=bias_en}
C {lab_pin.sym} 3770 -270 0 1 {name=l173 lab=inv_stack}
C {lab_pin.sym} 3770 -300 0 1 {name=l174 lab=vssa}
T {stacked, two off in power-down} 3710 -255 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 3750 -180 0 0 {name=MINVN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3770 -210 0 1 {name=l175 lab=inv_stack}
C {lab_pin.sym} 3730 -180 0 0 {name=l176 lab=bias_en}
C {lab_pin.sym} 3770 -150 0 1 {name=l177 lab=vssa}
C {lab_pin.sym} 3770 -180 0 1 {name=l178 lab=vssa}
T {same as MINVN1} 3710 -135 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -600 0 0 {name=MCP[2:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 -630 0 1 {name=l179 lab=vdda}
C {lab_pin.sym} 3980 -600 0 0 {name=l180 lab=bias_en}
C {lab_pin.sym} 4020 -570 0 1 {name=l181 lab=vcasp,ref_p,core_p}
C {lab_pin.sym} 4020 -600 0 1 {name=l182 lab=vdda}
T {clamps to vdda, minimum size} 3960 -555 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 4000 -180 0 0 {name=MCN[5:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 -210 0 1 {name=l183 lab=start,vcasd,vcasn,tia_ref,core_n,iref}
C {lab_pin.sym} 3980 -180 0 0 {name=l184 lab=bias_en_b}
C {lab_pin.sym} 4020 -150 0 1 {name=l185 lab=vssa}
C {lab_pin.sym} 4020 -180 0 1 {name=l186 lab=vssa}
T {clamps to vssa, iref shunt 20 mV} 3960 -135 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 4250 -600 0 0 {name=C1 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 4250 -630 0 1 {name=l187 lab=core_p}
C {lab_pin.sym} 4250 -570 0 1 {name=l188 lab=vssa}
T {core_p across the outputs} 4290 -580 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 4250 -480 0 0 {name=C2 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 4250 -510 0 1 {name=l189 lab=vcasp}
C {lab_pin.sym} 4250 -450 0 1 {name=l190 lab=vssa}
T {vcasp across the cell} 4290 -460 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 4250 -360 0 0 {name=C3 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 4250 -390 0 1 {name=l191 lab=ref_p}
C {lab_pin.sym} 4250 -330 0 1 {name=l192 lab=vssa}
T {ref_p to the iref outputs} 4290 -340 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 4250 -240 0 0 {name=C4 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 4250 -270 0 1 {name=l193 lab=iref}
C {lab_pin.sym} 4250 -210 0 1 {name=l194 lab=vssa}
T {iref from the pad} 4290 -220 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 4250 -120 0 0 {name=C5 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 4250 -150 0 1 {name=l195 lab=vcasn}
C {lab_pin.sym} 4250 -90 0 1 {name=l196 lab=vssa}
T {vcasn across the sinks} 4290 -100 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 4250 0 0 0 {name=C6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 4250 -30 0 1 {name=l197 lab=vcasd}
C {lab_pin.sym} 4250 30 0 1 {name=l198 lab=vssa}
T {vcasd to the DAC sinks} 4290 20 0 0 0.2 0.2 {}

T {-- Fast charge ------------------------------------------------------------} 4700 -720 0 0 0.3 0.3 {}
T {boost_b is low for about 10 ns after bias_en rises (13 ns at ss).
MFI1 and MFI2 then push about 50 uA into the iref diode, so every
mirror fed from iref slews at several times its own current. MNDS
holds the DAC sinks off meanwhile, because a DAC string driven with
that overshoot undershoots its common mode by 100 mV.} 4700 -100 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 4700 -600 0 0 {name=RB w=0.5e-6 l=115e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4700 -630 0 1 {name=l301 lab=bias_en}
C {lab_pin.sym} 4700 -570 0 1 {name=l302 lab=delay}
T {60 kOhm, with CB sets the pulse} 4660 -555 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 4700 -420 0 0 {name=CB model=cap_cmim w=11u l=11u m=1 spiceprefix=X}
C {lab_pin.sym} 4700 -450 0 1 {name=l303 lab=delay}
C {lab_pin.sym} 4700 -390 0 1 {name=l304 lab=vssa}
T {180 fF} 4660 -375 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 4950 -600 0 0 {name=MDIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4970 -630 0 1 {name=l305 lab=vdda}
C {lab_pin.sym} 4930 -600 0 0 {name=l306 lab=delay}
C {lab_pin.sym} 4970 -570 0 1 {name=l307 lab=delay_b}
C {lab_pin.sym} 4970 -600 0 1 {name=l308 lab=vdda}
T {delay inverter} 4910 -555 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 4950 -300 0 0 {name=MDIN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4970 -330 0 1 {name=l309 lab=delay_b}
C {lab_pin.sym} 4930 -300 0 0 {name=l310 lab=delay}
C {lab_pin.sym} 4970 -270 0 1 {name=l311 lab=delay_stack}
C {lab_pin.sym} 4970 -300 0 1 {name=l312 lab=vssa}
T {stacked, two off in power-down} 4910 -255 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 4950 -180 0 0 {name=MDIN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4970 -210 0 1 {name=l313 lab=delay_stack}
C {lab_pin.sym} 4930 -180 0 0 {name=l314 lab=delay}
C {lab_pin.sym} 4970 -150 0 1 {name=l315 lab=vssa}
C {lab_pin.sym} 4970 -180 0 1 {name=l316 lab=vssa}
T {same as MDIN1} 4910 -135 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 5200 -600 0 0 {name=MBP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 -630 0 1 {name=l317 lab=vdda}
C {lab_pin.sym} 5180 -600 0 0 {name=l318 lab=bias_en}
C {lab_pin.sym} 5220 -570 0 1 {name=l319 lab=boost_b}
C {lab_pin.sym} 5220 -600 0 1 {name=l320 lab=vdda}
T {NAND of bias_en and delay_b} 5160 -555 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 5450 -600 0 0 {name=MBP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5470 -630 0 1 {name=l321 lab=vdda}
C {lab_pin.sym} 5430 -600 0 0 {name=l322 lab=delay_b}
C {lab_pin.sym} 5470 -570 0 1 {name=l323 lab=boost_b}
C {lab_pin.sym} 5470 -600 0 1 {name=l324 lab=vdda}
T {same as MBP1} 5410 -555 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 5200 -420 0 0 {name=MBN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 -450 0 1 {name=l325 lab=boost_b}
C {lab_pin.sym} 5180 -420 0 0 {name=l326 lab=delay_b}
C {lab_pin.sym} 5220 -390 0 1 {name=l327 lab=boost_n1}
C {lab_pin.sym} 5220 -420 0 1 {name=l328 lab=vssa}
T {minimum length} 5160 -375 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 5200 -300 0 0 {name=MBN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 -330 0 1 {name=l329 lab=boost_n1}
C {lab_pin.sym} 5180 -300 0 0 {name=l330 lab=bias_en}
C {lab_pin.sym} 5220 -270 0 1 {name=l331 lab=boost_n2}
C {lab_pin.sym} 5220 -300 0 1 {name=l332 lab=vssa}
T {bias_en twice, two off in power-down} 5160 -255 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 5200 -180 0 0 {name=MBN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 -210 0 1 {name=l333 lab=boost_n2}
C {lab_pin.sym} 5180 -180 0 0 {name=l334 lab=bias_en}
C {lab_pin.sym} 5220 -150 0 1 {name=l335 lab=vssa}
C {lab_pin.sym} 5220 -180 0 1 {name=l336 lab=vssa}
T {same as MBN2} 5160 -135 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 5700 -600 0 0 {name=MFI1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5720 -630 0 1 {name=l337 lab=vdda}
C {lab_pin.sym} 5680 -600 0 0 {name=l338 lab=boost_b}
C {lab_pin.sym} 5720 -570 0 1 {name=l339 lab=fast_stack}
C {lab_pin.sym} 5720 -600 0 1 {name=l340 lab=vdda}
T {about 50 uA into iref while boost_b is low} 5660 -555 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 5700 -480 0 0 {name=MFI2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5720 -510 0 1 {name=l341 lab=fast_stack}
C {lab_pin.sym} 5680 -480 0 0 {name=l342 lab=bias_en_b}
C {lab_pin.sym} 5720 -450 0 1 {name=l343 lab=iref}
C {lab_pin.sym} 5720 -480 0 1 {name=l344 lab=vdda}
T {second off device in power-down} 5660 -435 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 5950 -300 0 0 {name=MNDS[1:0] l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5970 -330 0 1 {name=l345 lab=dacu_src,dacl_src}
C {lab_pin.sym} 5930 -300 0 0 {name=l346 lab=boost_b}
C {lab_pin.sym} 5970 -270 0 1 {name=l347 lab=dacu_sw,dacl_sw}
C {lab_pin.sym} 5970 -300 0 1 {name=l348 lab=vssa}
T {DAC sinks off during the boost, 5 mV drop} 5910 -255 0 0 0.2 0.2 {}

T {-- String hold ----------------------------------} 6200 -720 0 0 0.3 0.3 {}
T {In power-down each DAC string carries a trickle to vssa, so its
taps do not all sit at vdda. Without it the operating point of the
whole macro at ss_cold failed more often from power-down. The hold
devices have their own inverter, because their gates would slow
bias_en_b.} 6200 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 6200 -600 0 0 {name=MHP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6220 -630 0 1 {name=l349 lab=vdda}
C {lab_pin.sym} 6180 -600 0 0 {name=l350 lab=bias_en}
C {lab_pin.sym} 6220 -570 0 1 {name=l351 lab=hold_en}
C {lab_pin.sym} 6220 -600 0 1 {name=l352 lab=vdda}
T {minimum size, static load} 6160 -555 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 6200 -300 0 0 {name=MHN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6220 -330 0 1 {name=l353 lab=hold_en}
C {lab_pin.sym} 6180 -300 0 0 {name=l354 lab=bias_en}
C {lab_pin.sym} 6220 -270 0 1 {name=l355 lab=vssa}
C {lab_pin.sym} 6220 -300 0 1 {name=l356 lab=vssa}
T {single device, a stack midpoint would float} 6160 -255 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 6200 -180 0 0 {name=MNDH[1:0] l=80u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6220 -210 0 1 {name=l357 lab=idac_u,idac_l}
C {lab_pin.sym} 6180 -180 0 0 {name=l358 lab=hold_en}
C {lab_pin.sym} 6220 -150 0 1 {name=l359 lab=vssa}
C {lab_pin.sym} 6220 -180 0 1 {name=l360 lab=vssa}
T {long and narrow, a trickle that varies little over corners} 6160 -135 0 0 0.2 0.2 {}
