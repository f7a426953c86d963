v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -20 -30 -20 -100 {}
N 220 -30 220 -100 {}
N -60 -100 220 -100 {}
N -20 0 -20 -30 {}
N 220 0 220 -30 {}
N -20 30 -20 170 {}
N 220 30 220 170 {}
N 20 0 20 200 {}
N 180 0 180 200 {}
N 20 120 220 120 {}
N -20 80 180 80 {}
N -20 100 -60 100 {}
N 220 100 260 100 {}
N -20 230 -20 260 {}
N 220 230 220 260 {}
N -20 260 220 260 {}
N 100 260 100 290 {}
N 160 260 220 260 {}
N 100 320 100 350 {}
N 100 350 100 500 {}
N -280 320 -280 260 {}
N -280 260 -320 260 {}
N -320 290 -320 230 {}
N -320 320 -320 350 {}
N -320 350 -320 500 {}
N -180 290 -180 260 {}
N -180 260 -280 260 {}
N -180 350 -180 370 {}
N -180 370 40 370 {}
N 40 370 40 320 {}
N 40 320 60 320 {}
N -80 400 -80 370 {}
N -80 430 -80 460 {}
N -80 460 -80 500 {}
N 20 400 20 370 {}
N 20 460 20 500 {}
N -480 500 220 500 {}
N -430 230 -430 270 {}
N -470 200 -470 300 {}
N -470 250 -500 250 {}
N -430 250 -400 250 {}
N -430 200 -430 170 {}
N -430 170 -430 140 {}
N -430 300 -430 330 {}
N -430 330 -430 500 {}
N 720 0 780 0 {}
N 750 0 750 60 {}
N 750 60 680 60 {}
N 680 0 680 -30 {}
N 820 0 820 -30 {}
N 680 -30 680 -100 {}
N 820 -30 820 -100 {}
N 680 30 680 170 {}
N 640 200 610 200 {}
N 680 230 680 260 {}
N 680 320 680 500 {}
N 820 30 820 170 {}
N 860 200 920 200 {}
N 890 200 890 150 {}
N 890 150 820 150 {}
N 820 200 820 230 {}
N 960 200 960 230 {}
N 820 230 820 500 {}
N 960 230 960 500 {}
N 960 30 960 170 {}
N 920 0 920 60 {}
N 920 60 960 60 {}
N 960 0 960 -30 {}
N 960 -30 960 -100 {}
N 1020 30 1020 100 {}
N 1020 100 960 100 {}
N 1060 0 1090 0 {}
N 1020 0 1020 -30 {}
N 1020 -30 1020 -100 {}
N 1100 -10 1100 -100 {}
N 1100 50 1100 70 {}
N 1100 130 1100 140 {}
N 1100 140 960 140 {}
N 1140 100 1170 100 {}
N 640 -100 1100 -100 {}
N 1040 270 1040 160 {}
N 1040 160 960 160 {}
N 1080 300 1140 300 {}
N 1110 300 1110 250 {}
N 1110 250 1180 250 {}
N 1180 270 1180 220 {}
N 1040 300 1040 330 {}
N 1180 300 1180 330 {}
N 1040 330 1040 500 {}
N 1180 330 1180 500 {}
N 960 120 1000 120 {}
N 680 500 1180 500 {}
N 1620 30 1620 170 {}
N 1780 30 1780 170 {}
N 1660 200 1660 120 {}
N 1660 120 1780 120 {}
N 1740 200 1740 80 {}
N 1740 80 1620 80 {}
N 1620 0 1620 -30 {}
N 1780 0 1780 -30 {}
N 1620 200 1620 230 {}
N 1780 200 1780 230 {}
N 1620 -30 1620 -60 {}
N 1780 -30 1780 -60 {}
N 1620 -60 1820 -60 {}
N 1620 230 1620 500 {}
N 1780 230 1780 500 {}
N 1560 500 1840 500 {}
N 1560 100 1560 130 {}
N 1560 190 1560 500 {}
N 1840 100 1840 130 {}
N 1840 190 1840 500 {}
N 1620 100 1560 100 {}
N 1780 100 1840 100 {}
N 1520 0 1550 0 {}
N 1550 60 1580 60 {}
N 1580 60 1580 0 {}
N 1520 -30 1520 0 {}
N 1520 -90 1520 -120 {}
N 1480 30 1480 0 {}
N 1480 0 1520 0 {}
N 1480 90 1480 120 {}
N 1880 0 1850 0 {}
N 1850 60 1820 60 {}
N 1820 60 1820 0 {}
N 1880 -30 1880 0 {}
N 1880 -90 1880 -120 {}
N 1920 30 1920 0 {}
N 1920 0 1880 0 {}
N 1920 90 1920 120 {}
N 2300 -30 2300 -60 {}
N 2300 30 2300 70 {}
N 2300 130 2300 170 {}
N 2300 230 2300 260 {}
N 2260 100 2230 100 {}
N 2360 50 2300 50 {}
N 2360 150 2300 150 {}
N 2360 110 2420 110 {}
N 2420 110 2420 210 {}
N 2420 210 2360 210 {}
N 2520 90 2520 130 {}
N 2480 60 2480 160 {}
N 2520 110 2420 110 {}
N 2480 60 2480 20 {}
N 2520 60 2520 30 {}
N 2520 30 2520 0 {}
N 2520 160 2520 190 {}
N 2520 190 2520 220 {}
N 2660 -30 2660 -60 {}
N 2660 30 2660 70 {}
N 2660 130 2660 170 {}
N 2660 230 2660 260 {}
N 2620 100 2590 100 {}
N 2720 50 2660 50 {}
N 2720 150 2660 150 {}
N 2720 110 2780 110 {}
N 2780 110 2780 210 {}
N 2780 210 2720 210 {}
N 2880 90 2880 130 {}
N 2840 60 2840 160 {}
N 2880 110 2780 110 {}
N 2840 60 2840 20 {}
N 2880 60 2880 30 {}
N 2880 30 2880 0 {}
N 2880 160 2880 190 {}
N 2880 190 2880 220 {}
N 3020 -30 3020 -60 {}
N 3020 30 3020 70 {}
N 3020 130 3020 170 {}
N 3020 230 3020 260 {}
N 2980 100 2950 100 {}
N 3080 50 3020 50 {}
N 3080 150 3020 150 {}
N 3080 110 3140 110 {}
N 3140 110 3140 210 {}
N 3140 210 3080 210 {}
N 3240 90 3240 130 {}
N 3200 60 3200 160 {}
N 3240 110 3140 110 {}
N 3200 60 3200 20 {}
N 3240 60 3240 30 {}
N 3240 30 3240 0 {}
N 3240 160 3240 190 {}
N 3240 190 3240 220 {}
T {CORE} -120 -200 0 0 0.3 0.3 {}
T {plain lv devices throughout: they merge and split alike, as the extraction writes fingers} -120 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 1 {name=MP1 l=0.13u w=200u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP2 l=0.13u w=200u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 1 {name=MN1 l=0.13u w=120u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MN2 l=0.13u w=120u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -60 -100 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -60 100 0 0 {name=l2 lab=p}
C {lab_pin.sym} 260 100 0 1 {name=l3 lab=n}
C {lab_pin.sym} -20 200 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 220 200 0 1 {name=l5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 320 0 0 {name=MN5 l=0.13u w=350u ng=100 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 260 0 0 {name=l6 lab=tail}
T {tail, a limit at fast} 140 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 320 0 1 {name=MN6 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 230 0 0 {name=l7 lab=ibc}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 320 0 0 {name=MN7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 320 0 0 {name=l8 lab=en}
C {lab_pin.sym} -180 320 0 1 {name=l9 lab=vss}
C {lab_pin.sym} -140 370 0 0 {name=l10 lab=gc}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 430 0 0 {name=MN8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 430 0 0 {name=l11 lab=enb}
C {sg13g2_pr/cap_cmim.sym} 20 430 0 0 {name=C1 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} -480 500 0 0 {name=l12 lab=vss}
T {tail gate filter} -40 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -450 200 0 0 {name=MP9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -450 300 0 0 {name=MN9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -500 250 0 0 {name=l13 lab=en}
C {lab_pin.sym} -400 250 0 1 {name=l14 lab=enb}
C {lab_pin.sym} -430 140 0 0 {name=l15 lab=vdd}
T {V TO I} 620 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 1 {name=MP13 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP14 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 200 0 0 {name=MN10 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 610 200 0 0 {name=l16 lab=vc}
C {lab_pin.sym} 680 200 0 1 {name=l17 lab=vss}
C {sg13g2_pr/rppd.sym} 680 290 0 0 {name=R1 w=1.5u l=12u model=rppd body=vss spiceprefix=X b=0 m=1}
T {NMOS half folded through MP13 and MP14, so it keeps 0.27 V at vc_max at slow.} 380 380 0 0 0.2 0.2 {}
T {dI/dvc into MP11, tank held: 204 to 310 uA/V at tt, 111 to 222 at slow, 301 to 403 at fast} 380 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 200 0 1 {name=MN22 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 200 0 0 {name=MN23 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 0 0 0 {name=MP11 l=0.2u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tuning diode, transconductors x8} 980 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 1 {name=MP12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1090 0 0 1 {name=l18 lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 100 0 1 {name=MP10 l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1100 20 0 0 {name=R2 w=1.5u l=26u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1170 100 0 1 {name=l19 lab=vc}
C {lab_pin.sym} 1100 100 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 640 -100 0 0 {name=l21 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 300 0 1 {name=MN12 l=1u w=6.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 300 0 0 {name=MN11 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 220 0 1 {name=l22 lab=ibt}
C {lab_pin.sym} 1000 120 0 1 {name=l23 lab=vt}
C {lab_pin.sym} 1180 500 0 1 {name=l24 lab=vss}
T {offset} 1080 360 0 0 0.2 0.2 {}
T {SECONDARY} 1400 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP3 l=0.2u w=80u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 1 {name=MP4 l=0.2u w=80u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 200 0 1 {name=MN3 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 200 0 0 {name=MN4 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -60 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1820 500 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1560 100 0 0 {name=l27 lab=sp}
C {lab_pin.sym} 1840 100 0 1 {name=l28 lab=sn}
T {secondary pair, 10 um: at 12 um the held kick still decays at fast} 1660 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1520 -60 0 0 {name=C2 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 1520 -120 0 0 {name=l29 lab=n}
C {sg13g2_pr/rppd.sym} 1480 60 2 0 {name=R3 w=0.5u l=4.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 120 0 0 {name=l30 lab=vt}
C {lab_pin.sym} 1520 0 0 0 {name=l31 lab=gn}
C {sg13g2_pr/cap_cmim.sym} 1880 -60 0 0 {name=C3 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 1880 -120 0 1 {name=l32 lab=p}
C {sg13g2_pr/rppd.sym} 1920 60 2 0 {name=R4 w=0.5u l=4.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 120 0 1 {name=l33 lab=vt}
C {lab_pin.sym} 1880 0 0 1 {name=l34 lab=gp}
T {transconductors, gates coupled from the tank} 1300 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1700 400 0 0 {name=R5 w=1u l=61.57u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 370 0 0 {name=l35 lab=sp}
C {lab_pin.sym} 1700 430 0 0 {name=l36 lab=sn}
T {secondary load, rsil 432 ohm: more loss at fast, less at slow} 1720 390 0 0 0.2 0.2 {}
T {BANK} 2220 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2300 0 0 0 {name=C5 model=cap_cmim w=6.19u l=6.19u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 100 0 0 {name=MN13 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2300 200 2 0 {name=C6 model=cap_cmim w=6.19u l=6.19u m=1 spiceprefix=X}
C {lab_pin.sym} 2300 -60 0 0 {name=l37 lab=p}
C {lab_pin.sym} 2300 260 0 0 {name=l38 lab=n}
C {lab_pin.sym} 2230 100 0 0 {name=l39 lab=bank0}
C {lab_pin.sym} 2300 100 0 1 {name=l40 lab=vss}
C {sg13g2_pr/rppd.sym} 2360 80 0 0 {name=R6 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2360 180 0 0 {name=R7 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 60 0 0 {name=MP15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 160 0 0 {name=MN24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 20 0 0 {name=l41 lab=bank0}
C {lab_pin.sym} 2520 0 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 2520 220 0 1 {name=l43 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2660 0 0 0 {name=C7 model=cap_cmim w=8.73u l=8.73u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 100 0 0 {name=MN16 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2660 200 2 0 {name=C8 model=cap_cmim w=8.73u l=8.73u m=1 spiceprefix=X}
C {lab_pin.sym} 2660 -60 0 0 {name=l44 lab=p}
C {lab_pin.sym} 2660 260 0 0 {name=l45 lab=n}
C {lab_pin.sym} 2590 100 0 0 {name=l46 lab=bank1}
C {lab_pin.sym} 2660 100 0 1 {name=l47 lab=vss}
C {sg13g2_pr/rppd.sym} 2720 80 0 0 {name=R8 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2720 180 0 0 {name=R9 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 60 0 0 {name=MP16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 160 0 0 {name=MN25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2840 20 0 0 {name=l48 lab=bank1}
C {lab_pin.sym} 2880 0 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 2880 220 0 1 {name=l50 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3020 0 0 0 {name=C9 model=cap_cmim w=12.30u l=12.30u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 100 0 0 {name=MN19 l=0.13u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3020 200 2 0 {name=C10 model=cap_cmim w=12.30u l=12.30u m=1 spiceprefix=X}
C {lab_pin.sym} 3020 -60 0 0 {name=l51 lab=p}
C {lab_pin.sym} 3020 260 0 0 {name=l52 lab=n}
C {lab_pin.sym} 2950 100 0 0 {name=l53 lab=bank2}
C {lab_pin.sym} 3020 100 0 1 {name=l54 lab=vss}
C {sg13g2_pr/rppd.sym} 3080 80 0 0 {name=R10 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3080 180 0 0 {name=R11 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3220 60 0 0 {name=MP17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3220 160 0 0 {name=MN26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3200 20 0 0 {name=l55 lab=bank2}
C {lab_pin.sym} 3240 0 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 3240 220 0 1 {name=l57 lab=vss}
T {An off switch has its drains pulled to vdd through R6 to R11,} 2300 300 0 0 0.2 0.2 {}
T {so its junctions stay reverse biased under the tank swing} 2300 320 0 0 0.2 0.2 {}
C {iopin.sym} -800 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -800 -160 0 0 {name=p2 lab=vss}
C {iopin.sym} -800 -120 0 0 {name=p3 lab=p}
C {iopin.sym} -800 -80 0 0 {name=p4 lab=n}
C {iopin.sym} -800 -40 0 0 {name=p5 lab=sp}
C {iopin.sym} -800 0 0 0 {name=p6 lab=sn}
C {ipin.sym} -800 40 0 0 {name=p7 lab=vc}
C {ipin.sym} -800 80 0 0 {name=p8 lab=ibc}
C {ipin.sym} -800 120 0 0 {name=p9 lab=ibt}
C {ipin.sym} -800 160 0 0 {name=p10 lab=bank2}
C {ipin.sym} -800 200 0 0 {name=p11 lab=bank1}
C {ipin.sym} -800 240 0 0 {name=p12 lab=bank0}
C {ipin.sym} -800 280 0 0 {name=p13 lab=en}
C {sg13g2_pr/rppd.sym} 1550 30 0 0 {name=R12 w=10u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1850 30 0 0 {name=R13 w=10u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
T {gate lag, about 75 ohm against the gate capacitance, so the secondary lags the primary} 1300 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 160 0 0 {name=R14 w=1u l=3.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1840 160 0 0 {name=R15 w=1u l=3.8u model=rppd body=vss spiceprefix=X b=0 m=1}
T {1 kohm a side to vss: the secondary's own loss, and a DC path} 1660 300 0 0 0.2 0.2 {}
T {that keeps the pair's current and common mode down} 1660 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2080 0 0 0 {name=C20 model=cap_cmim w=12.3u l=12.3u m=1 spiceprefix=X}
C {lab_pin.sym} 2080 -30 0 0 {name=l76 lab=p}
C {lab_pin.sym} 2080 30 0 0 {name=l77 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2160 0 0 0 {name=C21 model=cap_cmim w=12.3u l=12.3u m=1 spiceprefix=X}
C {lab_pin.sym} 2160 -30 0 0 {name=l78 lab=n}
C {lab_pin.sym} 2160 30 0 0 {name=l79 lab=vss}
T {fixed tank capacitance, centres the settled band ends at slow and fast} 2060 60 0 0 0.2 0.2 {}
