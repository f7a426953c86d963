v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {first stage 2 um, about 10 fF
of gate on the 50 ohm source} 100 -40 0 0 0.2 0.2 {}
T {second stage twice the first, 40 ps edge
slow and hot into the flip-flop clock and wire} 380 -40 0 0 0.2 0.2 {}
T {p twice n for a mid-rail threshold, so rise and fall delays match} 100 320 0 0 0.2 0.2 {}
T {input line from the pad or divider} 0 250 0 0 0.2 0.2 {}
T {short net to the PFD} 570 250 0 0 0.2 0.2 {}
N 220 70 220 50 {lab=vdd}
N 180 100 160 100 {lab=in}
N 160 100 160 160 {lab=in}
N 160 160 160 220 {lab=in}
N 160 220 180 220 {lab=in}
N 160 160 120 160 {lab=in}
N 120 160 80 160 {lab=in}
N 220 130 220 160 {lab=mid}
N 220 160 220 190 {lab=mid}
N 220 160 320 160 {lab=mid}
N 320 160 440 160 {lab=mid}
N 220 250 220 270 {lab=vss}
N 500 70 500 50 {lab=vdd}
N 460 100 440 100 {lab=mid}
N 440 100 440 160 {lab=mid}
N 440 160 440 220 {lab=mid}
N 440 220 460 220 {lab=mid}
N 500 130 500 160 {lab=out}
N 500 160 500 190 {lab=out}
N 500 160 600 160 {lab=out}
N 600 160 640 160 {lab=out}
N 500 250 500 270 {lab=vss}
C {iopin.sym} -200 60 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 90 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 120 0 0 {name=p3 lab=in}
C {opin.sym} -200 150 0 0 {name=p4 lab=out}
C {lab_pin.sym} 80 160 0 0 {name=l1 lab=in}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=M2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 220 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 100 0 0 {name=M4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 220 0 0 {name=M3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 120 190 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 320 190 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 600 190 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 120 220 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 220 50 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 220 220 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 220 270 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 320 220 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 500 50 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 500 100 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 500 220 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 500 270 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 600 220 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 640 160 0 1 {name=l13 lab=out}
C {lab_wire.sym} 320 160 0 0 {name=w1 lab=mid}
