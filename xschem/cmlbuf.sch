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
T {AC coupling, the tank sits near vdd/2, too low for an n pair} -40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=C1 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l5 lab=inp}
C {lab_pin.sym} 0 330 0 0 {name=l6 lab=gp}
C {sg13g2_pr/cap_cmim.sym} 220 300 0 0 {name=C2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l7 lab=inn}
C {lab_pin.sym} 220 330 0 0 {name=l8 lab=gn}
T {gate bias at 0.75 vdd, 20 k each side} -40 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R1 w=0.5u l=19.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 0 630 0 0 {name=l10 lab=bias}
C {sg13g2_pr/rppd.sym} 220 600 0 0 {name=R2 w=0.5u l=58.11u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 570 0 0 {name=l11 lab=bias}
C {lab_pin.sym} 220 630 0 0 {name=l12 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 440 600 0 0 {name=C3 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 440 570 0 0 {name=l13 lab=bias}
C {lab_pin.sym} 440 630 0 0 {name=l14 lab=vss}
C {sg13g2_pr/rppd.sym} 660 600 0 0 {name=R3 w=0.5u l=38.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 570 0 0 {name=l15 lab=bias}
C {lab_pin.sym} 660 630 0 0 {name=l16 lab=gp}
C {sg13g2_pr/rppd.sym} 880 600 0 0 {name=R4 w=0.5u l=38.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 570 0 0 {name=l17 lab=bias}
C {lab_pin.sym} 880 630 0 0 {name=l18 lab=gn}
T {first stage 1.2 mA, small pair, the tank sees about 20 fF a side} -40 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M1 l=0.3u w=96u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l19 lab=tail1}
C {lab_pin.sym} -20 900 0 0 {name=l20 lab=ib}
C {lab_pin.sym} 20 930 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 20 900 0 0 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 900 0 0 {name=M2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 870 0 0 {name=l23 lab=an}
C {lab_pin.sym} 200 900 0 0 {name=l24 lab=gp}
C {lab_pin.sym} 240 930 0 0 {name=l25 lab=tail1}
C {lab_pin.sym} 240 900 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 900 0 0 {name=M3 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 870 0 0 {name=l27 lab=ap}
C {lab_pin.sym} 420 900 0 0 {name=l28 lab=gn}
C {lab_pin.sym} 460 930 0 0 {name=l29 lab=tail1}
C {lab_pin.sym} 460 900 0 0 {name=l30 lab=vss}
C {sg13g2_pr/rppd.sym} 660 900 0 0 {name=R5 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 870 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 660 930 0 0 {name=l32 lab=ap}
C {sg13g2_pr/rppd.sym} 880 900 0 0 {name=R6 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 870 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 880 930 0 0 {name=l34 lab=an}
T {second stage 2 mA into outmux and the first divider. At the slow corner 1.5 mA gave 0.35 Vppd from a 0.62 Vppd tank, too little for the divider} -40 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M4 l=0.3u w=160u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l35 lab=tail2}
C {lab_pin.sym} -20 1200 0 0 {name=l36 lab=ib}
C {lab_pin.sym} 20 1230 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1200 0 0 {name=M5 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1170 0 0 {name=l39 lab=outn}
C {lab_pin.sym} 200 1200 0 0 {name=l40 lab=ap}
C {lab_pin.sym} 240 1230 0 0 {name=l41 lab=tail2}
C {lab_pin.sym} 240 1200 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1200 0 0 {name=M6 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 1170 0 0 {name=l43 lab=outp}
C {lab_pin.sym} 420 1200 0 0 {name=l44 lab=an}
C {lab_pin.sym} 460 1230 0 0 {name=l45 lab=tail2}
C {lab_pin.sym} 460 1200 0 0 {name=l46 lab=vss}
C {sg13g2_pr/rppd.sym} 660 1200 0 0 {name=R7 w=1u l=1.01u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 1170 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 660 1230 0 0 {name=l48 lab=outp}
C {sg13g2_pr/rppd.sym} 880 1200 0 0 {name=R8 w=1u l=1.01u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 1170 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 880 1230 0 0 {name=l50 lab=outn}
T {wire loads, long run to outmux and the divider} -40 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1500 0 0 {name=C4 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 0 1470 0 0 {name=l51 lab=inp}
C {lab_pin.sym} 0 1530 0 0 {name=l52 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 220 1500 0 0 {name=C5 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 220 1470 0 0 {name=l53 lab=inn}
C {lab_pin.sym} 220 1530 0 0 {name=l54 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 440 1500 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 440 1470 0 0 {name=l55 lab=ap}
C {lab_pin.sym} 440 1530 0 0 {name=l56 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 660 1500 0 0 {name=C7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 660 1470 0 0 {name=l57 lab=an}
C {lab_pin.sym} 660 1530 0 0 {name=l58 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 880 1500 0 0 {name=C8 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 880 1470 0 0 {name=l59 lab=outp}
C {lab_pin.sym} 880 1530 0 0 {name=l60 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 1500 0 0 {name=C9 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1100 1470 0 0 {name=l61 lab=outn}
C {lab_pin.sym} 1100 1530 0 0 {name=l62 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1320 1500 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1320 1470 0 0 {name=l63 lab=tail1}
C {lab_pin.sym} 1320 1530 0 0 {name=l64 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1540 1500 0 0 {name=C11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1540 1470 0 0 {name=l65 lab=tail2}
C {lab_pin.sym} 1540 1530 0 0 {name=l66 lab=vss}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 60 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 90 0 0 {name=p4 lab=inn}
C {opin.sym} -400 120 0 0 {name=p5 lab=outp}
C {opin.sym} -400 150 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 180 0 0 {name=p7 lab=ib}
