v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=clk}
C {opin.sym} -400 120 0 0 {name=p4 lab=out}
T {Input p-latch, transparent with clk low. Every stage is sized for a 3.6 GHz clock at ss and 125 C} 0 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 0 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 30 0 1 {name=l1 lab=x1}
C {lab_pin.sym} 40 0 0 0 {name=l2 lab=q}
C {lab_pin.sym} 80 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 80 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l5 lab=a}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 320 -30 0 1 {name=l7 lab=x1}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 0 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 -30 0 1 {name=l9 lab=a}
C {lab_pin.sym} 520 0 0 0 {name=l10 lab=q}
C {lab_pin.sym} 560 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 560 0 0 1 {name=l12 lab=vss}
T {Precharged n-stage, evaluates on the rising clk edge} 0 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 220 0 0 {name=M4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 250 0 1 {name=l13 lab=b}
C {lab_pin.sym} 40 220 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 80 190 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 80 220 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 220 0 0 {name=M5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 190 0 1 {name=l17 lab=b}
C {lab_pin.sym} 280 220 0 0 {name=l18 lab=a}
C {lab_pin.sym} 320 250 0 1 {name=l19 lab=x2}
C {lab_pin.sym} 320 220 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 220 0 0 {name=M6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 190 0 1 {name=l21 lab=x2}
C {lab_pin.sym} 520 220 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 560 250 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 560 220 0 1 {name=l24 lab=vss}
T {Output n-latch, holds q while clk is low} 0 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 440 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 470 0 1 {name=l25 lab=q}
C {lab_pin.sym} 40 440 0 0 {name=l26 lab=b}
C {lab_pin.sym} 80 410 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 80 440 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 440 0 0 {name=M8 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 410 0 1 {name=l29 lab=q}
C {lab_pin.sym} 280 440 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 320 470 0 1 {name=l31 lab=x3}
C {lab_pin.sym} 320 440 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 440 0 0 {name=M9 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 410 0 1 {name=l33 lab=x3}
C {lab_pin.sym} 520 440 0 0 {name=l34 lab=b}
C {lab_pin.sym} 560 470 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 560 440 0 1 {name=l36 lab=vss}
T {Buffer sized for the next stage clock or 15 fF under 100 ps} 0 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 660 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 690 0 1 {name=l37 lab=out}
C {lab_pin.sym} 40 660 0 0 {name=l38 lab=q}
C {lab_pin.sym} 80 630 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 80 660 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 660 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 630 0 1 {name=l41 lab=out}
C {lab_pin.sym} 280 660 0 0 {name=l42 lab=q}
C {lab_pin.sym} 320 690 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 320 660 0 1 {name=l44 lab=vss}
T {Wire loads} 0 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 60 880 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 60 850 0 1 {name=l45 lab=a}
C {lab_pin.sym} 60 910 0 1 {name=l46 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 880 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 850 0 1 {name=l47 lab=b}
C {lab_pin.sym} 300 910 0 1 {name=l48 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 540 880 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 540 850 0 1 {name=l49 lab=q}
C {lab_pin.sym} 540 910 0 1 {name=l50 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 780 880 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 780 850 0 1 {name=l51 lab=out}
C {lab_pin.sym} 780 910 0 1 {name=l52 lab=vss}
