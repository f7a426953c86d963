v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -60 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -20 -60 0 0 {name=l3 lab=in}
C {lab_pin.sym} 20 -30 0 0 {name=l4 lab=mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l5 lab=mid}
C {lab_pin.sym} 20 60 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -20 60 0 0 {name=l7 lab=in}
C {lab_pin.sym} 20 90 0 0 {name=l8 lab=vss}
T {first stage 2 um: about 10 fF of gate on the 50 ohm source} -60 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=M4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -90 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 220 -60 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 180 -60 0 0 {name=l11 lab=mid}
C {lab_pin.sym} 220 -30 0 0 {name=l12 lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=M3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l13 lab=out}
C {lab_pin.sym} 220 60 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 180 60 0 0 {name=l15 lab=mid}
C {lab_pin.sym} 220 90 0 0 {name=l16 lab=vss}
T {second stage twice the first: 40 ps edge slow and hot into the flip-flop clock and wire} 140 -180 0 0 0.2 0.2 {}
T {p twice n for a mid-rail threshold, so rise and fall delays match} 140 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 -40 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 -70 0 0 {name=l17 lab=in}
C {lab_pin.sym} 400 -10 0 0 {name=l18 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 -40 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 480 -70 0 0 {name=l19 lab=mid}
C {lab_pin.sym} 480 -10 0 0 {name=l20 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 560 -40 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 560 -70 0 0 {name=l21 lab=out}
C {lab_pin.sym} 560 -10 0 0 {name=l22 lab=vss}
T {wire loads: input line from the pad or divider, short net to the PFD} 380 -120 0 0 0.2 0.2 {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -70 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -40 0 0 {name=p3 lab=in}
C {opin.sym} -300 -10 0 0 {name=p4 lab=out}
