v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CORE} -40 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_rf_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=200u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X rfmode=1}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=p}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=n}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {core PMOS pair, sets the core current near 1 mA a side at 0.5 V Vsg} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_pmos.sym} 0 140 0 0 {name=MP2 l=0.13u w=200u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X rfmode=1}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=n}
C {lab_pin.sym} -20 140 0 1 {name=l6 lab=p}
C {lab_pin.sym} 20 110 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 20 140 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 280 0 0 {name=MN1 l=0.13u w=120u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {lab_pin.sym} 20 250 0 0 {name=l9 lab=p}
C {lab_pin.sym} -20 280 0 1 {name=l10 lab=n}
C {lab_pin.sym} 20 310 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 20 280 0 0 {name=l12 lab=vss}
T {core NMOS pair, wide so that the tail keeps about 0.15 V} 60 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 420 0 0 {name=MN2 l=0.13u w=120u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {lab_pin.sym} 20 390 0 0 {name=l13 lab=n}
C {lab_pin.sym} -20 420 0 1 {name=l14 lab=p}
C {lab_pin.sym} 20 450 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 20 420 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=MN5 l=0.13u w=350u ng=100 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l17 lab=tail}
C {lab_pin.sym} -20 560 0 1 {name=l18 lab=gc}
C {lab_pin.sym} 20 590 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 560 0 0 {name=l20 lab=vss}
T {tail, 70 times the ibc diode, mostly a limit at fast corners} 60 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MN6 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l21 lab=ibc}
C {lab_pin.sym} -20 700 0 1 {name=l22 lab=ibc}
C {lab_pin.sym} 20 730 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 700 0 0 {name=l24 lab=vss}
T {ibc diode} 60 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=MN7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l25 lab=ibc}
C {lab_pin.sym} -20 840 0 1 {name=l26 lab=en}
C {lab_pin.sym} 20 870 0 0 {name=l27 lab=gc}
C {lab_pin.sym} 20 840 0 0 {name=l28 lab=vss}
T {enable pass and pull-down} 60 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 980 0 0 {name=MN8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 950 0 0 {name=l29 lab=gc}
C {lab_pin.sym} -20 980 0 1 {name=l30 lab=enb}
C {lab_pin.sym} 20 1010 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 20 980 0 0 {name=l32 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1120 0 0 {name=C1 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1090 0 0 {name=l33 lab=gc}
C {lab_pin.sym} 0 1150 0 0 {name=l34 lab=vss}
T {tail gate filter} 60 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1260 0 0 {name=MP9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 0 {name=l35 lab=enb}
C {lab_pin.sym} -20 1260 0 1 {name=l36 lab=en}
C {lab_pin.sym} 20 1230 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 20 1260 0 0 {name=l38 lab=vdd}
T {en inverter} 60 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MN9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l39 lab=enb}
C {lab_pin.sym} -20 1400 0 1 {name=l40 lab=en}
C {lab_pin.sym} 20 1430 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 20 1400 0 0 {name=l42 lab=vss}
T {TUNING} 480 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MN10 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l43 lab=vt}
C {lab_pin.sym} 500 0 0 1 {name=l44 lab=vc}
C {lab_pin.sym} 540 30 0 0 {name=l45 lab=nv}
C {lab_pin.sym} 540 0 0 0 {name=l46 lab=vss}
T {V to I, NMOS half carries the top of the window} 580 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 140 0 0 {name=R1 w=0.5u l=14u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 110 0 0 {name=l47 lab=nv}
C {lab_pin.sym} 520 170 0 0 {name=l48 lab=vss}
T {7.4 kOhm degeneration, about 140 uA/V into the mirror across the window} 580 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 280 0 0 {name=MP10 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 310 0 0 {name=l49 lab=vt}
C {lab_pin.sym} 500 280 0 1 {name=l50 lab=vc}
C {lab_pin.sym} 540 250 0 0 {name=l51 lab=pv}
C {lab_pin.sym} 540 280 0 0 {name=l52 lab=vdd}
T {V to I, PMOS half carries the bottom of the window} 580 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 420 0 0 {name=R2 w=0.5u l=14u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 390 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 520 450 0 0 {name=l54 lab=pv}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 560 0 0 {name=MN11 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 530 0 0 {name=l55 lab=ibt}
C {lab_pin.sym} 500 560 0 1 {name=l56 lab=ibt}
C {lab_pin.sym} 540 590 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 540 560 0 0 {name=l58 lab=vss}
T {ibt diode} 580 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 700 0 0 {name=MN12 l=1u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 670 0 0 {name=l59 lab=vt}
C {lab_pin.sym} 500 700 0 1 {name=l60 lab=ibt}
C {lab_pin.sym} 540 730 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 540 700 0 0 {name=l62 lab=vss}
T {offset current, about 80 uA, that the PMOS half subtracts from} 580 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 840 0 0 {name=MP11 l=0.2u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 870 0 0 {name=l63 lab=vt}
C {lab_pin.sym} 500 840 0 1 {name=l64 lab=vt}
C {lab_pin.sym} 540 810 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 540 840 0 0 {name=l66 lab=vdd}
T {tuning mirror diode; a smaller one starves the transconductor drains of headroom at the slow corner} 580 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 980 0 0 {name=MP12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1010 0 0 {name=l67 lab=vt}
C {lab_pin.sym} 500 980 0 1 {name=l68 lab=en}
C {lab_pin.sym} 540 950 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 540 980 0 0 {name=l70 lab=vdd}
T {tuning off when en is low} 580 960 0 0 0.2 0.2 {}
T {SECONDARY} 1000 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_rf_pmos.sym} 1040 0 0 0 {name=MP3 l=0.2u w=80u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X rfmode=1}
C {lab_pin.sym} 1060 30 0 0 {name=l71 lab=sp}
C {lab_pin.sym} 1020 0 0 1 {name=l72 lab=gn}
C {lab_pin.sym} 1060 -30 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1060 0 0 0 {name=l74 lab=vdd}
T {transconductors, 16 times the mirror diode, gates AC coupled; large so that A follows vc under the full tank swing} 1100 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_pmos.sym} 1040 140 0 0 {name=MP4 l=0.2u w=80u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X rfmode=1}
C {lab_pin.sym} 1060 170 0 0 {name=l75 lab=sn}
C {lab_pin.sym} 1020 140 0 1 {name=l76 lab=gp}
C {lab_pin.sym} 1060 110 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1060 140 0 0 {name=l78 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1040 280 0 0 {name=C2 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 250 0 0 {name=l79 lab=n}
C {lab_pin.sym} 1040 310 0 0 {name=l80 lab=gn}
T {coupling caps, about 390 fF each, so the gate sees most of the tank swing} 1100 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 420 0 0 {name=C3 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 390 0 0 {name=l81 lab=p}
C {lab_pin.sym} 1040 450 0 0 {name=l82 lab=gp}
C {sg13g2_pr/rppd.sym} 1040 560 0 0 {name=R3 w=0.5u l=9.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 530 0 0 {name=l83 lab=vt}
C {lab_pin.sym} 1040 590 0 0 {name=l84 lab=gn}
T {gate bias, 5 kOhm, about 2.5 ns from the mirror to the gates} 1100 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 700 0 0 {name=R4 w=0.5u l=9.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 670 0 0 {name=l85 lab=vt}
C {lab_pin.sym} 1040 730 0 0 {name=l86 lab=gp}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1040 840 0 0 {name=MN3 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {lab_pin.sym} 1060 810 0 0 {name=l87 lab=sp}
C {lab_pin.sym} 1020 840 0 1 {name=l88 lab=sn}
C {lab_pin.sym} 1060 870 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 1060 840 0 0 {name=l90 lab=vss}
T {secondary pair, self-biased by the transconductor current; 16 um rings on its own, 10 um leaves too little drain headroom at the slow corner} 1100 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1040 980 0 0 {name=MN4 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {lab_pin.sym} 1060 950 0 0 {name=l91 lab=sn}
C {lab_pin.sym} 1020 980 0 1 {name=l92 lab=sp}
C {lab_pin.sym} 1060 1010 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 1060 980 0 0 {name=l94 lab=vss}
C {sg13g2_pr/rppd.sym} 1040 1120 0 0 {name=R5 w=4u l=6.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1090 0 0 {name=l95 lab=sp}
C {lab_pin.sym} 1040 1150 0 0 {name=l96 lab=sn}
T {secondary load, about 440 Ohm across the winding} 1100 1100 0 0 0.2 0.2 {}
T {BANK} 1520 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1560 0 0 0 {name=C5 model=cap_cmim w=6.9u l=6.9u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 0 {name=l97 lab=p}
C {lab_pin.sym} 1560 30 0 0 {name=l98 lab=b0p}
T {bit 0, about 72 fF a side, a step of about 1.8 % of f} 1620 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 140 0 0 {name=C6 model=cap_cmim w=6.9u l=6.9u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 110 0 0 {name=l99 lab=n}
C {lab_pin.sym} 1560 170 0 0 {name=l100 lab=b0n}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1560 280 0 0 {name=MN13 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {lab_pin.sym} 1580 250 0 0 {name=l101 lab=b0p}
C {lab_pin.sym} 1540 280 0 1 {name=l102 lab=bank0}
C {lab_pin.sym} 1580 310 0 0 {name=l103 lab=b0n}
C {lab_pin.sym} 1580 280 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 420 0 0 {name=MN14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 390 0 0 {name=l105 lab=b0p}
C {lab_pin.sym} 1540 420 0 1 {name=l106 lab=bank0}
C {lab_pin.sym} 1580 450 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1580 420 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 560 0 0 {name=MN15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 530 0 0 {name=l109 lab=b0n}
C {lab_pin.sym} 1540 560 0 1 {name=l110 lab=bank0}
C {lab_pin.sym} 1580 590 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1580 560 0 0 {name=l112 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1560 700 0 0 {name=C7 model=cap_cmim w=9.8u l=9.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 670 0 0 {name=l113 lab=p}
C {lab_pin.sym} 1560 730 0 0 {name=l114 lab=b1p}
T {bit 1} 1620 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 840 0 0 {name=C8 model=cap_cmim w=9.8u l=9.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 810 0 0 {name=l115 lab=n}
C {lab_pin.sym} 1560 870 0 0 {name=l116 lab=b1n}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1560 980 0 0 {name=MN16 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {lab_pin.sym} 1580 950 0 0 {name=l117 lab=b1p}
C {lab_pin.sym} 1540 980 0 1 {name=l118 lab=bank1}
C {lab_pin.sym} 1580 1010 0 0 {name=l119 lab=b1n}
C {lab_pin.sym} 1580 980 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1120 0 0 {name=MN17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1090 0 0 {name=l121 lab=b1p}
C {lab_pin.sym} 1540 1120 0 1 {name=l122 lab=bank1}
C {lab_pin.sym} 1580 1150 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 1580 1120 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1260 0 0 {name=MN18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1230 0 0 {name=l125 lab=b1n}
C {lab_pin.sym} 1540 1260 0 1 {name=l126 lab=bank1}
C {lab_pin.sym} 1580 1290 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1580 1260 0 0 {name=l128 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1560 1400 0 0 {name=C9 model=cap_cmim w=13.8u l=13.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 1370 0 0 {name=l129 lab=p}
C {lab_pin.sym} 1560 1430 0 0 {name=l130 lab=b2p}
T {bit 2} 1620 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 1540 0 0 {name=C10 model=cap_cmim w=13.8u l=13.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 1510 0 0 {name=l131 lab=n}
C {lab_pin.sym} 1560 1570 0 0 {name=l132 lab=b2n}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1560 1680 0 0 {name=MN19 l=0.13u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {lab_pin.sym} 1580 1650 0 0 {name=l133 lab=b2p}
C {lab_pin.sym} 1540 1680 0 1 {name=l134 lab=bank2}
C {lab_pin.sym} 1580 1710 0 0 {name=l135 lab=b2n}
C {lab_pin.sym} 1580 1680 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1820 0 0 {name=MN20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1790 0 0 {name=l137 lab=b2p}
C {lab_pin.sym} 1540 1820 0 1 {name=l138 lab=bank2}
C {lab_pin.sym} 1580 1850 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 1580 1820 0 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1960 0 0 {name=MN21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1930 0 0 {name=l141 lab=b2n}
C {lab_pin.sym} 1540 1960 0 1 {name=l142 lab=bank2}
C {lab_pin.sym} 1580 1990 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1580 1960 0 0 {name=l144 lab=vss}
T {WIRE LOADS} 2040 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 2080 0 0 0 {name=C11 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2080 -30 0 0 {name=l145 lab=p}
C {lab_pin.sym} 2080 30 0 0 {name=l146 lab=vss}
T {tank wiring} 2140 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2080 140 0 0 {name=C12 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2080 110 0 0 {name=l147 lab=n}
C {lab_pin.sym} 2080 170 0 0 {name=l148 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2080 280 0 0 {name=C13 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2080 250 0 0 {name=l149 lab=sp}
C {lab_pin.sym} 2080 310 0 0 {name=l150 lab=vss}
T {secondary wiring} 2140 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2080 420 0 0 {name=C14 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2080 390 0 0 {name=l151 lab=sn}
C {lab_pin.sym} 2080 450 0 0 {name=l152 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2080 560 0 0 {name=C15 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2080 530 0 0 {name=l153 lab=gp}
C {lab_pin.sym} 2080 590 0 0 {name=l154 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2080 700 0 0 {name=C16 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2080 670 0 0 {name=l155 lab=gn}
C {lab_pin.sym} 2080 730 0 0 {name=l156 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2080 840 0 0 {name=C17 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2080 810 0 0 {name=l157 lab=tail}
C {lab_pin.sym} 2080 870 0 0 {name=l158 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2080 980 0 0 {name=C18 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2080 950 0 0 {name=l159 lab=vt}
C {lab_pin.sym} 2080 1010 0 0 {name=l160 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2080 1120 0 0 {name=C19 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2080 1090 0 0 {name=l161 lab=gc}
C {lab_pin.sym} 2080 1150 0 0 {name=l162 lab=vss}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=p}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=n}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=sp}
C {iopin.sym} -400 0 0 0 {name=p6 lab=sn}
C {ipin.sym} -400 40 0 0 {name=p7 lab=vc}
C {ipin.sym} -400 80 0 0 {name=p8 lab=ibc}
C {ipin.sym} -400 120 0 0 {name=p9 lab=ibt}
C {ipin.sym} -400 160 0 0 {name=p10 lab=bank2}
C {ipin.sym} -400 200 0 0 {name=p11 lab=bank1}
C {ipin.sym} -400 240 0 0 {name=p12 lab=bank0}
C {ipin.sym} -400 280 0 0 {name=p13 lab=en}
