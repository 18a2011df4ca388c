v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bomlix_rx.sch  Lidar receiver macro, one channel} -900 -500 0 0 0.5 0.5 {}
T {Comparators reach the stop gates through delay cells, so the mask latch settles before a pulse can pass.
The latch opens only while both comparators and their delayed copies rest, or once the pd timeout has run out.
amp_en and bias_en fall after ready through delay cells, so power-down completes without a clock.} -900 -440 0 0 0.3 0.3 {}

T {Analog chain} -900 -280 0 0 0.4 0.4 {}
C {rx_core.sym} 0 0 0 0 {name=xcore}
C {lab_pin.sym} -100 -120 0 0 {name=l1 lab=inp}
C {lab_pin.sym} -100 -100 0 0 {name=l2 lab=inn}
C {lab_pin.sym} -100 -80 0 0 {name=l3 lab=inp}
C {lab_pin.sym} -100 -60 0 0 {name=l4 lab=inn}
C {lab_pin.sym} 100 -120 2 0 {name=l5 lab=vop}
C {lab_pin.sym} 100 -100 2 0 {name=l6 lab=von}
C {lab_pin.sym} 100 -80 2 0 {name=l7 lab=vop}
C {lab_pin.sym} 100 -60 2 0 {name=l8 lab=von}
C {lab_pin.sym} -100 -20 0 0 {name=l9 lab=ib_tia}
C {lab_pin.sym} -100 0 0 0 {name=l10 lab=ib_pa1}
C {lab_pin.sym} -100 20 0 0 {name=l11 lab=ib_pa2}
C {lab_pin.sym} -100 40 0 0 {name=l12 lab=ib_off}
C {lab_pin.sym} -100 80 0 0 {name=l13 lab=amp_en}
C {lab_pin.sym} -100 100 0 0 {name=l14 lab=acquire}
C {lab_pin.sym} 0 -160 0 0 {name=l15 lab=vdda}
C {lab_pin.sym} 0 160 0 0 {name=l16 lab=vssa}
T {feedback and sense nodes
joined here} -80 180 0 0 0.2 0.2 {}

C {rx_bias.sym} -700 0 0 0 {name=xbias}
C {lab_pin.sym} -820 -100 0 0 {name=l17 lab=iref}
C {lab_pin.sym} -820 -80 0 0 {name=l18 lab=bias_en}
C {lab_pin.sym} -580 -100 2 0 {name=l19 lab=ib_tia}
C {lab_pin.sym} -580 -80 2 0 {name=l20 lab=ib_pa1}
C {lab_pin.sym} -580 -60 2 0 {name=l21 lab=ib_pa2}
C {lab_pin.sym} -580 -40 2 0 {name=l22 lab=ib_off}
C {lab_pin.sym} -580 -20 2 0 {name=l23 lab=ib_cmpl}
C {lab_pin.sym} -580 0 2 0 {name=l24 lab=ib_cmpu}
C {lab_pin.sym} -580 20 2 0 {name=l25 lab=idac_l}
C {lab_pin.sym} -580 40 2 0 {name=l26 lab=idac_u}
C {lab_pin.sym} -820 80 0 0 {name=l27 lab=vdda}
C {lab_pin.sym} -820 100 0 0 {name=l28 lab=vssa}

