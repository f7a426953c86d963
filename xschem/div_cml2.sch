v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=inn}
C {opin.sym} -400 160 0 0 {name=p5 lab=outp}
C {opin.sym} -400 200 0 0 {name=p6 lab=outn}
C {iopin.sym} -400 240 0 0 {name=p7 lab=ib}
C {ipin.sym} -400 280 0 0 {name=p8 lab=en}
T {Clock input AC-coupled to the tank. The cap is about four times the clock gates, so most of the swing reaches them and the tank sees under 20 fF} 0 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 60 0 0 0 {name=C1 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 60 -30 0 1 {name=l1 lab=inp}
C {lab_pin.sym} 60 30 0 1 {name=l2 lab=ckp}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C2 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l3 lab=inn}
C {lab_pin.sym} 300 30 0 1 {name=l4 lab=ckn}
C {sg13g2_pr/rppd.sym} 540 0 0 0 {name=R1 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 -30 0 1 {name=l5 lab=ckp}
C {lab_pin.sym} 540 30 0 1 {name=l6 lab=ib}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=R2 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 -30 0 1 {name=l7 lab=ckn}
C {lab_pin.sym} 780 30 0 1 {name=l8 lab=ib}
T {The clock transistors mirror the 50 uA diode by 8 and there is no tail, which leaves headroom at 1.14 V. The bias stays up while en is low, so the latches have their full current as soon as the header turns on} 0 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 220 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 190 0 1 {name=l9 lab=ib}
C {lab_pin.sym} 40 220 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 80 250 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 80 220 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 220 0 0 {name=M19 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 250 0 1 {name=l25 lab=enb}
C {lab_pin.sym} 1000 220 0 0 {name=l26 lab=en}
C {lab_pin.sym} 1040 190 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1040 220 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 220 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 190 0 1 {name=l29 lab=enb}
C {lab_pin.sym} 1240 220 0 0 {name=l30 lab=en}
C {lab_pin.sym} 1280 250 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1280 220 0 1 {name=l32 lab=vss}
T {Master latch, transparent with ckp high. The cross pair is 7 um against 6 um of data pair, so a second divider clocked at 3.2 GHz does not race through, and 0.6 Vppd at 7.2 GHz still divides at ss} 0 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 60 440 0 0 {name=M1 l=0.13u w=4u ng=2 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 80 410 0 1 {name=l35 lab=sm}
C {lab_pin.sym} 40 440 0 0 {name=l36 lab=ckp}
C {lab_pin.sym} 80 470 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 80 440 0 1 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 300 440 0 0 {name=M2 l=0.13u w=4u ng=2 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 320 410 0 1 {name=l39 lab=hm}
C {lab_pin.sym} 280 440 0 0 {name=l40 lab=ckn}
C {lab_pin.sym} 320 470 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 320 440 0 1 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 540 440 0 0 {name=M3 l=0.13u w=6u ng=2 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 560 410 0 1 {name=l43 lab=mn}
C {lab_pin.sym} 520 440 0 0 {name=l44 lab=outn}
C {lab_pin.sym} 560 470 0 1 {name=l45 lab=sm}
C {lab_pin.sym} 560 440 0 1 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 780 440 0 0 {name=M4 l=0.13u w=6u ng=2 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 800 410 0 1 {name=l47 lab=mp}
C {lab_pin.sym} 760 440 0 0 {name=l48 lab=outp}
C {lab_pin.sym} 800 470 0 1 {name=l49 lab=sm}
C {lab_pin.sym} 800 440 0 1 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1020 440 0 0 {name=M5 l=0.13u w=7u ng=2 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 1040 410 0 1 {name=l51 lab=mn}
C {lab_pin.sym} 1000 440 0 0 {name=l52 lab=mp}
C {lab_pin.sym} 1040 470 0 1 {name=l53 lab=hm}
C {lab_pin.sym} 1040 440 0 1 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1260 440 0 0 {name=M6 l=0.13u w=7u ng=2 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 1280 410 0 1 {name=l55 lab=mp}
C {lab_pin.sym} 1240 440 0 0 {name=l56 lab=mn}
C {lab_pin.sym} 1280 470 0 1 {name=l57 lab=hm}
C {lab_pin.sym} 1280 440 0 1 {name=l58 lab=vss}
T {Slave latch, transparent with ckn high} 0 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 60 660 0 0 {name=M7 l=0.13u w=4u ng=2 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 80 630 0 1 {name=l59 lab=ss}
C {lab_pin.sym} 40 660 0 0 {name=l60 lab=ckn}
C {lab_pin.sym} 80 690 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 80 660 0 1 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 300 660 0 0 {name=M8 l=0.13u w=4u ng=2 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 320 630 0 1 {name=l63 lab=hs}
C {lab_pin.sym} 280 660 0 0 {name=l64 lab=ckp}
C {lab_pin.sym} 320 690 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 320 660 0 1 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 540 660 0 0 {name=M9 l=0.13u w=6u ng=2 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 560 630 0 1 {name=l67 lab=outn}
C {lab_pin.sym} 520 660 0 0 {name=l68 lab=mp}
C {lab_pin.sym} 560 690 0 1 {name=l69 lab=ss}
C {lab_pin.sym} 560 660 0 1 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 780 660 0 0 {name=M10 l=0.13u w=6u ng=2 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 800 630 0 1 {name=l71 lab=outp}
C {lab_pin.sym} 760 660 0 0 {name=l72 lab=mn}
C {lab_pin.sym} 800 690 0 1 {name=l73 lab=ss}
C {lab_pin.sym} 800 660 0 1 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1020 660 0 0 {name=M11 l=0.13u w=7u ng=2 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 1040 630 0 1 {name=l75 lab=outn}
C {lab_pin.sym} 1000 660 0 0 {name=l76 lab=outp}
C {lab_pin.sym} 1040 690 0 1 {name=l77 lab=hs}
C {lab_pin.sym} 1040 660 0 1 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1260 660 0 0 {name=M12 l=0.13u w=7u ng=2 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 1280 630 0 1 {name=l79 lab=outp}
C {lab_pin.sym} 1240 660 0 0 {name=l80 lab=outn}
C {lab_pin.sym} 1280 690 0 1 {name=l81 lab=hs}
C {lab_pin.sym} 1280 660 0 1 {name=l82 lab=vss}
T {Loads of about 1270 ohm give the cross pairs a gm R well above 1 and enough swing to clock a second divider} 0 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 880 0 0 {name=R3 w=1u l=4.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 850 0 1 {name=l83 lab=vt}
C {lab_pin.sym} 60 910 0 1 {name=l84 lab=mp}
C {sg13g2_pr/rppd.sym} 300 880 0 0 {name=R4 w=1u l=4.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 850 0 1 {name=l85 lab=vt}
C {lab_pin.sym} 300 910 0 1 {name=l86 lab=mn}
C {sg13g2_pr/rppd.sym} 540 880 0 0 {name=R5 w=1u l=4.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 850 0 1 {name=l87 lab=vt}
C {lab_pin.sym} 540 910 0 1 {name=l88 lab=outp}
C {sg13g2_pr/rppd.sym} 780 880 0 0 {name=R6 w=1u l=4.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 850 0 1 {name=l89 lab=vt}
C {lab_pin.sym} 780 910 0 1 {name=l90 lab=outn}
T {Wire loads. mn carries 1 fF more than mp, a seed for a noiseless simulation to leave the balanced state} 0 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 60 1100 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 60 1070 0 1 {name=l91 lab=ckp}
C {lab_pin.sym} 60 1130 0 1 {name=l92 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1100 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 1070 0 1 {name=l93 lab=ckn}
C {lab_pin.sym} 300 1130 0 1 {name=l94 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 540 1100 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 540 1070 0 1 {name=l95 lab=mp}
C {lab_pin.sym} 540 1130 0 1 {name=l96 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 780 1100 0 0 {name=C6 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 780 1070 0 1 {name=l97 lab=mn}
C {lab_pin.sym} 780 1130 0 1 {name=l98 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1020 1100 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1020 1070 0 1 {name=l99 lab=outp}
C {lab_pin.sym} 1020 1130 0 1 {name=l100 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1260 1100 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1260 1070 0 1 {name=l101 lab=outn}
C {lab_pin.sym} 1260 1130 0 1 {name=l102 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 1100 0 0 {name=C9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 1070 0 1 {name=l103 lab=sm}
C {lab_pin.sym} 1500 1130 0 1 {name=l104 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1740 1100 0 0 {name=C10 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1740 1070 0 1 {name=l105 lab=hm}
C {lab_pin.sym} 1740 1130 0 1 {name=l106 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1980 1100 0 0 {name=C11 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1980 1070 0 1 {name=l107 lab=ss}
C {lab_pin.sym} 1980 1130 0 1 {name=l108 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2220 1100 0 0 {name=C12 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2220 1070 0 1 {name=l109 lab=hs}
C {lab_pin.sym} 2220 1130 0 1 {name=l110 lab=vss}
T {Start pulse. outp is pulled low for about 0.85 ns after en rises and released abruptly, so the divider never starts from its balanced state under a running clock. No static current} 0 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 1400 0 0 {name=R7 w=0.5u l=12u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 1370 0 1 {name=l111 lab=en}
C {lab_pin.sym} 60 1430 0 1 {name=l112 lab=dl}
C {sg13g2_pr/cap_cmim.sym} 300 1400 0 0 {name=C14 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 300 1370 0 1 {name=l113 lab=dl}
C {lab_pin.sym} 300 1430 0 1 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 1400 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 1370 0 1 {name=l115 lab=dl}
C {lab_pin.sym} 520 1400 0 0 {name=l116 lab=enb}
C {lab_pin.sym} 560 1430 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 560 1400 0 1 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1400 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1370 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 760 1400 0 0 {name=l120 lab=enb}
C {lab_pin.sym} 800 1430 0 1 {name=l121 lab=nx}
C {lab_pin.sym} 800 1400 0 1 {name=l122 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 1400 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 1370 0 1 {name=l123 lab=nx}
C {lab_pin.sym} 1000 1400 0 0 {name=l124 lab=dls}
C {lab_pin.sym} 1040 1430 0 1 {name=l125 lab=rst}
C {lab_pin.sym} 1040 1400 0 1 {name=l126 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1400 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1370 0 1 {name=l127 lab=rst}
C {lab_pin.sym} 1240 1400 0 0 {name=l128 lab=enb}
C {lab_pin.sym} 1280 1430 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 1280 1400 0 1 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1400 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1370 0 1 {name=l131 lab=rst}
C {lab_pin.sym} 1480 1400 0 0 {name=l132 lab=dls}
C {lab_pin.sym} 1520 1430 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 1520 1400 0 1 {name=l134 lab=vss}
T {Reset device on outp, only active during the start pulse} 1740 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 1400 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 1370 0 1 {name=l135 lab=outp}
C {lab_pin.sym} 1720 1400 0 0 {name=l136 lab=rst}
C {lab_pin.sym} 1760 1430 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 1760 1400 0 1 {name=l138 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1980 1400 0 0 {name=C15 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1980 1370 0 1 {name=l139 lab=rst}
C {lab_pin.sym} 1980 1430 0 1 {name=l140 lab=vss}
T {Squares up the delayed enable so that the reset ends within a few tens of ps} 0 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 1640 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 1610 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 40 1640 0 0 {name=l142 lab=dl}
C {lab_pin.sym} 80 1670 0 1 {name=l143 lab=dlb}
C {lab_pin.sym} 80 1640 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1640 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1610 0 1 {name=l145 lab=dlb}
C {lab_pin.sym} 280 1640 0 0 {name=l146 lab=dl}
C {lab_pin.sym} 320 1670 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 320 1640 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 1640 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 1610 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 520 1640 0 0 {name=l150 lab=dlb}
C {lab_pin.sym} 560 1670 0 1 {name=l151 lab=dls}
C {lab_pin.sym} 560 1640 0 1 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1640 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1610 0 1 {name=l153 lab=dls}
C {lab_pin.sym} 760 1640 0 0 {name=l154 lab=dlb}
C {lab_pin.sym} 800 1670 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 800 1640 0 1 {name=l156 lab=vss}
T {Header, off with en low so the cell draws no current. 60 um keeps its drop near 40 mV at 1.5 mA} 0 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 1880 0 0 {name=M22 l=0.13u w=60u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 1850 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 40 1880 0 0 {name=l158 lab=enb}
C {lab_pin.sym} 80 1910 0 1 {name=l159 lab=vt}
C {lab_pin.sym} 80 1880 0 1 {name=l160 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 300 1880 0 0 {name=C13 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 1850 0 1 {name=l161 lab=vt}
C {lab_pin.sym} 300 1910 0 1 {name=l162 lab=vss}
