v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {UP} -160 -200 0 0 0.3 0.3 {}
T {DN} -160 800 0 0 0.3 0.3 {}
T {RESET} 560 370 0 0 0.3 0.3 {}
T {PHASE ERROR} 1020 280 0 0 0.3 0.3 {}
T {UP and DN sides are mirror images with equal loads,
so ref to up matches fb to dn} 160 -220 0 0 0.2 0.2 {}
T {outputs are gated by the delayed reset, because waiting for
the flip-flop reset to Q gave 0.68 ns of overlap slow} 180 -170 0 0 0.2 0.2 {}
T {always-on pass gate, 0.5u n and 0.75u p: upb falls 14 ps before up
rises at tt. The pump error moves about 1 ps per ps of this skew,
so keep the sizes.} 360 200 0 0 0.2 0.2 {}
T {a21oi resets while both Q are high or en is low} 200 395 0 0 0.2 0.2 {}
T {delay chain sets the overlap:
0.26 ns fast, 0.50 ns slow} 560 410 0 0 0.2 0.2 {}
T {each side samples the other 0.3 ns after its own edge,
ph_err is low only if both were seen} 1080 790 0 0 0.2 0.2 {}
T {window is the delay less the setup time: 200 to 250 ps at tt,
150 to 200 fast, 300 to 400 slow} 1080 840 0 0 0.2 0.2 {}
T {outputs run to the pump switches} 1120 30 0 0 0.2 0.2 {}
N -90 -20 -160 -20 {}
N 90 -20 220 -20 {}
N 340 0 360 0 {}
N 360 0 360 -80 {}
N 360 -80 420 -80 {}
N 360 0 360 40 {}
N 360 40 740 40 {}
N 740 40 740 70 {}
N 480 40 480 70 {}
N 500 -80 580 -80 {}
N 660 -80 1060 -80 {}
N 480 130 480 160 {}
N 480 160 880 160 {}
N 740 130 740 160 {}
N 960 160 1060 160 {}
N 1000 -80 1000 -60 {}
N 1000 160 1000 180 {}
N 540 -80 540 -60 {}
N 840 160 840 180 {}
N 610 40 610 60 {}
N -90 980 -160 980 {}
N 90 980 220 980 {}
N 340 1000 360 1000 {}
N 360 1000 360 920 {}
N 360 920 420 920 {}
N 360 1000 360 1040 {}
N 360 1040 740 1040 {}
N 740 1040 740 1070 {}
N 480 1040 480 1070 {}
N 500 920 580 920 {}
N 660 920 1060 920 {}
N 480 1130 480 1160 {}
N 480 1160 880 1160 {}
N 740 1130 740 1160 {}
N 960 1160 1060 1160 {}
N 1000 920 1000 940 {}
N 1000 1160 1000 1180 {}
N 540 920 540 940 {}
N 840 1160 840 1180 {}
N 610 1040 610 1060 {}
N 140 -20 140 440 {}
N 140 440 260 440 {}
N 100 980 100 480 {}
N 100 480 260 480 {}
N 220 520 260 520 {}
N 240 520 240 540 {}
N 420 480 560 480 {}
N 500 480 500 650 {}
N 500 650 -240 650 {}
N -90 20 -240 20 {}
N -240 20 -240 1020 {}
N -240 1020 -90 1020 {}
N 0 650 0 670 {}
N 640 480 720 480 {}
N 680 480 680 500 {}
N 800 480 860 480 {}
N 860 300 860 810 {}
N 220 20 180 20 {}
N 180 20 180 300 {}
N 180 300 860 300 {}
N 220 1020 180 1020 {}
N 180 1020 180 810 {}
N 180 810 860 810 {}
N 860 540 900 540 {}
N 140 340 1020 340 {}
N 1020 340 1020 460 {}
N 1020 460 1040 460 {}
N 100 730 1020 730 {}
N 1020 730 1020 620 {}
N 1020 620 1040 620 {}
N 1120 460 1220 460 {}
N 1120 620 1220 620 {}
N 1300 460 1450 460 {}
N 1300 620 1450 620 {}
N 1020 340 1410 340 {}
N 1410 340 1410 640 {}
N 1410 640 1450 640 {}
N 1020 730 1390 730 {}
N 1390 730 1390 480 {}
N 1390 480 1450 480 {}
N 1630 460 1720 460 {}
N 1720 460 1720 530 {}
N 1720 530 1760 530 {}
N 1630 620 1730 620 {}
N 1730 620 1730 570 {}
N 1730 570 1760 570 {}
N 1880 550 2000 550 {}
N 1160 460 1160 480 {}
N 1340 460 1340 480 {}
N 1160 620 1160 640 {}
N 1340 620 1340 640 {}
N 1680 460 1680 480 {}
N 1680 620 1680 640 {}
N 1940 550 1940 570 {}
N 960 340 960 360 {}
N 960 730 960 750 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -160 -20 0 0 {name=p3 lab=ref}
C {ipin.sym} -160 980 0 0 {name=p4 lab=fb}
C {opin.sym} 1060 160 0 0 {name=p5 lab=up}
C {opin.sym} 1060 -80 0 0 {name=p6 lab=upb}
C {opin.sym} 1060 1160 0 0 {name=p7 lab=dn}
C {opin.sym} 1060 920 0 0 {name=p8 lab=dnb}
C {opin.sym} 2000 550 0 0 {name=p9 lab=ph_err}
C {ipin.sym} -400 -240 0 0 {name=p10 lab=en}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 0 0 0 {name=XFU VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 280 0 0 0 {name=XGU VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 460 -80 0 0 {name=XIU1 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 620 -80 0 0 {name=XIU2 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 100 0 0 {name=MU1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 100 0 1 {name=MU2 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 920 160 0 0 {name=XIU3 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_pr/cap_cpara.sym} 1000 210 0 0 {name=CU1 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1000 -30 0 0 {name=CU2 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 960 390 0 0 {name=CU3 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 540 -30 0 0 {name=CU4 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 610 90 0 0 {name=CU6 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 840 210 0 0 {name=CU5 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 1000 0 0 {name=XFD VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 280 1000 0 0 {name=XGD VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 460 920 0 0 {name=XID1 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 620 920 0 0 {name=XID2 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1100 0 0 {name=MD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 1100 0 1 {name=MD2 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 920 1160 0 0 {name=XID3 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_pr/cap_cpara.sym} 1000 1210 0 0 {name=CD1 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1000 970 0 0 {name=CD2 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 960 780 0 0 {name=CD3 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 540 970 0 0 {name=CD4 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 610 1090 0 0 {name=CD6 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 840 1210 0 0 {name=CD5 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 180 520 0 0 {name=XR0 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 340 480 0 0 {name=XR1 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_pr/cap_cpara.sym} 240 570 0 0 {name=CR1 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 600 480 0 0 {name=XR4 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_pr/cap_cpara.sym} 680 530 0 0 {name=CR4 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 760 480 0 0 {name=XR5 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_pr/cap_cpara.sym} 900 570 0 0 {name=CR5 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 0 700 0 0 {name=CR3 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 1080 460 0 0 {name=XE11 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_pr/cap_cpara.sym} 1160 510 0 0 {name=CE11 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 1260 460 0 0 {name=XE12 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_pr/cap_cpara.sym} 1340 510 0 0 {name=CE12 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 1080 620 0 0 {name=XE21 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_pr/cap_cpara.sym} 1160 670 0 0 {name=CE21 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 1260 620 0 0 {name=XE22 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_pr/cap_cpara.sym} 1340 670 0 0 {name=CE22 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1540 480 0 0 {name=XE3 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1540 640 0 0 {name=XE4 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1820 550 0 0 {name=XE5 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_pr/cap_cpara.sym} 1940 600 0 0 {name=CE1 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1680 510 0 0 {name=CE4 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1680 670 0 0 {name=CE5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -90 0 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {noconn.sym} 90 0 0 1 {name=l2}
C {lab_pin.sym} 440 100 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 100 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 100 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 100 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 0 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 240 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 240 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 610 120 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} -90 1000 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {noconn.sym} 90 1000 0 1 {name=l13}
C {lab_pin.sym} 440 1100 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 1100 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 1100 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 1100 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 1000 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 1240 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1000 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 1240 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 610 1120 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 520 0 0 {name=l23 sig_type=std_logic lab=en}
C {lab_pin.sym} 240 600 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 730 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 560 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 600 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1450 500 0 0 {name=l28 sig_type=std_logic lab=en}
C {lab_pin.sym} 1450 660 0 0 {name=l29 sig_type=std_logic lab=en}
C {noconn.sym} 1630 480 0 1 {name=l30}
C {noconn.sym} 1630 640 0 1 {name=l31}
C {lab_pin.sym} 1160 540 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 540 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 700 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 700 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 540 0 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 700 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 630 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 420 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 810 0 0 {name=l40 sig_type=std_logic lab=vss}