T {Thresholds and comparators} 580 -280 0 0 0.4 0.4 {}
C {rx_comparator.sym} 1200 0 0 0 {name=xcmpl}
C {lab_pin.sym} 1080 -100 0 0 {name=l29 lab=vop}
C {lab_pin.sym} 1080 -70 0 0 {name=l30 lab=von}
C {lab_pin.sym} 1080 -30 0 0 {name=l31 lab=thlp}
C {lab_pin.sym} 1080 0 0 0 {name=l32 lab=thln}
C {lab_pin.sym} 1320 0 2 0 {name=l33 lab=compl}
C {lab_pin.sym} 1080 60 0 0 {name=l34 lab=ib_cmpl}
C {lab_pin.sym} 1080 90 0 0 {name=l35 lab=amp_en}
C {lab_pin.sym} 1160 -150 0 0 {name=l36 lab=vdda}
C {lab_pin.sym} 1160 150 0 0 {name=l37 lab=vssa}
C {lab_pin.sym} 1240 -150 2 0 {name=l38 lab=vddd}
C {lab_pin.sym} 1240 150 2 0 {name=l39 lab=vssd}
T {comp L: stop1 and stop2} 1100 180 0 0 0.2 0.2 {}
C {rx_comparator.sym} 1200 600 0 0 {name=xcmpu}
C {lab_pin.sym} 1080 500 0 0 {name=l40 lab=vop}
C {lab_pin.sym} 1080 530 0 0 {name=l41 lab=von}
C {lab_pin.sym} 1080 570 0 0 {name=l42 lab=thup}
C {lab_pin.sym} 1080 600 0 0 {name=l43 lab=thun}
C {lab_pin.sym} 1320 600 2 0 {name=l44 lab=compu}
C {lab_pin.sym} 1080 660 0 0 {name=l45 lab=ib_cmpu}
C {lab_pin.sym} 1080 690 0 0 {name=l46 lab=amp_en}
C {lab_pin.sym} 1160 450 0 0 {name=l47 lab=vdda}
C {lab_pin.sym} 1160 750 0 0 {name=l48 lab=vssa}
C {lab_pin.sym} 1240 450 2 0 {name=l49 lab=vddd}
C {lab_pin.sym} 1240 750 2 0 {name=l50 lab=vssd}
T {comp U: stop3} 1100 780 0 0 0.2 0.2 {}
C {rx_dac.sym} 700 600 0 0 {name=xdacl}
C {lab_pin.sym} 580 560 0 0 {name=l51 lab=thl[5:0]}
C {lab_pin.sym} 820 580 2 0 {name=l52 lab=thlp}
C {lab_pin.sym} 820 620 2 0 {name=l53 lab=thln}
C {lab_pin.sym} 580 640 0 0 {name=l54 lab=idac_l}
C {lab_pin.sym} 700 500 0 0 {name=l55 lab=vdda}
C {lab_pin.sym} 700 700 0 0 {name=l56 lab=vssa}
C {rx_dac.sym} 700 1000 0 0 {name=xdacu}
C {lab_pin.sym} 580 960 0 0 {name=l57 lab=thu[5:0]}
C {lab_pin.sym} 820 980 2 0 {name=l58 lab=thup}
C {lab_pin.sym} 820 1020 2 0 {name=l59 lab=thun}
C {lab_pin.sym} 580 1040 0 0 {name=l60 lab=idac_u}
C {lab_pin.sym} 700 900 0 0 {name=l61 lab=vdda}
C {lab_pin.sym} 700 1100 0 0 {name=l62 lab=vssa}

T {Sequencer} -900 380 0 0 0.4 0.4 {}
C {rx_sequencer.sym} -700 600 0 0 {name=xseq}
C {lab_pin.sym} -800 500 0 0 {name=l63 lab=clk}
C {lab_pin.sym} -800 520 0 0 {name=l64 lab=pd}
C {lab_pin.sym} -800 540 0 0 {name=l65 lab=compl}
C {lab_pin.sym} -800 580 0 0 {name=l66 lab=bias_cycles[3:0]}
C {lab_pin.sym} -800 600 0 0 {name=l67 lab=amp_cycles[4:0]}
C {lab_pin.sym} -600 500 2 0 {name=l68 lab=bias_req}
C {lab_pin.sym} -600 520 2 0 {name=l69 lab=amp_req}
C {lab_pin.sym} -600 540 2 0 {name=l70 lab=acquire}
C {lab_pin.sym} -600 560 2 0 {name=l71 lab=unmask_req}
C {lab_pin.sym} -700 460 0 0 {name=l72 lab=vddd}
C {lab_pin.sym} -700 740 0 0 {name=l73 lab=vssd}

