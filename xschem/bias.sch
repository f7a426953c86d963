v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ENABLE} -400 -40 0 0 0.3 0.3 {}
T {CONSTANT-GM CORE} 160 -40 0 0 0.3 0.3 {}
T {20 uA a branch, MCO2 four times MCO1} 160 -10 0 0 0.2 0.2 {}
T {about 4.7 kOhm for 20 uA} 250 340 0 0 0.15 0.15 {}
T {en low pulls the core gates to their rails} -20 340 0 0 0.15 0.15 {}
T {START-UP} 620 -40 0 0 0.3 0.3 {}
T {the weak pull-up turns MSU3 on until core_n rises} 620 -10 0 0 0.2 0.2 {}
T {about 1 uA, loses to MSU2
once the core runs} 780 130 0 0 0.15 0.15 {}
T {REFERENCE} 100 470 0 0 0.3 0.3 {}
T {an OTA forces core_n across RREF, nearly flat over the corners
because Vgs at this current and rppd move together} 100 500 0 0 0.2 0.2 {}
T {PMOS pair, inputs near 0.4 V} 230 800 0 0 0.15 0.15 {}
T {about 34 kOhm, 12.5 uA at 0.41 V} 660 845 0 0 0.15 0.15 {}
T {1 pF, dominant pole of the loop} 780 1110 0 0 0.15 0.15 {}
T {OUTPUT MIRRORS} 100 1120 0 0 0.3 0.3 {}
T {four times the 12.5 uA reference, L 2u holds the current from 0.3 to 0.8 V} 100 1330 0 0 0.2 0.2 {}
T {PUMP REFERENCE} 1400 470 0 0 0.3 0.3 {}
T {vpre_lo across RCP gives 25 uA, so Icp times R1 tracks the presets} 1400 500 0 0 0.2 0.2 {}
T {about 14 kOhm} 1960 845 0 0 0.15 0.15 {}
T {twice MCP6} 1960 1250 0 0 0.15 0.15 {}
T {PRESET LADDER} 2760 470 0 0 0.3 0.3 {}
T {50 uA, taps at 0.2917, 0.4792 and 0.6667 of vdd
one width, lengths in ratio for the taps
about 6 kOhm at a tap, so a preset settles the
filter in about 60 ns, inside the search's wait} 2760 500 0 0 0.2 0.2 {}
T {opens the ladder when en is low} 2700 1120 0 0 0.15 0.15 {}
T {WIRE LOADS} -400 1400 0 0 0.3 0.3 {}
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
N 320 610 320 590 {}
N 320 670 320 700 {}
N 200 700 320 700 {}
N 320 700 440 700 {}
N 200 700 200 730 {}
N 440 700 440 730 {}
N 200 790 200 820 {}
N 200 820 200 850 {}
N 200 820 320 820 {}
N 320 820 320 880 {}
N 240 880 320 880 {}
N 320 880 400 880 {}
N 440 790 440 820 {}
N 440 820 440 850 {}
N 440 820 560 820 {}
N 200 910 200 940 {}
N 440 910 440 940 {}
N 200 940 320 940 {}
N 320 940 440 940 {}
N 320 940 320 970 {}
N 320 1030 320 1050 {}
N 640 670 640 650 {}
N 640 830 640 850 {}
N 640 730 640 750 {}
N 640 750 640 770 {}
N 640 750 700 750 {}
N 700 750 700 560 {}
N 700 560 120 560 {}
N 120 560 120 760 {}
N 120 760 160 760 {}
N 560 700 600 700 {}
N 560 700 560 820 {}
N 560 820 560 990 {}
N 560 990 560 1100 {}
N 560 1100 560 1160 {}
N 680 910 680 890 {}
N 680 970 680 990 {}
N 680 990 560 990 {}
N 760 1090 760 1100 {}
N 760 1100 560 1100 {}
N 200 1240 200 1160 {}
N 240 1210 240 1190 {}
N 240 1270 240 1290 {}
N 380 1240 380 1160 {}
N 420 1210 420 1190 {}
N 420 1270 420 1290 {}
N 200 1160 380 1160 {}
N 560 1240 560 1160 {}
N 600 1210 600 1190 {}
N 600 1270 600 1290 {}
N 380 1160 560 1160 {}
N 740 1240 740 1160 {}
N 780 1210 780 1190 {}
N 780 1270 780 1290 {}
N 560 1160 740 1160 {}
N 920 1240 920 1160 {}
N 960 1210 960 1190 {}
N 960 1270 960 1290 {}
N 740 1160 920 1160 {}
N 1100 1240 1100 1160 {}
N 1140 1210 1140 1190 {}
N 1140 1270 1140 1290 {}
N 920 1160 1100 1160 {}
N 1280 1240 1280 1160 {}
N 1320 1210 1320 1190 {}
N 1320 1270 1320 1290 {}
N 1100 1160 1280 1160 {}
N 1460 1240 1460 1160 {}
N 1500 1210 1500 1190 {}
N 1500 1270 1500 1290 {}
N 1280 1160 1460 1160 {}
N 1620 610 1620 590 {}
N 1620 670 1620 700 {}
N 1500 700 1620 700 {}
N 1620 700 1740 700 {}
N 1500 700 1500 730 {}
N 1740 700 1740 730 {}
N 1500 790 1500 820 {}
N 1500 820 1500 850 {}
N 1500 820 1620 820 {}
N 1620 820 1620 880 {}
N 1540 880 1620 880 {}
N 1620 880 1700 880 {}
N 1740 790 1740 820 {}
N 1740 820 1740 850 {}
N 1740 820 1860 820 {}
N 1500 910 1500 940 {}
N 1740 910 1740 940 {}
N 1500 940 1620 940 {}
N 1620 940 1740 940 {}
N 1620 940 1620 970 {}
N 1620 1030 1620 1050 {}
N 1940 670 1940 650 {}
N 1940 830 1940 850 {}
N 1940 730 1940 750 {}
N 1940 750 1940 770 {}
N 1940 750 2000 750 {}
N 2000 750 2000 560 {}
N 2000 560 1420 560 {}
N 1420 560 1420 760 {}
N 1420 760 1460 760 {}
N 1860 700 1900 700 {}
N 1860 700 1860 820 {}
N 1860 820 1860 990 {}
N 1860 990 1860 1100 {}
N 1860 1100 1860 1200 {}
N 1980 910 1980 890 {}
N 1980 970 1980 990 {}
N 1980 990 1860 990 {}
N 2060 1090 2060 1100 {}
N 2060 1100 1860 1100 {}
N 1900 1170 1900 1150 {}
N 1900 1230 1900 1250 {}
N 2900 670 2900 690 {}
N 2900 690 2900 710 {}
N 2900 690 2820 690 {}
N 2900 770 2900 790 {}
N 2900 790 2900 810 {}
N 2900 790 2820 790 {}
N 2900 870 2900 890 {}
N 2900 890 2900 910 {}
N 2900 890 2820 890 {}
N 2900 970 2900 990 {}
N 2900 990 2900 1010 {}
N 2900 1070 2900 1090 {}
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
C {sg13g2_pr/cap_cpara.sym} -300 1500 0 0 {name=CEN1 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 260 0 1 {name=MCO1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 260 0 0 {name=MCO2 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 400 350 0 0 {name=RCO1 w=1u l=18u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 100 0 0 {name=MCO3 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 100 0 1 {name=MCO4 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -140 1500 0 0 {name=CCO1 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 20 1500 0 0 {name=CCO2 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 180 1500 0 0 {name=CCO3 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 100 0 0 {name=MSU1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 260 0 0 {name=MSU2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 260 0 1 {name=MSU3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 260 0 1 {name=MSU4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 100 0 0 {name=MSU5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MSU6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 340 1500 0 0 {name=CSU1 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 640 0 0 {name=MRF1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 760 0 0 {name=MRF2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 760 0 1 {name=MRF3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 880 0 1 {name=MRF4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 880 0 0 {name=MRF5 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1000 0 0 {name=MRF8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 500 1500 0 0 {name=CRF9 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 660 1500 0 0 {name=CRF1 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 820 1500 0 0 {name=CRF2 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/rppd.sym} 640 800 0 0 {name=RREF w=1u l=130u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 700 0 0 {name=MRF6 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 940 0 1 {name=MRF7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 760 1060 0 1 {name=CRF3 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 980 1500 0 0 {name=CRF4 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1140 1500 0 0 {name=CRF5 model=cparasitic C=30f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1240 0 0 {name=MOUT0 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1240 0 0 {name=MOUT1 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 1240 0 0 {name=MOUT2 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 1240 0 0 {name=MOUT3 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1240 0 0 {name=MOUT4 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1240 0 0 {name=MOUT5 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1240 0 0 {name=MOUT6 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 1240 0 0 {name=MOUT7 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 500 1660 0 0 {name=COUT0 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 660 1660 0 0 {name=COUT1 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 820 1660 0 0 {name=COUT2 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 980 1660 0 0 {name=COUT3 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1140 1660 0 0 {name=COUT4 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1300 1660 0 0 {name=COUT5 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1460 1660 0 0 {name=COUT6 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1620 1660 0 0 {name=COUT7 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2900 640 0 0 {name=RLD1 w=2.5u l=77.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2900 740 0 0 {name=RLD2 w=2.5u l=43.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2900 840 0 0 {name=RLD3 w=2.5u l=43.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2900 940 0 0 {name=RLD4 w=2.5u l=68.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 1040 0 0 {name=MLD1 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -140 1660 0 0 {name=CLD1 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 20 1660 0 0 {name=CLD2 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 180 1660 0 0 {name=CLD3 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 640 0 0 {name=MCP1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 760 0 0 {name=MCP2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 760 0 1 {name=MCP3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 880 0 1 {name=MCP4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 880 0 0 {name=MCP5 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=MCP8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1300 1500 0 0 {name=CCP9 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1460 1500 0 0 {name=CCP1 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1620 1500 0 0 {name=CCP2 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1940 800 0 0 {name=RCP w=1u l=55.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 700 0 0 {name=MCP6 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 1200 0 0 {name=MCP7 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 940 0 1 {name=MCP9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2060 1060 0 1 {name=CCP3 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1780 1500 0 0 {name=CCP4 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -300 1660 0 0 {name=CCP5 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 340 1660 0 0 {name=CCP6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -280 100 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -280 260 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -280 50 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -380 180 0 0 {name=l4 lab=en}
C {lab_pin.sym} -200 180 0 1 {name=l5 lab=enb}
C {lab_pin.sym} -280 310 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 180 40 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 220 100 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 400 100 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 220 260 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 400 260 0 1 {name=l11 lab=vss}
C {lab_wire.sym} 220 180 0 0 {name=w1 lab=core_n}
C {lab_wire.sym} 400 180 0 0 {name=w2 lab=core_p}
C {lab_wire.sym} 400 320 0 0 {name=w3 lab=core_s}
C {lab_pin.sym} 400 400 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 220 310 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=l14 lab=vss}
C {lab_pin.sym} -20 260 0 0 {name=l15 lab=enb}
C {lab_pin.sym} 20 310 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 560 100 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 520 100 0 0 {name=l18 lab=en}
C {lab_pin.sym} 640 260 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 640 310 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 760 100 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 720 100 0 0 {name=l22 lab=enb}
C {lab_pin.sym} 760 260 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 800 260 0 1 {name=l24 lab=enb}
C {lab_pin.sym} 1000 260 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 960 260 0 0 {name=l26 lab=core_n}
C {lab_wire.sym} 760 180 0 0 {name=w4 lab=startup}
C {lab_pin.sym} 760 310 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1000 310 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 320 640 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 320 590 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 280 640 0 0 {name=l31 lab=core_p}
C {lab_wire.sym} 320 700 0 0 {name=w5 lab=RF_tail}
C {lab_pin.sym} 200 760 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 440 760 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 480 760 0 1 {name=l34 lab=core_n}
C {lab_pin.sym} 200 880 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 440 880 0 1 {name=l36 lab=vss}
C {lab_wire.sym} 200 820 0 0 {name=w6 lab=RF_mirror}
C {lab_wire.sym} 440 820 0 0 {name=w7 lab=ref_gate}
C {lab_wire.sym} 320 940 0 0 {name=w8 lab=RF_foot}
C {lab_pin.sym} 320 1000 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 280 1000 0 0 {name=l38 lab=en}
C {lab_pin.sym} 320 1050 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 640 700 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 640 650 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 640 850 0 0 {name=l42 lab=vss}
C {lab_wire.sym} 640 750 0 0 {name=w9 lab=ref_node}
C {lab_pin.sym} 680 940 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 680 890 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 720 940 0 1 {name=l45 lab=en}
C {lab_pin.sym} 760 1030 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 240 1240 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 240 1190 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 240 1290 0 1 {name=l49 lab=ibc}
C {lab_pin.sym} 420 1240 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 420 1190 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 420 1290 0 1 {name=l52 lab=ibt}
C {lab_pin.sym} 600 1240 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 600 1190 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 600 1290 0 1 {name=l55 lab=ib_fbdiv}
C {lab_pin.sym} 780 1240 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 780 1190 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 780 1290 0 1 {name=l58 lab=ib_cmlbuf}
C {lab_pin.sym} 960 1240 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 960 1190 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 960 1290 0 1 {name=l61 lab=ib_mux}
C {lab_pin.sym} 1140 1240 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 1140 1190 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1140 1290 0 1 {name=l64 lab=ib_outbuf}
C {lab_pin.sym} 1320 1240 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1320 1190 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 1320 1290 0 1 {name=l67 lab=ib_odiv2}
C {lab_pin.sym} 1500 1240 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 1500 1190 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1500 1290 0 1 {name=l70 lab=ib_odiv4}
C {lab_pin.sym} 1620 640 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1620 590 0 0 {name=l72 lab=vdd}
C {lab_pin.sym} 1580 640 0 0 {name=l73 lab=core_p}
C {lab_wire.sym} 1620 700 0 0 {name=w10 lab=CP_tail}
C {lab_pin.sym} 1500 760 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 1740 760 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1780 760 0 1 {name=l76 lab=vpre_lo}
C {lab_pin.sym} 1500 880 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 1740 880 0 1 {name=l78 lab=vss}
C {lab_wire.sym} 1500 820 0 0 {name=w11 lab=CP_mirror}
C {lab_wire.sym} 1740 820 0 0 {name=w12 lab=cp_gate}
C {lab_wire.sym} 1620 940 0 0 {name=w13 lab=CP_foot}
C {lab_pin.sym} 1620 1000 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1580 1000 0 0 {name=l80 lab=en}
C {lab_pin.sym} 1620 1050 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 1940 700 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 1940 650 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1940 850 0 0 {name=l84 lab=vss}
C {lab_wire.sym} 1940 750 0 0 {name=w14 lab=cp_node}
C {lab_pin.sym} 1980 940 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1980 890 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 2020 940 0 1 {name=l87 lab=en}
C {lab_pin.sym} 2060 1030 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 1900 1200 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1900 1150 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 1900 1250 0 1 {name=l91 lab=ib_cp}
C {lab_pin.sym} 2900 610 0 0 {name=l92 lab=vdd}
C {lab_pin.sym} 2820 690 0 0 {name=l93 lab=vpre_hi}
C {lab_pin.sym} 2820 790 0 0 {name=l94 lab=vpre_mid}
C {lab_pin.sym} 2820 890 0 0 {name=l95 lab=vpre_lo}
C {lab_wire.sym} 2900 990 0 0 {name=w15 lab=ladder_bottom}
C {lab_pin.sym} 2900 1040 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 2860 1040 0 0 {name=l97 lab=en}
C {lab_pin.sym} 2900 1090 0 0 {name=l98 lab=vss}
C {lab_pin.sym} -300 1470 0 0 {name=l99 lab=enb}
C {lab_pin.sym} -300 1530 0 0 {name=l100 lab=vss}
C {lab_pin.sym} -140 1470 0 0 {name=l101 lab=core_n}
C {lab_pin.sym} -140 1530 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 20 1470 0 0 {name=l103 lab=core_p}
C {lab_pin.sym} 20 1530 0 0 {name=l104 lab=vss}
C {lab_pin.sym} 180 1470 0 0 {name=l105 lab=core_s}
C {lab_pin.sym} 180 1530 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 340 1470 0 0 {name=l107 lab=startup}
C {lab_pin.sym} 340 1530 0 0 {name=l108 lab=vss}
C {lab_pin.sym} 500 1470 0 0 {name=l109 lab=RF_foot}
C {lab_pin.sym} 500 1530 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 660 1470 0 0 {name=l111 lab=RF_tail}
C {lab_pin.sym} 660 1530 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 820 1470 0 0 {name=l113 lab=RF_mirror}
C {lab_pin.sym} 820 1530 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 980 1470 0 0 {name=l115 lab=ref_node}
C {lab_pin.sym} 980 1530 0 0 {name=l116 lab=vss}
C {lab_pin.sym} 1140 1470 0 0 {name=l117 lab=ref_gate}
C {lab_pin.sym} 1140 1530 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 1300 1470 0 0 {name=l119 lab=CP_foot}
C {lab_pin.sym} 1300 1530 0 0 {name=l120 lab=vss}
C {lab_pin.sym} 1460 1470 0 0 {name=l121 lab=CP_tail}
C {lab_pin.sym} 1460 1530 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 1620 1470 0 0 {name=l123 lab=CP_mirror}
C {lab_pin.sym} 1620 1530 0 0 {name=l124 lab=vss}
C {lab_pin.sym} 1780 1470 0 0 {name=l125 lab=cp_node}
C {lab_pin.sym} 1780 1530 0 0 {name=l126 lab=vss}
C {lab_pin.sym} -300 1630 0 0 {name=l127 lab=cp_gate}
C {lab_pin.sym} -300 1690 0 0 {name=l128 lab=vss}
C {lab_pin.sym} -140 1630 0 0 {name=l129 lab=vpre_hi}
C {lab_pin.sym} -140 1690 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 20 1630 0 0 {name=l131 lab=vpre_mid}
C {lab_pin.sym} 20 1690 0 0 {name=l132 lab=vss}
C {lab_pin.sym} 180 1630 0 0 {name=l133 lab=vpre_lo}
C {lab_pin.sym} 180 1690 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 340 1630 0 0 {name=l135 lab=ib_cp}
C {lab_pin.sym} 340 1690 0 0 {name=l136 lab=vss}
C {lab_pin.sym} 500 1630 0 0 {name=l137 lab=ibc}
C {lab_pin.sym} 500 1690 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 660 1630 0 0 {name=l139 lab=ibt}
C {lab_pin.sym} 660 1690 0 0 {name=l140 lab=vss}
C {lab_pin.sym} 820 1630 0 0 {name=l141 lab=ib_fbdiv}
C {lab_pin.sym} 820 1690 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 980 1630 0 0 {name=l143 lab=ib_cmlbuf}
C {lab_pin.sym} 980 1690 0 0 {name=l144 lab=vss}
C {lab_pin.sym} 1140 1630 0 0 {name=l145 lab=ib_mux}
C {lab_pin.sym} 1140 1690 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 1300 1630 0 0 {name=l147 lab=ib_outbuf}
C {lab_pin.sym} 1300 1690 0 0 {name=l148 lab=vss}
C {lab_pin.sym} 1460 1630 0 0 {name=l149 lab=ib_odiv2}
C {lab_pin.sym} 1460 1690 0 0 {name=l150 lab=vss}
C {lab_pin.sym} 1620 1630 0 0 {name=l151 lab=ib_odiv4}
C {lab_pin.sym} 1620 1690 0 0 {name=l152 lab=vss}
