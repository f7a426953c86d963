v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -30 0 -50 {}
N 120 -30 120 -50 {}
N 0 30 0 70 {}
N 120 30 120 70 {}
N 0 50 -40 50 {}
N 120 50 160 50 {}
N 0 130 0 160 {}
N 120 130 120 160 {}
N 0 160 240 160 {}
N 240 160 240 190 {}
N 200 220 200 160 {}
N 0 160 -40 160 {}
N 240 220 240 250 {}
N 240 250 240 280 {}
N 440 70 440 110 {}
N 400 40 400 140 {}
N 400 90 370 90 {}
N 440 90 480 90 {}
N 440 40 440 10 {}
N 440 10 440 -20 {}
N 440 140 440 170 {}
N 440 170 440 200 {}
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
N 0 410 -40 410 {}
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
N 20 720 -10 720 {}
N 280 720 250 720 {}
N 60 720 60 750 {}
N 60 750 60 800 {}
N 320 720 320 750 {}
N 320 750 320 800 {}
N 60 800 320 800 {}
N 700 570 700 500 {}
N 700 500 940 500 {}
N 940 500 940 570 {}
N 820 570 820 530 {}
N 820 530 1100 530 {}
N 1100 530 1100 570 {}
N 980 600 980 530 {}
N 1060 600 1060 500 {}
N 1060 500 940 500 {}
N 700 470 700 500 {}
N 820 470 820 530 {}
N 700 410 820 410 {}
N 700 410 660 410 {}
N 660 600 630 600 {}
N 860 600 890 600 {}
N 700 630 700 660 {}
N 820 630 820 660 {}
N 700 660 820 660 {}
N 940 630 940 660 {}
N 1100 630 1100 660 {}
N 940 660 1100 660 {}
N 760 660 760 690 {}
N 1020 660 1020 690 {}
N 720 720 690 720 {}
N 980 720 950 720 {}
N 760 720 760 750 {}
N 760 750 760 800 {}
N 1020 720 1020 750 {}
N 1020 750 1020 800 {}
N 760 800 1020 800 {}
N -200 380 -230 380 {}
N -160 380 -160 350 {}
N -160 350 -160 320 {}
N 0 1070 0 1050 {}
N 0 1130 0 1160 {}
N 0 1160 0 1190 {}
N 100 1190 100 1160 {}
N 100 1160 0 1160 {}
N 220 1150 220 1190 {}
N 180 1120 180 1220 {}
N 180 1160 100 1160 {}
N 340 1150 340 1190 {}
N 300 1120 300 1220 {}
N 220 1170 300 1170 {}
N 460 1090 460 1110 {}
N 460 1170 460 1210 {}
N 460 1190 560 1190 {}
N 560 1190 560 1210 {}
N 420 1140 420 1240 {}
N 340 1170 420 1170 {}
N 640 1240 600 1240 {}
N 600 1240 600 1190 {}
N 600 1190 560 1190 {}
N 680 1210 680 1170 {}
N 560 1190 560 1160 {}
N 220 1120 220 1090 {}
N 340 1120 340 1090 {}
N 460 1060 460 1030 {}
N 220 1090 220 1000 {}
N 340 1090 340 1000 {}
N 460 1030 460 1000 {}
N 220 1000 460 1000 {}
N 100 1220 100 1250 {}
N 100 1250 100 1320 {}
N 220 1220 220 1250 {}
N 220 1250 220 1320 {}
N 340 1220 340 1250 {}
N 340 1250 340 1320 {}
N 460 1240 460 1270 {}
N 460 1270 460 1320 {}
N 560 1240 560 1270 {}
N 560 1270 560 1320 {}
N 680 1240 680 1270 {}
N 680 1270 680 1320 {}
N 0 1250 0 1320 {}
N 0 1320 680 1320 {}
T {CLOCK INPUT} -60 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 120 0 0 0 {name=C2 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -50 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 120 -50 0 1 {name=l2 lab=inn}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=R1 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 120 100 0 0 {name=R2 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -40 50 0 0 {name=l3 lab=ckp}
C {lab_pin.sym} 160 50 0 1 {name=l4 lab=ckn}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 220 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 160 0 0 {name=l5 lab=ib}
C {lab_pin.sym} 240 280 0 1 {name=l6 lab=vss}
T {Clock gates mirror the 50 uA diode by 8, no tail} -60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 40 0 0 {name=M19 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 140 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 90 0 0 {name=l7 lab=en}
C {lab_pin.sym} 480 90 0 1 {name=l8 lab=enb}
C {lab_pin.sym} 440 -20 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 440 200 0 1 {name=l10 lab=vss}
T {MASTER} -80 340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 600 0 0 {name=M3 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 600 0 1 {name=M4 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 600 0 1 {name=M5 l=0.13u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 600 0 0 {name=M6 l=0.13u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 600 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 120 600 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 240 600 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 400 600 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 400 530 0 1 {name=l15 lab=mp}
C {lab_pin.sym} 0 500 0 0 {name=l16 lab=mn}
C {sg13g2_pr/rppd.sym} 0 440 0 0 {name=R4 w=1u l=4.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 120 440 0 0 {name=R3 w=1u l=4.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -40 410 0 0 {name=l17 lab=vt}
C {lab_pin.sym} -70 600 0 0 {name=l18 lab=outn}
C {lab_pin.sym} 190 600 0 1 {name=l19 lab=outp}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 720 0 0 {name=M1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 720 0 0 {name=M2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 660 0 1 {name=l20 lab=sm}
C {lab_pin.sym} 320 660 0 1 {name=l21 lab=hm}
C {lab_pin.sym} -10 720 0 0 {name=l22 lab=ckp}
C {lab_pin.sym} 250 720 0 0 {name=l23 lab=ckn}
C {lab_pin.sym} 320 800 0 1 {name=l24 lab=vss}
T {SLAVE} 620 340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 600 0 0 {name=M9 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 600 0 1 {name=M10 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 600 0 1 {name=M11 l=0.13u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 600 0 0 {name=M12 l=0.13u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 600 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 820 600 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 940 600 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1100 600 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 1100 530 0 1 {name=l29 lab=outp}
C {lab_pin.sym} 700 500 0 0 {name=l30 lab=outn}
C {sg13g2_pr/rppd.sym} 700 440 0 0 {name=R6 w=1u l=4.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 820 440 0 0 {name=R5 w=1u l=4.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 410 0 0 {name=l31 lab=vt}
C {lab_pin.sym} 630 600 0 0 {name=l32 lab=mp}
C {lab_pin.sym} 890 600 0 1 {name=l33 lab=mn}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 720 0 0 {name=M7 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 720 0 0 {name=M8 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 660 0 1 {name=l34 lab=ss}
C {lab_pin.sym} 1020 660 0 1 {name=l35 lab=hs}
C {lab_pin.sym} 690 720 0 0 {name=l36 lab=ckn}
C {lab_pin.sym} 950 720 0 0 {name=l37 lab=ckp}
C {lab_pin.sym} 1020 800 0 1 {name=l38 lab=vss}
T {Cross pairs 7 um against 6 um data pairs, so a second divider at 3.2 GHz} -60 840 0 0 0.2 0.2 {}
T {does not race through. Wider breaks the feedback divider at ss and 7.2 GHz} -60 860 0 0 0.2 0.2 {}
T {plain lv devices merge and split alike, as the extraction writes each finger} -60 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 380 0 0 {name=M22 l=0.13u w=60u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -160 410 0 1 {name=l39 lab=vt}
C {lab_pin.sym} -230 380 0 0 {name=l40 lab=enb}
C {lab_pin.sym} -160 320 0 1 {name=l41 lab=vdd}
T {header, off with en low} -300 440 0 0 0.2 0.2 {}
T {START PULSE} -60 940 0 0 0.3 0.3 {}
T {outp is held low for about 0.85 ns after en rises and released abruptly.} -60 960 0 0 0.2 0.2 {}
T {A slow release lets the latches follow the balanced state} -60 980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1100 0 0 {name=R7 w=0.5u l=12u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1050 0 0 {name=l42 lab=en}
C {sg13g2_pr/cap_cmim.sym} 0 1220 0 0 {name=C14 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 1220 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 1220 0 0 {name=l43 lab=enb}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1120 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1220 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1120 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1220 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1060 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1140 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1060 0 0 {name=l44 lab=enb}
C {lab_pin.sym} 460 1140 0 1 {name=l45 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1240 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 1240 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1240 0 0 {name=l46 lab=enb}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1240 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1170 0 1 {name=l47 lab=outp}
C {lab_pin.sym} 560 1160 0 1 {name=l48 lab=rst}
T {reset on outp} 700 1200 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1160 0 0 {name=l49 lab=dl}
C {lab_pin.sym} 460 1000 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 680 1320 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 220 1170 0 1 {name=l52 lab=dlb}
C {lab_pin.sym} 340 1170 0 1 {name=l53 lab=dls}
T {WIRE LOADS} 1300 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1300 0 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l54 lab=ckp}
C {lab_pin.sym} 1300 30 0 0 {name=l55 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1380 0 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1380 -30 0 0 {name=l56 lab=ckn}
C {lab_pin.sym} 1380 30 0 0 {name=l57 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1460 0 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l58 lab=mp}
C {lab_pin.sym} 1460 30 0 0 {name=l59 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1540 0 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1540 -30 0 0 {name=l60 lab=mn}
C {lab_pin.sym} 1540 30 0 0 {name=l61 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1620 0 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l62 lab=outp}
C {lab_pin.sym} 1620 30 0 0 {name=l63 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 0 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l64 lab=outn}
C {lab_pin.sym} 1700 30 0 0 {name=l65 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1780 0 0 0 {name=C9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1780 -30 0 0 {name=l66 lab=sm}
C {lab_pin.sym} 1780 30 0 0 {name=l67 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1860 0 0 0 {name=C10 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1860 -30 0 0 {name=l68 lab=hm}
C {lab_pin.sym} 1860 30 0 0 {name=l69 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1940 0 0 0 {name=C11 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 0 {name=l70 lab=ss}
C {lab_pin.sym} 1940 30 0 0 {name=l71 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2020 0 0 0 {name=C12 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l72 lab=hs}
C {lab_pin.sym} 2020 30 0 0 {name=l73 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 0 0 0 {name=C13 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l74 lab=vt}
C {lab_pin.sym} 2100 30 0 0 {name=l75 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2180 0 0 0 {name=C15 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2180 -30 0 0 {name=l76 lab=rst}
C {lab_pin.sym} 2180 30 0 0 {name=l77 lab=vss}
C {iopin.sym} -700 -120 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -80 0 0 {name=p2 lab=vss}
C {ipin.sym} -700 -40 0 0 {name=p3 lab=inp}
C {ipin.sym} -700 0 0 0 {name=p4 lab=inn}
C {opin.sym} -700 40 0 0 {name=p5 lab=outp}
C {opin.sym} -700 80 0 0 {name=p6 lab=outn}
C {iopin.sym} -700 120 0 0 {name=p7 lab=ib}
C {ipin.sym} -700 160 0 0 {name=p8 lab=en}