T {Mask latch and stop gates} -200 1200 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 0 1400 0 0 {name=xdlyl VDD=vddd VSS=vssd prefix=sg13g2_}
C {lab_pin.sym} -40 1400 0 0 {name=l74 lab=compl}
C {lab_pin.sym} 40 1400 2 0 {name=l75 lab=compl_d}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 0 1600 0 0 {name=xdlyu VDD=vddd VSS=vssd prefix=sg13g2_}
C {lab_pin.sym} -40 1600 0 0 {name=l76 lab=compu}
C {lab_pin.sym} 40 1600 2 0 {name=l77 lab=compu_d}
T {longer than the latch's
closing and data delays} -60 1640 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor4_1.sym} 300 1500 0 0 {name=xrest VDD=vddd VSS=vssd prefix=sg13g2_}
C {lab_pin.sym} 240 1440 0 0 {name=l78 lab=compl}
C {lab_pin.sym} 240 1480 0 0 {name=l79 lab=compu}
C {lab_pin.sym} 240 1520 0 0 {name=l80 lab=compl_d}
C {lab_pin.sym} 240 1560 0 0 {name=l81 lab=compu_d}
C {lab_pin.sym} 360 1500 2 0 {name=l82 lab=rest}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 600 1500 0 0 {name=xgate VDD=vddd VSS=vssd prefix=sg13g2_}
C {lab_pin.sym} 540 1480 0 0 {name=l83 lab=rest}
C {lab_pin.sym} 540 1520 0 0 {name=l84 lab=pd_late}
C {lab_pin.sym} 660 1500 2 0 {name=l85 lab=mask_gate}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 900 1500 0 0 {name=xmask VDD=vddd VSS=vssd prefix=sg13g2_}
C {lab_pin.sym} 810 1480 0 0 {name=l86 lab=mask_gate}
C {lab_pin.sym} 810 1520 0 0 {name=l87 lab=unmask_req}
C {lab_pin.sym} 990 1480 2 0 {name=l88 lab=unmasked}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1300 1300 0 0 {name=xs1 VDD=vddd VSS=vssd prefix=sg13g2_}
C {lab_pin.sym} 1240 1280 0 0 {name=l89 lab=compl_d}
C {lab_pin.sym} 1240 1320 0 0 {name=l90 lab=unmasked}
C {lab_pin.sym} 1360 1300 2 0 {name=l91 lab=s1}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1300 1500 0 0 {name=xs2 VDD=vddd VSS=vssd prefix=sg13g2_}
C {lab_pin.sym} 1240 1480 0 0 {name=l92 lab=compl_d}
C {lab_pin.sym} 1240 1520 0 0 {name=l93 lab=unmasked}
C {lab_pin.sym} 1360 1500 2 0 {name=l94 lab=s2}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1300 1700 0 0 {name=xs3 VDD=vddd VSS=vssd prefix=sg13g2_}
C {lab_pin.sym} 1240 1680 0 0 {name=l95 lab=compu_d}
C {lab_pin.sym} 1240 1720 0 0 {name=l96 lab=unmasked}
C {lab_pin.sym} 1360 1700 2 0 {name=l97 lab=s3}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 1600 1300 0 0 {name=xb1 VDD=vddd VSS=vssd prefix=sg13g2_}
C {lab_pin.sym} 1560 1300 0 0 {name=l98 lab=s1}
C {lab_pin.sym} 1640 1300 2 0 {name=l99 lab=stop1}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 1600 1500 0 0 {name=xb2 VDD=vddd VSS=vssd prefix=sg13g2_}
C {lab_pin.sym} 1560 1500 0 0 {name=l100 lab=s2}
C {lab_pin.sym} 1640 1500 2 0 {name=l101 lab=stop2}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 1600 1700 0 0 {name=xb3 VDD=vddd VSS=vssd prefix=sg13g2_}
C {lab_pin.sym} 1560 1700 0 0 {name=l102 lab=s3}
C {lab_pin.sym} 1640 1700 2 0 {name=l103 lab=stop3}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 1600 1900 0 0 {name=xbr VDD=vddd VSS=vssd prefix=sg13g2_}
C {lab_pin.sym} 1560 1900 0 0 {name=l104 lab=unmasked}
C {lab_pin.sym} 1640 1900 2 0 {name=l105 lab=ready}

