v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {every stage sized for a 3.6 GHz clock at ss and 125 C} 140 -160 0 0 0.2 0.2 {}
T {INPUT P-LATCH
open while clk is low} 40 300 0 0 0.2 0.2 {}
T {PRECHARGED N-STAGE
evaluates on the clk rise} 380 300 0 0 0.2 0.2 {}
T {OUTPUT N-LATCH
holds q while clk is low} 620 300 0 0 0.2 0.2 {}
T {BUFFER
next stage clock
or 15 fF in 100 ps} 880 170 0 0 0.2 0.2 {}
N 820 50 820 -80 {lab=q}
N 820 -80 140 -80 {lab=q}
N 140 -80 140 0 {lab=q}
N 140 0 140 150 {lab=q}
N 140 150 140 200 {lab=q}
N 140 150 40 150 {lab=q}
N 140 0 180 0 {lab=q}
N 140 200 180 200 {lab=q}
N 220 30 220 50 {lab=x1}
N 220 50 220 70 {lab=x1}
N 220 130 220 150 {lab=a}
N 220 150 220 170 {lab=a}
N 220 150 340 150 {lab=a}
N 340 150 340 100 {lab=a}
N 340 100 420 100 {lab=a}
N 460 30 460 50 {lab=b}
N 460 50 460 70 {lab=b}
N 460 50 560 50 {lab=b}
N 560 0 560 50 {lab=b}
N 560 50 560 200 {lab=b}
N 560 0 660 0 {lab=b}
N 560 200 660 200 {lab=b}
N 460 130 460 150 {lab=x2}
N 460 150 460 170 {lab=x2}
N 700 30 700 50 {lab=q}
N 700 50 700 70 {lab=q}
N 700 50 820 50 {lab=q}
N 820 50 860 50 {lab=q}
N 860 0 860 50 {lab=q}
N 860 50 860 100 {lab=q}
N 860 0 900 0 {lab=q}
N 860 100 900 100 {lab=q}
N 700 130 700 150 {lab=x3}
N 700 150 700 170 {lab=x3}
N 940 30 940 50 {lab=out}
N 940 50 940 70 {lab=out}
N 940 50 1020 50 {lab=out}
N 1020 50 1060 50 {lab=out}
N 220 -30 220 -50 {lab=vdd}
N 220 230 220 250 {lab=vss}
N 460 -30 460 -50 {lab=vdd}
N 460 230 460 250 {lab=vss}
N 700 -30 700 -50 {lab=vdd}
N 700 230 700 250 {lab=vss}
N 940 -30 940 -50 {lab=vdd}
N 940 130 940 150 {lab=vss}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 80 0 0 {name=p3 lab=clk}
C {opin.sym} -200 120 0 0 {name=p4 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 0 0 0 {name=M4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 100 0 0 {name=M5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 200 0 0 {name=M6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 0 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 100 0 0 {name=M8 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 200 0 0 {name=M9 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 0 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 100 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 340 180 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 560 230 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 40 180 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1020 80 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 220 -50 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 180 100 0 0 {name=l3 lab=clk}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 220 250 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 220 200 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 40 210 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 340 210 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 460 -50 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 460 0 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 460 100 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l13 lab=clk}
C {lab_pin.sym} 460 250 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 460 200 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 560 260 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 700 -50 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 700 0 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 660 100 0 0 {name=l19 lab=clk}
C {lab_pin.sym} 700 100 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 700 250 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 700 200 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 940 -50 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 940 0 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 940 150 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 940 100 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1020 110 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1060 50 0 1 {name=l28 lab=out}
C {lab_wire.sym} 820 50 0 0 {name=w1 lab=q}
C {lab_wire.sym} 340 150 0 0 {name=w2 lab=a}
C {lab_wire.sym} 560 50 0 0 {name=w3 lab=b}
C {lab_wire.sym} 220 50 0 0 {name=w4 lab=x1}
C {lab_wire.sym} 460 150 0 0 {name=w5 lab=x2}
C {lab_wire.sym} 700 150 0 0 {name=w6 lab=x3}
