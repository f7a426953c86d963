v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1000 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -960 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -920 0 0 {name=p3 lab=up}
C {ipin.sym} -400 -880 0 0 {name=p4 lab=upb}
C {ipin.sym} -400 -840 0 0 {name=p5 lab=dn}
C {ipin.sym} -400 -800 0 0 {name=p6 lab=dnb}
C {iopin.sym} -400 -760 0 0 {name=p7 lab=vc}
C {ipin.sym} -400 -720 0 0 {name=p8 lab=ib}
C {ipin.sym} -400 -680 0 0 {name=p9 lab=trim5}
C {ipin.sym} -400 -640 0 0 {name=p10 lab=trim4}
C {ipin.sym} -400 -600 0 0 {name=p11 lab=trim3}
C {ipin.sym} -400 -560 0 0 {name=p12 lab=trim2}
C {ipin.sym} -400 -520 0 0 {name=p13 lab=trim1}
C {ipin.sym} -400 -480 0 0 {name=p14 lab=trim0}
C {ipin.sym} -400 -440 0 0 {name=p15 lab=en}
T {enable and bias input, ib diode is 8 units of 6.25 uA, switch opens the input when en is low} 0 -1070 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -1000 0 0 {name=MIB1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {opens ib when en is low} 500 -958 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 -1030 0 0 {name=l9 lab=bias_n}
C {lab_pin.sym} 500 -1000 0 0 {name=l10 lab=en}
C {lab_pin.sym} 540 -970 0 0 {name=l11 lab=ib}
C {lab_pin.sym} 540 -1000 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -1000 0 0 {name=MIB2 l=1.5u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -1030 0 0 {name=l13 lab=bias_n}
C {lab_pin.sym} 760 -1000 0 0 {name=l14 lab=bias_n}
C {lab_pin.sym} 800 -970 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 800 -1000 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -1000 0 0 {name=MIB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -1030 0 0 {name=l17 lab=bias_n}
C {lab_pin.sym} 1020 -1000 0 0 {name=l18 lab=enb}
C {lab_pin.sym} 1060 -970 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1060 -1000 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -1000 0 0 {name=MIB4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -970 0 0 {name=l21 lab=source_gate}
C {lab_pin.sym} 1280 -1000 0 0 {name=l22 lab=en}
C {lab_pin.sym} 1320 -1030 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1320 -1000 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 0 -800 0 0 {name=CIB1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 -830 0 0 {name=l25 lab=bias_n}
C {lab_pin.sym} 0 -770 0 0 {name=l26 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 260 -800 0 0 {name=CIB2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 260 -830 0 0 {name=l27 lab=enb}
C {lab_pin.sym} 260 -770 0 0 {name=l28 lab=vss}
T {sink DAC, binary units of 6.25 uA, L 1.5u for output resistance at vc_min} 0 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -480 0 0 {name=MSK0 l=1.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -510 0 0 {name=l29 lab=sink0}
C {lab_pin.sym} -20 -480 0 0 {name=l30 lab=bias_n}
C {lab_pin.sym} 20 -450 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 20 -480 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -480 0 0 {name=MSKS0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -510 0 0 {name=l33 lab=sink}
C {lab_pin.sym} 240 -480 0 0 {name=l34 lab=trim0}
C {lab_pin.sym} 280 -450 0 0 {name=l35 lab=sink0}
C {lab_pin.sym} 280 -480 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -480 0 0 {name=MSK1 l=1.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -510 0 0 {name=l37 lab=sink1}
C {lab_pin.sym} 500 -480 0 0 {name=l38 lab=bias_n}
C {lab_pin.sym} 540 -450 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 540 -480 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -480 0 0 {name=MSKS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -510 0 0 {name=l41 lab=sink}
C {lab_pin.sym} 760 -480 0 0 {name=l42 lab=trim1}
C {lab_pin.sym} 800 -450 0 0 {name=l43 lab=sink1}
C {lab_pin.sym} 800 -480 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -480 0 0 {name=MSK2 l=1.5u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -510 0 0 {name=l45 lab=sink2}
C {lab_pin.sym} 1020 -480 0 0 {name=l46 lab=bias_n}
C {lab_pin.sym} 1060 -450 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1060 -480 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -480 0 0 {name=MSKS2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -510 0 0 {name=l49 lab=sink}
C {lab_pin.sym} 1280 -480 0 0 {name=l50 lab=trim2}
C {lab_pin.sym} 1320 -450 0 0 {name=l51 lab=sink2}
C {lab_pin.sym} 1320 -480 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -280 0 0 {name=MSK3 l=1.5u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -310 0 0 {name=l53 lab=sink3}
C {lab_pin.sym} -20 -280 0 0 {name=l54 lab=bias_n}
C {lab_pin.sym} 20 -250 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 20 -280 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -280 0 0 {name=MSKS3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -310 0 0 {name=l57 lab=sink}
C {lab_pin.sym} 240 -280 0 0 {name=l58 lab=trim3}
C {lab_pin.sym} 280 -250 0 0 {name=l59 lab=sink3}
C {lab_pin.sym} 280 -280 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -280 0 0 {name=MSK4 l=1.5u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -310 0 0 {name=l61 lab=sink4}
C {lab_pin.sym} 500 -280 0 0 {name=l62 lab=bias_n}
C {lab_pin.sym} 540 -250 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 540 -280 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -280 0 0 {name=MSKS4 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -310 0 0 {name=l65 lab=sink}
C {lab_pin.sym} 760 -280 0 0 {name=l66 lab=trim4}
C {lab_pin.sym} 800 -250 0 0 {name=l67 lab=sink4}
C {lab_pin.sym} 800 -280 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -280 0 0 {name=MSK5 l=1.5u w=32u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -310 0 0 {name=l69 lab=sink5}
C {lab_pin.sym} 1020 -280 0 0 {name=l70 lab=bias_n}
C {lab_pin.sym} 1060 -250 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1060 -280 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -280 0 0 {name=MSKS5 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -310 0 0 {name=l73 lab=sink}
C {lab_pin.sym} 1280 -280 0 0 {name=l74 lab=trim5}
C {lab_pin.sym} 1320 -250 0 0 {name=l75 lab=sink5}
C {lab_pin.sym} 1320 -280 0 0 {name=l76 lab=vss}
T {replica sink DAC, an exact copy of the sink} 0 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=MRS0 l=1.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 10 0 0 {name=l77 lab=replica_sink0}
C {lab_pin.sym} -20 40 0 0 {name=l78 lab=bias_n}
C {lab_pin.sym} 20 70 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 20 40 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 40 0 0 {name=MRSS0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 10 0 0 {name=l81 lab=replica_sink}
C {lab_pin.sym} 240 40 0 0 {name=l82 lab=trim0}
C {lab_pin.sym} 280 70 0 0 {name=l83 lab=replica_sink0}
C {lab_pin.sym} 280 40 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 40 0 0 {name=MRS1 l=1.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 10 0 0 {name=l85 lab=replica_sink1}
C {lab_pin.sym} 500 40 0 0 {name=l86 lab=bias_n}
C {lab_pin.sym} 540 70 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 540 40 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 40 0 0 {name=MRSS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 10 0 0 {name=l89 lab=replica_sink}
C {lab_pin.sym} 760 40 0 0 {name=l90 lab=trim1}
C {lab_pin.sym} 800 70 0 0 {name=l91 lab=replica_sink1}
C {lab_pin.sym} 800 40 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 40 0 0 {name=MRS2 l=1.5u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 10 0 0 {name=l93 lab=replica_sink2}
C {lab_pin.sym} 1020 40 0 0 {name=l94 lab=bias_n}
C {lab_pin.sym} 1060 70 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1060 40 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 40 0 0 {name=MRSS2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 10 0 0 {name=l97 lab=replica_sink}
C {lab_pin.sym} 1280 40 0 0 {name=l98 lab=trim2}
C {lab_pin.sym} 1320 70 0 0 {name=l99 lab=replica_sink2}
C {lab_pin.sym} 1320 40 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MRS3 l=1.5u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l101 lab=replica_sink3}
C {lab_pin.sym} -20 240 0 0 {name=l102 lab=bias_n}
C {lab_pin.sym} 20 270 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 20 240 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 240 0 0 {name=MRSS3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 210 0 0 {name=l105 lab=replica_sink}
C {lab_pin.sym} 240 240 0 0 {name=l106 lab=trim3}
C {lab_pin.sym} 280 270 0 0 {name=l107 lab=replica_sink3}
C {lab_pin.sym} 280 240 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 240 0 0 {name=MRS4 l=1.5u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 210 0 0 {name=l109 lab=replica_sink4}
C {lab_pin.sym} 500 240 0 0 {name=l110 lab=bias_n}
C {lab_pin.sym} 540 270 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 540 240 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 240 0 0 {name=MRSS4 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 210 0 0 {name=l113 lab=replica_sink}
C {lab_pin.sym} 760 240 0 0 {name=l114 lab=trim4}
C {lab_pin.sym} 800 270 0 0 {name=l115 lab=replica_sink4}
C {lab_pin.sym} 800 240 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 240 0 0 {name=MRS5 l=1.5u w=32u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 210 0 0 {name=l117 lab=replica_sink5}
C {lab_pin.sym} 1020 240 0 0 {name=l118 lab=bias_n}
C {lab_pin.sym} 1060 270 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1060 240 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 240 0 0 {name=MRSS5 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 210 0 0 {name=l121 lab=replica_sink}
C {lab_pin.sym} 1280 240 0 0 {name=l122 lab=trim5}
C {lab_pin.sym} 1320 270 0 0 {name=l123 lab=replica_sink5}
C {lab_pin.sym} 1320 240 0 0 {name=l124 lab=vss}
T {steering, UP to the sink and DN to the source, dump takes the idle current} 0 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=MSW1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {under 20 mV at 394 uA} -20 602 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 530 0 0 {name=l125 lab=vc}
C {lab_pin.sym} -20 560 0 0 {name=l126 lab=up}
C {lab_pin.sym} 20 590 0 0 {name=l127 lab=sink}
C {lab_pin.sym} 20 560 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 560 0 0 {name=MSW2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 530 0 0 {name=l129 lab=dump}
C {lab_pin.sym} 240 560 0 0 {name=l130 lab=upb}
C {lab_pin.sym} 280 590 0 0 {name=l131 lab=sink}
C {lab_pin.sym} 280 560 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 560 0 0 {name=MSW3 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {under 20 mV at 394 uA} 500 602 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 590 0 0 {name=l133 lab=vc}
C {lab_pin.sym} 500 560 0 0 {name=l134 lab=dnb}
C {lab_pin.sym} 540 530 0 0 {name=l135 lab=source}
C {lab_pin.sym} 540 560 0 0 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 560 0 0 {name=MSW4 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 590 0 0 {name=l137 lab=dump}
C {lab_pin.sym} 760 560 0 0 {name=l138 lab=dn}
C {lab_pin.sym} 800 530 0 0 {name=l139 lab=source}
C {lab_pin.sym} 800 560 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 560 0 0 {name=MSW5 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 530 0 0 {name=l141 lab=replica}
C {lab_pin.sym} 1020 560 0 0 {name=l142 lab=vdd}
C {lab_pin.sym} 1060 590 0 0 {name=l143 lab=replica_sink}
C {lab_pin.sym} 1060 560 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 560 0 0 {name=MSW6 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 590 0 0 {name=l145 lab=replica}
C {lab_pin.sym} 1280 560 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 1320 530 0 0 {name=l147 lab=replica_source}
C {lab_pin.sym} 1320 560 0 0 {name=l148 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 0 760 0 0 {name=CSW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 730 0 0 {name=l149 lab=sink}
C {lab_pin.sym} 0 790 0 0 {name=l150 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 260 760 0 0 {name=CSW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 260 730 0 0 {name=l151 lab=source}
C {lab_pin.sym} 260 790 0 0 {name=l152 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 520 760 0 0 {name=CSW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 520 730 0 0 {name=l153 lab=replica_sink}
C {lab_pin.sym} 520 790 0 0 {name=l154 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 780 760 0 0 {name=CSW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 780 730 0 0 {name=l155 lab=replica_source}
C {lab_pin.sym} 780 790 0 0 {name=l156 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 760 0 0 {name=CSW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1040 730 0 0 {name=l157 lab=replica}
C {lab_pin.sym} 1040 790 0 0 {name=l158 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 760 0 0 {name=CSW6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1300 730 0 0 {name=l159 lab=vc}
C {lab_pin.sym} 1300 790 0 0 {name=l160 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 960 0 0 {name=CSW7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 930 0 0 {name=l161 lab=dump}
C {lab_pin.sym} 0 990 0 0 {name=l162 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 960 0 0 {name=MDU1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of MSW1 on the opposite phase, takes back its gate charge} 240 1002 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 930 0 0 {name=l427 lab=vc}
C {lab_pin.sym} 240 960 0 0 {name=l428 lab=upb}
C {lab_pin.sym} 280 990 0 0 {name=l429 lab=vc}
C {lab_pin.sym} 280 960 0 0 {name=l430 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 960 0 0 {name=MDU2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {half of MSW3 on the opposite phase} 500 1002 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 990 0 0 {name=l431 lab=vc}
C {lab_pin.sym} 500 960 0 0 {name=l432 lab=dn}
C {lab_pin.sym} 540 930 0 0 {name=l433 lab=vc}
C {lab_pin.sym} 540 960 0 0 {name=l434 lab=vdd}
T {source and replica source, sized for 394 uA with 0.25 V across at vc_max and low supply} 0 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1280 0 0 {name=MSR1 l=0.5u w=96u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1310 0 0 {name=l163 lab=source}
C {lab_pin.sym} -20 1280 0 0 {name=l164 lab=source_gate}
C {lab_pin.sym} 20 1250 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 20 1280 0 0 {name=l166 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1280 0 0 {name=MSR2 l=0.5u w=96u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1310 0 0 {name=l167 lab=replica_source}
C {lab_pin.sym} 240 1280 0 0 {name=l168 lab=source_gate}
C {lab_pin.sym} 280 1250 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 280 1280 0 0 {name=l170 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 520 1280 0 0 {name=CSR1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 520 1250 0 0 {name=l171 lab=source_gate}
C {lab_pin.sym} 520 1310 0 0 {name=l172 lab=vss}
T {amplifier bias, 25 uA for the PMOS mirrors and 12.5 uA for each cascode gate} 0 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MAB1 l=1.5u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l173 lab=bias_p}
C {lab_pin.sym} -20 1600 0 0 {name=l174 lab=bias_n}
C {lab_pin.sym} 20 1630 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 20 1600 0 0 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1600 0 0 {name=MAB4 l=1.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1570 0 0 {name=l177 lab=bias_casp}
C {lab_pin.sym} 240 1600 0 0 {name=l178 lab=bias_n}
C {lab_pin.sym} 280 1630 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 280 1600 0 0 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1600 0 0 {name=MAB5 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1630 0 0 {name=l181 lab=bias_casp}
C {lab_pin.sym} 500 1600 0 0 {name=l182 lab=bias_casp}
C {lab_pin.sym} 540 1570 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 540 1600 0 0 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1600 0 0 {name=MAB6 l=1u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1630 0 0 {name=l185 lab=bias_casn}
C {lab_pin.sym} 760 1600 0 0 {name=l186 lab=bias_p}
C {lab_pin.sym} 800 1570 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 800 1600 0 0 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1600 0 0 {name=MAB7 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1570 0 0 {name=l189 lab=bias_casn}
C {lab_pin.sym} 1020 1600 0 0 {name=l190 lab=bias_casn}
C {lab_pin.sym} 1060 1630 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 1060 1600 0 0 {name=l192 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 1600 0 0 {name=CAB2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1300 1570 0 0 {name=l193 lab=bias_casp}
C {lab_pin.sym} 1300 1630 0 0 {name=l194 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1800 0 0 {name=CAB3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 1770 0 0 {name=l195 lab=bias_casn}
C {lab_pin.sym} 0 1830 0 0 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1800 0 0 {name=MAB2 l=1u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1830 0 0 {name=l197 lab=bias_p}
C {lab_pin.sym} 240 1800 0 0 {name=l198 lab=bias_p}
C {lab_pin.sym} 280 1770 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} 280 1800 0 0 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1800 0 0 {name=MAB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1830 0 0 {name=l201 lab=bias_p}
C {lab_pin.sym} 500 1800 0 0 {name=l202 lab=en}
C {lab_pin.sym} 540 1770 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 540 1800 0 0 {name=l204 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 780 1800 0 0 {name=CAB1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 780 1770 0 0 {name=l205 lab=bias_p}
C {lab_pin.sym} 780 1830 0 0 {name=l206 lab=vss}
T {dump amplifier, rail-to-rail input pairs into a folded cascode, then a class A output stage of 250 uA so that the dump can absorb the whole pump current when only one side is on} 0 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2120 0 0 {name=MDA1 l=1.5u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2090 0 0 {name=l207 lab=DA_tail_n}
C {lab_pin.sym} -20 2120 0 0 {name=l208 lab=bias_n}
C {lab_pin.sym} 20 2150 0 0 {name=l209 lab=vss}
C {lab_pin.sym} 20 2120 0 0 {name=l210 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2120 0 0 {name=MDA2 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS pair serves 0.45 V to vdd} 240 2162 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 2090 0 0 {name=l211 lab=DA_fold_p1}
C {lab_pin.sym} 240 2120 0 0 {name=l212 lab=dump}
C {lab_pin.sym} 280 2150 0 0 {name=l213 lab=DA_tail_n}
C {lab_pin.sym} 280 2120 0 0 {name=l214 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2120 0 0 {name=MDA3 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2090 0 0 {name=l215 lab=DA_fold_p2}
C {lab_pin.sym} 500 2120 0 0 {name=l216 lab=vc}
C {lab_pin.sym} 540 2150 0 0 {name=l217 lab=DA_tail_n}
C {lab_pin.sym} 540 2120 0 0 {name=l218 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2120 0 0 {name=MDA4 l=1u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2150 0 0 {name=l219 lab=DA_tail_p}
C {lab_pin.sym} 760 2120 0 0 {name=l220 lab=bias_p}
C {lab_pin.sym} 800 2090 0 0 {name=l221 lab=vdd}
C {lab_pin.sym} 800 2120 0 0 {name=l222 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2120 0 0 {name=MDA5 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS pair serves 0 to 0.55 V} 1020 2162 0 0 0.15 0.15 {}
C {lab_pin.sym} 1060 2150 0 0 {name=l223 lab=DA_fold_n1}
C {lab_pin.sym} 1020 2120 0 0 {name=l224 lab=dump}
C {lab_pin.sym} 1060 2090 0 0 {name=l225 lab=DA_tail_p}
C {lab_pin.sym} 1060 2120 0 0 {name=l226 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2120 0 0 {name=MDA6 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2150 0 0 {name=l227 lab=DA_fold_n2}
C {lab_pin.sym} 1280 2120 0 0 {name=l228 lab=vc}
C {lab_pin.sym} 1320 2090 0 0 {name=l229 lab=DA_tail_p}
C {lab_pin.sym} 1320 2120 0 0 {name=l230 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2320 0 0 {name=MDA7 l=1u w=12u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2350 0 0 {name=l231 lab=DA_fold_p1}
C {lab_pin.sym} -20 2320 0 0 {name=l232 lab=bias_p}
C {lab_pin.sym} 20 2290 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 20 2320 0 0 {name=l234 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2320 0 0 {name=MDA8 l=1u w=12u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2350 0 0 {name=l235 lab=DA_fold_p2}
C {lab_pin.sym} 240 2320 0 0 {name=l236 lab=bias_p}
C {lab_pin.sym} 280 2290 0 0 {name=l237 lab=vdd}
C {lab_pin.sym} 280 2320 0 0 {name=l238 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2320 0 0 {name=MDA9 l=0.25u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cascodes keep both pairs saturated at 1.14 V} 500 2362 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 2350 0 0 {name=l239 lab=DA_mirror}
C {lab_pin.sym} 500 2320 0 0 {name=l240 lab=bias_casp}
C {lab_pin.sym} 540 2290 0 0 {name=l241 lab=DA_fold_p1}
C {lab_pin.sym} 540 2320 0 0 {name=l242 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2320 0 0 {name=MDA10 l=0.25u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2350 0 0 {name=l243 lab=dump_drive}
C {lab_pin.sym} 760 2320 0 0 {name=l244 lab=bias_casp}
C {lab_pin.sym} 800 2290 0 0 {name=l245 lab=DA_fold_p2}
C {lab_pin.sym} 800 2320 0 0 {name=l246 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2320 0 0 {name=MDA11 l=0.25u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2290 0 0 {name=l247 lab=DA_mirror}
C {lab_pin.sym} 1020 2320 0 0 {name=l248 lab=bias_casn}
C {lab_pin.sym} 1060 2350 0 0 {name=l249 lab=DA_fold_n1}
C {lab_pin.sym} 1060 2320 0 0 {name=l250 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2320 0 0 {name=MDA12 l=0.25u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2290 0 0 {name=l251 lab=dump_drive}
C {lab_pin.sym} 1280 2320 0 0 {name=l252 lab=bias_casn}
C {lab_pin.sym} 1320 2350 0 0 {name=l253 lab=DA_fold_n2}
C {lab_pin.sym} 1320 2320 0 0 {name=l254 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2520 0 0 {name=MDA13 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2490 0 0 {name=l255 lab=DA_fold_n1}
C {lab_pin.sym} -20 2520 0 0 {name=l256 lab=DA_mirror}
C {lab_pin.sym} 20 2550 0 0 {name=l257 lab=DA_foot}
C {lab_pin.sym} 20 2520 0 0 {name=l258 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2520 0 0 {name=MDA14 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2490 0 0 {name=l259 lab=DA_fold_n2}
C {lab_pin.sym} 240 2520 0 0 {name=l260 lab=DA_mirror}
C {lab_pin.sym} 280 2550 0 0 {name=l261 lab=DA_foot}
C {lab_pin.sym} 280 2520 0 0 {name=l262 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2520 0 0 {name=MDA15 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2490 0 0 {name=l263 lab=DA_foot}
C {lab_pin.sym} 500 2520 0 0 {name=l264 lab=en}
C {lab_pin.sym} 540 2550 0 0 {name=l265 lab=vss}
C {lab_pin.sym} 540 2520 0 0 {name=l266 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 780 2520 0 0 {name=CDA1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 780 2490 0 0 {name=l267 lab=DA_mirror}
C {lab_pin.sym} 780 2550 0 0 {name=l268 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 2520 0 0 {name=CDA2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1040 2490 0 0 {name=l269 lab=DA_tail_n}
C {lab_pin.sym} 1040 2550 0 0 {name=l270 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 2520 0 0 {name=CDA3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1300 2490 0 0 {name=l271 lab=DA_tail_p}
C {lab_pin.sym} 1300 2550 0 0 {name=l272 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2720 0 0 {name=CDA5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 2690 0 0 {name=l273 lab=DA_foot}
C {lab_pin.sym} 0 2750 0 0 {name=l274 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 260 2720 0 0 {name=CDA6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 260 2690 0 0 {name=l275 lab=DA_fold_p1}
C {lab_pin.sym} 260 2750 0 0 {name=l276 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 520 2720 0 0 {name=CDA7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 520 2690 0 0 {name=l277 lab=DA_fold_p2}
C {lab_pin.sym} 520 2750 0 0 {name=l278 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 780 2720 0 0 {name=CDA8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 780 2690 0 0 {name=l279 lab=DA_fold_n1}
C {lab_pin.sym} 780 2750 0 0 {name=l280 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 2720 0 0 {name=CDA9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1040 2690 0 0 {name=l281 lab=DA_fold_n2}
C {lab_pin.sym} 1040 2750 0 0 {name=l282 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2720 0 0 {name=MDA21 l=1u w=80u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
T {250 uA, above the 194 uA pump at code 31 with margin for its own Vds} 1280 2762 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 2750 0 0 {name=l283 lab=dump}
C {lab_pin.sym} 1280 2720 0 0 {name=l284 lab=bias_p}
C {lab_pin.sym} 1320 2690 0 0 {name=l285 lab=vdd}
C {lab_pin.sym} 1320 2720 0 0 {name=l286 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2920 0 0 {name=MDA22 l=1u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2890 0 0 {name=l287 lab=dump}
C {lab_pin.sym} -20 2920 0 0 {name=l288 lab=dump_drive}
C {lab_pin.sym} 20 2950 0 0 {name=l289 lab=vss}
C {lab_pin.sym} 20 2920 0 0 {name=l290 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2920 0 0 {name=MDA23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2890 0 0 {name=l291 lab=dump_drive}
C {lab_pin.sym} 240 2920 0 0 {name=l292 lab=enb}
C {lab_pin.sym} 280 2950 0 0 {name=l293 lab=vss}
C {lab_pin.sym} 280 2920 0 0 {name=l294 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 520 2920 0 0 {name=CDA21 model=cap_cmim w=32u l=32u m=1 spiceprefix=X}
T {1.5 pF Miller, about 30 MHz unity gain} 500 2962 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 2890 0 0 {name=l295 lab=dump_drive}
C {lab_pin.sym} 520 2950 0 0 {name=l296 lab=dump}
C {sg13g2_pr/cap_cmim.sym} 780 2920 0 0 {name=CDA22 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
T {2 pF, holds the dump through a lone UP or DN pulse} 760 2962 0 0 0.15 0.15 {}
C {lab_pin.sym} 780 2890 0 0 {name=l297 lab=dump}
C {lab_pin.sym} 780 2950 0 0 {name=l298 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 2920 0 0 {name=CDA23 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1040 2890 0 0 {name=l299 lab=dump_drive}
C {lab_pin.sym} 1040 2950 0 0 {name=l300 lab=vss}
T {replica amplifier, drives the source gate so that the replica node sits at the sensed vc, Miller capacitor across the source} 0 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3240 0 0 {name=MRA1 l=1.5u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3210 0 0 {name=l301 lab=RA_tail_n}
C {lab_pin.sym} -20 3240 0 0 {name=l302 lab=bias_n}
C {lab_pin.sym} 20 3270 0 0 {name=l303 lab=vss}
C {lab_pin.sym} 20 3240 0 0 {name=l304 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 3240 0 0 {name=MRA2 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same core as the dump amplifier} 240 3282 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 3210 0 0 {name=l305 lab=RA_fold_p1}
C {lab_pin.sym} 240 3240 0 0 {name=l306 lab=replica}
C {lab_pin.sym} 280 3270 0 0 {name=l307 lab=RA_tail_n}
C {lab_pin.sym} 280 3240 0 0 {name=l308 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3240 0 0 {name=MRA3 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3210 0 0 {name=l309 lab=RA_fold_p2}
C {lab_pin.sym} 500 3240 0 0 {name=l310 lab=sense}
C {lab_pin.sym} 540 3270 0 0 {name=l311 lab=RA_tail_n}
C {lab_pin.sym} 540 3240 0 0 {name=l312 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 3240 0 0 {name=MRA4 l=1u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 3270 0 0 {name=l313 lab=RA_tail_p}
C {lab_pin.sym} 760 3240 0 0 {name=l314 lab=bias_p}
C {lab_pin.sym} 800 3210 0 0 {name=l315 lab=vdd}
C {lab_pin.sym} 800 3240 0 0 {name=l316 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 3240 0 0 {name=MRA5 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 3270 0 0 {name=l317 lab=RA_fold_n1}
C {lab_pin.sym} 1020 3240 0 0 {name=l318 lab=replica}
C {lab_pin.sym} 1060 3210 0 0 {name=l319 lab=RA_tail_p}
C {lab_pin.sym} 1060 3240 0 0 {name=l320 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 3240 0 0 {name=MRA6 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 3270 0 0 {name=l321 lab=RA_fold_n2}
C {lab_pin.sym} 1280 3240 0 0 {name=l322 lab=sense}
C {lab_pin.sym} 1320 3210 0 0 {name=l323 lab=RA_tail_p}
C {lab_pin.sym} 1320 3240 0 0 {name=l324 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3440 0 0 {name=MRA7 l=1u w=12u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3470 0 0 {name=l325 lab=RA_fold_p1}
C {lab_pin.sym} -20 3440 0 0 {name=l326 lab=bias_p}
C {lab_pin.sym} 20 3410 0 0 {name=l327 lab=vdd}
C {lab_pin.sym} 20 3440 0 0 {name=l328 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 3440 0 0 {name=MRA8 l=1u w=12u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 3470 0 0 {name=l329 lab=RA_fold_p2}
C {lab_pin.sym} 240 3440 0 0 {name=l330 lab=bias_p}
C {lab_pin.sym} 280 3410 0 0 {name=l331 lab=vdd}
C {lab_pin.sym} 280 3440 0 0 {name=l332 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 3440 0 0 {name=MRA9 l=0.25u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 3470 0 0 {name=l333 lab=RA_mirror}
C {lab_pin.sym} 500 3440 0 0 {name=l334 lab=bias_casp}
C {lab_pin.sym} 540 3410 0 0 {name=l335 lab=RA_fold_p1}
C {lab_pin.sym} 540 3440 0 0 {name=l336 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 3440 0 0 {name=MRA10 l=0.25u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 3470 0 0 {name=l337 lab=source_gate}
C {lab_pin.sym} 760 3440 0 0 {name=l338 lab=bias_casp}
C {lab_pin.sym} 800 3410 0 0 {name=l339 lab=RA_fold_p2}
C {lab_pin.sym} 800 3440 0 0 {name=l340 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3440 0 0 {name=MRA11 l=0.25u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3410 0 0 {name=l341 lab=RA_mirror}
C {lab_pin.sym} 1020 3440 0 0 {name=l342 lab=bias_casn}
C {lab_pin.sym} 1060 3470 0 0 {name=l343 lab=RA_fold_n1}
C {lab_pin.sym} 1060 3440 0 0 {name=l344 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 3440 0 0 {name=MRA12 l=0.25u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 3410 0 0 {name=l345 lab=source_gate}
C {lab_pin.sym} 1280 3440 0 0 {name=l346 lab=bias_casn}
C {lab_pin.sym} 1320 3470 0 0 {name=l347 lab=RA_fold_n2}
C {lab_pin.sym} 1320 3440 0 0 {name=l348 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3640 0 0 {name=MRA13 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3610 0 0 {name=l349 lab=RA_fold_n1}
C {lab_pin.sym} -20 3640 0 0 {name=l350 lab=RA_mirror}
C {lab_pin.sym} 20 3670 0 0 {name=l351 lab=RA_foot}
C {lab_pin.sym} 20 3640 0 0 {name=l352 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 3640 0 0 {name=MRA14 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3610 0 0 {name=l353 lab=RA_fold_n2}
C {lab_pin.sym} 240 3640 0 0 {name=l354 lab=RA_mirror}
C {lab_pin.sym} 280 3670 0 0 {name=l355 lab=RA_foot}
C {lab_pin.sym} 280 3640 0 0 {name=l356 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3640 0 0 {name=MRA15 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3610 0 0 {name=l357 lab=RA_foot}
C {lab_pin.sym} 500 3640 0 0 {name=l358 lab=en}
C {lab_pin.sym} 540 3670 0 0 {name=l359 lab=vss}
C {lab_pin.sym} 540 3640 0 0 {name=l360 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 780 3640 0 0 {name=CRA1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 780 3610 0 0 {name=l361 lab=RA_mirror}
C {lab_pin.sym} 780 3670 0 0 {name=l362 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 3640 0 0 {name=CRA2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1040 3610 0 0 {name=l363 lab=RA_tail_n}
C {lab_pin.sym} 1040 3670 0 0 {name=l364 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 3640 0 0 {name=CRA3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1300 3610 0 0 {name=l365 lab=RA_tail_p}
C {lab_pin.sym} 1300 3670 0 0 {name=l366 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 3840 0 0 {name=CRA5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 3810 0 0 {name=l367 lab=RA_foot}
C {lab_pin.sym} 0 3870 0 0 {name=l368 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 260 3840 0 0 {name=CRA6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 260 3810 0 0 {name=l369 lab=RA_fold_p1}
C {lab_pin.sym} 260 3870 0 0 {name=l370 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 520 3840 0 0 {name=CRA7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 520 3810 0 0 {name=l371 lab=RA_fold_p2}
C {lab_pin.sym} 520 3870 0 0 {name=l372 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 780 3840 0 0 {name=CRA8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 780 3810 0 0 {name=l373 lab=RA_fold_n1}
C {lab_pin.sym} 780 3870 0 0 {name=l374 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 3840 0 0 {name=CRA9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1040 3810 0 0 {name=l375 lab=RA_fold_n2}
C {lab_pin.sym} 1040 3870 0 0 {name=l376 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 3840 0 0 {name=CRA4 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
T {1 pF Miller, about 50 MHz, replica node pole above 300 MHz} 1280 3882 0 0 0.15 0.15 {}
C {lab_pin.sym} 1300 3810 0 0 {name=l377 lab=source_gate}
C {lab_pin.sym} 1300 3870 0 0 {name=l378 lab=replica}
T {sense clamp, holds the sensed voltage at 0.25 V or above so the source keeps its current when vc collapses} 0 4090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 4160 0 0 {name=RCL1 w=0.5u l=96u model=rppd body=vss spiceprefix=X b=0 m=1}
T {50 kOhm, the clamp feeds 5 uA into vc at 0 V} -20 4202 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 4130 0 0 {name=l379 lab=vc}
C {lab_pin.sym} 0 4190 0 0 {name=l380 lab=sense}
C {sg13g2_pr/rppd.sym} 260 4160 0 0 {name=RCL2 w=0.5u l=76u model=rppd body=vss spiceprefix=X b=0 m=1}
T {ladder gives 0.21 vdd, 12 uA} 240 4202 0 0 0.15 0.15 {}
C {lab_pin.sym} 260 4130 0 0 {name=l381 lab=vdd}
C {lab_pin.sym} 260 4190 0 0 {name=l382 lab=clamp_ref}
C {sg13g2_pr/rppd.sym} 520 4160 0 0 {name=RCL3 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 4130 0 0 {name=l383 lab=clamp_ref}
C {lab_pin.sym} 520 4190 0 0 {name=l384 lab=clamp_bottom}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 4160 0 0 {name=MCL1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 4130 0 0 {name=l385 lab=clamp_bottom}
C {lab_pin.sym} 760 4160 0 0 {name=l386 lab=en}
C {lab_pin.sym} 800 4190 0 0 {name=l387 lab=vss}
C {lab_pin.sym} 800 4160 0 0 {name=l388 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 4160 0 0 {name=MCL2 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 4190 0 0 {name=l389 lab=clamp_tail}
C {lab_pin.sym} 1020 4160 0 0 {name=l390 lab=bias_p}
C {lab_pin.sym} 1060 4130 0 0 {name=l391 lab=vdd}
C {lab_pin.sym} 1060 4160 0 0 {name=l392 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 4160 0 0 {name=MCL3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 4190 0 0 {name=l393 lab=clamp_a}
C {lab_pin.sym} 1280 4160 0 0 {name=l394 lab=clamp_ref}
C {lab_pin.sym} 1320 4130 0 0 {name=l395 lab=clamp_tail}
C {lab_pin.sym} 1320 4160 0 0 {name=l396 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4360 0 0 {name=MCL4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4390 0 0 {name=l397 lab=clamp_out}
C {lab_pin.sym} -20 4360 0 0 {name=l398 lab=sense}
C {lab_pin.sym} 20 4330 0 0 {name=l399 lab=clamp_tail}
C {lab_pin.sym} 20 4360 0 0 {name=l400 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 4360 0 0 {name=MCL5 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 4330 0 0 {name=l401 lab=clamp_a}
C {lab_pin.sym} 240 4360 0 0 {name=l402 lab=clamp_a}
C {lab_pin.sym} 280 4390 0 0 {name=l403 lab=vss}
C {lab_pin.sym} 280 4360 0 0 {name=l404 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 4360 0 0 {name=MCL6 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 4330 0 0 {name=l405 lab=clamp_out}
C {lab_pin.sym} 500 4360 0 0 {name=l406 lab=clamp_a}
C {lab_pin.sym} 540 4390 0 0 {name=l407 lab=vss}
C {lab_pin.sym} 540 4360 0 0 {name=l408 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 4360 0 0 {name=MCL7 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS follower, fully off above the clamp level} 760 4402 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 4330 0 0 {name=l409 lab=vdd}
C {lab_pin.sym} 760 4360 0 0 {name=l410 lab=clamp_out}
C {lab_pin.sym} 800 4390 0 0 {name=l411 lab=sense}
C {lab_pin.sym} 800 4360 0 0 {name=l412 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 4360 0 0 {name=MCL8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 4330 0 0 {name=l413 lab=clamp_out}
C {lab_pin.sym} 1020 4360 0 0 {name=l414 lab=enb}
C {lab_pin.sym} 1060 4390 0 0 {name=l415 lab=vss}
C {lab_pin.sym} 1060 4360 0 0 {name=l416 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 4360 0 0 {name=CCL1 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
T {0.5 pF, dominant pole of the clamp loop} 1280 4402 0 0 0.15 0.15 {}
C {lab_pin.sym} 1300 4330 0 0 {name=l417 lab=clamp_out}
C {lab_pin.sym} 1300 4390 0 0 {name=l418 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 4560 0 0 {name=CCL2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 4530 0 0 {name=l419 lab=sense}
C {lab_pin.sym} 0 4590 0 0 {name=l420 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 260 4560 0 0 {name=CCL3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 260 4530 0 0 {name=l421 lab=clamp_ref}
C {lab_pin.sym} 260 4590 0 0 {name=l422 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 520 4560 0 0 {name=CCL4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 520 4530 0 0 {name=l423 lab=clamp_tail}
C {lab_pin.sym} 520 4590 0 0 {name=l424 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 780 4560 0 0 {name=CCL5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 780 4530 0 0 {name=l425 lab=clamp_a}
C {lab_pin.sym} 780 4590 0 0 {name=l426 lab=vss}
