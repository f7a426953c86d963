v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MIRROR AND GATE BIAS} -40 480 0 0 0.3 0.3 {}
T {0.85 vdd keeps both tails saturated at ss} 160 770 0 0 0.3 0.3 {}
T {STAGE 1} 380 60 0 0 0.3 0.3 {}
T {The output path's only load on the tank. Never switch it with the mode.} 400 470 0 0 0.3 0.3 {}
T {STAGE 2} 900 60 0 0 0.3 0.3 {}
T {AC coupled, because DC coupled its tail had under 0.15 V at ss} 900 470 0 0 0.3 0.3 {}
T {WIRE LOADS} 380 860 0 0 0.3 0.3 {}
N -20 600 -20 570 {}
N -20 570 20 570 {}
N 200 630 200 660 {}
N 200 660 200 690 {}
N 200 660 300 660 {}
N 400 230 400 300 {}
N 400 300 480 300 {}
N 480 300 580 300 {}
N 480 300 480 330 {}
N 860 230 860 300 {}
N 860 300 780 300 {}
N 780 300 740 300 {}
N 780 300 780 330 {}
N 620 330 660 330 {}
N 660 330 700 330 {}
N 660 330 660 350 {}
N 660 350 660 370 {}
N 620 230 620 250 {}
N 620 250 620 270 {}
N 700 230 700 250 {}
N 700 250 700 270 {}
N 700 250 960 250 {}
N 960 250 960 300 {}
N 960 360 1040 360 {}
N 1040 360 1040 300 {}
N 1040 300 1080 300 {}
N 1040 360 1040 400 {}
N 620 250 560 250 {}
N 560 250 560 120 {}
N 560 120 1300 120 {}
N 1300 120 1300 300 {}
N 1300 360 1260 360 {}
N 1260 360 1260 300 {}
N 1260 300 1240 300 {}
N 1260 360 1260 400 {}
N 1120 330 1160 330 {}
N 1160 330 1200 330 {}
N 1160 330 1160 350 {}
N 1160 350 1160 370 {}
N 1120 230 1120 250 {}
N 1120 250 1120 270 {}
N 1200 230 1200 250 {}
N 1200 250 1200 270 {}
N 1120 250 1060 250 {}
N 1200 250 1240 250 {}
C {iopin.sym} -300 100 0 0 {name=p0 lab=vdd}
C {iopin.sym} -300 130 0 0 {name=p1 lab=vss}
C {ipin.sym} -300 160 0 0 {name=p2 lab=inp}
C {ipin.sym} -300 190 0 0 {name=p3 lab=inn}
C {opin.sym} -300 220 0 0 {name=p4 lab=outp}
C {opin.sym} -300 250 0 0 {name=p5 lab=outn}
C {ipin.sym} -300 280 0 0 {name=p6 lab=ib}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M0 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 570 0 1 {name=l1 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 630 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 200 600 0 0 {name=R1 w=0.5u l=11.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 570 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 200 720 0 0 {name=R2 w=0.5u l=65.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 750 0 0 {name=l5 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 690 0 0 {name=C3 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 300 720 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 660 0 0 {name=l7 sig_type=std_logic lab=bias}
C {sg13g2_pr/cap_cmim.sym} 400 200 0 0 {name=C1 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 400 170 0 0 {name=l8 sig_type=std_logic lab=inp}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M2 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 300 0 1 {name=M3 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 480 360 0 0 {name=R3 w=0.5u l=38.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 390 0 0 {name=l9 sig_type=std_logic lab=bias}
C {sg13g2_pr/cap_cmim.sym} 860 200 0 0 {name=C2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 860 170 0 0 {name=l10 sig_type=std_logic lab=inn}
C {sg13g2_pr/rppd.sym} 780 360 0 0 {name=R4 w=0.5u l=38.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 390 0 0 {name=l11 sig_type=std_logic lab=bias}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 400 0 0 {name=M1 l=0.3u w=96u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 400 0 1 {name=l12 sig_type=std_logic lab=ib}
C {lab_pin.sym} 660 430 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 400 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 300 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 300 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 620 200 0 0 {name=R6 w=1u l=2.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 700 200 0 0 {name=R5 w=1u l=2.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 170 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 170 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 960 330 0 0 {name=C12 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 300 0 0 {name=M5 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 300 0 1 {name=M6 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1040 430 0 0 {name=R9 w=0.5u l=38.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 460 0 0 {name=l19 sig_type=std_logic lab=bias}
C {sg13g2_pr/cap_cmim.sym} 1300 330 0 0 {name=C13 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1260 430 0 0 {name=R10 w=0.5u l=38.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 460 0 0 {name=l20 sig_type=std_logic lab=bias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 400 0 0 {name=M4 l=0.3u w=120u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 400 0 1 {name=l21 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1160 430 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 400 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 300 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 300 0 0 {name=l25 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1120 200 0 0 {name=R8 w=1u l=1.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=R7 w=1u l=1.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 170 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 170 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 250 0 1 {name=l28 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1240 250 0 0 {name=l29 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cpara.sym} 400 980 0 0 {name=C4 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 400 1010 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 950 0 0 {name=l31 sig_type=std_logic lab=inp}
C {sg13g2_pr/cap_cpara.sym} 520 980 0 0 {name=C5 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 520 1010 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 950 0 0 {name=l33 sig_type=std_logic lab=inn}
C {sg13g2_pr/cap_cpara.sym} 640 980 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 640 1010 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 950 0 0 {name=l35 sig_type=std_logic lab=ap}
C {sg13g2_pr/cap_cpara.sym} 760 980 0 0 {name=C7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 760 1010 0 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 950 0 0 {name=l37 sig_type=std_logic lab=an}
C {sg13g2_pr/cap_cpara.sym} 880 980 0 0 {name=C8 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 880 1010 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 950 0 0 {name=l39 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cpara.sym} 1000 980 0 0 {name=C9 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1000 1010 0 0 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 950 0 0 {name=l41 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cpara.sym} 1120 980 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1120 1010 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 950 0 0 {name=l43 sig_type=std_logic lab=tail1}
C {sg13g2_pr/cap_cpara.sym} 1240 980 0 0 {name=C11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1240 1010 0 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 950 0 0 {name=l45 sig_type=std_logic lab=tail2}
C {lab_wire.sym} 700 250 0 0 {name=l46 sig_type=std_logic lab=ap}
C {lab_wire.sym} 620 250 0 0 {name=l47 sig_type=std_logic lab=an}
C {lab_wire.sym} 660 350 0 0 {name=l48 sig_type=std_logic lab=tail1}
C {lab_wire.sym} 1160 350 0 0 {name=l49 sig_type=std_logic lab=tail2}
C {lab_wire.sym} 480 300 0 0 {name=l50 sig_type=std_logic lab=gp}
C {lab_wire.sym} 780 300 0 0 {name=l51 sig_type=std_logic lab=gn}
C {lab_wire.sym} 1040 360 0 0 {name=l52 sig_type=std_logic lab=bp}
C {lab_wire.sym} 1260 360 0 0 {name=l53 sig_type=std_logic lab=bn}
