v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {UP} -80 -160 0 0 0.3 0.3 {}
T {DN} -80 460 0 0 0.3 0.3 {}
T {RESET} 200 200 0 0 0.3 0.3 {}
T {PHASE ERROR} 900 280 0 0 0.3 0.3 {}
T {WIRE LOADS} -80 860 0 0 0.3 0.3 {}
T {UP and DN sides are mirror images with equal loads,
so ref to up matches fb to dn} 160 -200 0 0 0.2 0.2 {}
T {outputs are gated by the delayed reset, because waiting for
the flip-flop reset to Q gave 0.68 ns of overlap slow} 180 -150 0 0 0.2 0.2 {}
T {always-on pass gate, 0.5u n and 0.75u p: upb falls 14 ps before up
rises at tt. The pump error moves about 1 ps per ps of this skew,
so keep the sizes.} 400 160 0 0 0.2 0.2 {}
T {a21oi resets while both Q are high or en is low} 300 205 0 0 0.2 0.2 {}
T {delay chain sets the overlap:
0.26 ns fast, 0.50 ns slow} 440 340 0 0 0.2 0.2 {}
T {each side samples the other 0.3 ns after its own edge,
ph_err is low only if both were seen} 900 620 0 0 0.2 0.2 {}
T {window is the delay less the setup time: 200 to 250 ps at tt,
150 to 200 fast, 300 to 400 slow} 900 680 0 0 0.2 0.2 {}
T {outputs run to the pump switches} -60 990 0 0 0.2 0.2 {}
N -90 -20 -130 -20 {lab=ref}
N 90 -20 140 -20 {lab=qu}
N 140 -20 200 -20 {lab=qu}
N 140 -20 140 260 {lab=qu}
N 140 260 220 260 {lab=qu}
N 320 0 340 0 {lab=qug}
N 340 0 340 -80 {lab=qug}
N 340 -80 380 -80 {lab=qug}
N 340 0 340 30 {lab=qug}
N 340 30 420 30 {lab=qug}
N 420 30 620 30 {lab=qug}
N 420 30 420 50 {lab=qug}
N 620 30 620 50 {lab=qug}
N 460 -80 500 -80 {lab=qu1}
N 500 -80 540 -80 {lab=qu1}
N 620 -80 800 -80 {lab=upb}
N 420 110 420 130 {lab=qut}
N 420 130 620 130 {lab=qut}
N 620 110 620 130 {lab=qut}
N 620 130 660 130 {lab=qut}
N 740 130 800 130 {lab=up}
N -90 580 -130 580 {lab=fb}
N 90 580 160 580 {lab=qd}
N 160 580 200 580 {lab=qd}
N 160 580 160 300 {lab=qd}
N 160 300 220 300 {lab=qd}
N 320 600 340 600 {lab=qdg}
N 340 600 340 520 {lab=qdg}
N 340 520 380 520 {lab=qdg}
N 340 600 340 630 {lab=qdg}
N 340 630 420 630 {lab=qdg}
N 420 630 620 630 {lab=qdg}
N 420 630 420 650 {lab=qdg}
N 620 630 620 650 {lab=qdg}
N 460 520 500 520 {lab=qd1}
N 500 520 540 520 {lab=qd1}
N 620 520 800 520 {lab=dnb}
N 420 710 420 730 {lab=qdt}
N 420 730 620 730 {lab=qdt}
N 620 710 620 730 {lab=qdt}
N 620 730 660 730 {lab=qdt}
N 740 730 800 730 {lab=dn}
N 300 440 320 440 {lab=enb}
N 320 440 320 400 {lab=enb}
N 320 400 200 400 {lab=enb}
N 200 400 200 340 {lab=enb}
N 200 340 220 340 {lab=enb}
N 380 300 420 300 {lab=rstb}
N 420 300 440 300 {lab=rstb}
N 520 300 560 300 {lab=gd1}
N 560 300 600 300 {lab=gd1}
N 680 300 740 300 {lab=gate}
N 1000 380 1040 380 {lab=qud1}
N 1040 380 1080 380 {lab=qud1}
N 1160 380 1200 380 {lab=qud}
N 1200 380 1250 380 {lab=qud}
N 1000 540 1040 540 {lab=qdd1}
N 1040 540 1080 540 {lab=qdd1}
N 1160 540 1200 540 {lab=qdd}
N 1200 540 1250 540 {lab=qdd}
N 1430 380 1480 380 {lab=dnseen}
N 1480 380 1480 440 {lab=dnseen}
N 1480 440 1520 440 {lab=dnseen}
N 1430 540 1500 540 {lab=upseen}
N 1500 540 1500 480 {lab=upseen}
N 1500 480 1520 480 {lab=upseen}
N 1640 460 1720 460 {lab=ph_err}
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
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 0 0 0 {name=XFU VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 260 0 0 0 {name=XGU VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 420 -80 0 0 {name=XIU1 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 580 -80 0 0 {name=XIU2 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 80 0 0 {name=MU1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 80 0 1 {name=MU2 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 700 130 0 0 {name=XIU3 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_pr/cap_cpara.sym} -40 940 0 0 {name=CU1 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 80 940 0 0 {name=CU2 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 200 940 0 0 {name=CU3 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 320 940 0 0 {name=CU4 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 440 940 0 0 {name=CU6 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 560 940 0 0 {name=CU5 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 600 0 0 {name=XFD VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 260 600 0 0 {name=XGD VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 420 520 0 0 {name=XID1 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 580 520 0 0 {name=XID2 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 680 0 0 {name=MD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 680 0 1 {name=MD2 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 700 730 0 0 {name=XID3 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_pr/cap_cpara.sym} 680 940 0 0 {name=CD1 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 800 940 0 0 {name=CD2 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 920 940 0 0 {name=CD3 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1040 940 0 0 {name=CD4 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1160 940 0 0 {name=CD6 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1280 940 0 0 {name=CD5 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 260 440 0 0 {name=XR0 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 300 300 0 0 {name=XR1 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_pr/cap_cpara.sym} -40 1080 0 0 {name=CR1 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 480 300 0 0 {name=XR4 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_pr/cap_cpara.sym} 200 1080 0 0 {name=CR4 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 640 300 0 0 {name=XR5 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_pr/cap_cpara.sym} 320 1080 0 0 {name=CR5 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 80 1080 0 0 {name=CR3 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 960 380 0 0 {name=XE11 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_pr/cap_cpara.sym} 440 1080 0 0 {name=CE11 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 1120 380 0 0 {name=XE12 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_pr/cap_cpara.sym} 560 1080 0 0 {name=CE12 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 960 540 0 0 {name=XE21 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_pr/cap_cpara.sym} 680 1080 0 0 {name=CE21 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 1120 540 0 0 {name=XE22 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_pr/cap_cpara.sym} 800 1080 0 0 {name=CE22 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1340 400 0 0 {name=XE3 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1340 560 0 0 {name=XE4 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1580 460 0 0 {name=XE5 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_pr/cap_cpara.sym} 1160 1080 0 0 {name=CE1 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 920 1080 0 0 {name=CE4 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1040 1080 0 0 {name=CE5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -130 -20 0 0 {name=l1 lab=ref}
C {lab_pin.sym} -90 0 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -90 20 0 0 {name=l3 lab=rstb}
C {lab_pin.sym} 90 0 0 1 {name=l4 lab=qun}
C {lab_pin.sym} 200 20 0 0 {name=l5 lab=gate}
C {lab_pin.sym} 800 -80 0 1 {name=l6 lab=upb}
C {lab_pin.sym} 380 80 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 420 80 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 660 80 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 620 80 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 800 130 0 1 {name=l11 lab=up}
C {lab_pin.sym} -130 580 0 0 {name=l12 lab=fb}
C {lab_pin.sym} -90 600 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -90 620 0 0 {name=l14 lab=rstb}
C {lab_pin.sym} 90 600 0 1 {name=l15 lab=qdn}
C {lab_pin.sym} 200 620 0 0 {name=l16 lab=gate}
C {lab_pin.sym} 800 520 0 1 {name=l17 lab=dnb}
C {lab_pin.sym} 380 680 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 420 680 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 660 680 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 620 680 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 800 730 0 1 {name=l22 lab=dn}
C {lab_pin.sym} 220 440 0 0 {name=l23 lab=en}
C {lab_pin.sym} 740 300 0 1 {name=l24 lab=gate}
C {lab_pin.sym} 920 380 0 0 {name=l25 lab=qu}
C {lab_pin.sym} 1250 400 0 0 {name=l26 lab=qd}
C {lab_pin.sym} 1250 420 0 0 {name=l27 lab=en}
C {lab_pin.sym} 1430 400 0 1 {name=l28 lab=dnseenb}
C {lab_pin.sym} 920 540 0 0 {name=l29 lab=qd}
C {lab_pin.sym} 1250 560 0 0 {name=l30 lab=qu}
C {lab_pin.sym} 1250 580 0 0 {name=l31 lab=en}
C {lab_pin.sym} 1430 560 0 1 {name=l32 lab=upseenb}
C {lab_pin.sym} 1720 460 0 1 {name=l33 lab=ph_err}
C {lab_wire.sym} 140 -20 0 0 {name=w1 lab=qu}
C {lab_wire.sym} 340 0 0 0 {name=w2 lab=qug}
C {lab_wire.sym} 500 -80 0 0 {name=w3 lab=qu1}
C {lab_wire.sym} 620 130 0 0 {name=w4 lab=qut}
C {lab_wire.sym} 160 580 0 0 {name=w5 lab=qd}
C {lab_wire.sym} 340 600 0 0 {name=w6 lab=qdg}
C {lab_wire.sym} 500 520 0 0 {name=w7 lab=qd1}
C {lab_wire.sym} 620 730 0 0 {name=w8 lab=qdt}
C {lab_wire.sym} 200 400 0 0 {name=w9 lab=enb}
C {lab_wire.sym} 420 300 0 0 {name=w10 lab=rstb}
C {lab_wire.sym} 560 300 0 0 {name=w11 lab=gd1}
C {lab_wire.sym} 1040 380 0 0 {name=w12 lab=qud1}
C {lab_wire.sym} 1200 380 0 0 {name=w13 lab=qud}
C {lab_wire.sym} 1040 540 0 0 {name=w14 lab=qdd1}
C {lab_wire.sym} 1200 540 0 0 {name=w15 lab=qdd}
C {lab_wire.sym} 1480 380 0 0 {name=w16 lab=dnseen}
C {lab_wire.sym} 1500 540 0 0 {name=w17 lab=upseen}
C {lab_pin.sym} -40 910 0 0 {name=l34 lab=up}
C {lab_pin.sym} -40 970 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 80 910 0 0 {name=l36 lab=upb}
C {lab_pin.sym} 80 970 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 200 910 0 0 {name=l38 lab=qu}
C {lab_pin.sym} 200 970 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 320 910 0 0 {name=l40 lab=qu1}
C {lab_pin.sym} 320 970 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 440 910 0 0 {name=l42 lab=qug}
C {lab_pin.sym} 440 970 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 560 910 0 0 {name=l44 lab=qut}
C {lab_pin.sym} 560 970 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 680 910 0 0 {name=l46 lab=dn}
C {lab_pin.sym} 680 970 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 800 910 0 0 {name=l48 lab=dnb}
C {lab_pin.sym} 800 970 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 920 910 0 0 {name=l50 lab=qd}
C {lab_pin.sym} 920 970 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1040 910 0 0 {name=l52 lab=qd1}
C {lab_pin.sym} 1040 970 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 1160 910 0 0 {name=l54 lab=qdg}
C {lab_pin.sym} 1160 970 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1280 910 0 0 {name=l56 lab=qdt}
C {lab_pin.sym} 1280 970 0 0 {name=l57 lab=vss}
C {lab_pin.sym} -40 1050 0 0 {name=l58 lab=enb}
C {lab_pin.sym} -40 1110 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 80 1050 0 0 {name=l60 lab=rstb}
C {lab_pin.sym} 80 1110 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 200 1050 0 0 {name=l62 lab=gd1}
C {lab_pin.sym} 200 1110 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 320 1050 0 0 {name=l64 lab=gate}
C {lab_pin.sym} 320 1110 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 440 1050 0 0 {name=l66 lab=qud1}
C {lab_pin.sym} 440 1110 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 560 1050 0 0 {name=l68 lab=qud}
C {lab_pin.sym} 560 1110 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 680 1050 0 0 {name=l70 lab=qdd1}
C {lab_pin.sym} 680 1110 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 800 1050 0 0 {name=l72 lab=qdd}
C {lab_pin.sym} 800 1110 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 920 1050 0 0 {name=l74 lab=dnseen}
C {lab_pin.sym} 920 1110 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1040 1050 0 0 {name=l76 lab=upseen}
C {lab_pin.sym} 1040 1110 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 1160 1050 0 0 {name=l78 lab=ph_err}
C {lab_pin.sym} 1160 1110 0 0 {name=l79 lab=vss}
