v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {50 uA reference, one 4 um finger of every mirror} -40 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M0 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {spine driver 5 mA, tail never switched} -40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M1 l=0.3u w=400u ng=100 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l5 lab=tail}
C {lab_pin.sym} -20 300 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 20 330 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 300 0 0 {name=M2 l=0.13u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 270 0 0 {name=l9 lab=outn}
C {lab_pin.sym} 200 300 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 240 330 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 240 300 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 300 0 0 {name=M3 l=0.13u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 270 0 0 {name=l13 lab=outp}
C {lab_pin.sym} 420 300 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 460 330 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 460 300 0 0 {name=l16 lab=vss}
T {100 ohm against 150 fF of spine} -40 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R1 w=10u l=3.58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 0 630 0 0 {name=l18 lab=outp}
C {sg13g2_pr/rppd.sym} 220 600 0 0 {name=R2 w=10u l=3.58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 570 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 220 630 0 0 {name=l20 lab=outn}
T {wire loads} -40 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 900 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l21 lab=outp}
C {lab_pin.sym} 0 930 0 0 {name=l22 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 220 900 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 220 870 0 0 {name=l23 lab=outn}
C {lab_pin.sym} 220 930 0 0 {name=l24 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 440 900 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 440 870 0 0 {name=l25 lab=tail}
C {lab_pin.sym} 440 930 0 0 {name=l26 lab=vss}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 60 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 90 0 0 {name=p4 lab=inn}
C {opin.sym} -400 120 0 0 {name=p5 lab=outp}
C {opin.sym} -400 150 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 180 0 0 {name=p7 lab=ib}
