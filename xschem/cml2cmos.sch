v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror load folds both sides
into one output} 460 40 0 0 0.2 0.2 {}
T {pair sits at the CML common mode
near 1 V, so it stays fast at ss, 125 C} 100 520 0 0 0.2 0.2 {}
T {local tail reference, (vdd - vgs) / 6 kohm
since the cell has no bias pin} -160 520 0 0 0.2 0.2 {}
T {AC coupled into an inverter held at its own
trip point, which centres the edges at every corner,
2u/4u for a fanout of 1.5 into the driver} 800 620 0 0 0.2 0.2 {}
T {driver sized for the first TSPC clock} 940 80 0 0 0.2 0.2 {}
T {plain lv devices merge and split alike, as the extraction writes each finger} 100 580 0 0 0.2 0.2 {}
N 140 100 100 100 {lab=vdd}
N 140 100 460 100 {lab=vdd}
N 140 130 140 100 {lab=vdd}
N 460 130 460 100 {lab=vdd}
N 180 160 300 160 {lab=an}
N 300 160 420 160 {lab=an}
N 300 220 300 160 {lab=an}
N 140 190 140 220 {lab=an}
N 140 220 140 270 {lab=an}
N 140 220 300 220 {lab=an}
N 460 190 460 220 {lab=ap}
N 460 220 460 270 {lab=ap}
N 460 220 560 220 {lab=ap}
N 100 300 60 300 {lab=inp}
N 500 300 520 300 {lab=inn}
N 140 330 140 360 {lab=tail}
N 460 330 460 360 {lab=tail}
N 140 360 300 360 {lab=tail}
N 300 360 460 360 {lab=tail}
N 460 360 500 360 {lab=tail}
N 300 360 300 400 {lab=tail}
N 20 310 20 280 {lab=vdd}
N 20 370 20 380 {lab=vt}
N 20 380 20 400 {lab=vt}
N 20 380 100 380 {lab=vt}
N 100 380 100 430 {lab=vt}
N 60 430 100 430 {lab=vt}
N 100 430 180 430 {lab=vt}
N 180 430 260 430 {lab=vt}
N 20 460 20 480 {lab=vss}
N 300 460 300 480 {lab=vss}
N 560 220 640 220 {lab=ap}
N 640 220 640 450 {lab=ap}
N 640 510 640 520 {lab=x}
N 640 520 720 520 {lab=x}
N 720 520 760 520 {lab=x}
N 720 520 720 220 {lab=x}
N 720 220 720 40 {lab=x}
N 720 40 730 40 {lab=x}
N 720 220 740 220 {lab=x}
N 740 160 740 220 {lab=x}
N 740 220 740 280 {lab=x}
N 780 130 780 110 {lab=vdd}
N 780 190 780 220 {lab=b}
N 780 220 780 250 {lab=b}
N 780 310 780 330 {lab=vss}
N 790 40 860 40 {lab=b}
N 860 40 860 160 {lab=b}
N 780 220 860 220 {lab=b}
N 860 160 860 220 {lab=b}
N 860 220 860 280 {lab=b}
N 860 280 860 330 {lab=b}
N 860 160 940 160 {lab=b}
N 860 280 940 280 {lab=b}
N 980 130 980 110 {lab=vdd}
N 980 190 980 220 {lab=out}
N 980 220 980 250 {lab=out}
N 980 310 980 330 {lab=vss}
N 980 220 1060 220 {lab=out}
N 1060 220 1100 220 {lab=out}
C {iopin.sym} -300 100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 140 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 180 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 220 0 0 {name=p4 lab=inn}
C {opin.sym} -300 260 0 0 {name=p5 lab=out}
C {lab_pin.sym} 100 100 0 0 {name=l1 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 300 0 0 {name=M1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 300 0 1 {name=M2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 430 0 0 {name=M3 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 20 340 0 1 {name=R1 w=0.5u l=11.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 430 0 1 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 180 460 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 160 0 1 {name=M4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 160 0 0 {name=M5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 640 480 0 0 {name=C7 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 760 40 1 1 {name=R2 w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 160 0 0 {name=M6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 280 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 160 0 0 {name=M8 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 280 0 0 {name=M9 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 300 250 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 560 250 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 500 390 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 860 360 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1060 250 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 760 550 0 0 {name=C8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 140 160 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 460 160 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 300 280 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 560 280 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 140 300 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 60 300 0 0 {name=l7 lab=inp}
C {lab_pin.sym} 460 300 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 520 300 0 1 {name=l9 lab=inn}
C {lab_pin.sym} 500 420 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 300 430 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 300 480 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 20 280 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 20 430 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 20 480 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 180 490 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 760 580 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 780 110 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 780 160 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 780 280 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 780 330 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 860 390 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 980 110 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 980 160 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 980 280 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 980 330 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 1060 280 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1100 220 0 1 {name=l28 lab=out}
C {lab_wire.sym} 300 220 0 0 {name=w1 lab=an}
C {lab_wire.sym} 560 220 0 0 {name=w2 lab=ap}
C {lab_wire.sym} 300 360 0 0 {name=w3 lab=tail}
C {lab_wire.sym} 100 430 0 0 {name=w4 lab=vt}
C {lab_wire.sym} 720 220 0 0 {name=w5 lab=x}
C {lab_wire.sym} 860 220 0 0 {name=w6 lab=b}
