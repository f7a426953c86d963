v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MIRROR AND GATE BIAS} -20 420 0 0 0.3 0.3 {}
T {0.85 vdd keeps both tails saturated at ss} -80 470 0 0 0.3 0.3 {}
T {STAGE 1} 560 30 0 0 0.3 0.3 {}
T {The output path's only load on the tank. Never switch it with the mode.} 420 790 0 0 0.3 0.3 {}
T {STAGE 2} 1160 30 0 0 0.3 0.3 {}
T {AC coupled, because DC coupled its tail had under 0.15 V at ss} 960 830 0 0 0.3 0.3 {}
N 620 230 620 350 {}
N 780 230 780 350 {}
N 620 410 620 430 {}
N 620 430 780 430 {}
N 780 430 780 410 {}
N 700 430 700 620 {}
N 700 540 740 540 {}
N 320 320 460 320 {}
N 400 320 400 340 {}
N 460 380 580 380 {}
N 1080 130 960 130 {}
N 960 130 960 170 {}
N 1040 130 1040 150 {}
N 960 230 960 380 {}
N 960 380 820 380 {}
N 520 380 520 420 {}
N 520 480 520 520 {}
N 900 380 900 420 {}
N 900 480 900 520 {}
N 1120 380 1120 420 {}
N 1120 480 1120 520 {}
N 1500 380 1500 420 {}
N 1500 480 1500 520 {}
N 1220 230 1220 350 {}
N 1380 230 1380 350 {}
N 1220 410 1220 430 {}
N 1220 430 1380 430 {}
N 1380 430 1380 410 {}
N 1300 430 1300 620 {}
N 1300 540 1340 540 {}
N 780 260 1040 260 {}
N 1040 260 1040 320 {}
N 990 260 990 280 {}
N 1040 380 1180 380 {}
N 620 260 560 260 {}
N 560 260 560 100 {}
N 560 100 1580 100 {}
N 1580 100 1580 320 {}
N 1140 100 1140 120 {}
N 1580 380 1420 380 {}
N 1220 260 1140 260 {}
N 1170 260 1170 280 {}
N 1380 260 1460 260 {}
N 1420 260 1420 280 {}
N 300 500 300 520 {}
N 300 520 300 540 {}
N 300 520 1500 520 {}
N 360 520 360 540 {}
N 60 590 200 590 {}
N 200 590 200 650 {}
N 140 620 140 590 {}
N 180 650 660 650 {}
N 620 650 620 720 {}
N 620 720 1240 720 {}
N 1240 720 1240 650 {}
N 1240 650 1260 650 {}
C {iopin.sym} -300 100 0 0 {name=p0 lab=vdd}
C {iopin.sym} -300 130 0 0 {name=p1 lab=vss}
C {ipin.sym} 320 320 0 0 {name=p2 lab=inp}
C {ipin.sym} 1080 130 0 1 {name=p3 lab=inn}
C {opin.sym} 1460 260 0 0 {name=p4 lab=outp}
C {opin.sym} 1140 260 0 1 {name=p5 lab=outn}
C {ipin.sym} 60 590 0 0 {name=p6 lab=ib}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 650 0 1 {name=M0 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 300 470 0 0 {name=R1 w=0.5u l=11.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 300 570 0 0 {name=R2 w=0.5u l=65.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 360 570 0 0 {name=C3 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 460 350 0 0 {name=C1 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 380 0 0 {name=M2 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 380 0 1 {name=M3 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 520 450 0 0 {name=R3 w=0.5u l=38.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 960 200 0 0 {name=C2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 900 450 0 0 {name=R4 w=0.5u l=38.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 650 0 0 {name=M1 l=0.3u w=96u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 620 200 0 0 {name=R6 w=1u l=2.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 780 200 0 0 {name=R5 w=1u l=2.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1040 350 0 0 {name=C12 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 380 0 0 {name=M5 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 380 0 1 {name=M6 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1120 450 0 0 {name=R9 w=0.5u l=38.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1580 350 0 0 {name=C13 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1500 450 0 0 {name=R10 w=0.5u l=38.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 650 0 0 {name=M4 l=0.3u w=120u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1220 200 0 0 {name=R8 w=1u l=1.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1380 200 0 0 {name=R7 w=1u l=1.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 400 370 0 0 {name=C4 model=cparasitic C=8f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1040 180 0 0 {name=C5 model=cparasitic C=8f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 990 310 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1140 150 0 0 {name=C7 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1420 310 0 0 {name=C8 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1170 310 0 0 {name=C9 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 740 570 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1340 570 0 0 {name=C11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 170 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 380 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 380 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 680 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 650 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 600 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 400 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 210 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 170 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 170 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 380 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 380 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 680 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 650 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 600 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 990 340 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 180 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1170 340 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 340 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 440 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 600 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 600 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 680 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 650 0 0 {name=l25 sig_type=std_logic lab=vss}
