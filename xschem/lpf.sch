v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1e-6 l=46.44e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vc}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vz}
T {R1 12 kohm: 46 squares of 1 um rppd, wide enough that its mismatch and noise stay small} -80 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 120 0 0 0 {name=C1 model=cap_cmim w=46.5e-6 l=46.5e-6 spiceprefix=X m=1}
C {lab_pin.sym} 120 -30 0 0 {name=l3 lab=vz}
C {lab_pin.sym} 120 30 0 0 {name=l4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C2 model=cap_cmim w=46.5e-6 l=46.5e-6 spiceprefix=X m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l5 lab=vz}
C {lab_pin.sym} 200 30 0 0 {name=l6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 280 0 0 0 {name=C3 model=cap_cmim w=46.5e-6 l=46.5e-6 spiceprefix=X m=1}
C {lab_pin.sym} 280 -30 0 0 {name=l7 lab=vz}
C {lab_pin.sym} 280 30 0 0 {name=l8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=C4 model=cap_cmim w=46.5e-6 l=46.5e-6 spiceprefix=X m=1}
C {lab_pin.sym} 360 -30 0 0 {name=l9 lab=vz}
C {lab_pin.sym} 360 30 0 0 {name=l10 lab=vss}
T {C1 13 pF as four 46.5 um squares of cmim} 100 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 0 0 0 {name=C5 model=cap_cmim w=20e-6 l=20e-6 spiceprefix=X m=1}
C {lab_pin.sym} 480 -30 0 0 {name=l11 lab=vc}
C {lab_pin.sym} 480 30 0 0 {name=l12 lab=vss}
T {C2 0.6 pF} 460 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 560 0 0 0 {name=C6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 560 -30 0 0 {name=l13 lab=vc}
C {lab_pin.sym} 560 30 0 0 {name=l14 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 0 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l15 lab=vz}
C {lab_pin.sym} 640 30 0 0 {name=l16 lab=vss}
T {wire loads: vc runs to the oscillator and the pump} 540 -60 0 0 0.2 0.2 {}
T {each preset closes two gates: one on C1, sized for 0.3 us from a rail, and a small one on vc} 0 140 0 0 0.2 0.2 {}
T {the C1 gate keeps the zero capacitor at the preset, so vc does not jump back on release} 0 160 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 300 0 0 {name=XI1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 300 0 0 {name=l17 lab=pre_lo}
C {lab_pin.sym} 40 300 0 0 {name=l18 lab=pre_lob}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 300 0 0 {name=MN1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 270 0 0 {name=l19 lab=vz}
C {lab_pin.sym} 140 300 0 0 {name=l20 lab=pre_lo}
C {lab_pin.sym} 180 330 0 0 {name=l21 lab=vpre_lo}
C {lab_pin.sym} 180 300 0 0 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 300 0 0 {name=MP1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 330 0 0 {name=l23 lab=vz}
C {lab_pin.sym} 240 300 0 0 {name=l24 lab=pre_lob}
C {lab_pin.sym} 280 270 0 0 {name=l25 lab=vpre_lo}
C {lab_pin.sym} 280 300 0 0 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 300 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 270 0 0 {name=l27 lab=vc}
C {lab_pin.sym} 340 300 0 0 {name=l28 lab=pre_lo}
C {lab_pin.sym} 380 330 0 0 {name=l29 lab=vpre_lo}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 300 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 330 0 0 {name=l31 lab=vc}
C {lab_pin.sym} 440 300 0 0 {name=l32 lab=pre_lob}
C {lab_pin.sym} 480 270 0 0 {name=l33 lab=vpre_lo}
C {lab_pin.sym} 480 300 0 0 {name=l34 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 560 300 0 0 {name=CS1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 560 270 0 0 {name=l35 lab=pre_lob}
C {lab_pin.sym} 560 330 0 0 {name=l36 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 560 0 0 {name=XI2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 560 0 0 {name=l37 lab=pre_mid}
C {lab_pin.sym} 40 560 0 0 {name=l38 lab=pre_midb}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 560 0 0 {name=MN3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 530 0 0 {name=l39 lab=vz}
C {lab_pin.sym} 140 560 0 0 {name=l40 lab=pre_mid}
C {lab_pin.sym} 180 590 0 0 {name=l41 lab=vpre_mid}
C {lab_pin.sym} 180 560 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 560 0 0 {name=MP3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 590 0 0 {name=l43 lab=vz}
C {lab_pin.sym} 240 560 0 0 {name=l44 lab=pre_midb}
C {lab_pin.sym} 280 530 0 0 {name=l45 lab=vpre_mid}
C {lab_pin.sym} 280 560 0 0 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 560 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 530 0 0 {name=l47 lab=vc}
C {lab_pin.sym} 340 560 0 0 {name=l48 lab=pre_mid}
C {lab_pin.sym} 380 590 0 0 {name=l49 lab=vpre_mid}
C {lab_pin.sym} 380 560 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 560 0 0 {name=MP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 590 0 0 {name=l51 lab=vc}
C {lab_pin.sym} 440 560 0 0 {name=l52 lab=pre_midb}
C {lab_pin.sym} 480 530 0 0 {name=l53 lab=vpre_mid}
C {lab_pin.sym} 480 560 0 0 {name=l54 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 560 560 0 0 {name=CS2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 560 530 0 0 {name=l55 lab=pre_midb}
C {lab_pin.sym} 560 590 0 0 {name=l56 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 820 0 0 {name=XI3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 820 0 0 {name=l57 lab=pre_hi}
C {lab_pin.sym} 40 820 0 0 {name=l58 lab=pre_hib}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 820 0 0 {name=MN5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 790 0 0 {name=l59 lab=vz}
C {lab_pin.sym} 140 820 0 0 {name=l60 lab=pre_hi}
C {lab_pin.sym} 180 850 0 0 {name=l61 lab=vpre_hi}
C {lab_pin.sym} 180 820 0 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 820 0 0 {name=MP5 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 850 0 0 {name=l63 lab=vz}
C {lab_pin.sym} 240 820 0 0 {name=l64 lab=pre_hib}
C {lab_pin.sym} 280 790 0 0 {name=l65 lab=vpre_hi}
C {lab_pin.sym} 280 820 0 0 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 820 0 0 {name=MN6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 790 0 0 {name=l67 lab=vc}
C {lab_pin.sym} 340 820 0 0 {name=l68 lab=pre_hi}
C {lab_pin.sym} 380 850 0 0 {name=l69 lab=vpre_hi}
C {lab_pin.sym} 380 820 0 0 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 820 0 0 {name=MP6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 850 0 0 {name=l71 lab=vc}
C {lab_pin.sym} 440 820 0 0 {name=l72 lab=pre_hib}
C {lab_pin.sym} 480 790 0 0 {name=l73 lab=vpre_hi}
C {lab_pin.sym} 480 820 0 0 {name=l74 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 560 820 0 0 {name=CS3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 560 790 0 0 {name=l75 lab=pre_hib}
C {lab_pin.sym} 560 850 0 0 {name=l76 lab=vss}
T {p twice n: both gates conduct at vpre_mid with 1.14 V and 125 C} 140 260 0 0 0.2 0.2 {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -70 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -40 0 0 {name=p3 lab=vc}
C {iopin.sym} -400 -10 0 0 {name=p4 lab=vpre_lo}
C {iopin.sym} -400 20 0 0 {name=p5 lab=vpre_mid}
C {iopin.sym} -400 50 0 0 {name=p6 lab=vpre_hi}
C {ipin.sym} -400 80 0 0 {name=p7 lab=pre_lo}
C {ipin.sym} -400 110 0 0 {name=p8 lab=pre_mid}
C {ipin.sym} -400 140 0 0 {name=p9 lab=pre_hi}
