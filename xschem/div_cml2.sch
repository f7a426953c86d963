v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CLOCK INPUT} 500 560 0 0 0.3 0.3 {}
T {Clock gates mirror the 50 uA diode by 8, no tail} 20 1010 0 0 0.2 0.2 {}
T {MASTER} -80 230 0 0 0.3 0.3 {}
T {SLAVE} 820 230 0 0 0.3 0.3 {}
T {Cross pairs 7 um against 6 um data pairs, so a second divider at 3.2 GHz} -60 1080 0 0 0.2 0.2 {}
T {does not race through. Wider breaks the feedback divider at ss and 7.2 GHz} -60 1100 0 0 0.2 0.2 {}
T {plain lv devices merge and split alike, as the extraction writes each finger} -60 1130 0 0 0.2 0.2 {}
T {header, off with en low} -300 440 0 0 0.2 0.2 {}
T {START PULSE} -60 1180 0 0 0.3 0.3 {}
T {outp is held low for about 0.85 ns after en rises and released abruptly.} -60 1200 0 0 0.2 0.2 {}
T {A slow release lets the latches follow the balanced state} -60 1220 0 0 0.2 0.2 {}
T {reset on outp} 720 1440 0 0 0.2 0.2 {}
N 0 570 0 500 {}
N 0 500 240 500 {}
N 240 500 240 570 {}
N 120 570 120 530 {}
N 120 530 400 530 {}
N 400 530 400 570 {}
N 280 600 280 530 {}
N 360 600 360 500 {}
N 360 500 240 500 {}
N 0 470 0 500 {}
N 120 470 120 530 {}
N 0 410 120 410 {}
N -40 600 -70 600 {}
N 160 600 190 600 {}
N 0 630 0 660 {}
N 120 630 120 660 {}
N 0 660 120 660 {}
N 240 630 240 660 {}
N 400 630 400 660 {}
N 240 660 400 660 {}
N 60 660 60 690 {}
N 320 660 320 690 {}
N 60 720 60 750 {}
N 320 720 320 750 {}
N 900 570 900 500 {}
N 900 500 1140 500 {}
N 1140 500 1140 570 {}
N 1020 570 1020 530 {}
N 1020 530 1300 530 {}
N 1300 530 1300 570 {}
N 1180 600 1180 530 {}
N 1260 600 1260 500 {}
N 1260 500 1140 500 {}
N 900 470 900 500 {}
N 1020 470 1020 530 {}
N 900 410 1020 410 {}
N 900 630 900 660 {}
N 1020 630 1020 660 {}
N 900 660 1020 660 {}
N 1140 630 1140 660 {}
N 1300 630 1300 660 {}
N 1140 660 1300 660 {}
N 960 660 960 690 {}
N 1220 660 1220 690 {}
N 960 720 960 750 {}
N 1220 720 1220 750 {}
N 1260 500 1520 500 {}
N 1300 530 1420 530 {}
N 1480 500 1480 560 {}
N 1380 530 1380 550 {}
N 400 530 840 530 {}
N 840 530 840 600 {}
N 840 600 860 600 {}
N 360 500 360 300 {}
N 360 300 1080 300 {}
N 1080 300 1080 600 {}
N 1080 600 1060 600 {}
N 700 530 700 550 {}
N 700 300 700 320 {}
N 0 660 -40 660 {}
N 240 660 200 660 {}
N 900 660 860 660 {}
N 1140 660 1100 660 {}
N -160 380 -160 350 {}
N -160 350 -160 320 {}
N -160 410 0 410 {}
N 120 410 900 410 {}
N 560 410 560 430 {}
N -400 330 -400 300 {}
N -400 300 -400 280 {}
N -400 430 -400 460 {}
N -400 460 -400 480 {}
N -400 360 -400 400 {}
N -440 330 -440 430 {}
N -440 380 -500 380 {}
N -400 380 -200 380 {}
N 500 650 560 650 {}
N 800 650 740 650 {}
N 560 710 560 750 {}
N 740 710 740 750 {}
N 560 730 520 730 {}
N 520 730 520 980 {}
N 740 730 780 730 {}
N 780 730 780 940 {}
N 560 810 560 830 {}
N 560 830 660 830 {}
N 740 810 740 830 {}
N 740 830 660 830 {}
N 620 860 600 860 {}
N 600 860 600 830 {}
N 20 720 0 720 {}
N 0 720 0 980 {}
N 1180 720 1160 720 {}
N 1160 720 1160 980 {}
N 0 980 1160 980 {}
N 280 720 260 720 {}
N 260 720 260 940 {}
N 920 720 900 720 {}
N 900 720 900 940 {}
N 260 940 900 940 {}
N 660 980 660 1000 {}
N 780 780 820 780 {}
N 0 1370 0 1400 {}
N 0 1400 0 1430 {}
N 100 1430 100 1400 {}
N 100 1400 0 1400 {}
N 220 1390 220 1430 {}
N 180 1360 180 1460 {}
N 180 1400 100 1400 {}
N 340 1390 340 1430 {}
N 300 1360 300 1460 {}
N 220 1410 300 1410 {}
N 460 1330 460 1350 {}
N 460 1410 460 1450 {}
N 460 1430 560 1430 {}
N 560 1430 560 1450 {}
N 420 1380 420 1480 {}
N 340 1410 420 1410 {}
N 640 1480 600 1480 {}
N 600 1480 600 1430 {}
N 600 1430 560 1430 {}
N 680 1450 680 1410 {}
N 560 1430 560 1400 {}
N 220 1360 220 1330 {}
N 340 1360 340 1330 {}
N 460 1300 460 1270 {}
N 220 1330 220 1240 {}
N 340 1330 340 1240 {}
N 460 1270 460 1240 {}
N 220 1240 460 1240 {}
N 100 1460 100 1490 {}
N 100 1490 100 1560 {}
N 220 1460 220 1490 {}
N 220 1490 220 1560 {}
N 340 1460 340 1490 {}
N 340 1490 340 1560 {}
N 460 1480 460 1510 {}
N 460 1510 460 1560 {}
N 560 1480 560 1510 {}
N 560 1510 560 1560 {}
N 680 1480 680 1510 {}
N 680 1510 680 1560 {}
N 0 1490 0 1560 {}
N 0 1560 680 1560 {}
N 0 1310 0 1290 {}
N 560 1400 620 1400 {}
C {sg13g2_pr/cap_cmim.sym} 560 680 0 0 {name=C1 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 740 680 0 0 {name=C2 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 560 780 0 0 {name=R1 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 740 780 0 0 {name=R2 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 860 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 330 0 0 {name=M19 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 430 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 600 0 0 {name=M3 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 600 0 1 {name=M4 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 600 0 1 {name=M5 l=0.13u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 600 0 0 {name=M6 l=0.13u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 0 440 0 0 {name=R4 w=1u l=4.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 120 440 0 0 {name=R3 w=1u l=4.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 720 0 0 {name=M1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 720 0 0 {name=M2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 600 0 0 {name=M9 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 600 0 1 {name=M10 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 600 0 1 {name=M11 l=0.13u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 600 0 0 {name=M12 l=0.13u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 900 440 0 0 {name=R6 w=1u l=4.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1020 440 0 0 {name=R5 w=1u l=4.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 720 0 0 {name=M7 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 720 0 0 {name=M8 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 380 0 0 {name=M22 l=0.13u w=60u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 0 1340 0 0 {name=R7 w=0.5u l=12u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 0 1460 0 0 {name=C14 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 1460 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1360 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1460 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1360 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1460 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1300 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1380 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1480 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 1480 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1480 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 660 1030 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 820 810 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 700 580 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 700 350 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1380 580 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1480 590 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -40 690 0 0 {name=C9 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 200 690 0 0 {name=C10 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 860 690 0 0 {name=C11 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1100 690 0 0 {name=C12 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 560 460 0 0 {name=C13 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 620 1430 0 0 {name=C15 model=cparasitic C=1f spiceprefix=X}
C {iopin.sym} -700 -120 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -80 0 0 {name=p2 lab=vss}
C {ipin.sym} 500 650 0 0 {name=p3 lab=inp}
C {ipin.sym} 800 650 0 1 {name=p4 lab=inn}
C {opin.sym} -700 -40 0 0 {name=p5 lab=outp}
C {opin.sym} -700 0 0 0 {name=p6 lab=outn}
C {iopin.sym} -700 40 0 0 {name=p7 lab=ib}
C {ipin.sym} -500 380 0 0 {name=p8 lab=en}
C {lab_pin.sym} 0 600 0 1 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 600 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 600 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 600 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 600 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 600 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 600 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 600 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 60 750 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 750 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 750 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 750 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} -70 600 0 0 {name=l13 sig_type=std_logic lab=outn}
C {lab_pin.sym} 190 600 0 1 {name=l14 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1520 500 0 1 {name=l15 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1420 530 0 1 {name=l16 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1480 620 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 610 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 610 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 380 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 720 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 720 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 720 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 720 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} -160 320 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 490 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} -400 280 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -400 480 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_wire.sym} -300 380 0 0 {name=l29 sig_type=std_logic lab=enb}
C {lab_pin.sym} 660 890 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 860 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_wire.sym} 700 830 0 0 {name=l32 sig_type=std_logic lab=ib}
C {lab_pin.sym} 660 1060 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 840 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 1290 0 0 {name=l35 sig_type=std_logic lab=en}
C {lab_pin.sym} 60 1460 0 0 {name=l36 sig_type=std_logic lab=enb}
C {lab_pin.sym} 520 1480 0 0 {name=l37 sig_type=std_logic lab=enb}
C {lab_pin.sym} 420 1300 0 0 {name=l38 sig_type=std_logic lab=enb}
C {lab_pin.sym} 460 1380 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 1240 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 1560 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1460 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 1410 0 1 {name=l43 sig_type=std_logic lab=outp}
