v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {50 uA reference, one 4 um finger of every mirror} -40 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M0 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {one tail of 2.5 mA for every input and the park path} -40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M1 l=0.3u w=200u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l5 lab=tail}
C {lab_pin.sym} -20 300 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 20 330 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l8 lab=vss}
T {selects, each from its own retimed enable} -40 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M2 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l9 lab=src1}
C {lab_pin.sym} -20 600 0 0 {name=l10 lab=s1p}
C {lab_pin.sym} 20 630 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 20 600 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 600 0 0 {name=M3 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 570 0 0 {name=l13 lab=src2}
C {lab_pin.sym} 200 600 0 0 {name=l14 lab=g2}
C {lab_pin.sym} 240 630 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 240 600 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 600 0 0 {name=M4 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 570 0 0 {name=l17 lab=src4}
C {lab_pin.sym} 420 600 0 0 {name=l18 lab=g4}
C {lab_pin.sym} 460 630 0 0 {name=l19 lab=tail}
C {lab_pin.sym} 460 600 0 0 {name=l20 lab=vss}
T {park stack conducts only with every enable low, and pulls outp low} -40 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M5 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l21 lab=outp}
C {lab_pin.sym} -20 900 0 0 {name=l22 lab=s1n}
C {lab_pin.sym} 20 930 0 0 {name=l23 lab=park1}
C {lab_pin.sym} 20 900 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 900 0 0 {name=M6 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 870 0 0 {name=l25 lab=park1}
C {lab_pin.sym} 200 900 0 0 {name=l26 lab=k2}
C {lab_pin.sym} 240 930 0 0 {name=l27 lab=park2}
C {lab_pin.sym} 240 900 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 900 0 0 {name=M7 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 870 0 0 {name=l29 lab=park2}
C {lab_pin.sym} 420 900 0 0 {name=l30 lab=k4}
C {lab_pin.sym} 460 930 0 0 {name=l31 lab=tail}
C {lab_pin.sym} 460 900 0 0 {name=l32 lab=vss}
T {input pairs, /2 and /4 smaller to spare the divider outputs} -40 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M8 l=0.13u w=30u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l33 lab=outn}
C {lab_pin.sym} -20 1200 0 0 {name=l34 lab=in1p}
C {lab_pin.sym} 20 1230 0 0 {name=l35 lab=src1}
C {lab_pin.sym} 20 1200 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1200 0 0 {name=M9 l=0.13u w=30u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1170 0 0 {name=l37 lab=outp}
C {lab_pin.sym} 200 1200 0 0 {name=l38 lab=in1n}
C {lab_pin.sym} 240 1230 0 0 {name=l39 lab=src1}
C {lab_pin.sym} 240 1200 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1200 0 0 {name=M10 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 1170 0 0 {name=l41 lab=outn}
C {lab_pin.sym} 420 1200 0 0 {name=l42 lab=a2p}
C {lab_pin.sym} 460 1230 0 0 {name=l43 lab=src2}
C {lab_pin.sym} 460 1200 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1200 0 0 {name=M11 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1170 0 0 {name=l45 lab=outp}
C {lab_pin.sym} 640 1200 0 0 {name=l46 lab=a2n}
C {lab_pin.sym} 680 1230 0 0 {name=l47 lab=src2}
C {lab_pin.sym} 680 1200 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1200 0 0 {name=M12 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1170 0 0 {name=l49 lab=outn}
C {lab_pin.sym} 860 1200 0 0 {name=l50 lab=a4p}
C {lab_pin.sym} 900 1230 0 0 {name=l51 lab=src4}
C {lab_pin.sym} 900 1200 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1200 0 0 {name=M13 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1170 0 0 {name=l53 lab=outp}
C {lab_pin.sym} 1080 1200 0 0 {name=l54 lab=a4n}
C {lab_pin.sym} 1120 1230 0 0 {name=l55 lab=src4}
C {lab_pin.sym} 1120 1200 0 0 {name=l56 lab=vss}
T {loads 200 ohm, 0.5 V a side} -40 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1500 0 0 {name=R1 w=2u l=1.27u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1470 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 0 1530 0 0 {name=l58 lab=outp}
C {sg13g2_pr/rppd.sym} 220 1500 0 0 {name=R2 w=2u l=1.27u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 1470 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 220 1530 0 0 {name=l60 lab=outn}
T {en1 retimed to the falling edge of in1, so the select moves in the low phase} -40 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1830 0 0 {name=l61 lab=en1b}
C {lab_pin.sym} -20 1800 0 0 {name=l62 lab=en1}
C {lab_pin.sym} 20 1770 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 20 1800 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1800 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1770 0 0 {name=l65 lab=en1b}
C {lab_pin.sym} 200 1800 0 0 {name=l66 lab=en1}
C {lab_pin.sym} 240 1830 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 240 1800 0 0 {name=l68 lab=vss}
T {extra front latch for en1, so a late edge has a whole high phase to settle} -40 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=M16 l=0.3u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l69 lab=f1t}
C {lab_pin.sym} -20 2100 0 0 {name=l70 lab=ib}
C {lab_pin.sym} 20 2130 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 20 2100 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 2100 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 2070 0 0 {name=l73 lab=f1s}
C {lab_pin.sym} 200 2100 0 0 {name=l74 lab=in1n}
C {lab_pin.sym} 240 2130 0 0 {name=l75 lab=f1t}
C {lab_pin.sym} 240 2100 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 2100 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 2070 0 0 {name=l77 lab=f1h}
C {lab_pin.sym} 420 2100 0 0 {name=l78 lab=in1p}
C {lab_pin.sym} 460 2130 0 0 {name=l79 lab=f1t}
C {lab_pin.sym} 460 2100 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 2100 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 2070 0 0 {name=l81 lab=f1n}
C {lab_pin.sym} 640 2100 0 0 {name=l82 lab=en1}
C {lab_pin.sym} 680 2130 0 0 {name=l83 lab=f1s}
C {lab_pin.sym} 680 2100 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 2100 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 2070 0 0 {name=l85 lab=f1p}
C {lab_pin.sym} 860 2100 0 0 {name=l86 lab=en1b}
C {lab_pin.sym} 900 2130 0 0 {name=l87 lab=f1s}
C {lab_pin.sym} 900 2100 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2100 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 2070 0 0 {name=l89 lab=f1n}
C {lab_pin.sym} 1080 2100 0 0 {name=l90 lab=f1p}
C {lab_pin.sym} 1120 2130 0 0 {name=l91 lab=f1h}
C {lab_pin.sym} 1120 2100 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 2100 0 0 {name=M22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 2070 0 0 {name=l93 lab=f1p}
C {lab_pin.sym} 1300 2100 0 0 {name=l94 lab=f1n}
C {lab_pin.sym} 1340 2130 0 0 {name=l95 lab=f1h}
C {lab_pin.sym} 1340 2100 0 0 {name=l96 lab=vss}
C {sg13g2_pr/rppd.sym} 1540 2100 0 0 {name=R3 w=0.5u l=6.54u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1540 2070 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 1540 2130 0 0 {name=l98 lab=f1p}
C {sg13g2_pr/rppd.sym} 0 2400 0 0 {name=R4 w=0.5u l=6.54u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2370 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 0 2430 0 0 {name=l100 lab=f1n}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 2400 0 0 {name=M23 l=0.3u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 2370 0 0 {name=l101 lab=m1t}
C {lab_pin.sym} 200 2400 0 0 {name=l102 lab=ib}
C {lab_pin.sym} 240 2430 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 240 2400 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 2400 0 0 {name=M24 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 2370 0 0 {name=l105 lab=m1s}
C {lab_pin.sym} 420 2400 0 0 {name=l106 lab=in1p}
C {lab_pin.sym} 460 2430 0 0 {name=l107 lab=m1t}
C {lab_pin.sym} 460 2400 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 2400 0 0 {name=M25 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 2370 0 0 {name=l109 lab=m1h}
C {lab_pin.sym} 640 2400 0 0 {name=l110 lab=in1n}
C {lab_pin.sym} 680 2430 0 0 {name=l111 lab=m1t}
C {lab_pin.sym} 680 2400 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 2400 0 0 {name=M26 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 2370 0 0 {name=l113 lab=m1n}
C {lab_pin.sym} 860 2400 0 0 {name=l114 lab=f1p}
C {lab_pin.sym} 900 2430 0 0 {name=l115 lab=m1s}
C {lab_pin.sym} 900 2400 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2400 0 0 {name=M27 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 2370 0 0 {name=l117 lab=m1p}
C {lab_pin.sym} 1080 2400 0 0 {name=l118 lab=f1n}
C {lab_pin.sym} 1120 2430 0 0 {name=l119 lab=m1s}
C {lab_pin.sym} 1120 2400 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 2400 0 0 {name=M28 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 2370 0 0 {name=l121 lab=m1n}
C {lab_pin.sym} 1300 2400 0 0 {name=l122 lab=m1p}
C {lab_pin.sym} 1340 2430 0 0 {name=l123 lab=m1h}
C {lab_pin.sym} 1340 2400 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 2400 0 0 {name=M29 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 2370 0 0 {name=l125 lab=m1p}
C {lab_pin.sym} 1520 2400 0 0 {name=l126 lab=m1n}
C {lab_pin.sym} 1560 2430 0 0 {name=l127 lab=m1h}
C {lab_pin.sym} 1560 2400 0 0 {name=l128 lab=vss}
C {sg13g2_pr/rppd.sym} 0 2700 0 0 {name=R5 w=0.5u l=6.54u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2670 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 0 2730 0 0 {name=l130 lab=m1p}
C {sg13g2_pr/rppd.sym} 220 2700 0 0 {name=R6 w=0.5u l=6.54u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 2670 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 220 2730 0 0 {name=l132 lab=m1n}
T {slave 1 mA into 750 ohm drives the select gates directly, to move them within a 78 ps low phase} -40 2890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=M30 l=0.3u w=80u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 0 {name=l133 lab=s1t}
C {lab_pin.sym} -20 3000 0 0 {name=l134 lab=ib}
C {lab_pin.sym} 20 3030 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 20 3000 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 3000 0 0 {name=M31 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 2970 0 0 {name=l137 lab=s1s}
C {lab_pin.sym} 200 3000 0 0 {name=l138 lab=in1n}
C {lab_pin.sym} 240 3030 0 0 {name=l139 lab=s1t}
C {lab_pin.sym} 240 3000 0 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 3000 0 0 {name=M32 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 2970 0 0 {name=l141 lab=s1h}
C {lab_pin.sym} 420 3000 0 0 {name=l142 lab=in1p}
C {lab_pin.sym} 460 3030 0 0 {name=l143 lab=s1t}
C {lab_pin.sym} 460 3000 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 3000 0 0 {name=M33 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 2970 0 0 {name=l145 lab=s1n}
C {lab_pin.sym} 640 3000 0 0 {name=l146 lab=m1p}
C {lab_pin.sym} 680 3030 0 0 {name=l147 lab=s1s}
C {lab_pin.sym} 680 3000 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 3000 0 0 {name=M34 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 2970 0 0 {name=l149 lab=s1p}
C {lab_pin.sym} 860 3000 0 0 {name=l150 lab=m1n}
C {lab_pin.sym} 900 3030 0 0 {name=l151 lab=s1s}
C {lab_pin.sym} 900 3000 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 3000 0 0 {name=M35 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 2970 0 0 {name=l153 lab=s1n}
C {lab_pin.sym} 1080 3000 0 0 {name=l154 lab=s1p}
C {lab_pin.sym} 1120 3030 0 0 {name=l155 lab=s1h}
C {lab_pin.sym} 1120 3000 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 3000 0 0 {name=M36 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 2970 0 0 {name=l157 lab=s1p}
C {lab_pin.sym} 1300 3000 0 0 {name=l158 lab=s1n}
C {lab_pin.sym} 1340 3030 0 0 {name=l159 lab=s1h}
C {lab_pin.sym} 1340 3000 0 0 {name=l160 lab=vss}
C {sg13g2_pr/rppd.sym} 1540 3000 0 0 {name=R7 w=0.5u l=1.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1540 2970 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 1540 3030 0 0 {name=l162 lab=s1p}
C {sg13g2_pr/rppd.sym} 0 3300 0 0 {name=R8 w=0.5u l=1.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3270 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 0 3330 0 0 {name=l164 lab=s1n}
T {en2 retimed to the falling edge of in2, so the select moves in the low phase} -40 3490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3600 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3630 0 0 {name=l165 lab=en2b}
C {lab_pin.sym} -20 3600 0 0 {name=l166 lab=en2}
C {lab_pin.sym} 20 3570 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 20 3600 0 0 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 3600 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 3570 0 0 {name=l169 lab=en2b}
C {lab_pin.sym} 200 3600 0 0 {name=l170 lab=en2}
C {lab_pin.sym} 240 3630 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 240 3600 0 0 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 3600 0 0 {name=M39 l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 3570 0 0 {name=l173 lab=m2t}
C {lab_pin.sym} 420 3600 0 0 {name=l174 lab=ib}
C {lab_pin.sym} 460 3630 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 460 3600 0 0 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 3600 0 0 {name=M40 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 3570 0 0 {name=l177 lab=m2s}
C {lab_pin.sym} 640 3600 0 0 {name=l178 lab=a2p}
C {lab_pin.sym} 680 3630 0 0 {name=l179 lab=m2t}
C {lab_pin.sym} 680 3600 0 0 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 3600 0 0 {name=M41 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 3570 0 0 {name=l181 lab=m2h}
C {lab_pin.sym} 860 3600 0 0 {name=l182 lab=a2n}
C {lab_pin.sym} 900 3630 0 0 {name=l183 lab=m2t}
C {lab_pin.sym} 900 3600 0 0 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 3600 0 0 {name=M42 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 3570 0 0 {name=l185 lab=m2n}
C {lab_pin.sym} 1080 3600 0 0 {name=l186 lab=en2}
C {lab_pin.sym} 1120 3630 0 0 {name=l187 lab=m2s}
C {lab_pin.sym} 1120 3600 0 0 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 3600 0 0 {name=M43 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 3570 0 0 {name=l189 lab=m2p}
C {lab_pin.sym} 1300 3600 0 0 {name=l190 lab=en2b}
C {lab_pin.sym} 1340 3630 0 0 {name=l191 lab=m2s}
C {lab_pin.sym} 1340 3600 0 0 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 3600 0 0 {name=M44 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 3570 0 0 {name=l193 lab=m2n}
C {lab_pin.sym} 1520 3600 0 0 {name=l194 lab=m2p}
C {lab_pin.sym} 1560 3630 0 0 {name=l195 lab=m2h}
C {lab_pin.sym} 1560 3600 0 0 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3900 0 0 {name=M45 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3870 0 0 {name=l197 lab=m2p}
C {lab_pin.sym} -20 3900 0 0 {name=l198 lab=m2n}
C {lab_pin.sym} 20 3930 0 0 {name=l199 lab=m2h}
C {lab_pin.sym} 20 3900 0 0 {name=l200 lab=vss}
C {sg13g2_pr/rppd.sym} 220 3900 0 0 {name=R9 w=0.5u l=13.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 3870 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 220 3930 0 0 {name=l202 lab=m2p}
C {sg13g2_pr/rppd.sym} 440 3900 0 0 {name=R10 w=0.5u l=13.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 3870 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 440 3930 0 0 {name=l204 lab=m2n}
T {slave 600 uA, about 0.75 V swing into the gate drivers} -40 4090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4200 0 0 {name=M46 l=0.3u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4170 0 0 {name=l205 lab=s2t}
C {lab_pin.sym} -20 4200 0 0 {name=l206 lab=ib}
C {lab_pin.sym} 20 4230 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 20 4200 0 0 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 4200 0 0 {name=M47 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 4170 0 0 {name=l209 lab=s2s}
C {lab_pin.sym} 200 4200 0 0 {name=l210 lab=a2n}
C {lab_pin.sym} 240 4230 0 0 {name=l211 lab=s2t}
C {lab_pin.sym} 240 4200 0 0 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 4200 0 0 {name=M48 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 4170 0 0 {name=l213 lab=s2h}
C {lab_pin.sym} 420 4200 0 0 {name=l214 lab=a2p}
C {lab_pin.sym} 460 4230 0 0 {name=l215 lab=s2t}
C {lab_pin.sym} 460 4200 0 0 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 4200 0 0 {name=M49 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 4170 0 0 {name=l217 lab=s2n}
C {lab_pin.sym} 640 4200 0 0 {name=l218 lab=m2p}
C {lab_pin.sym} 680 4230 0 0 {name=l219 lab=s2s}
C {lab_pin.sym} 680 4200 0 0 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 4200 0 0 {name=M50 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 4170 0 0 {name=l221 lab=s2p}
C {lab_pin.sym} 860 4200 0 0 {name=l222 lab=m2n}
C {lab_pin.sym} 900 4230 0 0 {name=l223 lab=s2s}
C {lab_pin.sym} 900 4200 0 0 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 4200 0 0 {name=M51 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 4170 0 0 {name=l225 lab=s2n}
C {lab_pin.sym} 1080 4200 0 0 {name=l226 lab=s2p}
C {lab_pin.sym} 1120 4230 0 0 {name=l227 lab=s2h}
C {lab_pin.sym} 1120 4200 0 0 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 4200 0 0 {name=M52 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 4170 0 0 {name=l229 lab=s2p}
C {lab_pin.sym} 1300 4200 0 0 {name=l230 lab=s2n}
C {lab_pin.sym} 1340 4230 0 0 {name=l231 lab=s2h}
C {lab_pin.sym} 1340 4200 0 0 {name=l232 lab=vss}
C {sg13g2_pr/rppd.sym} 1540 4200 0 0 {name=R11 w=0.5u l=2.84u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1540 4170 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 1540 4230 0 0 {name=l234 lab=s2p}
C {sg13g2_pr/rppd.sym} 0 4500 0 0 {name=R12 w=0.5u l=2.84u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 4470 0 0 {name=l235 lab=vdd}
C {lab_pin.sym} 0 4530 0 0 {name=l236 lab=s2n}
T {en4 retimed to the falling edge of in4, so the select moves in the low phase} -40 4690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4800 0 0 {name=M53 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4830 0 0 {name=l237 lab=en4b}
C {lab_pin.sym} -20 4800 0 0 {name=l238 lab=en4}
C {lab_pin.sym} 20 4770 0 0 {name=l239 lab=vdd}
C {lab_pin.sym} 20 4800 0 0 {name=l240 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 4800 0 0 {name=M54 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 4770 0 0 {name=l241 lab=en4b}
C {lab_pin.sym} 200 4800 0 0 {name=l242 lab=en4}
C {lab_pin.sym} 240 4830 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 240 4800 0 0 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 4800 0 0 {name=M55 l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 4770 0 0 {name=l245 lab=m4t}
C {lab_pin.sym} 420 4800 0 0 {name=l246 lab=ib}
C {lab_pin.sym} 460 4830 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 460 4800 0 0 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 4800 0 0 {name=M56 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 4770 0 0 {name=l249 lab=m4s}
C {lab_pin.sym} 640 4800 0 0 {name=l250 lab=a4p}
C {lab_pin.sym} 680 4830 0 0 {name=l251 lab=m4t}
C {lab_pin.sym} 680 4800 0 0 {name=l252 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 4800 0 0 {name=M57 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 4770 0 0 {name=l253 lab=m4h}
C {lab_pin.sym} 860 4800 0 0 {name=l254 lab=a4n}
C {lab_pin.sym} 900 4830 0 0 {name=l255 lab=m4t}
C {lab_pin.sym} 900 4800 0 0 {name=l256 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 4800 0 0 {name=M58 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 4770 0 0 {name=l257 lab=m4n}
C {lab_pin.sym} 1080 4800 0 0 {name=l258 lab=en4}
C {lab_pin.sym} 1120 4830 0 0 {name=l259 lab=m4s}
C {lab_pin.sym} 1120 4800 0 0 {name=l260 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 4800 0 0 {name=M59 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 4770 0 0 {name=l261 lab=m4p}
C {lab_pin.sym} 1300 4800 0 0 {name=l262 lab=en4b}
C {lab_pin.sym} 1340 4830 0 0 {name=l263 lab=m4s}
C {lab_pin.sym} 1340 4800 0 0 {name=l264 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 4800 0 0 {name=M60 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 4770 0 0 {name=l265 lab=m4n}
C {lab_pin.sym} 1520 4800 0 0 {name=l266 lab=m4p}
C {lab_pin.sym} 1560 4830 0 0 {name=l267 lab=m4h}
C {lab_pin.sym} 1560 4800 0 0 {name=l268 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5100 0 0 {name=M61 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5070 0 0 {name=l269 lab=m4p}
C {lab_pin.sym} -20 5100 0 0 {name=l270 lab=m4n}
C {lab_pin.sym} 20 5130 0 0 {name=l271 lab=m4h}
C {lab_pin.sym} 20 5100 0 0 {name=l272 lab=vss}
C {sg13g2_pr/rppd.sym} 220 5100 0 0 {name=R13 w=0.5u l=13.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 5070 0 0 {name=l273 lab=vdd}
C {lab_pin.sym} 220 5130 0 0 {name=l274 lab=m4p}
C {sg13g2_pr/rppd.sym} 440 5100 0 0 {name=R14 w=0.5u l=13.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 5070 0 0 {name=l275 lab=vdd}
C {lab_pin.sym} 440 5130 0 0 {name=l276 lab=m4n}
T {slave 600 uA, about 0.75 V swing into the gate drivers} -40 5290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5400 0 0 {name=M62 l=0.3u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5370 0 0 {name=l277 lab=s4t}
C {lab_pin.sym} -20 5400 0 0 {name=l278 lab=ib}
C {lab_pin.sym} 20 5430 0 0 {name=l279 lab=vss}
C {lab_pin.sym} 20 5400 0 0 {name=l280 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 5400 0 0 {name=M63 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 5370 0 0 {name=l281 lab=s4s}
C {lab_pin.sym} 200 5400 0 0 {name=l282 lab=a4n}
C {lab_pin.sym} 240 5430 0 0 {name=l283 lab=s4t}
C {lab_pin.sym} 240 5400 0 0 {name=l284 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 5400 0 0 {name=M64 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 5370 0 0 {name=l285 lab=s4h}
C {lab_pin.sym} 420 5400 0 0 {name=l286 lab=a4p}
C {lab_pin.sym} 460 5430 0 0 {name=l287 lab=s4t}
C {lab_pin.sym} 460 5400 0 0 {name=l288 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 5400 0 0 {name=M65 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 5370 0 0 {name=l289 lab=s4n}
C {lab_pin.sym} 640 5400 0 0 {name=l290 lab=m4p}
C {lab_pin.sym} 680 5430 0 0 {name=l291 lab=s4s}
C {lab_pin.sym} 680 5400 0 0 {name=l292 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 5400 0 0 {name=M66 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 5370 0 0 {name=l293 lab=s4p}
C {lab_pin.sym} 860 5400 0 0 {name=l294 lab=m4n}
C {lab_pin.sym} 900 5430 0 0 {name=l295 lab=s4s}
C {lab_pin.sym} 900 5400 0 0 {name=l296 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 5400 0 0 {name=M67 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 5370 0 0 {name=l297 lab=s4n}
C {lab_pin.sym} 1080 5400 0 0 {name=l298 lab=s4p}
C {lab_pin.sym} 1120 5430 0 0 {name=l299 lab=s4h}
C {lab_pin.sym} 1120 5400 0 0 {name=l300 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 5400 0 0 {name=M68 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 5370 0 0 {name=l301 lab=s4p}
C {lab_pin.sym} 1300 5400 0 0 {name=l302 lab=s4n}
C {lab_pin.sym} 1340 5430 0 0 {name=l303 lab=s4h}
C {lab_pin.sym} 1340 5400 0 0 {name=l304 lab=vss}
C {sg13g2_pr/rppd.sym} 1540 5400 0 0 {name=R15 w=0.5u l=2.84u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1540 5370 0 0 {name=l305 lab=vdd}
C {lab_pin.sym} 1540 5430 0 0 {name=l306 lab=s4p}
C {sg13g2_pr/rppd.sym} 0 5700 0 0 {name=R16 w=0.5u l=2.84u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 5670 0 0 {name=l307 lab=vdd}
C {lab_pin.sym} 0 5730 0 0 {name=l308 lab=s4n}
T {wire loads} -40 5890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 6000 0 0 {name=C1 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 0 5970 0 0 {name=l309 lab=outp}
C {lab_pin.sym} 0 6030 0 0 {name=l310 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 220 6000 0 0 {name=C2 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 220 5970 0 0 {name=l311 lab=outn}
C {lab_pin.sym} 220 6030 0 0 {name=l312 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 440 6000 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 440 5970 0 0 {name=l313 lab=tail}
C {lab_pin.sym} 440 6030 0 0 {name=l314 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 660 6000 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 660 5970 0 0 {name=l315 lab=src1}
C {lab_pin.sym} 660 6030 0 0 {name=l316 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 880 6000 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 880 5970 0 0 {name=l317 lab=src2}
C {lab_pin.sym} 880 6030 0 0 {name=l318 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 6000 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1100 5970 0 0 {name=l319 lab=src4}
C {lab_pin.sym} 1100 6030 0 0 {name=l320 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1320 6000 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1320 5970 0 0 {name=l321 lab=s1p}
C {lab_pin.sym} 1320 6030 0 0 {name=l322 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1540 6000 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1540 5970 0 0 {name=l323 lab=s1n}
C {lab_pin.sym} 1540 6030 0 0 {name=l324 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 6300 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 6270 0 0 {name=l325 lab=s2p}
C {lab_pin.sym} 0 6330 0 0 {name=l326 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 220 6300 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 220 6270 0 0 {name=l327 lab=s2n}
C {lab_pin.sym} 220 6330 0 0 {name=l328 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 440 6300 0 0 {name=C11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 440 6270 0 0 {name=l329 lab=s4p}
C {lab_pin.sym} 440 6330 0 0 {name=l330 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 660 6300 0 0 {name=C12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 660 6270 0 0 {name=l331 lab=s4n}
C {lab_pin.sym} 660 6330 0 0 {name=l332 lab=vss}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 60 0 0 {name=p3 lab=in1p}
C {ipin.sym} -400 90 0 0 {name=p4 lab=in1n}
C {ipin.sym} -400 120 0 0 {name=p5 lab=in2p}
C {ipin.sym} -400 150 0 0 {name=p6 lab=in2n}
C {ipin.sym} -400 180 0 0 {name=p7 lab=in4p}
C {ipin.sym} -400 210 0 0 {name=p8 lab=in4n}
C {ipin.sym} -400 240 0 0 {name=p9 lab=en1}
C {ipin.sym} -400 270 0 0 {name=p10 lab=en2}
C {ipin.sym} -400 300 0 0 {name=p11 lab=en4}
C {opin.sym} -400 330 0 0 {name=p12 lab=outp}
C {opin.sym} -400 360 0 0 {name=p13 lab=outn}
C {ipin.sym} -400 390 0 0 {name=p14 lab=ib}
T {Gate drivers for the /2 and /4 selects and park devices. The CML low level (about 0.45 V) is too close to the tail node to turn a device off, so both slave outputs are squared up to the rails, one inverter each. Strong pull-ups and weak pull-downs make each change make-before-break: the device that turns on moves in about 20 ps, the one that turns off in about 100 ps, so the tail always has a path. The trip point near 0.8 V also clears the CML low level} -40 6500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 6620 0 0 {name=M100 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 6650 0 0 {name=l1001 lab=g2}
C {lab_pin.sym} -20 6620 0 0 {name=l1002 lab=s2n}
C {lab_pin.sym} 20 6590 0 0 {name=l1003 lab=vdd}
C {lab_pin.sym} 20 6620 0 0 {name=l1004 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 6620 0 0 {name=M101 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 6590 0 0 {name=l1005 lab=g2}
C {lab_pin.sym} 200 6620 0 0 {name=l1006 lab=s2n}
C {lab_pin.sym} 240 6650 0 0 {name=l1007 lab=vss}
C {lab_pin.sym} 240 6620 0 0 {name=l1008 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 6620 0 0 {name=M102 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 6650 0 0 {name=l1009 lab=k2}
C {lab_pin.sym} 420 6620 0 0 {name=l1010 lab=s2p}
C {lab_pin.sym} 460 6590 0 0 {name=l1011 lab=vdd}
C {lab_pin.sym} 460 6620 0 0 {name=l1012 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 6620 0 0 {name=M103 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 6590 0 0 {name=l1013 lab=k2}
C {lab_pin.sym} 640 6620 0 0 {name=l1014 lab=s2p}
C {lab_pin.sym} 680 6650 0 0 {name=l1015 lab=vss}
C {lab_pin.sym} 680 6620 0 0 {name=l1016 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 880 6620 0 0 {name=C104 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 880 6590 0 0 {name=l1017 lab=g2}
C {lab_pin.sym} 880 6650 0 0 {name=l1018 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 6620 0 0 {name=C105 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1100 6590 0 0 {name=l1019 lab=k2}
C {lab_pin.sym} 1100 6650 0 0 {name=l1020 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 6920 0 0 {name=M106 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 6950 0 0 {name=l1021 lab=g4}
C {lab_pin.sym} -20 6920 0 0 {name=l1022 lab=s4n}
C {lab_pin.sym} 20 6890 0 0 {name=l1023 lab=vdd}
C {lab_pin.sym} 20 6920 0 0 {name=l1024 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 6920 0 0 {name=M107 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 6890 0 0 {name=l1025 lab=g4}
C {lab_pin.sym} 200 6920 0 0 {name=l1026 lab=s4n}
C {lab_pin.sym} 240 6950 0 0 {name=l1027 lab=vss}
C {lab_pin.sym} 240 6920 0 0 {name=l1028 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 6920 0 0 {name=M108 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 6950 0 0 {name=l1029 lab=k4}
C {lab_pin.sym} 420 6920 0 0 {name=l1030 lab=s4p}
C {lab_pin.sym} 460 6890 0 0 {name=l1031 lab=vdd}
C {lab_pin.sym} 460 6920 0 0 {name=l1032 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 6920 0 0 {name=M109 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 6890 0 0 {name=l1033 lab=k4}
C {lab_pin.sym} 640 6920 0 0 {name=l1034 lab=s4p}
C {lab_pin.sym} 680 6950 0 0 {name=l1035 lab=vss}
C {lab_pin.sym} 680 6920 0 0 {name=l1036 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 880 6920 0 0 {name=C110 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 880 6890 0 0 {name=l1037 lab=g4}
C {lab_pin.sym} 880 6950 0 0 {name=l1038 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 6920 0 0 {name=C111 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1100 6890 0 0 {name=l1039 lab=k4}
C {lab_pin.sym} 1100 6950 0 0 {name=l1040 lab=vss}
T {The divider outputs sit near 0.75 V, which starves the /2 and /4 pairs and their retiming latches and leaves the tail node at 0.15 V. They are AC-coupled and rebiased at 0.8 vdd, like the /1 clock. 5 k and 100 fF settle within 2 ns of a divider turning on} -40 7300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 7420 0 0 {name=R20 w=0.5u l=12u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 7390 0 0 {name=l2001 lab=vdd}
C {lab_pin.sym} 0 7450 0 0 {name=l2002 lab=cmb}
C {sg13g2_pr/rppd.sym} 220 7420 0 0 {name=R21 w=0.5u l=48u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 7390 0 0 {name=l2003 lab=cmb}
C {lab_pin.sym} 220 7450 0 0 {name=l2004 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 440 7420 0 0 {name=C120 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 440 7390 0 0 {name=l2005 lab=cmb}
C {lab_pin.sym} 440 7450 0 0 {name=l2006 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 660 7420 0 0 {name=C122 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 660 7390 0 0 {name=l2007 lab=in2p}
C {lab_pin.sym} 660 7450 0 0 {name=l2008 lab=a2p}
C {sg13g2_pr/rppd.sym} 880 7420 0 0 {name=R22 w=0.5u l=9.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 7390 0 0 {name=l2009 lab=a2p}
C {lab_pin.sym} 880 7450 0 0 {name=l2010 lab=cmb}
C {sg13g2_pr/cap_cmim.sym} 1100 7420 0 0 {name=C123 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 7390 0 0 {name=l2011 lab=in2n}
C {lab_pin.sym} 1100 7450 0 0 {name=l2012 lab=a2n}
C {sg13g2_pr/rppd.sym} 1320 7420 0 0 {name=R23 w=0.5u l=9.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 7390 0 0 {name=l2013 lab=a2n}
C {lab_pin.sym} 1320 7450 0 0 {name=l2014 lab=cmb}
C {sg13g2_pr/cap_cmim.sym} 1540 7420 0 0 {name=C124 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1540 7390 0 0 {name=l2015 lab=in4p}
C {lab_pin.sym} 1540 7450 0 0 {name=l2016 lab=a4p}
C {sg13g2_pr/rppd.sym} 1760 7420 0 0 {name=R24 w=0.5u l=9.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 7390 0 0 {name=l2017 lab=a4p}
C {lab_pin.sym} 1760 7450 0 0 {name=l2018 lab=cmb}
C {sg13g2_pr/cap_cmim.sym} 1980 7420 0 0 {name=C125 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1980 7390 0 0 {name=l2019 lab=in4n}
C {lab_pin.sym} 1980 7450 0 0 {name=l2020 lab=a4n}
C {sg13g2_pr/rppd.sym} 2200 7420 0 0 {name=R25 w=0.5u l=9.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 7390 0 0 {name=l2021 lab=a4n}
C {lab_pin.sym} 2200 7450 0 0 {name=l2022 lab=cmb}
C {sg13g2_pr/cap_cpara.sym} 2420 7420 0 0 {name=C130 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2420 7390 0 0 {name=l2023 lab=cmb}
C {lab_pin.sym} 2420 7450 0 0 {name=l2024 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2640 7420 0 0 {name=C131 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2640 7390 0 0 {name=l2025 lab=a2p}
C {lab_pin.sym} 2640 7450 0 0 {name=l2026 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2860 7420 0 0 {name=C132 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2860 7390 0 0 {name=l2027 lab=a2n}
C {lab_pin.sym} 2860 7450 0 0 {name=l2028 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3080 7420 0 0 {name=C133 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3080 7390 0 0 {name=l2029 lab=a4p}
C {lab_pin.sym} 3080 7450 0 0 {name=l2030 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3300 7420 0 0 {name=C134 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3300 7390 0 0 {name=l2031 lab=a4n}
C {lab_pin.sym} 3300 7450 0 0 {name=l2032 lab=vss}
