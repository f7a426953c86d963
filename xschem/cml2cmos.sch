v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=inn}
C {opin.sym} -400 160 0 0 {name=p5 lab=out}
T {Differential pair at the CML common mode (about 1 V), well above threshold, so it stays fast at ss and 125 C} 0 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 60 0 0 0 {name=M1 l=0.13u w=4u ng=2 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 80 -30 0 1 {name=l1 lab=an}
C {lab_pin.sym} 40 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 80 30 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 80 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 300 0 0 0 {name=M2 l=0.13u w=4u ng=2 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=ap}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 0 0 0 {name=M3 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 -30 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 520 0 0 0 {name=l10 lab=vt}
C {lab_pin.sym} 560 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 560 0 0 1 {name=l12 lab=vss}
T {Local tail reference of about (vdd - vgs) / 6 kohm, since the cell has no bias pin} 0 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 220 0 0 {name=R1 w=0.5u l=11.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 190 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 60 250 0 1 {name=l14 lab=vt}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 220 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 190 0 1 {name=l15 lab=vt}
C {lab_pin.sym} 280 220 0 0 {name=l16 lab=vt}
C {lab_pin.sym} 320 250 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 320 220 0 1 {name=l18 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 540 220 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 540 190 0 1 {name=l19 lab=vt}
C {lab_pin.sym} 540 250 0 1 {name=l20 lab=vss}
T {Mirror load folds both sides into one output with nearly full swing} 0 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_pmos.sym} 60 440 0 0 {name=M4 l=0.13u w=4u ng=2 m=1 rfmode=1 model=sg13_lv_pmos lvs_model=rfpmos spiceprefix=X}
C {lab_pin.sym} 80 470 0 1 {name=l21 lab=an}
C {lab_pin.sym} 40 440 0 0 {name=l22 lab=an}
C {lab_pin.sym} 80 410 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 80 440 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_rf_pmos.sym} 300 440 0 0 {name=M5 l=0.13u w=4u ng=2 m=1 rfmode=1 model=sg13_lv_pmos lvs_model=rfpmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l25 lab=ap}
C {lab_pin.sym} 280 440 0 0 {name=l26 lab=an}
C {lab_pin.sym} 320 410 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 320 440 0 1 {name=l28 lab=vdd}
T {The mirror output is AC-coupled into an inverter held at its own trip point, which centres the edges at every corner. Its 2 um/4 um drives the driver with a fanout of 1.5} 0 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 60 660 0 0 {name=C7 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 60 630 0 1 {name=l29 lab=ap}
C {lab_pin.sym} 60 690 0 1 {name=l30 lab=x}
C {sg13g2_pr/rppd.sym} 300 660 0 0 {name=R2 w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 630 0 1 {name=l31 lab=b}
C {lab_pin.sym} 300 690 0 1 {name=l32 lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 660 0 0 {name=M6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 690 0 1 {name=l33 lab=b}
C {lab_pin.sym} 520 660 0 0 {name=l34 lab=x}
C {lab_pin.sym} 560 630 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 560 660 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 660 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 630 0 1 {name=l37 lab=b}
C {lab_pin.sym} 760 660 0 0 {name=l38 lab=x}
C {lab_pin.sym} 800 690 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 800 660 0 1 {name=l40 lab=vss}
T {Driver sized for the first TSPC clock} 0 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 880 0 0 {name=M8 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 910 0 1 {name=l41 lab=out}
C {lab_pin.sym} 40 880 0 0 {name=l42 lab=b}
C {lab_pin.sym} 80 850 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 80 880 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 880 0 0 {name=M9 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 850 0 1 {name=l45 lab=out}
C {lab_pin.sym} 280 880 0 0 {name=l46 lab=b}
C {lab_pin.sym} 320 910 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 320 880 0 1 {name=l48 lab=vss}
T {Wire loads} 0 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 60 1100 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 60 1070 0 1 {name=l49 lab=an}
C {lab_pin.sym} 60 1130 0 1 {name=l50 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1100 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 1070 0 1 {name=l51 lab=ap}
C {lab_pin.sym} 300 1130 0 1 {name=l52 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 540 1100 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 540 1070 0 1 {name=l53 lab=tail}
C {lab_pin.sym} 540 1130 0 1 {name=l54 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 780 1100 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 780 1070 0 1 {name=l55 lab=b}
C {lab_pin.sym} 780 1130 0 1 {name=l56 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1020 1100 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1020 1070 0 1 {name=l57 lab=out}
C {lab_pin.sym} 1020 1130 0 1 {name=l58 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1260 1100 0 0 {name=C8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1260 1070 0 1 {name=l59 lab=x}
C {lab_pin.sym} 1260 1130 0 1 {name=l60 lab=vss}
