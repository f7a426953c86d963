v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1000 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -960 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -920 0 0 {name=p3 lab=en}
C {opin.sym} -400 -880 0 0 {name=p4 lab=ibc}
C {opin.sym} -400 -840 0 0 {name=p5 lab=ibt}
C {opin.sym} -400 -800 0 0 {name=p6 lab=ib_cp}
C {opin.sym} -400 -760 0 0 {name=p7 lab=ib_fbdiv}
C {opin.sym} -400 -720 0 0 {name=p8 lab=ib_cmlbuf}
C {opin.sym} -400 -680 0 0 {name=p9 lab=ib_mux}
C {opin.sym} -400 -640 0 0 {name=p10 lab=ib_outbuf}
C {opin.sym} -400 -600 0 0 {name=p11 lab=ib_odiv2}
C {opin.sym} -400 -560 0 0 {name=p12 lab=ib_odiv4}
C {opin.sym} -400 -520 0 0 {name=p13 lab=vpre_lo}
C {opin.sym} -400 -480 0 0 {name=p14 lab=vpre_mid}
C {opin.sym} -400 -440 0 0 {name=p15 lab=vpre_hi}
T {enable inverter} 0 -1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1000 0 0 {name=MEN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -970 0 0 {name=l1 lab=enb}
C {lab_pin.sym} -20 -1000 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -1030 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -1000 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -1000 0 0 {name=MEN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -1030 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 240 -1000 0 0 {name=l6 lab=en}
C {lab_pin.sym} 280 -970 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 280 -1000 0 0 {name=l8 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 520 -1000 0 0 {name=CEN1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 520 -1030 0 0 {name=l9 lab=enb}
C {lab_pin.sym} 520 -970 0 0 {name=l10 lab=vss}
T {constant-gm core, 20 uA a branch, M2 is four times M1} 0 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -680 0 0 {name=MCO1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -710 0 0 {name=l11 lab=core_n}
C {lab_pin.sym} -20 -680 0 0 {name=l12 lab=core_n}
C {lab_pin.sym} 20 -650 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 20 -680 0 0 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -680 0 0 {name=MCO2 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -710 0 0 {name=l15 lab=core_p}
C {lab_pin.sym} 240 -680 0 0 {name=l16 lab=core_n}
C {lab_pin.sym} 280 -650 0 0 {name=l17 lab=core_s}
C {lab_pin.sym} 280 -680 0 0 {name=l18 lab=vss}
C {sg13g2_pr/rppd.sym} 520 -680 0 0 {name=RCO1 w=1u l=18u model=rppd body=vss spiceprefix=X b=0 m=1}
T {about 4.7 kOhm for 20 uA} 500 -638 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 -710 0 0 {name=l19 lab=core_s}
C {lab_pin.sym} 520 -650 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -680 0 0 {name=MCO3 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -650 0 0 {name=l21 lab=core_p}
C {lab_pin.sym} 760 -680 0 0 {name=l22 lab=core_p}
C {lab_pin.sym} 800 -710 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 800 -680 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -680 0 0 {name=MCO4 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -650 0 0 {name=l25 lab=core_n}
C {lab_pin.sym} 1020 -680 0 0 {name=l26 lab=core_p}
C {lab_pin.sym} 1060 -710 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1060 -680 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 1300 -680 0 0 {name=CCO1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1300 -710 0 0 {name=l29 lab=core_n}
C {lab_pin.sym} 1300 -650 0 0 {name=l30 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 -480 0 0 {name=CCO2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 -510 0 0 {name=l31 lab=core_p}
C {lab_pin.sym} 0 -450 0 0 {name=l32 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 260 -480 0 0 {name=CCO3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 260 -510 0 0 {name=l33 lab=core_s}
C {lab_pin.sym} 260 -450 0 0 {name=l34 lab=vss}
T {start-up, the weak pull-up turns MSU3 on until core_n rises} 0 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=MSU1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {about 1 uA, loses to MSU2 once the core runs} -20 -118 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -130 0 0 {name=l35 lab=startup}
C {lab_pin.sym} -20 -160 0 0 {name=l36 lab=enb}
C {lab_pin.sym} 20 -190 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 20 -160 0 0 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -160 0 0 {name=MSU2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -190 0 0 {name=l39 lab=startup}
C {lab_pin.sym} 240 -160 0 0 {name=l40 lab=core_n}
C {lab_pin.sym} 280 -130 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 280 -160 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -160 0 0 {name=MSU3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -190 0 0 {name=l43 lab=core_p}
C {lab_pin.sym} 500 -160 0 0 {name=l44 lab=startup}
C {lab_pin.sym} 540 -130 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 540 -160 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -160 0 0 {name=MSU4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -190 0 0 {name=l47 lab=startup}
C {lab_pin.sym} 760 -160 0 0 {name=l48 lab=enb}
C {lab_pin.sym} 800 -130 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 800 -160 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -160 0 0 {name=MSU5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -130 0 0 {name=l51 lab=core_p}
C {lab_pin.sym} 1020 -160 0 0 {name=l52 lab=en}
C {lab_pin.sym} 1060 -190 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1060 -160 0 0 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -160 0 0 {name=MSU6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -190 0 0 {name=l55 lab=core_n}
C {lab_pin.sym} 1280 -160 0 0 {name=l56 lab=enb}
C {lab_pin.sym} 1320 -130 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 1320 -160 0 0 {name=l58 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 40 0 0 {name=CSU1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 10 0 0 {name=l59 lab=startup}
C {lab_pin.sym} 0 70 0 0 {name=l60 lab=vss}
T {reference current, the core diode voltage across RREF, nearly flat over the corners because Vgs at this current and rppd move together} 0 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=MRF1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 0 {name=l61 lab=RF_tail}
C {lab_pin.sym} -20 360 0 0 {name=l62 lab=core_p}
C {lab_pin.sym} 20 330 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 20 360 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 360 0 0 {name=MRF2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS input pair, inputs near 0.4 V} 240 402 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 390 0 0 {name=l65 lab=RF_mirror}
C {lab_pin.sym} 240 360 0 0 {name=l66 lab=ref_node}
C {lab_pin.sym} 280 330 0 0 {name=l67 lab=RF_tail}
C {lab_pin.sym} 280 360 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 360 0 0 {name=MRF3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 390 0 0 {name=l69 lab=ref_gate}
C {lab_pin.sym} 500 360 0 0 {name=l70 lab=core_n}
C {lab_pin.sym} 540 330 0 0 {name=l71 lab=RF_tail}
C {lab_pin.sym} 540 360 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 360 0 0 {name=MRF4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 330 0 0 {name=l73 lab=RF_mirror}
C {lab_pin.sym} 760 360 0 0 {name=l74 lab=RF_mirror}
C {lab_pin.sym} 800 390 0 0 {name=l75 lab=RF_foot}
C {lab_pin.sym} 800 360 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 360 0 0 {name=MRF5 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 330 0 0 {name=l77 lab=ref_gate}
C {lab_pin.sym} 1020 360 0 0 {name=l78 lab=RF_mirror}
C {lab_pin.sym} 1060 390 0 0 {name=l79 lab=RF_foot}
C {lab_pin.sym} 1060 360 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 360 0 0 {name=MRF8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 330 0 0 {name=l81 lab=RF_foot}
C {lab_pin.sym} 1280 360 0 0 {name=l82 lab=en}
C {lab_pin.sym} 1320 390 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1320 360 0 0 {name=l84 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 560 0 0 {name=CRF9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 530 0 0 {name=l85 lab=RF_foot}
C {lab_pin.sym} 0 590 0 0 {name=l86 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 260 560 0 0 {name=CRF1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 260 530 0 0 {name=l87 lab=RF_tail}
C {lab_pin.sym} 260 590 0 0 {name=l88 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 520 560 0 0 {name=CRF2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 520 530 0 0 {name=l89 lab=RF_mirror}
C {lab_pin.sym} 520 590 0 0 {name=l90 lab=vss}
C {sg13g2_pr/rppd.sym} 780 560 0 0 {name=RREF w=1u l=130u model=rppd body=vss spiceprefix=X b=0 m=1}
T {about 34 kOhm, 12.5 uA at 0.41 V} 760 602 0 0 0.15 0.15 {}
C {lab_pin.sym} 780 530 0 0 {name=l91 lab=ref_node}
C {lab_pin.sym} 780 590 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 560 0 0 {name=MRF6 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 590 0 0 {name=l93 lab=ref_node}
C {lab_pin.sym} 1020 560 0 0 {name=l94 lab=ref_gate}
C {lab_pin.sym} 1060 530 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1060 560 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 560 0 0 {name=MRF7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 590 0 0 {name=l97 lab=ref_gate}
C {lab_pin.sym} 1280 560 0 0 {name=l98 lab=en}
C {lab_pin.sym} 1320 530 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 1320 560 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 760 0 0 {name=CRF3 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
T {1 pF, dominant pole of the reference loop} -20 802 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 730 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 0 790 0 0 {name=l102 lab=ref_gate}
C {sg13g2_pr/cap_cpara.sym} 260 760 0 0 {name=CRF4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 260 730 0 0 {name=l103 lab=ref_node}
C {lab_pin.sym} 260 790 0 0 {name=l104 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 520 760 0 0 {name=CRF5 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 520 730 0 0 {name=l105 lab=ref_gate}
C {lab_pin.sym} 520 790 0 0 {name=l106 lab=vss}
T {outputs, four times the 12.5 uA reference, L 2u to hold the current from 0.3 to 0.8 V} 0 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1080 0 0 {name=MOUT0 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1110 0 0 {name=l107 lab=ibc}
C {lab_pin.sym} -20 1080 0 0 {name=l108 lab=ref_gate}
C {lab_pin.sym} 20 1050 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 20 1080 0 0 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1080 0 0 {name=MOUT1 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1110 0 0 {name=l111 lab=ibt}
C {lab_pin.sym} 240 1080 0 0 {name=l112 lab=ref_gate}
C {lab_pin.sym} 280 1050 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 280 1080 0 0 {name=l114 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1080 0 0 {name=MOUT2 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1110 0 0 {name=l115 lab=ib_fbdiv}
C {lab_pin.sym} 500 1080 0 0 {name=l116 lab=ref_gate}
C {lab_pin.sym} 540 1050 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 540 1080 0 0 {name=l118 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1080 0 0 {name=MOUT3 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1110 0 0 {name=l119 lab=ib_cmlbuf}
C {lab_pin.sym} 760 1080 0 0 {name=l120 lab=ref_gate}
C {lab_pin.sym} 800 1050 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 800 1080 0 0 {name=l122 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1080 0 0 {name=MOUT4 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1110 0 0 {name=l123 lab=ib_mux}
C {lab_pin.sym} 1020 1080 0 0 {name=l124 lab=ref_gate}
C {lab_pin.sym} 1060 1050 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 1060 1080 0 0 {name=l126 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1080 0 0 {name=MOUT5 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1110 0 0 {name=l127 lab=ib_outbuf}
C {lab_pin.sym} 1280 1080 0 0 {name=l128 lab=ref_gate}
C {lab_pin.sym} 1320 1050 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 1320 1080 0 0 {name=l130 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1280 0 0 {name=MOUT6 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1310 0 0 {name=l131 lab=ib_odiv2}
C {lab_pin.sym} -20 1280 0 0 {name=l132 lab=ref_gate}
C {lab_pin.sym} 20 1250 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 20 1280 0 0 {name=l134 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1280 0 0 {name=MOUT7 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1310 0 0 {name=l135 lab=ib_odiv4}
C {lab_pin.sym} 240 1280 0 0 {name=l136 lab=ref_gate}
C {lab_pin.sym} 280 1250 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 280 1280 0 0 {name=l138 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 520 1280 0 0 {name=COUT0 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 520 1250 0 0 {name=l139 lab=ibc}
C {lab_pin.sym} 520 1310 0 0 {name=l140 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 780 1280 0 0 {name=COUT1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 780 1250 0 0 {name=l141 lab=ibt}
C {lab_pin.sym} 780 1310 0 0 {name=l142 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 1280 0 0 {name=COUT2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1040 1250 0 0 {name=l143 lab=ib_fbdiv}
C {lab_pin.sym} 1040 1310 0 0 {name=l144 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 1280 0 0 {name=COUT3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1300 1250 0 0 {name=l145 lab=ib_cmlbuf}
C {lab_pin.sym} 1300 1310 0 0 {name=l146 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1480 0 0 {name=COUT4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 1450 0 0 {name=l147 lab=ib_mux}
C {lab_pin.sym} 0 1510 0 0 {name=l148 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 260 1480 0 0 {name=COUT5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 260 1450 0 0 {name=l149 lab=ib_outbuf}
C {lab_pin.sym} 260 1510 0 0 {name=l150 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 520 1480 0 0 {name=COUT6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 520 1450 0 0 {name=l151 lab=ib_odiv2}
C {lab_pin.sym} 520 1510 0 0 {name=l152 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 780 1480 0 0 {name=COUT7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 780 1450 0 0 {name=l153 lab=ib_odiv4}
C {lab_pin.sym} 780 1510 0 0 {name=l154 lab=vss}
T {preset ladder, 10 uA, taps at 0.2917, 0.4792 and 0.6667 of vdd} 0 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=RLD1 w=0.5u l=77.8u model=rppd body=vss spiceprefix=X b=0 m=1}
T {one width, lengths in ratio for the taps} -20 1842 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 1770 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 0 1830 0 0 {name=l156 lab=vpre_hi}
C {sg13g2_pr/rppd.sym} 260 1800 0 0 {name=RLD2 w=0.5u l=43.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 1770 0 0 {name=l157 lab=vpre_hi}
C {lab_pin.sym} 260 1830 0 0 {name=l158 lab=vpre_mid}
C {sg13g2_pr/rppd.sym} 520 1800 0 0 {name=RLD3 w=0.5u l=43.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1770 0 0 {name=l159 lab=vpre_mid}
C {lab_pin.sym} 520 1830 0 0 {name=l160 lab=vpre_lo}
C {sg13g2_pr/rppd.sym} 780 1800 0 0 {name=RLD4 w=0.5u l=68.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 1770 0 0 {name=l161 lab=vpre_lo}
C {lab_pin.sym} 780 1830 0 0 {name=l162 lab=ladder_bottom}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1800 0 0 {name=MLD1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {opens the ladder when en is low} 1020 1842 0 0 0.15 0.15 {}
C {lab_pin.sym} 1060 1770 0 0 {name=l163 lab=ladder_bottom}
C {lab_pin.sym} 1020 1800 0 0 {name=l164 lab=en}
C {lab_pin.sym} 1060 1830 0 0 {name=l165 lab=vss}
C {lab_pin.sym} 1060 1800 0 0 {name=l166 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 1800 0 0 {name=CLD1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1300 1770 0 0 {name=l167 lab=vpre_hi}
C {lab_pin.sym} 1300 1830 0 0 {name=l168 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2000 0 0 {name=CLD2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 1970 0 0 {name=l169 lab=vpre_mid}
C {lab_pin.sym} 0 2030 0 0 {name=l170 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 260 2000 0 0 {name=CLD3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 260 1970 0 0 {name=l171 lab=vpre_lo}
C {lab_pin.sym} 260 2030 0 0 {name=l172 lab=vss}
T {pump reference, vpre_lo across RCP gives 25 uA, so Icp times R1 tracks the presets} 0 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2320 0 0 {name=MCP1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2350 0 0 {name=l173 lab=CP_tail}
C {lab_pin.sym} -20 2320 0 0 {name=l174 lab=core_p}
C {lab_pin.sym} 20 2290 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 20 2320 0 0 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2320 0 0 {name=MCP2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2350 0 0 {name=l177 lab=CP_mirror}
C {lab_pin.sym} 240 2320 0 0 {name=l178 lab=cp_node}
C {lab_pin.sym} 280 2290 0 0 {name=l179 lab=CP_tail}
C {lab_pin.sym} 280 2320 0 0 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2320 0 0 {name=MCP3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2350 0 0 {name=l181 lab=cp_gate}
C {lab_pin.sym} 500 2320 0 0 {name=l182 lab=vpre_lo}
C {lab_pin.sym} 540 2290 0 0 {name=l183 lab=CP_tail}
C {lab_pin.sym} 540 2320 0 0 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2320 0 0 {name=MCP4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2290 0 0 {name=l185 lab=CP_mirror}
C {lab_pin.sym} 760 2320 0 0 {name=l186 lab=CP_mirror}
C {lab_pin.sym} 800 2350 0 0 {name=l187 lab=CP_foot}
C {lab_pin.sym} 800 2320 0 0 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2320 0 0 {name=MCP5 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2290 0 0 {name=l189 lab=cp_gate}
C {lab_pin.sym} 1020 2320 0 0 {name=l190 lab=CP_mirror}
C {lab_pin.sym} 1060 2350 0 0 {name=l191 lab=CP_foot}
C {lab_pin.sym} 1060 2320 0 0 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2320 0 0 {name=MCP8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2290 0 0 {name=l193 lab=CP_foot}
C {lab_pin.sym} 1280 2320 0 0 {name=l194 lab=en}
C {lab_pin.sym} 1320 2350 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 1320 2320 0 0 {name=l196 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2520 0 0 {name=CCP9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 2490 0 0 {name=l197 lab=CP_foot}
C {lab_pin.sym} 0 2550 0 0 {name=l198 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 260 2520 0 0 {name=CCP1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 260 2490 0 0 {name=l199 lab=CP_tail}
C {lab_pin.sym} 260 2550 0 0 {name=l200 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 520 2520 0 0 {name=CCP2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 520 2490 0 0 {name=l201 lab=CP_mirror}
C {lab_pin.sym} 520 2550 0 0 {name=l202 lab=vss}
C {sg13g2_pr/rppd.sym} 780 2520 0 0 {name=RCP w=1u l=55.6u model=rppd body=vss spiceprefix=X b=0 m=1}
T {about 14 kOhm} 760 2562 0 0 0.15 0.15 {}
C {lab_pin.sym} 780 2490 0 0 {name=l203 lab=cp_node}
C {lab_pin.sym} 780 2550 0 0 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2520 0 0 {name=MCP6 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2550 0 0 {name=l205 lab=cp_node}
C {lab_pin.sym} 1020 2520 0 0 {name=l206 lab=cp_gate}
C {lab_pin.sym} 1060 2490 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 1060 2520 0 0 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2520 0 0 {name=MCP7 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twice MCP6} 1280 2562 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 2550 0 0 {name=l209 lab=ib_cp}
C {lab_pin.sym} 1280 2520 0 0 {name=l210 lab=cp_gate}
C {lab_pin.sym} 1320 2490 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 1320 2520 0 0 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2720 0 0 {name=MCP8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2750 0 0 {name=l213 lab=cp_gate}
C {lab_pin.sym} -20 2720 0 0 {name=l214 lab=en}
C {lab_pin.sym} 20 2690 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 20 2720 0 0 {name=l216 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 260 2720 0 0 {name=CCP3 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 260 2690 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 260 2750 0 0 {name=l218 lab=cp_gate}
C {sg13g2_pr/cap_cpara.sym} 520 2720 0 0 {name=CCP4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 520 2690 0 0 {name=l219 lab=cp_node}
C {lab_pin.sym} 520 2750 0 0 {name=l220 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 780 2720 0 0 {name=CCP5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 780 2690 0 0 {name=l221 lab=cp_gate}
C {lab_pin.sym} 780 2750 0 0 {name=l222 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 2720 0 0 {name=CCP6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1040 2690 0 0 {name=l223 lab=ib_cp}
C {lab_pin.sym} 1040 2750 0 0 {name=l224 lab=vss}
