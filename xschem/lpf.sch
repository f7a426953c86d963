v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -300 0 -230 {}
N 0 -170 0 160 {}
N 0 160 0 190 {}
N 80 160 80 190 {}
N 150 -300 150 -270 {}
N 250 -300 250 -270 {}
N 520 -300 520 -260 {}
N 620 -300 620 -260 {}
N 520 -200 570 -200 {}
N 570 -200 620 -200 {}
N 520 60 520 160 {}
N 620 60 620 160 {}
N 520 0 570 0 {}
N 570 0 620 0 {}
N 570 -200 570 -140 {}
N 570 -140 570 0 {}
N 570 -140 650 -140 {}
N 480 -230 440 -230 {}
N 440 -230 440 -100 {}
N 440 -100 440 30 {}
N 440 30 480 30 {}
N 400 -100 440 -100 {}
N 660 -230 700 -230 {}
N 700 -230 700 -100 {}
N 700 -100 700 30 {}
N 700 30 660 30 {}
N 700 30 700 50 {}
N 970 -300 970 -260 {}
N 1070 -300 1070 -260 {}
N 970 -200 1020 -200 {}
N 1020 -200 1070 -200 {}
N 970 60 970 160 {}
N 1070 60 1070 160 {}
N 970 0 1020 0 {}
N 1020 0 1070 0 {}
N 1020 -200 1020 -140 {}
N 1020 -140 1020 0 {}
N 1020 -140 1100 -140 {}
N 930 -230 890 -230 {}
N 890 -230 890 -100 {}
N 890 -100 890 30 {}
N 890 30 930 30 {}
N 850 -100 890 -100 {}
N 1110 -230 1150 -230 {}
N 1150 -230 1150 -100 {}
N 1150 -100 1150 30 {}
N 1150 30 1110 30 {}
N 1150 30 1150 50 {}
N 1420 -300 1420 -260 {}
N 1520 -300 1520 -260 {}
N 1420 -200 1470 -200 {}
N 1470 -200 1520 -200 {}
N 1420 60 1420 160 {}
N 1520 60 1520 160 {}
N 1420 0 1470 0 {}
N 1470 0 1520 0 {}
N 1470 -200 1470 -140 {}
N 1470 -140 1470 0 {}
N 1470 -140 1550 -140 {}
N 1380 -230 1340 -230 {}
N 1340 -230 1340 -100 {}
N 1340 -100 1340 30 {}
N 1340 30 1380 30 {}
N 1300 -100 1340 -100 {}
N 1560 -230 1600 -230 {}
N 1600 -230 1600 -100 {}
N 1600 -100 1600 30 {}
N 1600 30 1560 30 {}
N 1600 30 1600 50 {}
N -200 -300 0 -300 {}
N 0 -300 150 -300 {}
N 150 -300 250 -300 {}
N 250 -300 520 -300 {}
N 520 -300 620 -300 {}
N 620 -300 970 -300 {}
N 970 -300 1070 -300 {}
N 1070 -300 1420 -300 {}
N 1420 -300 1520 -300 {}
N 0 160 80 160 {}
N 80 160 200 160 {}
N 200 160 520 160 {}
N 520 160 620 160 {}
N 620 160 970 160 {}
N 970 160 1070 160 {}
N 1070 160 1420 160 {}
N 1420 160 1520 160 {}
C {iopin.sym} -400 -460 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -430 0 0 {name=p2 lab=vss}
T {FILTER} -200 -560 0 0 0.4 0.4 {}
C {iopin.sym} -200 -300 0 1 {name=p3 lab=vc}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R1 w=1e-6 l=116.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {R1 30 kOhm so that trim stays} -250 -225 0 0 0.25 0.25 {}
T {within pump codes 10 to 31} -250 -205 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 220 0 0 {name=C1 model=cap_cmim w=72e-6 l=108e-6 spiceprefix=X m=1}
T {C1 11.7 pF, zero at 0.45 MHz: 3 deg more margin at slow on the extracted core} -230 205 0 0 0.25 0.25 {}
C {lab_pin.sym} 0 250 0 0 {name=l1 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 80 220 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 80 250 0 0 {name=l2 lab=vss}
C {lab_wire.sym} 200 160 0 0 {name=l3 lab=vz}
C {sg13g2_pr/cap_cmim.sym} 150 -240 0 0 {name=C2 model=cap_cmim w=5.75e-6 l=5.75e-6 spiceprefix=X m=1}
C {lab_pin.sym} 150 -210 0 0 {name=l4 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 250 -240 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 250 -210 0 0 {name=l5 lab=vss}
T {C2 is only 50 fF because the pump, the oscillator} 130 -400 0 0 0.25 0.25 {}
T {and the preset gates add about 0.2 pF on vc} 130 -380 0 0 0.25 0.25 {}
T {PRESETS} 400 -560 0 0 0.4 0.4 {}
T {each preset also drives C1's node, so vc does not jump back on release} 400 -520 0 0 0.25 0.25 {}
T {p twice n so that both gates conduct at vpre_mid at 1.14 V and 125 C} 400 -495 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -230 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 0 {name=l6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -230 0 1 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l7 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 30 0 0 {name=MN1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 30 0 1 {name=MP1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l9 lab=vdd}
C {iopin.sym} 650 -140 0 0 {name=p4 lab=vpre_lo}
C {ipin.sym} 400 -100 0 0 {name=p5 lab=pre_lo}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 740 -100 0 1 {name=XI1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 780 -100 0 0 {name=l10 lab=pre_lo}
C {lab_wire.sym} 700 -100 0 0 {name=l11 lab=pre_lob}
C {sg13g2_pr/cap_cpara.sym} 700 80 0 0 {name=CS1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 700 110 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 -230 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 970 -230 0 0 {name=l13 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1090 -230 0 1 {name=MP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 -230 0 0 {name=l14 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 30 0 0 {name=MN3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 970 30 0 0 {name=l15 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1090 30 0 1 {name=MP3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 30 0 0 {name=l16 lab=vdd}
C {iopin.sym} 1100 -140 0 0 {name=p6 lab=vpre_mid}
C {ipin.sym} 850 -100 0 0 {name=p7 lab=pre_mid}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1190 -100 0 1 {name=XI2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1230 -100 0 0 {name=l17 lab=pre_mid}
C {lab_wire.sym} 1150 -100 0 0 {name=l18 lab=pre_midb}
C {sg13g2_pr/cap_cpara.sym} 1150 80 0 0 {name=CS2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1150 110 0 0 {name=l19 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -230 0 0 {name=MN6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -230 0 1 {name=MP6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 0 {name=l21 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 30 0 0 {name=MN5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 30 0 1 {name=MP5 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=vdd}
C {iopin.sym} 1550 -140 0 0 {name=p8 lab=vpre_hi}
C {ipin.sym} 1300 -100 0 0 {name=p9 lab=pre_hi}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1640 -100 0 1 {name=XI3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1680 -100 0 0 {name=l24 lab=pre_hi}
C {lab_wire.sym} 1600 -100 0 0 {name=l25 lab=pre_hib}
C {sg13g2_pr/cap_cpara.sym} 1600 80 0 0 {name=CS3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 110 0 0 {name=l26 lab=vss}