T {Enables fall after ready} -200 2000 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 0 2100 0 0 {name=xdr VDD=vddd VSS=vssd prefix=sg13g2_}
C {lab_pin.sym} -40 2100 0 0 {name=l106 lab=unmasked}
C {lab_pin.sym} 40 2100 2 0 {name=l107 lab=unmasked_d}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 300 2100 0 0 {name=xae VDD=vddd VSS=vssd prefix=sg13g2_}
C {lab_pin.sym} 240 2080 0 0 {name=l108 lab=amp_req}
C {lab_pin.sym} 240 2120 0 0 {name=l109 lab=unmasked_d}
C {lab_pin.sym} 360 2100 2 0 {name=l110 lab=amp_en}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 600 2100 0 0 {name=xda VDD=vddd VSS=vssd prefix=sg13g2_}
C {lab_pin.sym} 560 2100 0 0 {name=l111 lab=amp_en}
C {lab_pin.sym} 640 2100 2 0 {name=l112 lab=amp_en_d}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 900 2100 0 0 {name=xbe VDD=vddd VSS=vssd prefix=sg13g2_}
C {lab_pin.sym} 840 2080 0 0 {name=l113 lab=bias_req}
C {lab_pin.sym} 840 2120 0 0 {name=l114 lab=amp_en_d}
C {lab_pin.sym} 960 2100 2 0 {name=l115 lab=bias_en}

