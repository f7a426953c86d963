v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -1000 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -960 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -920 0 0 {name=p3 lab=up}
C {ipin.sym} -600 -880 0 0 {name=p4 lab=upb}
C {ipin.sym} -600 -840 0 0 {name=p5 lab=dn}
C {ipin.sym} -600 -800 0 0 {name=p6 lab=dnb}
C {iopin.sym} -600 -760 0 0 {name=p7 lab=vc}
C {ipin.sym} -600 -720 0 0 {name=p8 lab=ib}
C {ipin.sym} -600 -680 0 0 {name=p9 lab=trim5}
C {ipin.sym} -600 -640 0 0 {name=p10 lab=trim4}
C {ipin.sym} -600 -600 0 0 {name=p11 lab=trim3}
C {ipin.sym} -600 -560 0 0 {name=p12 lab=trim2}
C {ipin.sym} -600 -520 0 0 {name=p13 lab=trim1}
C {ipin.sym} -600 -480 0 0 {name=p14 lab=trim0}
C {ipin.sym} -600 -440 0 0 {name=p15 lab=en}
T {enable and ib input, ib diode is 8 units of 6.25 uA} -80 -1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1040 0 0 {name=MEN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -1040 40 -1040 {}
C {lab_pin.sym} 40 -1040 0 0 {name=l1 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -960 0 0 {name=MEN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -960 40 -960 {}
C {lab_pin.sym} 40 -960 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 20 -1070 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -930 0 0 {name=l4 lab=vss}
N 20 -1010 20 -1000 {}
N 20 -1000 20 -990 {}
N 20 -1000 100 -1000 {}
C {lab_pin.sym} 100 -1000 0 0 {name=l5 lab=enb}
N -20 -1040 -40 -1040 {}
N -40 -1040 -40 -1000 {}
N -40 -1000 -40 -960 {}
N -40 -960 -20 -960 {}
N -40 -1000 -80 -1000 {}
C {lab_pin.sym} -80 -1000 0 0 {name=l6 lab=en}
C {sg13g2_pr/cap_cpara.sym} 100 -970 0 0 {name=CIB2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 100 -940 0 0 {name=l7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -1000 0 0 {name=MIB1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 -1000 340 -1000 {}
C {lab_pin.sym} 340 -1000 0 0 {name=l8 lab=vss}
T {opens ib when en is low} 300 -950 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 -1000 0 0 {name=l9 lab=en}
C {lab_pin.sym} 320 -970 0 0 {name=l10 lab=ib}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -940 0 0 {name=MIB2 l=1.5u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 480 -940 500 -940 {}
C {lab_pin.sym} 500 -940 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 480 -910 0 0 {name=l12 lab=vss}
N 320 -1030 320 -1060 {}
N 320 -1060 480 -1060 {}
N 480 -1060 480 -1000 {}
N 480 -1000 480 -970 {}
N 440 -940 420 -940 {}
N 420 -940 420 -1000 {}
N 420 -1000 480 -1000 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -940 0 0 {name=MIB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 640 -940 660 -940 {}
C {lab_pin.sym} 660 -940 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 600 -940 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 640 -910 0 0 {name=l15 lab=vss}
N 480 -1060 640 -1060 {}
N 640 -1060 640 -970 {}
N 640 -1060 760 -1060 {}
C {lab_pin.sym} 760 -1060 0 0 {name=l16 lab=bias_n}
C {sg13g2_pr/cap_cpara.sym} 760 -1030 0 0 {name=CIB1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 760 -1000 0 0 {name=l17 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -1000 0 0 {name=MIB4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 920 -1000 940 -1000 {}
C {lab_pin.sym} 940 -1000 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 920 -1030 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 880 -1000 0 0 {name=l20 lab=en}
C {lab_pin.sym} 920 -970 0 0 {name=l21 lab=source_gate}
T {parks the source gate at vdd} 880 -950 0 0 0.15 0.15 {}
T {sink DAC, binary units of 6.25 uA, L 1.5u for output resistance at vc_min} -80 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -520 0 0 {name=MSKS0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -520 40 -520 {}
C {lab_pin.sym} 40 -520 0 0 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -420 0 0 {name=MSK0 l=1.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -420 40 -420 {}
C {lab_pin.sym} 40 -420 0 0 {name=l23 lab=vss}
C {lab_pin.sym} -20 -520 0 0 {name=l24 lab=trim0}
N 20 -490 20 -450 {}
N 20 -550 20 -580 {}
N -20 -420 -20 -440 {}
N 20 -390 20 -360 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -520 0 0 {name=MSKS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 180 -520 200 -520 {}
C {lab_pin.sym} 200 -520 0 0 {name=l25 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -420 0 0 {name=MSK1 l=1.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 180 -420 200 -420 {}
C {lab_pin.sym} 200 -420 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 140 -520 0 0 {name=l27 lab=trim1}
N 180 -490 180 -450 {}
N 180 -550 180 -580 {}
N 140 -420 140 -440 {}
N 180 -390 180 -360 {}
N 20 -580 180 -580 {}
N -20 -440 140 -440 {}
N 20 -360 180 -360 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -520 0 0 {name=MSKS2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 340 -520 360 -520 {}
C {lab_pin.sym} 360 -520 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -420 0 0 {name=MSK2 l=1.5u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 340 -420 360 -420 {}
C {lab_pin.sym} 360 -420 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 300 -520 0 0 {name=l30 lab=trim2}
N 340 -490 340 -450 {}
N 340 -550 340 -580 {}
N 300 -420 300 -440 {}
N 340 -390 340 -360 {}
N 180 -580 340 -580 {}
N 140 -440 300 -440 {}
N 180 -360 340 -360 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -520 0 0 {name=MSKS3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 500 -520 520 -520 {}
C {lab_pin.sym} 520 -520 0 0 {name=l31 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -420 0 0 {name=MSK3 l=1.5u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 500 -420 520 -420 {}
C {lab_pin.sym} 520 -420 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 460 -520 0 0 {name=l33 lab=trim3}
N 500 -490 500 -450 {}
N 500 -550 500 -580 {}
N 460 -420 460 -440 {}
N 500 -390 500 -360 {}
N 340 -580 500 -580 {}
N 300 -440 460 -440 {}
N 340 -360 500 -360 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -520 0 0 {name=MSKS4 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 660 -520 680 -520 {}
C {lab_pin.sym} 680 -520 0 0 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -420 0 0 {name=MSK4 l=1.5u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
N 660 -420 680 -420 {}
C {lab_pin.sym} 680 -420 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 620 -520 0 0 {name=l36 lab=trim4}
N 660 -490 660 -450 {}
N 660 -550 660 -580 {}
N 620 -420 620 -440 {}
N 660 -390 660 -360 {}
N 500 -580 660 -580 {}
N 460 -440 620 -440 {}
N 500 -360 660 -360 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -520 0 0 {name=MSKS5 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 -520 840 -520 {}
C {lab_pin.sym} 840 -520 0 0 {name=l37 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -420 0 0 {name=MSK5 l=1.5u w=32u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 -420 840 -420 {}
C {lab_pin.sym} 840 -420 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 780 -520 0 0 {name=l39 lab=trim5}
N 820 -490 820 -450 {}
N 820 -550 820 -580 {}
N 780 -420 780 -440 {}
N 820 -390 820 -360 {}
N 660 -580 820 -580 {}
N 620 -440 780 -440 {}
N 660 -360 820 -360 {}
N 20 -580 -40 -580 {}
C {lab_pin.sym} -40 -580 0 0 {name=l40 lab=sink}
N -20 -440 -60 -440 {}
C {lab_pin.sym} -60 -440 0 0 {name=l41 lab=bias_n}
N 20 -360 -40 -360 {}
C {lab_pin.sym} -40 -360 0 0 {name=l42 lab=vss}
T {replica sink DAC, an exact copy of the sink} -80 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -20 0 0 {name=MRSS0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -20 40 -20 {}
C {lab_pin.sym} 40 -20 0 0 {name=l43 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=MRS0 l=1.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 80 40 80 {}
C {lab_pin.sym} 40 80 0 0 {name=l44 lab=vss}
C {lab_pin.sym} -20 -20 0 0 {name=l45 lab=trim0}
N 20 10 20 50 {}
N 20 -50 20 -80 {}
N -20 80 -20 60 {}
N 20 110 20 140 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -20 0 0 {name=MRSS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 180 -20 200 -20 {}
C {lab_pin.sym} 200 -20 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 80 0 0 {name=MRS1 l=1.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 180 80 200 80 {}
C {lab_pin.sym} 200 80 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 140 -20 0 0 {name=l48 lab=trim1}
N 180 10 180 50 {}
N 180 -50 180 -80 {}
N 140 80 140 60 {}
N 180 110 180 140 {}
N 20 -80 180 -80 {}
N -20 60 140 60 {}
N 20 140 180 140 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -20 0 0 {name=MRSS2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 340 -20 360 -20 {}
C {lab_pin.sym} 360 -20 0 0 {name=l49 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 80 0 0 {name=MRS2 l=1.5u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 340 80 360 80 {}
C {lab_pin.sym} 360 80 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 300 -20 0 0 {name=l51 lab=trim2}
N 340 10 340 50 {}
N 340 -50 340 -80 {}
N 300 80 300 60 {}
N 340 110 340 140 {}
N 180 -80 340 -80 {}
N 140 60 300 60 {}
N 180 140 340 140 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -20 0 0 {name=MRSS3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 500 -20 520 -20 {}
C {lab_pin.sym} 520 -20 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 80 0 0 {name=MRS3 l=1.5u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 500 80 520 80 {}
C {lab_pin.sym} 520 80 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 460 -20 0 0 {name=l54 lab=trim3}
N 500 10 500 50 {}
N 500 -50 500 -80 {}
N 460 80 460 60 {}
N 500 110 500 140 {}
N 340 -80 500 -80 {}
N 300 60 460 60 {}
N 340 140 500 140 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -20 0 0 {name=MRSS4 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 660 -20 680 -20 {}
C {lab_pin.sym} 680 -20 0 0 {name=l55 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 80 0 0 {name=MRS4 l=1.5u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
N 660 80 680 80 {}
C {lab_pin.sym} 680 80 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 620 -20 0 0 {name=l57 lab=trim4}
N 660 10 660 50 {}
N 660 -50 660 -80 {}
N 620 80 620 60 {}
N 660 110 660 140 {}
N 500 -80 660 -80 {}
N 460 60 620 60 {}
N 500 140 660 140 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -20 0 0 {name=MRSS5 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 -20 840 -20 {}
C {lab_pin.sym} 840 -20 0 0 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 80 0 0 {name=MRS5 l=1.5u w=32u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 80 840 80 {}
C {lab_pin.sym} 840 80 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 780 -20 0 0 {name=l60 lab=trim5}
N 820 10 820 50 {}
N 820 -50 820 -80 {}
N 780 80 780 60 {}
N 820 110 820 140 {}
N 660 -80 820 -80 {}
N 620 60 780 60 {}
N 660 140 820 140 {}
N 20 -80 -40 -80 {}
C {lab_pin.sym} -40 -80 0 0 {name=l61 lab=replica_sink}
N -20 60 -60 60 {}
C {lab_pin.sym} -60 60 0 0 {name=l62 lab=bias_n}
N 20 140 -40 140 {}
C {lab_pin.sym} -40 140 0 0 {name=l63 lab=vss}
T {steering, UP to the sink and DN to the source, dump takes the idle current} -220 480 0 0 0.2 0.2 {}
T {source and replica source sized for 394 uA with 0.25 V across at vc_max and low supply} -220 505 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MSR1 l=0.5u w=96u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
N 220 600 240 600 {}
C {lab_pin.sym} 240 600 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 600 0 0 {name=MSR2 l=0.5u w=96u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
N 720 600 740 600 {}
C {lab_pin.sym} 740 600 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 220 570 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 720 570 0 0 {name=l67 lab=vdd}
N 180 600 160 600 {}
N 160 600 160 540 {}
N 160 540 410 540 {}
N 410 540 660 540 {}
N 660 540 660 600 {}
N 660 600 680 600 {}
C {lab_pin.sym} 160 540 0 0 {name=l68 lab=source_gate}
C {sg13g2_pr/cap_cpara.sym} 410 570 0 0 {name=CSR1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 410 600 0 0 {name=l69 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 720 0 0 {name=MSW3 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 720 140 720 {}
C {lab_pin.sym} 140 720 0 0 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 720 0 1 {name=MSW4 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 720 300 720 {}
C {lab_pin.sym} 300 720 0 1 {name=l71 lab=vdd}
T {under 20 mV at 394 uA} -20 760 0 0 0.15 0.15 {}
C {lab_pin.sym} 80 720 0 0 {name=l72 lab=dnb}
C {lab_pin.sym} 360 720 0 0 {name=l73 lab=dn}
N 220 630 220 660 {}
N 120 690 120 660 {}
N 120 660 220 660 {}
N 220 660 320 660 {}
N 320 660 320 690 {}
N 320 660 400 660 {}
C {sg13g2_pr/cap_cpara.sym} 400 690 0 0 {name=CSW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 720 0 0 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 880 0 0 {name=MSW1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 880 140 880 {}
C {lab_pin.sym} 140 880 0 0 {name=l75 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 880 0 1 {name=MSW2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 880 300 880 {}
C {lab_pin.sym} 300 880 0 1 {name=l76 lab=vss}
T {under 20 mV at 394 uA} -20 920 0 0 0.15 0.15 {}
C {lab_pin.sym} 80 880 0 0 {name=l77 lab=up}
C {lab_pin.sym} 360 880 0 0 {name=l78 lab=upb}
N 120 750 120 800 {}
N 120 800 120 850 {}
N 120 800 -60 800 {}
N -60 800 -120 800 {}
N -120 800 -200 800 {}
C {lab_pin.sym} -200 800 0 0 {name=l79 lab=vc}
C {sg13g2_pr/cap_cpara.sym} -200 830 0 0 {name=CSW6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -200 860 0 0 {name=l80 lab=vss}
N 320 750 320 800 {}
N 320 800 320 850 {}
N 320 800 480 800 {}
C {lab_pin.sym} 480 800 0 0 {name=l81 lab=dump}
C {sg13g2_pr/cap_cpara.sym} 480 830 0 0 {name=CSW7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 480 860 0 0 {name=l82 lab=vss}
N 120 910 120 940 {}
N 120 940 220 940 {}
N 220 940 320 940 {}
N 320 940 320 910 {}
N 220 940 220 980 {}
C {lab_pin.sym} 220 980 0 0 {name=l83 lab=sink}
N 120 940 40 940 {}
C {sg13g2_pr/cap_cpara.sym} 40 970 0 0 {name=CSW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 40 1000 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 880 0 0 {name=MDU1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -120 880 -100 880 {}
C {lab_pin.sym} -100 880 0 0 {name=l85 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 720 0 0 {name=MDU2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -120 720 -100 720 {}
C {lab_pin.sym} -100 720 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} -160 880 0 0 {name=l87 lab=upb}
C {lab_pin.sym} -160 720 0 0 {name=l88 lab=dn}
N -120 850 -120 800 {}
N -120 750 -120 800 {}
N -120 910 -120 940 {}
N -120 940 -60 940 {}
N -60 940 -60 800 {}
N -120 690 -120 660 {}
N -120 660 -60 660 {}
N -60 660 -60 800 {}
T {quarter of MSW1 and MSW3 on the opposite phase,} -380 950 0 0 0.15 0.15 {}
T {they cancel the kick of the switches on vc; half size overcorrects} -380 970 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 720 0 0 {name=MSW6 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 720 720 740 720 {}
C {lab_pin.sym} 740 720 0 0 {name=l89 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 880 0 0 {name=MSW5 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 880 740 880 {}
C {lab_pin.sym} 740 880 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 680 720 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 680 880 0 0 {name=l92 lab=vdd}
T {always on, copy the switch drop} 640 950 0 0 0.15 0.15 {}
N 720 630 720 660 {}
N 720 660 720 690 {}
N 720 660 800 660 {}
C {sg13g2_pr/cap_cpara.sym} 800 690 0 0 {name=CSW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 720 0 0 {name=l93 lab=vss}
N 720 750 720 800 {}
N 720 800 720 850 {}
N 720 800 860 800 {}
C {lab_pin.sym} 860 800 0 0 {name=l94 lab=replica}
C {sg13g2_pr/cap_cpara.sym} 860 830 0 0 {name=CSW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 860 860 0 0 {name=l95 lab=vss}
N 720 910 720 940 {}
N 720 940 720 980 {}
C {lab_pin.sym} 720 980 0 0 {name=l96 lab=replica_sink}
N 720 940 800 940 {}
C {sg13g2_pr/cap_cpara.sym} 800 970 0 0 {name=CSW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 1000 0 0 {name=l97 lab=vss}
T {amplifier bias, 25 uA for the PMOS mirrors and 12.5 uA for each cascode gate} -80 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1340 0 0 {name=MAB2 l=1u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 1340 140 1340 {}
C {lab_pin.sym} 140 1340 0 0 {name=l98 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1460 0 0 {name=MAB1 l=1.5u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 1460 140 1460 {}
C {lab_pin.sym} 140 1460 0 0 {name=l99 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1340 0 0 {name=MAB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 280 1340 300 1340 {}
C {lab_pin.sym} 300 1340 0 0 {name=l100 lab=vdd}
C {lab_pin.sym} 120 1310 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 120 1490 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 80 1460 0 0 {name=l103 lab=bias_n}
C {lab_pin.sym} 280 1310 0 0 {name=l104 lab=vdd}
C {lab_pin.sym} 240 1340 0 0 {name=l105 lab=en}
N 120 1370 120 1400 {}
N 120 1400 120 1430 {}
N 80 1340 60 1340 {}
N 60 1340 60 1400 {}
N 60 1400 120 1400 {}
N 120 1400 280 1400 {}
N 280 1370 280 1400 {}
N 280 1400 360 1400 {}
C {lab_pin.sym} 360 1400 0 0 {name=l106 lab=bias_p}
C {sg13g2_pr/cap_cpara.sym} 360 1430 0 0 {name=CAB1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 360 1460 0 0 {name=l107 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1340 0 0 {name=MAB6 l=1u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 520 1340 540 1340 {}
C {lab_pin.sym} 540 1340 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 1460 0 1 {name=MAB7 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 520 1460 500 1460 {}
C {lab_pin.sym} 500 1460 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 520 1310 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 520 1490 0 0 {name=l111 lab=vss}
N 360 1400 440 1400 {}
N 440 1400 440 1340 {}
N 440 1340 480 1340 {}
N 520 1370 520 1400 {}
N 520 1400 520 1430 {}
N 520 1400 580 1400 {}
N 560 1460 580 1460 {}
N 580 1460 580 1400 {}
N 580 1400 640 1400 {}
C {lab_pin.sym} 640 1400 0 0 {name=l112 lab=bias_casn}
C {sg13g2_pr/cap_cpara.sym} 640 1430 0 0 {name=CAB3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 640 1460 0 0 {name=l113 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1340 0 1 {name=MAB5 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 820 1340 800 1340 {}
C {lab_pin.sym} 800 1340 0 1 {name=l114 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1460 0 0 {name=MAB4 l=1.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 1460 840 1460 {}
C {lab_pin.sym} 840 1460 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 820 1310 0 0 {name=l116 lab=vdd}
C {lab_pin.sym} 820 1490 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 780 1460 0 0 {name=l118 lab=bias_n}
N 820 1370 820 1400 {}
N 820 1400 820 1430 {}
N 860 1340 880 1340 {}
N 880 1340 880 1400 {}
N 880 1400 820 1400 {}
N 880 1400 940 1400 {}
C {lab_pin.sym} 940 1400 0 0 {name=l119 lab=bias_casp}
C {sg13g2_pr/cap_cpara.sym} 940 1430 0 0 {name=CAB2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 940 1460 0 0 {name=l120 lab=vss}
T {dump amplifier, rail-to-rail input pairs into a folded cascode, then a class A stage of 250 uA} -220 1820 0 0 0.2 0.2 {}
T {so that the dump can absorb the whole pump current when only one side is on} -220 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1960 0 0 {name=MDA7 l=1u w=12u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 1960 340 1960 {}
C {lab_pin.sym} 340 1960 0 0 {name=l121 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 1960 0 1 {name=MDA8 l=1u w=12u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
N 520 1960 500 1960 {}
C {lab_pin.sym} 500 1960 0 1 {name=l122 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2100 0 0 {name=MDA9 l=0.25u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 2100 340 2100 {}
C {lab_pin.sym} 340 2100 0 0 {name=l123 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 2100 0 1 {name=MDA10 l=0.25u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 520 2100 500 2100 {}
C {lab_pin.sym} 500 2100 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2220 0 0 {name=MDA11 l=0.25u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 2220 340 2220 {}
C {lab_pin.sym} 340 2220 0 0 {name=l125 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 2220 0 1 {name=MDA12 l=0.25u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 520 2220 500 2220 {}
C {lab_pin.sym} 500 2220 0 1 {name=l126 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2360 0 0 {name=MDA13 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 2360 340 2360 {}
C {lab_pin.sym} 340 2360 0 0 {name=l127 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 2360 0 1 {name=MDA14 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 520 2360 500 2360 {}
C {lab_pin.sym} 500 2360 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2480 0 0 {name=MDA15 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 420 2480 440 2480 {}
C {lab_pin.sym} 440 2480 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 320 1930 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} 520 1930 0 0 {name=l131 lab=vdd}
N 280 1960 260 1960 {}
N 260 1960 260 1900 {}
N 260 1900 580 1900 {}
N 580 1900 580 1960 {}
N 580 1960 560 1960 {}
C {lab_pin.sym} 260 1900 0 0 {name=l132 lab=bias_p}
N 280 2100 280 2140 {}
N 280 2140 560 2140 {}
N 560 2140 560 2100 {}
C {lab_pin.sym} 280 2140 0 0 {name=l133 lab=bias_casp}
N 280 2220 280 2180 {}
N 280 2180 560 2180 {}
N 560 2180 560 2220 {}
C {lab_pin.sym} 280 2180 0 0 {name=l134 lab=bias_casn}
N 320 1990 320 2030 {}
N 320 2030 320 2070 {}
N 520 1990 520 2010 {}
N 520 2010 520 2070 {}
N 320 2130 320 2160 {}
N 320 2160 320 2190 {}
N 520 2130 520 2160 {}
N 520 2160 520 2190 {}
N 320 2250 320 2270 {}
N 320 2270 320 2330 {}
N 520 2250 520 2310 {}
N 520 2310 520 2330 {}
N 320 2160 240 2160 {}
N 240 2160 240 2360 {}
N 240 2360 280 2360 {}
N 240 2360 240 2420 {}
N 240 2420 580 2420 {}
N 580 2420 580 2360 {}
N 580 2360 560 2360 {}
N 240 2160 200 2160 {}
C {sg13g2_pr/cap_cpara.sym} 200 2190 0 0 {name=CDA1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 2220 0 0 {name=l135 lab=vss}
N 520 2160 700 2160 {}
C {lab_pin.sym} 700 2160 0 0 {name=l136 lab=dump_drive}
N 320 2390 320 2440 {}
N 320 2440 420 2440 {}
N 420 2440 420 2450 {}
N 420 2440 520 2440 {}
N 520 2440 520 2390 {}
N 520 2440 620 2440 {}
C {sg13g2_pr/cap_cpara.sym} 620 2470 0 0 {name=CDA5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 620 2500 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 380 2480 0 0 {name=l138 lab=en}
C {lab_pin.sym} 420 2510 0 0 {name=l139 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 2240 0 0 {name=MDA1 l=1.5u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N -40 2240 -20 2240 {}
C {lab_pin.sym} -20 2240 0 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 2120 0 0 {name=MDA2 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N -140 2120 -120 2120 {}
C {lab_pin.sym} -120 2120 0 0 {name=l141 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 2120 0 1 {name=MDA3 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 2120 0 2120 {}
C {lab_pin.sym} 0 2120 0 1 {name=l142 lab=vss}
T {NMOS pair serves 0.45 V to vdd} -200 2300 0 0 0.15 0.15 {}
C {lab_pin.sym} -180 2120 0 0 {name=l143 lab=dump}
C {lab_pin.sym} 60 2120 0 0 {name=l144 lab=vc}
C {lab_pin.sym} -80 2240 0 0 {name=l145 lab=bias_n}
C {lab_pin.sym} -40 2270 0 0 {name=l146 lab=vss}
N -140 2150 -140 2190 {}
N -140 2190 -40 2190 {}
N -40 2190 -40 2210 {}
N -40 2190 20 2190 {}
N 20 2190 20 2150 {}
N -140 2190 -220 2190 {}
C {sg13g2_pr/cap_cpara.sym} -220 2220 0 0 {name=CDA2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -220 2250 0 0 {name=l147 lab=vss}
N -140 2090 -140 2030 {}
N -140 2030 320 2030 {}
N -140 2030 -220 2030 {}
C {sg13g2_pr/cap_cpara.sym} -220 2060 0 0 {name=CDA6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} -220 2090 0 0 {name=l148 lab=vss}
N 20 2090 20 2010 {}
N 20 2010 520 2010 {}
N 520 2010 600 2010 {}
C {sg13g2_pr/cap_cpara.sym} 600 2040 0 0 {name=CDA7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 2070 0 0 {name=l149 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2060 0 0 {name=MDA4 l=1u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 920 2060 940 2060 {}
C {lab_pin.sym} 940 2060 0 0 {name=l150 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2180 0 0 {name=MDA5 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 820 2180 840 2180 {}
C {lab_pin.sym} 840 2180 0 0 {name=l151 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2180 0 1 {name=MDA6 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1020 2180 1000 2180 {}
C {lab_pin.sym} 1000 2180 0 1 {name=l152 lab=vdd}
T {PMOS pair serves 0 to 0.55 V} 760 2380 0 0 0.15 0.15 {}
T {cascodes keep both pairs saturated at 1.14 V} 160 2530 0 0 0.15 0.15 {}
C {lab_pin.sym} 780 2180 0 0 {name=l153 lab=dump}
C {lab_pin.sym} 1060 2180 0 0 {name=l154 lab=vc}
C {lab_pin.sym} 880 2060 0 0 {name=l155 lab=bias_p}
C {lab_pin.sym} 920 2030 0 0 {name=l156 lab=vdd}
N 920 2090 920 2120 {}
N 820 2120 920 2120 {}
N 920 2120 1020 2120 {}
N 820 2120 820 2150 {}
N 1020 2120 1020 2150 {}
N 1020 2120 1100 2120 {}
C {sg13g2_pr/cap_cpara.sym} 1100 2150 0 0 {name=CDA3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1100 2180 0 0 {name=l157 lab=vss}
N 820 2210 820 2270 {}
N 820 2270 320 2270 {}
N 820 2270 860 2270 {}
C {sg13g2_pr/cap_cpara.sym} 860 2300 0 0 {name=CDA8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 860 2330 0 0 {name=l158 lab=vss}
N 1020 2210 1020 2310 {}
N 1020 2310 520 2310 {}
N 1020 2310 1100 2310 {}
C {sg13g2_pr/cap_cpara.sym} 1100 2340 0 0 {name=CDA9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1100 2370 0 0 {name=l159 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2060 0 0 {name=MDA21 l=1u w=80u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1320 2060 1340 2060 {}
C {lab_pin.sym} 1340 2060 0 0 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2220 0 0 {name=MDA22 l=1u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1320 2220 1340 2220 {}
C {lab_pin.sym} 1340 2220 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 1320 2030 0 0 {name=l162 lab=vdd}
C {lab_pin.sym} 1280 2060 0 0 {name=l163 lab=bias_p}
C {lab_pin.sym} 1320 2250 0 0 {name=l164 lab=vss}
T {250 uA, above the 194 uA pump at code 31 with margin for its own Vds} 1360 2020 0 0 0.15 0.15 {}
N 1320 2090 1320 2140 {}
N 1320 2140 1320 2190 {}
N 1320 2140 1460 2140 {}
C {lab_pin.sym} 1460 2140 0 0 {name=l165 lab=dump}
C {sg13g2_pr/cap_cmim.sym} 1460 2170 0 0 {name=CDA22 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 1460 2200 0 0 {name=l166 lab=vss}
T {2 pF, holds the dump through a lone UP or DN pulse} 1480 2210 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1240 2170 2 0 {name=CDA21 model=cap_cmim w=32u l=32u m=1 spiceprefix=X}
T {1.5 pF Miller, about 30 MHz unity gain} 1060 2100 0 0 0.15 0.15 {}
N 1320 2140 1240 2140 {}
N 1280 2220 1240 2220 {}
N 1240 2220 1240 2200 {}
N 1240 2220 1200 2220 {}
C {lab_pin.sym} 1200 2220 0 0 {name=l167 lab=dump_drive}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 2340 0 0 {name=MDA23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1160 2340 1180 2340 {}
C {lab_pin.sym} 1180 2340 0 0 {name=l168 lab=vss}
C {lab_pin.sym} 1120 2340 0 0 {name=l169 lab=enb}
C {lab_pin.sym} 1160 2370 0 0 {name=l170 lab=vss}
N 1200 2220 1200 2280 {}
N 1200 2280 1160 2280 {}
N 1160 2280 1160 2310 {}
N 1200 2280 1240 2280 {}
C {sg13g2_pr/cap_cpara.sym} 1240 2310 0 0 {name=CDA23 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1240 2340 0 0 {name=l171 lab=vss}
T {replica amplifier, drives the source gate so that the replica node sits at the sensed vc} -220 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2840 0 0 {name=MRA7 l=1u w=12u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 2840 340 2840 {}
C {lab_pin.sym} 340 2840 0 0 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 2840 0 1 {name=MRA8 l=1u w=12u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
N 520 2840 500 2840 {}
C {lab_pin.sym} 500 2840 0 1 {name=l173 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2980 0 0 {name=MRA9 l=0.25u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 2980 340 2980 {}
C {lab_pin.sym} 340 2980 0 0 {name=l174 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 2980 0 1 {name=MRA10 l=0.25u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 520 2980 500 2980 {}
C {lab_pin.sym} 500 2980 0 1 {name=l175 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3100 0 0 {name=MRA11 l=0.25u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 3100 340 3100 {}
C {lab_pin.sym} 340 3100 0 0 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 3100 0 1 {name=MRA12 l=0.25u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 520 3100 500 3100 {}
C {lab_pin.sym} 500 3100 0 1 {name=l177 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3240 0 0 {name=MRA13 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 3240 340 3240 {}
C {lab_pin.sym} 340 3240 0 0 {name=l178 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 3240 0 1 {name=MRA14 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 520 3240 500 3240 {}
C {lab_pin.sym} 500 3240 0 1 {name=l179 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3360 0 0 {name=MRA15 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 420 3360 440 3360 {}
C {lab_pin.sym} 440 3360 0 0 {name=l180 lab=vss}
C {lab_pin.sym} 320 2810 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 520 2810 0 0 {name=l182 lab=vdd}
N 280 2840 260 2840 {}
N 260 2840 260 2780 {}
N 260 2780 580 2780 {}
N 580 2780 580 2840 {}
N 580 2840 560 2840 {}
C {lab_pin.sym} 260 2780 0 0 {name=l183 lab=bias_p}
N 280 2980 280 3020 {}
N 280 3020 560 3020 {}
N 560 3020 560 2980 {}
C {lab_pin.sym} 280 3020 0 0 {name=l184 lab=bias_casp}
N 280 3100 280 3060 {}
N 280 3060 560 3060 {}
N 560 3060 560 3100 {}
C {lab_pin.sym} 280 3060 0 0 {name=l185 lab=bias_casn}
N 320 2870 320 2910 {}
N 320 2910 320 2950 {}
N 520 2870 520 2890 {}
N 520 2890 520 2950 {}
N 320 3010 320 3040 {}
N 320 3040 320 3070 {}
N 520 3010 520 3040 {}
N 520 3040 520 3070 {}
N 320 3130 320 3150 {}
N 320 3150 320 3210 {}
N 520 3130 520 3190 {}
N 520 3190 520 3210 {}
N 320 3040 240 3040 {}
N 240 3040 240 3240 {}
N 240 3240 280 3240 {}
N 240 3240 240 3300 {}
N 240 3300 580 3300 {}
N 580 3300 580 3240 {}
N 580 3240 560 3240 {}
N 240 3040 200 3040 {}
C {sg13g2_pr/cap_cpara.sym} 200 3070 0 0 {name=CRA1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 3100 0 0 {name=l186 lab=vss}
N 520 3040 700 3040 {}
C {lab_pin.sym} 700 3040 0 0 {name=l187 lab=source_gate}
N 320 3270 320 3320 {}
N 320 3320 420 3320 {}
N 420 3320 420 3330 {}
N 420 3320 520 3320 {}
N 520 3320 520 3270 {}
N 520 3320 620 3320 {}
C {sg13g2_pr/cap_cpara.sym} 620 3350 0 0 {name=CRA5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 620 3380 0 0 {name=l188 lab=vss}
C {lab_pin.sym} 380 3360 0 0 {name=l189 lab=en}
C {lab_pin.sym} 420 3390 0 0 {name=l190 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 3120 0 0 {name=MRA1 l=1.5u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N -40 3120 -20 3120 {}
C {lab_pin.sym} -20 3120 0 0 {name=l191 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 3000 0 0 {name=MRA2 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N -140 3000 -120 3000 {}
C {lab_pin.sym} -120 3000 0 0 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 3000 0 1 {name=MRA3 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 3000 0 3000 {}
C {lab_pin.sym} 0 3000 0 1 {name=l193 lab=vss}
T {NMOS pair serves 0.45 V to vdd} -200 3180 0 0 0.15 0.15 {}
C {lab_pin.sym} -180 3000 0 0 {name=l194 lab=replica}
C {lab_pin.sym} 60 3000 0 0 {name=l195 lab=sense}
C {lab_pin.sym} -80 3120 0 0 {name=l196 lab=bias_n}
C {lab_pin.sym} -40 3150 0 0 {name=l197 lab=vss}
N -140 3030 -140 3070 {}
N -140 3070 -40 3070 {}
N -40 3070 -40 3090 {}
N -40 3070 20 3070 {}
N 20 3070 20 3030 {}
N -140 3070 -220 3070 {}
C {sg13g2_pr/cap_cpara.sym} -220 3100 0 0 {name=CRA2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -220 3130 0 0 {name=l198 lab=vss}
N -140 2970 -140 2910 {}
N -140 2910 320 2910 {}
N -140 2910 -220 2910 {}
C {sg13g2_pr/cap_cpara.sym} -220 2940 0 0 {name=CRA6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} -220 2970 0 0 {name=l199 lab=vss}
N 20 2970 20 2890 {}
N 20 2890 520 2890 {}
N 520 2890 600 2890 {}
C {sg13g2_pr/cap_cpara.sym} 600 2920 0 0 {name=CRA7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 2950 0 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2940 0 0 {name=MRA4 l=1u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 920 2940 940 2940 {}
C {lab_pin.sym} 940 2940 0 0 {name=l201 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3060 0 0 {name=MRA5 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 820 3060 840 3060 {}
C {lab_pin.sym} 840 3060 0 0 {name=l202 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 3060 0 1 {name=MRA6 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1020 3060 1000 3060 {}
C {lab_pin.sym} 1000 3060 0 1 {name=l203 lab=vdd}
T {PMOS pair serves 0 to 0.55 V} 760 3260 0 0 0.15 0.15 {}
T {cascodes keep both pairs saturated at 1.14 V} 160 3410 0 0 0.15 0.15 {}
C {lab_pin.sym} 780 3060 0 0 {name=l204 lab=replica}
C {lab_pin.sym} 1060 3060 0 0 {name=l205 lab=sense}
C {lab_pin.sym} 880 2940 0 0 {name=l206 lab=bias_p}
C {lab_pin.sym} 920 2910 0 0 {name=l207 lab=vdd}
N 920 2970 920 3000 {}
N 820 3000 920 3000 {}
N 920 3000 1020 3000 {}
N 820 3000 820 3030 {}
N 1020 3000 1020 3030 {}
N 1020 3000 1100 3000 {}
C {sg13g2_pr/cap_cpara.sym} 1100 3030 0 0 {name=CRA3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1100 3060 0 0 {name=l208 lab=vss}
N 820 3090 820 3150 {}
N 820 3150 320 3150 {}
N 820 3150 860 3150 {}
C {sg13g2_pr/cap_cpara.sym} 860 3180 0 0 {name=CRA8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 860 3210 0 0 {name=l209 lab=vss}
N 1020 3090 1020 3190 {}
N 1020 3190 520 3190 {}
N 1020 3190 1100 3190 {}
C {sg13g2_pr/cap_cpara.sym} 1100 3220 0 0 {name=CRA9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1100 3250 0 0 {name=l210 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 3070 0 0 {name=CRA4 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 700 3100 0 0 {name=l211 lab=replica}
T {1 pF Miller across the source, about 50 MHz, replica node pole above 300 MHz} 720 3110 0 0 0.15 0.15 {}
T {sense clamp, holds the sensed voltage at 0.25 V or above so the source keeps its current when vc collapses} -80 3540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 3660 0 0 {name=RCL2 w=0.5u l=76u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 300 3760 0 0 {name=RCL3 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
T {ladder gives 0.21 vdd, 12 uA} 320 3640 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 3630 0 0 {name=l212 lab=vdd}
N 300 3690 300 3710 {}
N 300 3710 300 3730 {}
N 300 3710 220 3710 {}
C {sg13g2_pr/cap_cpara.sym} 220 3740 0 0 {name=CCL3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 220 3770 0 0 {name=l213 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 3860 0 0 {name=MCL1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 300 3860 320 3860 {}
C {lab_pin.sym} 320 3860 0 0 {name=l214 lab=vss}
C {lab_pin.sym} 260 3860 0 0 {name=l215 lab=en}
C {lab_pin.sym} 300 3890 0 0 {name=l216 lab=vss}
N 300 3790 300 3830 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 3660 0 0 {name=MCL2 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 580 3660 600 3660 {}
C {lab_pin.sym} 600 3660 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 580 3630 0 0 {name=l218 lab=vdd}
C {lab_pin.sym} 540 3660 0 0 {name=l219 lab=bias_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 3780 0 0 {name=MCL3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 500 3780 520 3780 {}
C {lab_pin.sym} 520 3780 0 0 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 3780 0 1 {name=MCL4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 660 3780 640 3780 {}
C {lab_pin.sym} 640 3780 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} 700 3780 0 0 {name=l222 lab=sense}
N 580 3690 580 3720 {}
N 500 3720 580 3720 {}
N 580 3720 660 3720 {}
N 500 3720 500 3750 {}
N 660 3720 660 3750 {}
N 660 3720 740 3720 {}
C {sg13g2_pr/cap_cpara.sym} 740 3750 0 0 {name=CCL4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 740 3780 0 0 {name=l223 lab=vss}
N 300 3710 440 3710 {}
N 440 3710 440 3780 {}
N 440 3780 460 3780 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 3900 0 0 {name=MCL5 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 500 3900 520 3900 {}
C {lab_pin.sym} 520 3900 0 0 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 3900 0 1 {name=MCL6 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 660 3900 640 3900 {}
C {lab_pin.sym} 640 3900 0 1 {name=l225 lab=vss}
C {lab_pin.sym} 500 3930 0 0 {name=l226 lab=vss}
C {lab_pin.sym} 660 3930 0 0 {name=l227 lab=vss}
N 500 3810 500 3840 {}
N 500 3840 500 3870 {}
N 460 3900 440 3900 {}
N 440 3900 440 3840 {}
N 440 3840 500 3840 {}
N 440 3900 440 3960 {}
N 440 3960 720 3960 {}
N 720 3960 720 3900 {}
N 720 3900 700 3900 {}
N 440 3840 400 3840 {}
C {sg13g2_pr/cap_cpara.sym} 400 3870 0 0 {name=CCL5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 3900 0 0 {name=l228 lab=vss}
N 660 3810 660 3840 {}
N 660 3840 660 3870 {}
N 660 3840 760 3840 {}
N 760 3840 800 3840 {}
N 800 3840 840 3840 {}
C {sg13g2_pr/cap_cmim.sym} 760 3870 0 0 {name=CCL1 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 760 3900 0 0 {name=l229 lab=vss}
T {0.5 pF, dominant pole of the clamp loop} 560 4020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 3930 0 0 {name=MCL8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 800 3930 820 3930 {}
C {lab_pin.sym} 820 3930 0 0 {name=l230 lab=vss}
C {lab_pin.sym} 760 3930 0 0 {name=l231 lab=enb}
C {lab_pin.sym} 800 3960 0 0 {name=l232 lab=vss}
N 800 3840 800 3900 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 3840 0 0 {name=MCL7 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 880 3840 900 3840 {}
C {lab_pin.sym} 900 3840 0 0 {name=l233 lab=vss}
T {NMOS follower, fully off above the clamp level} 840 3750 0 0 0.15 0.15 {}
C {lab_pin.sym} 880 3810 0 0 {name=l234 lab=vdd}
C {sg13g2_pr/rppd.sym} 1000 3830 0 0 {name=RCL1 w=0.5u l=96u model=rppd body=vss spiceprefix=X b=0 m=1}
T {50 kOhm, the clamp feeds 5 uA into vc at 0 V} 1020 3810 0 0 0.15 0.15 {}
N 1000 3800 1000 3770 {}
C {lab_pin.sym} 1000 3770 0 0 {name=l235 lab=vc}
N 880 3870 880 3890 {}
N 880 3890 1000 3890 {}
N 1000 3860 1000 3890 {}
N 1000 3890 1080 3890 {}
C {lab_pin.sym} 1080 3890 0 0 {name=l236 lab=sense}
C {sg13g2_pr/cap_cpara.sym} 1080 3920 0 0 {name=CCL2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1080 3950 0 0 {name=l237 lab=vss}
