v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ENABLE} -400 -40 0 0 0.3 0.3 {}
T {CONSTANT-GM CORE} 160 -40 0 0 0.3 0.3 {}
T {20 uA a branch, MCO2 four times MCO1} 160 -10 0 0 0.2 0.2 {}
T {about 4.7 kOhm for 20 uA} 420 395 0 0 0.15 0.15 {}
T {en low pulls the core gates to their rails} -20 340 0 0 0.15 0.15 {}
T {START-UP} 620 -40 0 0 0.3 0.3 {}
T {the weak pull-up turns MSU3 on until core_n rises} 620 -10 0 0 0.2 0.2 {}
T {about 1 uA, loses to MSU2
once the core runs} 780 130 0 0 0.15 0.15 {}
T {REFERENCE} 100 570 0 0 0.3 0.3 {}
T {an OTA forces core_n across RREF, nearly flat over the corners
because Vgs at this current and rppd move together} 100 600 0 0 0.2 0.2 {}
T {PMOS pair, inputs near 0.4 V} 230 900 0 0 0.15 0.15 {}
T {about 34 kOhm, 12.5 uA at 0.41 V} 660 945 0 0 0.15 0.15 {}
T {1 pF, dominant pole of the loop} 780 1210 0 0 0.15 0.15 {}
T {OUTPUT MIRRORS} 100 1220 0 0 0.3 0.3 {}
T {four times the 12.5 uA reference, L 2u holds the current from 0.3 to 0.8 V} 100 1500 0 0 0.2 0.2 {}
T {PUMP REFERENCE} 1400 570 0 0 0.3 0.3 {}
T {vpre_lo across RCP gives 25 uA, so Icp times R1 tracks the presets} 1400 600 0 0 0.2 0.2 {}
T {about 14 kOhm} 1960 945 0 0 0.15 0.15 {}
T {twice MCP6} 1960 1350 0 0 0.15 0.15 {}
T {PRESET LADDER} 2760 570 0 0 0.3 0.3 {}
T {50 uA, taps at 0.2917, 0.4792 and 0.6667 of vdd
one width, lengths in ratio for the taps
about 6 kOhm at a tap, so a preset settles the
filter in about 60 ns, inside the search's wait} 2760 600 0 0 0.2 0.2 {}
T {opens the ladder when en is low} 2700 1220 0 0 0.15 0.15 {}
N -280 70 -280 50 {}
N -320 100 -340 100 {}
N -340 100 -340 180 {}
N -340 180 -340 260 {}
N -340 260 -320 260 {}
N -340 180 -380 180 {}
N -280 130 -280 180 {}
N -280 180 -280 230 {}
N -280 180 -200 180 {}
N -280 290 -280 310 {}
N 180 40 220 40 {}
N 220 40 400 40 {}
N 400 40 560 40 {}
N 560 40 760 40 {}
N 220 70 220 40 {}
N 400 70 400 40 {}
N 560 70 560 40 {}
N 760 70 760 40 {}
N 260 100 340 100 {}
N 340 100 360 100 {}
N 400 160 340 160 {}
N 340 160 340 100 {}
N 220 130 220 180 {}
N 220 180 220 200 {}
N 220 200 220 230 {}
N 220 200 300 200 {}
N 300 200 300 260 {}
N 260 260 300 260 {}
N 300 260 360 260 {}
N 400 130 400 160 {}
N 400 160 400 180 {}
N 400 180 400 200 {}
N 400 200 400 230 {}
N 400 290 400 320 {}
N 400 380 400 400 {}
N 220 290 220 310 {}
N 20 230 20 180 {}
N 20 180 220 180 {}
N 20 290 20 310 {}
N 560 130 560 180 {}
N 560 180 400 180 {}
N 640 230 640 200 {}
N 640 200 400 200 {}
N 640 290 640 310 {}
N 760 130 760 160 {}
N 760 160 760 180 {}
N 760 180 760 230 {}
N 760 180 1000 180 {}
N 1000 180 1000 230 {}
N 680 260 700 260 {}
N 700 260 700 160 {}
N 700 160 760 160 {}
N 760 290 760 310 {}
N 1000 290 1000 310 {}
N 320 710 320 690 {}
N 320 770 320 800 {}
N 200 800 320 800 {}
N 320 800 440 800 {}
N 200 800 200 830 {}
N 440 800 440 830 {}
N 200 890 200 920 {}
N 200 920 200 950 {}
N 200 920 320 920 {}
N 320 920 320 980 {}
N 240 980 320 980 {}
N 320 980 400 980 {}
N 440 890 440 920 {}
N 440 920 440 950 {}
N 440 920 560 920 {}
N 200 1010 200 1040 {}
N 440 1010 440 1040 {}
N 200 1040 320 1040 {}
N 320 1040 440 1040 {}
N 320 1040 320 1070 {}
N 320 1130 320 1150 {}
N 640 770 640 750 {}
N 640 930 640 950 {}
N 640 830 640 850 {}
N 640 850 640 870 {}
N 640 850 700 850 {}
N 700 850 700 660 {}
N 700 660 120 660 {}
N 120 660 120 860 {}
N 120 860 160 860 {}
N 560 800 600 800 {}
N 560 800 560 920 {}
N 560 920 560 1090 {}
N 560 1090 560 1200 {}
N 560 1200 560 1260 {}
N 680 1010 680 990 {}
N 680 1070 680 1090 {}
N 680 1090 560 1090 {}
N 760 1190 760 1200 {}
N 760 1200 560 1200 {}
N 200 1340 200 1260 {}
N 240 1310 240 1290 {}
N 240 1370 240 1390 {}
N 380 1340 380 1260 {}
N 420 1310 420 1290 {}
N 420 1370 420 1390 {}
N 200 1260 380 1260 {}
N 560 1340 560 1260 {}
N 600 1310 600 1290 {}
N 600 1370 600 1390 {}
N 380 1260 560 1260 {}
N 740 1340 740 1260 {}
N 780 1310 780 1290 {}
N 780 1370 780 1390 {}
N 560 1260 740 1260 {}
N 920 1340 920 1260 {}
N 960 1310 960 1290 {}
N 960 1370 960 1390 {}
N 740 1260 920 1260 {}
N 1100 1340 1100 1260 {}
N 1140 1310 1140 1290 {}
N 1140 1370 1140 1390 {}
N 920 1260 1100 1260 {}
N 1280 1340 1280 1260 {}
N 1320 1310 1320 1290 {}
N 1320 1370 1320 1390 {}
N 1100 1260 1280 1260 {}
N 1460 1340 1460 1260 {}
N 1500 1310 1500 1290 {}
N 1500 1370 1500 1390 {}
N 1280 1260 1460 1260 {}
N 1620 710 1620 690 {}
N 1620 770 1620 800 {}
N 1500 800 1620 800 {}
N 1620 800 1740 800 {}
N 1500 800 1500 830 {}
N 1740 800 1740 830 {}
N 1500 890 1500 920 {}
N 1500 920 1500 950 {}
N 1500 920 1620 920 {}
N 1620 920 1620 980 {}
N 1540 980 1620 980 {}
N 1620 980 1700 980 {}
N 1740 890 1740 920 {}
N 1740 920 1740 950 {}
N 1740 920 1860 920 {}
N 1500 1010 1500 1040 {}
N 1740 1010 1740 1040 {}
N 1500 1040 1620 1040 {}
N 1620 1040 1740 1040 {}
N 1620 1040 1620 1070 {}
N 1620 1130 1620 1150 {}
N 1940 770 1940 750 {}
N 1940 930 1940 950 {}
N 1940 830 1940 850 {}
N 1940 850 1940 870 {}
N 1940 850 2000 850 {}
N 2000 850 2000 660 {}
N 2000 660 1420 660 {}
N 1420 660 1420 860 {}
N 1420 860 1460 860 {}
N 1860 800 1900 800 {}
N 1860 800 1860 920 {}
N 1860 920 1860 1090 {}
N 1860 1090 1860 1200 {}
N 1860 1200 1860 1300 {}
N 1980 1010 1980 990 {}
N 1980 1070 1980 1090 {}
N 1980 1090 1860 1090 {}
N 2060 1190 2060 1200 {}
N 2060 1200 1860 1200 {}
N 1900 1270 1900 1250 {}
N 1900 1330 1900 1350 {}
N 2900 770 2900 790 {}
N 2900 790 2900 810 {}
N 2900 790 2820 790 {}
N 2900 870 2900 890 {}
N 2900 890 2900 910 {}
N 2900 890 2820 890 {}
N 2900 970 2900 990 {}
N 2900 990 2900 1010 {}
N 2900 990 2820 990 {}
N 2900 1070 2900 1090 {}
N 2900 1090 2900 1110 {}
N 2900 1170 2900 1190 {}
N -200 180 -200 420 {}
N -200 420 820 420 {}
N 820 420 820 260 {}
N 820 260 800 260 {}
N -60 420 -60 260 {}
N -60 260 -20 260 {}
N -200 180 -200 0 {}
N -200 0 680 0 {}
N 680 0 680 100 {}
N 680 100 720 100 {}
N 270 260 270 460 {}
N 270 460 940 460 {}
N 940 460 940 260 {}
N 940 260 960 260 {}
N -140 420 -140 440 {}
N 600 460 600 480 {}
N 500 200 500 220 {}
N 400 305 340 305 {}
N 880 180 880 200 {}
N 400 1040 400 1060 {}
N 270 800 270 820 {}
N 200 935 60 935 {}
N 1700 1040 1700 1060 {}
N 1570 800 1570 820 {}
N 1500 935 1360 935 {}
N 560 660 560 680 {}
N 560 1150 500 1150 {}
N 1860 660 1860 680 {}
N 1860 1150 1800 1150 {}
N 1900 1340 1840 1340 {}
N 240 1380 180 1380 {}
N 420 1380 360 1380 {}
N 600 1380 540 1380 {}
N 780 1380 720 1380 {}
N 960 1380 900 1380 {}
N 1140 1380 1080 1380 {}
N 1320 1380 1260 1380 {}
N 1500 1380 1440 1380 {}
N 2820 790 2760 790 {}
N 2800 790 2800 810 {}
N 2820 890 2760 890 {}
N 2800 890 2800 910 {}
N 2820 990 2760 990 {}
N 2800 990 2800 1010 {}
C {iopin.sym} -700 40 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 80 0 0 {name=p2 lab=vss}
C {ipin.sym} -700 120 0 0 {name=p3 lab=en}
C {opin.sym} -700 160 0 0 {name=p4 lab=ibc}
C {opin.sym} -700 200 0 0 {name=p5 lab=ibt}
C {opin.sym} -700 240 0 0 {name=p6 lab=ib_cp}
C {opin.sym} -700 280 0 0 {name=p7 lab=ib_fbdiv}
C {opin.sym} -700 320 0 0 {name=p8 lab=ib_cmlbuf}
C {opin.sym} -700 360 0 0 {name=p9 lab=ib_mux}
C {opin.sym} -700 400 0 0 {name=p10 lab=ib_outbuf}
C {opin.sym} -700 440 0 0 {name=p11 lab=ib_odiv2}
C {opin.sym} -700 480 0 0 {name=p12 lab=ib_odiv4}
C {opin.sym} -700 520 0 0 {name=p13 lab=vpre_lo}
C {opin.sym} -700 560 0 0 {name=p14 lab=vpre_mid}
C {opin.sym} -700 600 0 0 {name=p15 lab=vpre_hi}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 100 0 0 {name=MEN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 260 0 0 {name=MEN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -140 470 0 0 {name=CEN1 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 260 0 1 {name=MCO1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 260 0 0 {name=MCO2 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 400 350 0 0 {name=RCO1 w=1u l=18u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 100 0 0 {name=MCO3 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 100 0 1 {name=MCO4 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 600 510 0 0 {name=CCO1 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 500 250 0 0 {name=CCO2 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 340 335 0 0 {name=CCO3 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 100 0 0 {name=MSU1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 260 0 0 {name=MSU2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 260 0 1 {name=MSU3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 260 0 1 {name=MSU4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 100 0 0 {name=MSU5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MSU6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 880 230 0 0 {name=CSU1 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 740 0 0 {name=MRF1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 860 0 0 {name=MRF2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 860 0 1 {name=MRF3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 980 0 1 {name=MRF4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 980 0 0 {name=MRF5 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1100 0 0 {name=MRF8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 400 1090 0 0 {name=CRF9 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 270 850 0 0 {name=CRF1 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 60 965 0 0 {name=CRF2 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/rppd.sym} 640 900 0 0 {name=RREF w=1u l=130u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 800 0 0 {name=MRF6 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1040 0 1 {name=MRF7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 760 1160 0 1 {name=CRF3 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 560 710 0 0 {name=CRF4 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 500 1180 0 0 {name=CRF5 model=cparasitic C=30f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1340 0 0 {name=MOUT0 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1340 0 0 {name=MOUT1 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 1340 0 0 {name=MOUT2 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 1340 0 0 {name=MOUT3 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1340 0 0 {name=MOUT4 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1340 0 0 {name=MOUT5 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1340 0 0 {name=MOUT6 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 1340 0 0 {name=MOUT7 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 180 1410 0 0 {name=COUT0 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 360 1410 0 0 {name=COUT1 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 540 1410 0 0 {name=COUT2 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 720 1410 0 0 {name=COUT3 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 900 1410 0 0 {name=COUT4 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1080 1410 0 0 {name=COUT5 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1260 1410 0 0 {name=COUT6 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1440 1410 0 0 {name=COUT7 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2900 740 0 0 {name=RLD1 w=2.5u l=77.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2900 840 0 0 {name=RLD2 w=2.5u l=43.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2900 940 0 0 {name=RLD3 w=2.5u l=43.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2900 1040 0 0 {name=RLD4 w=2.5u l=68.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 1140 0 0 {name=MLD1 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2800 840 0 0 {name=CLD1 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2800 940 0 0 {name=CLD2 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2800 1040 0 0 {name=CLD3 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 740 0 0 {name=MCP1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 860 0 0 {name=MCP2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 860 0 1 {name=MCP3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 980 0 1 {name=MCP4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 980 0 0 {name=MCP5 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1100 0 0 {name=MCP8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1700 1090 0 0 {name=CCP9 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1570 850 0 0 {name=CCP1 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1360 965 0 0 {name=CCP2 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1940 900 0 0 {name=RCP w=1u l=55.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 800 0 0 {name=MCP6 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 1300 0 0 {name=MCP7 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1040 0 1 {name=MCP9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2060 1160 0 1 {name=CCP3 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1860 710 0 0 {name=CCP4 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1800 1180 0 0 {name=CCP5 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1840 1370 0 0 {name=CCP6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -280 100 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -280 260 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -280 50 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -380 180 0 0 {name=l4 lab=en}
C {lab_pin.sym} -280 310 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 180 40 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 220 100 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 400 100 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 220 260 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 400 260 0 1 {name=l11 lab=vss}
C {lab_wire.sym} 220 180 0 0 {name=w1 lab=core_n}
C {lab_wire.sym} 400 180 0 0 {name=w2 lab=core_p}
C {lab_pin.sym} 400 400 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 220 310 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 20 310 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 560 100 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 520 100 0 0 {name=l18 lab=en}
C {lab_pin.sym} 640 260 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 640 310 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 760 100 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 760 260 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1000 260 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 760 310 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1000 310 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 320 740 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 320 690 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 280 740 0 0 {name=l31 lab=core_p}
C {lab_pin.sym} 200 860 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 440 860 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 480 860 0 1 {name=l34 lab=core_n}
C {lab_pin.sym} 200 980 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 440 980 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 320 1100 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 280 1100 0 0 {name=l38 lab=en}
C {lab_pin.sym} 320 1150 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 640 800 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 640 750 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 640 950 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 680 1040 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 680 990 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 720 1040 0 1 {name=l45 lab=en}
C {lab_pin.sym} 760 1130 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 240 1340 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 240 1290 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 240 1390 0 1 {name=l49 lab=ibc}
C {lab_pin.sym} 420 1340 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 420 1290 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 420 1390 0 1 {name=l52 lab=ibt}
C {lab_pin.sym} 600 1340 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 600 1290 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 600 1390 0 1 {name=l55 lab=ib_fbdiv}
C {lab_pin.sym} 780 1340 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 780 1290 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 780 1390 0 1 {name=l58 lab=ib_cmlbuf}
C {lab_pin.sym} 960 1340 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 960 1290 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 960 1390 0 1 {name=l61 lab=ib_mux}
C {lab_pin.sym} 1140 1340 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 1140 1290 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1140 1390 0 1 {name=l64 lab=ib_outbuf}
C {lab_pin.sym} 1320 1340 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1320 1290 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 1320 1390 0 1 {name=l67 lab=ib_odiv2}
C {lab_pin.sym} 1500 1340 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 1500 1290 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1500 1390 0 1 {name=l70 lab=ib_odiv4}
C {lab_pin.sym} 1620 740 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1620 690 0 0 {name=l72 lab=vdd}
C {lab_pin.sym} 1580 740 0 0 {name=l73 lab=core_p}
C {lab_pin.sym} 1500 860 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 1740 860 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1780 860 0 1 {name=l76 lab=vpre_lo}
C {lab_pin.sym} 1500 980 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 1740 980 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 1620 1100 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1580 1100 0 0 {name=l80 lab=en}
C {lab_pin.sym} 1620 1150 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 1940 800 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 1940 750 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1940 950 0 0 {name=l84 lab=vss}
C {lab_pin.sym} 1980 1040 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1980 990 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 2020 1040 0 1 {name=l87 lab=en}
C {lab_pin.sym} 2060 1130 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 1900 1300 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1900 1250 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 1900 1350 0 1 {name=l91 lab=ib_cp}
C {lab_pin.sym} 2900 710 0 0 {name=l92 lab=vdd}
C {lab_pin.sym} 2900 1140 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 2860 1140 0 0 {name=l97 lab=en}
C {lab_pin.sym} 2900 1190 0 0 {name=l98 lab=vss}
C {lab_pin.sym} -140 500 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 540 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 280 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 365 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 260 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 1120 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 270 880 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 60 995 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 1120 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1570 880 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 995 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 740 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 1210 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1860 740 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 1210 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 1400 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 1440 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 1440 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1440 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 1440 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 1440 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 1440 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 1440 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 1440 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2760 790 0 0 {name=l25 sig_type=std_logic lab=vpre_hi}
C {lab_pin.sym} 2800 870 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2760 890 0 0 {name=l27 sig_type=std_logic lab=vpre_mid}
C {lab_pin.sym} 2800 970 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2760 990 0 0 {name=l29 sig_type=std_logic lab=vpre_lo}
C {lab_pin.sym} 2800 1070 0 0 {name=l30 sig_type=std_logic lab=vss}
