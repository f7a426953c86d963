v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {100 ohm against 150 fF of spine} 600 100 0 0 0.2 0.2 {}
T {5 mA spine driver, tail never switched} 540 470 0 0 0.2 0.2 {}
T {50 uA reference, 4 um unit finger} 140 540 0 0 0.2 0.2 {}
N 420 120 360 120 {lab=vdd}
N 420 120 580 120 {lab=vdd}
N 420 150 420 120 {lab=vdd}
N 580 150 580 120 {lab=vdd}
N 420 210 420 240 {lab=outn}
N 420 240 420 270 {lab=outn}
N 420 240 240 240 {lab=outn}
N 240 240 200 240 {lab=outn}
N 580 210 580 240 {lab=outp}
N 580 240 580 270 {lab=outp}
N 580 240 720 240 {lab=outp}
N 720 240 760 240 {lab=outp}
N 380 300 340 300 {lab=inp}
N 620 300 660 300 {lab=inn}
N 420 330 420 360 {lab=tail}
N 580 330 580 360 {lab=tail}
N 420 360 480 360 {lab=tail}
N 480 360 580 360 {lab=tail}
N 580 360 660 360 {lab=tail}
N 480 360 480 400 {lab=tail}
N 280 400 280 380 {lab=ib}
N 280 380 360 380 {lab=ib}
N 360 380 360 430 {lab=ib}
N 280 380 220 380 {lab=ib}
N 320 430 360 430 {lab=ib}
N 360 430 440 430 {lab=ib}
N 280 460 280 500 {lab=vss}
N 480 460 480 500 {lab=vss}
N 280 500 480 500 {lab=vss}
N 280 500 220 500 {lab=vss}
C {iopin.sym} -100 100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -100 130 0 0 {name=p2 lab=vss}
C {ipin.sym} -100 160 0 0 {name=p3 lab=inp}
C {ipin.sym} -100 190 0 0 {name=p4 lab=inn}
C {opin.sym} -100 220 0 0 {name=p5 lab=outp}
C {opin.sym} -100 250 0 0 {name=p6 lab=outn}
C {ipin.sym} -100 280 0 0 {name=p7 lab=ib}
C {lab_pin.sym} 360 120 0 0 {name=l1 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 430 0 1 {name=M0 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 430 0 0 {name=M1 l=0.3u w=400u ng=100 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M2 l=0.13u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 1 {name=M3 l=0.13u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 580 180 0 0 {name=R1 w=10u l=3.58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 420 180 0 0 {name=R2 w=10u l=3.58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 720 270 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 240 270 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 660 390 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 240 0 0 {name=l2 lab=outn}
C {lab_pin.sym} 760 240 0 1 {name=l3 lab=outp}
C {lab_pin.sym} 240 300 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 720 300 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 420 300 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 340 300 0 0 {name=l7 lab=inp}
C {lab_pin.sym} 580 300 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 660 300 0 1 {name=l9 lab=inn}
C {lab_pin.sym} 660 420 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 280 430 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 220 380 0 0 {name=l12 lab=ib}
C {lab_pin.sym} 480 430 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 220 500 0 0 {name=l14 lab=vss}
C {lab_wire.sym} 480 360 0 0 {name=w1 lab=tail}