T {Power-down timeout, no clock needed} -200 2300 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 0 2400 0 0 {name=xpdb VDD=vddd VSS=vssd prefix=sg13g2_}
C {lab_pin.sym} -40 2400 0 0 {name=l116 lab=pd}
C {lab_pin.sym} 40 2400 2 0 {name=l117 lab=pd_buf}
C {sg13g2_pr/rppd.sym} 300 2400 0 0 {name=RPD w=0.5u l=39u model=rppd body=vssa spiceprefix=X b=4 m=1}
C {lab_pin.sym} 300 2370 0 0 {name=l118 lab=pd_buf}
C {lab_pin.sym} 300 2430 0 0 {name=l119 lab=pd_rc}
T {100 kOhm in five legs} 240 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 2400 0 0 {name=CPD model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 500 2370 0 0 {name=l120 lab=pd_rc}
C {lab_pin.sym} 500 2430 0 0 {name=l121 lab=vssd}
T {1 pF, 70 ns timeout, longer
than the widest stop pulse} 440 2450 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 800 2400 0 0 {name=xpdl VDD=vddd VSS=vssd prefix=sg13g2_}
C {lab_pin.sym} 760 2400 0 0 {name=l122 lab=pd_rc}
C {lab_pin.sym} 840 2400 2 0 {name=l123 lab=pd_late}

T {Decoupling and wire loads} 1100 2300 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 1200 2400 0 0 {name=CDA model=cap_cmim w=25.8u l=25.8u m=20 spiceprefix=X}
C {lab_pin.sym} 1200 2370 0 0 {name=l124 lab=vdda}
C {lab_pin.sym} 1200 2430 0 0 {name=l125 lab=vssa}
T {20 pF analog} 1140 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 2400 0 0 {name=CDD model=cap_cmim w=25.8u l=25.8u m=10 spiceprefix=X}
C {lab_pin.sym} 1400 2370 0 0 {name=l126 lab=vddd}
C {lab_pin.sym} 1400 2430 0 0 {name=l127 lab=vssd}
T {10 pF digital} 1340 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 2400 0 0 {name=CW1 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1700 2370 0 0 {name=l128 lab=ib_tia}
C {lab_pin.sym} 1700 2430 0 0 {name=l129 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1850 2400 0 0 {name=CW2 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1850 2370 0 0 {name=l130 lab=ib_pa1}
C {lab_pin.sym} 1850 2430 0 0 {name=l131 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2000 2400 0 0 {name=CW3 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2000 2370 0 0 {name=l132 lab=ib_pa2}
C {lab_pin.sym} 2000 2430 0 0 {name=l133 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2150 2400 0 0 {name=CW4 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2150 2370 0 0 {name=l134 lab=ib_off}
C {lab_pin.sym} 2150 2430 0 0 {name=l135 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2300 2400 0 0 {name=CW5 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2300 2370 0 0 {name=l136 lab=ib_cmpl}
C {lab_pin.sym} 2300 2430 0 0 {name=l137 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2450 2400 0 0 {name=CW6 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2450 2370 0 0 {name=l138 lab=ib_cmpu}
C {lab_pin.sym} 2450 2430 0 0 {name=l139 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2600 2400 0 0 {name=CW7 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2600 2370 0 0 {name=l140 lab=idac_l}
C {lab_pin.sym} 2600 2430 0 0 {name=l141 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2750 2400 0 0 {name=CW8 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2750 2370 0 0 {name=l142 lab=idac_u}
C {lab_pin.sym} 2750 2430 0 0 {name=l143 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2900 2400 0 0 {name=CW9 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2900 2370 0 0 {name=l144 lab=compl}
C {lab_pin.sym} 2900 2430 0 0 {name=l145 lab=vssd}
C {sg13g2_pr/cap_cpara.sym} 3050 2400 0 0 {name=CW10 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3050 2370 0 0 {name=l146 lab=compu}
C {lab_pin.sym} 3050 2430 0 0 {name=l147 lab=vssd}
C {sg13g2_pr/cap_cpara.sym} 3200 2400 0 0 {name=CW11 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 3200 2370 0 0 {name=l148 lab=unmasked}
C {lab_pin.sym} 3200 2430 0 0 {name=l149 lab=vssd}
C {sg13g2_pr/cap_cpara.sym} 3350 2400 0 0 {name=CW12 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3350 2370 0 0 {name=l150 lab=thlp}
C {lab_pin.sym} 3350 2430 0 0 {name=l151 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 3500 2400 0 0 {name=CW13 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3500 2370 0 0 {name=l152 lab=thln}
C {lab_pin.sym} 3500 2430 0 0 {name=l153 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 3650 2400 0 0 {name=CW14 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3650 2370 0 0 {name=l154 lab=thup}
C {lab_pin.sym} 3650 2430 0 0 {name=l155 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 3800 2400 0 0 {name=CW15 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3800 2370 0 0 {name=l156 lab=thun}
C {lab_pin.sym} 3800 2430 0 0 {name=l157 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 3950 2400 0 0 {name=CW16 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 3950 2370 0 0 {name=l158 lab=vop}
C {lab_pin.sym} 3950 2430 0 0 {name=l159 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 4100 2400 0 0 {name=CW17 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 4100 2370 0 0 {name=l160 lab=von}
C {lab_pin.sym} 4100 2430 0 0 {name=l161 lab=vssa}
T {bias lines, comparator outputs, threshold lines, chain output} 1640 2450 0 0 0.2 0.2 {}

C {iopin.sym} -900 -200 0 0 {name=p1 lab=inp}
C {iopin.sym} -900 -180 0 0 {name=p2 lab=inn}
C {iopin.sym} -900 -160 0 0 {name=p3 lab=iref}
C {ipin.sym} -900 -140 0 0 {name=p4 lab=pd}
C {ipin.sym} -900 -120 0 0 {name=p5 lab=clk}
C {ipin.sym} -900 -100 0 0 {name=p6 lab=thl[5:0]}
C {ipin.sym} -900 -80 0 0 {name=p7 lab=thu[5:0]}
C {ipin.sym} -900 -60 0 0 {name=p8 lab=bias_cycles[3:0]}
C {ipin.sym} -900 -40 0 0 {name=p9 lab=amp_cycles[4:0]}
C {opin.sym} -800 -200 0 0 {name=p10 lab=stop1}
C {opin.sym} -800 -180 0 0 {name=p11 lab=stop2}
C {opin.sym} -800 -160 0 0 {name=p12 lab=stop3}
C {opin.sym} -800 -140 0 0 {name=p13 lab=ready}
C {iopin.sym} -900 -20 0 0 {name=p14 lab=vdda}
C {iopin.sym} -900 0 0 0 {name=p15 lab=vssa}
C {iopin.sym} -900 20 0 0 {name=p16 lab=vddd}
C {iopin.sym} -900 40 0 0 {name=p17 lab=vssd}
