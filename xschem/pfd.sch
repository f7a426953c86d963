v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 -300 0 0 {name=XFU VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -90 -320 0 0 {name=l1 lab=ref}
C {lab_pin.sym} -90 -300 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -90 -280 0 0 {name=l3 lab=rstb}
C {lab_pin.sym} 90 -320 0 0 {name=l4 lab=qu}
C {lab_pin.sym} 90 -300 0 0 {name=l5 lab=qun}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 160 -260 0 0 {name=XGU VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 100 -280 0 0 {name=l6 lab=qu}
C {lab_pin.sym} 100 -240 0 0 {name=l7 lab=gate}
C {lab_pin.sym} 220 -260 0 0 {name=l8 lab=qug}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 320 -340 0 0 {name=XIU1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 280 -340 0 0 {name=l9 lab=qug}
C {lab_pin.sym} 360 -340 0 0 {name=l10 lab=qu1}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 440 -340 0 0 {name=XIU2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 400 -340 0 0 {name=l11 lab=qu1}
C {lab_pin.sym} 480 -340 0 0 {name=l12 lab=upb}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -240 0 0 {name=MU1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -270 0 0 {name=l13 lab=qug}
C {lab_pin.sym} 300 -240 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 340 -210 0 0 {name=l15 lab=qut}
C {lab_pin.sym} 340 -240 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -140 0 0 {name=MU2 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -170 0 0 {name=l17 lab=qug}
C {lab_pin.sym} 300 -140 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 340 -110 0 0 {name=l19 lab=qut}
C {lab_pin.sym} 340 -140 0 0 {name=l20 lab=vdd}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 440 -200 0 0 {name=XIU3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 400 -200 0 0 {name=l21 lab=qut}
C {lab_pin.sym} 480 -200 0 0 {name=l22 lab=up}
C {sg13g2_pr/cap_cpara.sym} 440 -300 0 0 {name=CU1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 440 -330 0 0 {name=l23 lab=up}
C {lab_pin.sym} 440 -270 0 0 {name=l24 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 -300 0 0 {name=CU2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 500 -330 0 0 {name=l25 lab=upb}
C {lab_pin.sym} 500 -270 0 0 {name=l26 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 560 -300 0 0 {name=CU3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 560 -330 0 0 {name=l27 lab=qu}
C {lab_pin.sym} 560 -270 0 0 {name=l28 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 620 -300 0 0 {name=CU4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l29 lab=qu1}
C {lab_pin.sym} 620 -270 0 0 {name=l30 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 740 -300 0 0 {name=CU6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 740 -330 0 0 {name=l31 lab=qug}
C {lab_pin.sym} 740 -270 0 0 {name=l32 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 680 -300 0 0 {name=CU5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 680 -330 0 0 {name=l33 lab=qut}
C {lab_pin.sym} 680 -270 0 0 {name=l34 lab=vss}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 300 0 0 {name=XFD VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -90 280 0 0 {name=l35 lab=fb}
C {lab_pin.sym} -90 300 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} -90 320 0 0 {name=l37 lab=rstb}
C {lab_pin.sym} 90 280 0 0 {name=l38 lab=qd}
C {lab_pin.sym} 90 300 0 0 {name=l39 lab=qdn}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 160 340 0 0 {name=XGD VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 100 320 0 0 {name=l40 lab=qd}
C {lab_pin.sym} 100 360 0 0 {name=l41 lab=gate}
C {lab_pin.sym} 220 340 0 0 {name=l42 lab=qdg}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 320 260 0 0 {name=XID1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 280 260 0 0 {name=l43 lab=qdg}
C {lab_pin.sym} 360 260 0 0 {name=l44 lab=qd1}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 440 260 0 0 {name=XID2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 400 260 0 0 {name=l45 lab=qd1}
C {lab_pin.sym} 480 260 0 0 {name=l46 lab=dnb}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 360 0 0 {name=MD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 330 0 0 {name=l47 lab=qdg}
C {lab_pin.sym} 300 360 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 340 390 0 0 {name=l49 lab=qdt}
C {lab_pin.sym} 340 360 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 460 0 0 {name=MD2 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 430 0 0 {name=l51 lab=qdg}
C {lab_pin.sym} 300 460 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 340 490 0 0 {name=l53 lab=qdt}
C {lab_pin.sym} 340 460 0 0 {name=l54 lab=vdd}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 440 400 0 0 {name=XID3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 400 400 0 0 {name=l55 lab=qdt}
C {lab_pin.sym} 480 400 0 0 {name=l56 lab=dn}
C {sg13g2_pr/cap_cpara.sym} 440 300 0 0 {name=CD1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 440 270 0 0 {name=l57 lab=dn}
C {lab_pin.sym} 440 330 0 0 {name=l58 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 300 0 0 {name=CD2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 500 270 0 0 {name=l59 lab=dnb}
C {lab_pin.sym} 500 330 0 0 {name=l60 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 560 300 0 0 {name=CD3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 560 270 0 0 {name=l61 lab=qd}
C {lab_pin.sym} 560 330 0 0 {name=l62 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 620 300 0 0 {name=CD4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l63 lab=qd1}
C {lab_pin.sym} 620 330 0 0 {name=l64 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 740 300 0 0 {name=CD6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 740 270 0 0 {name=l65 lab=qdg}
C {lab_pin.sym} 740 330 0 0 {name=l66 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 680 300 0 0 {name=CD5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 680 270 0 0 {name=l67 lab=qdt}
C {lab_pin.sym} 680 330 0 0 {name=l68 lab=vss}
T {UP and DN sides are mirror images with equal loads, so ref to up matches fb to dn} -100 -420 0 0 0.2 0.2 {}
T {always-on pass gate, 0.5 um n and 0.75 um p: upb falls 14 ps before up rises at tt. The pump error moves about 1 ps per ps of this skew, so keep the size} 160 -160 0 0 0.2 0.2 {}
T {wire loads 20 fF: outputs run to the pump switches} 420 -360 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 760 120 0 0 {name=XR0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 720 120 0 0 {name=l69 lab=en}
C {lab_pin.sym} 800 120 0 0 {name=l70 lab=enb}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 900 0 0 0 {name=XR1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 820 -40 0 0 {name=l71 lab=qu}
C {lab_pin.sym} 820 0 0 0 {name=l72 lab=qd}
C {lab_pin.sym} 820 40 0 0 {name=l73 lab=enb}
C {lab_pin.sym} 980 0 0 0 {name=l74 lab=rstb}
C {sg13g2_pr/cap_cpara.sym} 760 220 0 0 {name=CR1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 760 190 0 0 {name=l75 lab=enb}
C {lab_pin.sym} 760 250 0 0 {name=l76 lab=vss}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 1060 200 0 0 {name=XR4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1020 200 0 0 {name=l77 lab=rstb}
C {lab_pin.sym} 1100 200 0 0 {name=l78 lab=gd1}
C {sg13g2_pr/cap_cpara.sym} 1100 260 0 0 {name=CR4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1100 230 0 0 {name=l79 lab=gd1}
C {lab_pin.sym} 1100 290 0 0 {name=l80 lab=vss}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1180 200 0 0 {name=XR5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1140 200 0 0 {name=l81 lab=gd1}
C {lab_pin.sym} 1220 200 0 0 {name=l82 lab=gate}
C {sg13g2_pr/cap_cpara.sym} 1220 260 0 0 {name=CR5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1220 230 0 0 {name=l83 lab=gate}
C {lab_pin.sym} 1220 290 0 0 {name=l84 lab=vss}
T {delay chain sets the overlap: 0.26 ns fast, 0.50 ns slow} 1040 300 0 0 0.2 0.2 {}
T {a21oi resets while both Q are high or en is low} 820 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 160 0 0 {name=CR3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 130 0 0 {name=l85 lab=rstb}
C {lab_pin.sym} 1200 190 0 0 {name=l86 lab=vss}
T {outputs are gated by the delayed reset because the flip-flop reset to Q alone gives 0.68 ns slow} 820 -80 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 800 400 0 0 {name=XE11 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 760 400 0 0 {name=l87 lab=qu}
C {lab_pin.sym} 840 400 0 0 {name=l88 lab=qud1}
C {sg13g2_pr/cap_cpara.sym} 840 460 0 0 {name=CE11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 840 430 0 0 {name=l89 lab=qud1}
C {lab_pin.sym} 840 490 0 0 {name=l90 lab=vss}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 920 400 0 0 {name=XE12 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 880 400 0 0 {name=l91 lab=qud1}
C {lab_pin.sym} 960 400 0 0 {name=l92 lab=qud}
C {sg13g2_pr/cap_cpara.sym} 960 460 0 0 {name=CE12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 960 430 0 0 {name=l93 lab=qud}
C {lab_pin.sym} 960 490 0 0 {name=l94 lab=vss}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 800 500 0 0 {name=XE21 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 760 500 0 0 {name=l95 lab=qd}
C {lab_pin.sym} 840 500 0 0 {name=l96 lab=qdd1}
C {sg13g2_pr/cap_cpara.sym} 840 560 0 0 {name=CE21 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 840 530 0 0 {name=l97 lab=qdd1}
C {lab_pin.sym} 840 590 0 0 {name=l98 lab=vss}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 920 500 0 0 {name=XE22 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 880 500 0 0 {name=l99 lab=qdd1}
C {lab_pin.sym} 960 500 0 0 {name=l100 lab=qdd}
C {sg13g2_pr/cap_cpara.sym} 960 560 0 0 {name=CE22 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 960 530 0 0 {name=l101 lab=qdd}
C {lab_pin.sym} 960 590 0 0 {name=l102 lab=vss}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1100 400 0 0 {name=XE3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1010 380 0 0 {name=l103 lab=qud}
C {lab_pin.sym} 1010 400 0 0 {name=l104 lab=qd}
C {lab_pin.sym} 1010 420 0 0 {name=l105 lab=en}
C {lab_pin.sym} 1190 380 0 0 {name=l106 lab=dnseen}
C {lab_pin.sym} 1190 400 0 0 {name=l107 lab=dnseenb}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1100 560 0 0 {name=XE4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1010 540 0 0 {name=l108 lab=qdd}
C {lab_pin.sym} 1010 560 0 0 {name=l109 lab=qu}
C {lab_pin.sym} 1010 580 0 0 {name=l110 lab=en}
C {lab_pin.sym} 1190 540 0 0 {name=l111 lab=upseen}
C {lab_pin.sym} 1190 560 0 0 {name=l112 lab=upseenb}
T {window is the delay less the setup time: 200 to 250 ps at tt, 150 to 200 fast, 300 to 400 slow} 820 340 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1350 480 0 0 {name=XE5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1290 460 0 0 {name=l113 lab=dnseen}
C {lab_pin.sym} 1290 500 0 0 {name=l114 lab=upseen}
C {lab_pin.sym} 1410 480 0 0 {name=l115 lab=ph_err}
C {sg13g2_pr/cap_cpara.sym} 1500 480 0 0 {name=CE1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1500 450 0 0 {name=l116 lab=ph_err}
C {lab_pin.sym} 1500 510 0 0 {name=l117 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1560 480 0 0 {name=CE4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1560 450 0 0 {name=l118 lab=dnseen}
C {lab_pin.sym} 1560 510 0 0 {name=l119 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1620 480 0 0 {name=CE5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1620 450 0 0 {name=l120 lab=upseen}
C {lab_pin.sym} 1620 510 0 0 {name=l121 lab=vss}
T {each side samples the other 0.3 ns after its own edge, ph_err is low only if both were seen} 820 320 0 0 0.2 0.2 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=ref}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=fb}
C {opin.sym} -400 -180 0 0 {name=p5 lab=up}
C {opin.sym} -400 -150 0 0 {name=p6 lab=upb}
C {opin.sym} -400 -120 0 0 {name=p7 lab=dn}
C {opin.sym} -400 -90 0 0 {name=p8 lab=dnb}
C {opin.sym} -400 -60 0 0 {name=p9 lab=ph_err}
C {ipin.sym} -400 -30 0 0 {name=p10 lab=en}
