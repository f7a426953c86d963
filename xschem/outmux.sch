v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MIRROR} -340 580 0 0 0.3 0.3 {}
T {INPUT BUFFERS} 0 -80 0 0 0.3 0.3 {}
T {The divider outputs sit near 0.75 V, so in2 and in4 are AC coupled onto a 0.8 vdd bias} 0 530 0 0 0.3 0.3 {}
T {Keep the load on in2 and in4 small. At ss div_cml2 stops dividing with more than about 10 fF.} 0 570 0 0 0.3 0.3 {}
T {SELECT AND PARK} 500 620 0 0 0.3 0.3 {}
T {conducts only with every enable low} 2040 1050 0 0 0.3 0.3 {}
T {EN1 RETIMING} 0 1300 0 0 0.3 0.3 {}
T {The front latch is transparent in the low phase, so the master input moves only while the master holds} 300 1940 0 0 0.3 0.3 {}
T {EN2 RETIMING} 0 2100 0 0 0.3 0.3 {}
T {Strong pull-up and weak pull-down, so the device that turns on moves first} 2460 2600 0 0 0.3 0.3 {}
T {EN4 RETIMING} 0 2900 0 0 0.3 0.3 {}
N -320 700 -320 670 {}
N -320 670 -280 670 {}
N 20 230 60 230 {}
N 60 230 160 230 {}
N 60 230 60 270 {}
N 20 130 20 150 {}
N 20 150 20 170 {}
N 160 130 160 150 {}
N 160 150 160 170 {}
N 20 150 -20 150 {}
N 160 150 220 150 {}
N 580 230 620 230 {}
N 620 230 720 230 {}
N 620 230 620 270 {}
N 580 130 580 150 {}
N 580 150 580 170 {}
N 720 130 720 150 {}
N 720 150 720 170 {}
N 580 150 540 150 {}
N 720 150 780 150 {}
N 1240 230 1280 230 {}
N 1280 230 1380 230 {}
N 1280 230 1280 270 {}
N 1240 130 1240 150 {}
N 1240 150 1240 170 {}
N 1380 130 1380 150 {}
N 1380 150 1380 170 {}
N 1240 150 1200 150 {}
N 1380 150 1440 150 {}
N 460 330 460 360 {}
N 460 360 520 360 {}
N 520 360 520 200 {}
N 520 200 540 200 {}
N 460 360 460 390 {}
N 840 330 840 360 {}
N 840 360 780 360 {}
N 780 360 780 200 {}
N 780 200 760 200 {}
N 840 360 840 390 {}
N 1120 330 1120 360 {}
N 1120 360 1180 360 {}
N 1180 360 1180 200 {}
N 1180 200 1200 200 {}
N 1120 360 1120 390 {}
N 1500 330 1500 360 {}
N 1500 360 1440 360 {}
N 1440 360 1440 200 {}
N 1440 200 1420 200 {}
N 1500 360 1500 390 {}
N 1680 350 1680 370 {}
N 1680 370 1680 390 {}
N 1680 370 1780 370 {}
N 2000 970 2000 930 {}
N 2000 870 2000 830 {}
N 620 1030 620 1040 {}
N 620 1040 1080 1040 {}
N 1080 1040 1540 1040 {}
N 1540 1040 2000 1040 {}
N 2000 1040 2000 1030 {}
N 1080 1030 1080 1040 {}
N 1080 1040 1080 1070 {}
N 1540 1030 1540 1040 {}
N 580 930 620 930 {}
N 620 930 720 930 {}
N 620 930 620 970 {}
N 1040 930 1080 930 {}
N 1080 930 1180 930 {}
N 1080 930 1080 970 {}
N 1500 930 1540 930 {}
N 1540 930 1640 930 {}
N 1540 930 1540 970 {}
N 580 870 580 800 {}
N 1040 870 1040 800 {}
N 1500 870 1500 800 {}
N 500 800 580 800 {}
N 580 800 1040 800 {}
N 1040 800 1500 800 {}
N 720 870 720 760 {}
N 1180 870 1180 760 {}
N 1640 870 1640 760 {}
N 720 760 1180 760 {}
N 1180 760 1640 760 {}
N 1640 760 2000 760 {}
N 2000 760 2080 760 {}
N 2000 770 2000 760 {}
N 500 730 500 800 {}
N 2080 730 2080 760 {}
N -20 1450 -20 1500 {}
N -20 1500 -20 1550 {}
N 20 1480 20 1500 {}
N 20 1500 20 1520 {}
N -20 1500 -60 1500 {}
N 20 1500 80 1500 {}
N 320 1530 360 1530 {}
N 360 1530 460 1530 {}
N 360 1530 360 1570 {}
N 620 1530 660 1530 {}
N 660 1530 760 1530 {}
N 660 1530 660 1570 {}
N 360 1630 360 1650 {}
N 360 1650 540 1650 {}
N 540 1650 660 1650 {}
N 660 1650 660 1630 {}
N 540 1650 540 1670 {}
N 320 1370 320 1440 {}
N 320 1440 620 1440 {}
N 620 1440 820 1440 {}
N 820 1440 820 1500 {}
N 820 1500 800 1500 {}
N 320 1440 320 1470 {}
N 620 1440 620 1470 {}
N 460 1470 460 1400 {}
N 460 1400 560 1400 {}
N 560 1400 760 1400 {}
N 760 1400 860 1400 {}
N 860 1400 860 1370 {}
N 760 1400 760 1470 {}
N 560 1400 560 1500 {}
N 560 1500 580 1500 {}
N 1040 1530 1080 1530 {}
N 1080 1530 1180 1530 {}
N 1080 1530 1080 1570 {}
N 1340 1530 1380 1530 {}
N 1380 1530 1480 1530 {}
N 1380 1530 1380 1570 {}
N 1080 1630 1080 1650 {}
N 1080 1650 1260 1650 {}
N 1260 1650 1380 1650 {}
N 1380 1650 1380 1630 {}
N 1260 1650 1260 1670 {}
N 1040 1370 1040 1440 {}
N 1040 1440 1340 1440 {}
N 1340 1440 1540 1440 {}
N 1540 1440 1540 1500 {}
N 1540 1500 1520 1500 {}
N 1040 1440 1040 1470 {}
N 1340 1440 1340 1470 {}
N 1180 1470 1180 1400 {}
N 1180 1400 1280 1400 {}
N 1280 1400 1480 1400 {}
N 1480 1400 1580 1400 {}
N 1580 1400 1580 1370 {}
N 1480 1400 1480 1470 {}
N 1280 1400 1280 1500 {}
N 1280 1500 1300 1500 {}
N 1760 1530 1800 1530 {}
N 1800 1530 1900 1530 {}
N 1800 1530 1800 1570 {}
N 2060 1530 2100 1530 {}
N 2100 1530 2200 1530 {}
N 2100 1530 2100 1570 {}
N 1800 1630 1800 1650 {}
N 1800 1650 1980 1650 {}
N 1980 1650 2100 1650 {}
N 2100 1650 2100 1630 {}
N 1980 1650 1980 1670 {}
N 1760 1370 1760 1440 {}
N 1760 1440 2060 1440 {}
N 2060 1440 2260 1440 {}
N 2260 1440 2260 1500 {}
N 2260 1500 2240 1500 {}
N 1760 1440 1760 1470 {}
N 2060 1440 2060 1470 {}
N 1900 1470 1900 1400 {}
N 1900 1400 2000 1400 {}
N 2000 1400 2200 1400 {}
N 2200 1400 2300 1400 {}
N 2300 1400 2300 1370 {}
N 2200 1400 2200 1470 {}
N 2000 1400 2000 1500 {}
N 2000 1500 2020 1500 {}
N -20 2250 -20 2300 {}
N -20 2300 -20 2350 {}
N 20 2280 20 2300 {}
N 20 2300 20 2320 {}
N -20 2300 -60 2300 {}
N 20 2300 80 2300 {}
N 320 2330 360 2330 {}
N 360 2330 460 2330 {}
N 360 2330 360 2370 {}
N 620 2330 660 2330 {}
N 660 2330 760 2330 {}
N 660 2330 660 2370 {}
N 360 2430 360 2450 {}
N 360 2450 540 2450 {}
N 540 2450 660 2450 {}
N 660 2450 660 2430 {}
N 540 2450 540 2470 {}
N 320 2170 320 2240 {}
N 320 2240 620 2240 {}
N 620 2240 820 2240 {}
N 820 2240 820 2300 {}
N 820 2300 800 2300 {}
N 320 2240 320 2270 {}
N 620 2240 620 2270 {}
N 460 2270 460 2200 {}
N 460 2200 560 2200 {}
N 560 2200 760 2200 {}
N 760 2200 860 2200 {}
N 860 2200 860 2170 {}
N 760 2200 760 2270 {}
N 560 2200 560 2300 {}
N 560 2300 580 2300 {}
N 1040 2330 1080 2330 {}
N 1080 2330 1180 2330 {}
N 1080 2330 1080 2370 {}
N 1340 2330 1380 2330 {}
N 1380 2330 1480 2330 {}
N 1380 2330 1380 2370 {}
N 1080 2430 1080 2450 {}
N 1080 2450 1260 2450 {}
N 1260 2450 1380 2450 {}
N 1380 2450 1380 2430 {}
N 1260 2450 1260 2470 {}
N 1040 2170 1040 2240 {}
N 1040 2240 1340 2240 {}
N 1340 2240 1540 2240 {}
N 1540 2240 1540 2300 {}
N 1540 2300 1520 2300 {}
N 1040 2240 1040 2270 {}
N 1340 2240 1340 2270 {}
N 1180 2270 1180 2200 {}
N 1180 2200 1280 2200 {}
N 1280 2200 1480 2200 {}
N 1480 2200 1580 2200 {}
N 1580 2200 1580 2170 {}
N 1480 2200 1480 2270 {}
N 1280 2200 1280 2300 {}
N 1280 2300 1300 2300 {}
N 1760 2330 1800 2330 {}
N 1800 2330 1900 2330 {}
N 1800 2330 1800 2370 {}
N 2060 2330 2100 2330 {}
N 2100 2330 2200 2330 {}
N 2100 2330 2100 2370 {}
N 1800 2430 1800 2450 {}
N 1800 2450 1980 2450 {}
N 1980 2450 2100 2450 {}
N 2100 2450 2100 2430 {}
N 1980 2450 1980 2470 {}
N 1760 2170 1760 2240 {}
N 1760 2240 2060 2240 {}
N 2060 2240 2260 2240 {}
N 2260 2240 2260 2300 {}
N 2260 2300 2240 2300 {}
N 1760 2240 1760 2270 {}
N 2060 2240 2060 2270 {}
N 1900 2270 1900 2200 {}
N 1900 2200 2000 2200 {}
N 2000 2200 2200 2200 {}
N 2200 2200 2300 2200 {}
N 2300 2200 2300 2170 {}
N 2200 2200 2200 2270 {}
N 2000 2200 2000 2300 {}
N 2000 2300 2020 2300 {}
N 2440 2200 2440 2250 {}
N 2440 2250 2440 2300 {}
N 2480 2230 2480 2250 {}
N 2480 2250 2480 2270 {}
N 2480 2250 2540 2250 {}
N 2740 2200 2740 2250 {}
N 2740 2250 2740 2300 {}
N 2780 2230 2780 2250 {}
N 2780 2250 2780 2270 {}
N 2780 2250 2840 2250 {}
N -20 3050 -20 3100 {}
N -20 3100 -20 3150 {}
N 20 3080 20 3100 {}
N 20 3100 20 3120 {}
N -20 3100 -60 3100 {}
N 20 3100 80 3100 {}
N 320 3130 360 3130 {}
N 360 3130 460 3130 {}
N 360 3130 360 3170 {}
N 620 3130 660 3130 {}
N 660 3130 760 3130 {}
N 660 3130 660 3170 {}
N 360 3230 360 3250 {}
N 360 3250 540 3250 {}
N 540 3250 660 3250 {}
N 660 3250 660 3230 {}
N 540 3250 540 3270 {}
N 320 2970 320 3040 {}
N 320 3040 620 3040 {}
N 620 3040 820 3040 {}
N 820 3040 820 3100 {}
N 820 3100 800 3100 {}
N 320 3040 320 3070 {}
N 620 3040 620 3070 {}
N 460 3070 460 3000 {}
N 460 3000 560 3000 {}
N 560 3000 760 3000 {}
N 760 3000 860 3000 {}
N 860 3000 860 2970 {}
N 760 3000 760 3070 {}
N 560 3000 560 3100 {}
N 560 3100 580 3100 {}
N 1040 3130 1080 3130 {}
N 1080 3130 1180 3130 {}
N 1080 3130 1080 3170 {}
N 1340 3130 1380 3130 {}
N 1380 3130 1480 3130 {}
N 1380 3130 1380 3170 {}
N 1080 3230 1080 3250 {}
N 1080 3250 1260 3250 {}
N 1260 3250 1380 3250 {}
N 1380 3250 1380 3230 {}
N 1260 3250 1260 3270 {}
N 1040 2970 1040 3040 {}
N 1040 3040 1340 3040 {}
N 1340 3040 1540 3040 {}
N 1540 3040 1540 3100 {}
N 1540 3100 1520 3100 {}
N 1040 3040 1040 3070 {}
N 1340 3040 1340 3070 {}
N 1180 3070 1180 3000 {}
N 1180 3000 1280 3000 {}
N 1280 3000 1480 3000 {}
N 1480 3000 1580 3000 {}
N 1580 3000 1580 2970 {}
N 1480 3000 1480 3070 {}
N 1280 3000 1280 3100 {}
N 1280 3100 1300 3100 {}
N 1760 3130 1800 3130 {}
N 1800 3130 1900 3130 {}
N 1800 3130 1800 3170 {}
N 2060 3130 2100 3130 {}
N 2100 3130 2200 3130 {}
N 2100 3130 2100 3170 {}
N 1800 3230 1800 3250 {}
N 1800 3250 1980 3250 {}
N 1980 3250 2100 3250 {}
N 2100 3250 2100 3230 {}
N 1980 3250 1980 3270 {}
N 1760 2970 1760 3040 {}
N 1760 3040 2060 3040 {}
N 2060 3040 2260 3040 {}
N 2260 3040 2260 3100 {}
N 2260 3100 2240 3100 {}
N 1760 3040 1760 3070 {}
N 2060 3040 2060 3070 {}
N 1900 3070 1900 3000 {}
N 1900 3000 2000 3000 {}
N 2000 3000 2200 3000 {}
N 2200 3000 2300 3000 {}
N 2300 3000 2300 2970 {}
N 2200 3000 2200 3070 {}
N 2000 3000 2000 3100 {}
N 2000 3100 2020 3100 {}
N 2440 3000 2440 3050 {}
N 2440 3050 2440 3100 {}
N 2480 3030 2480 3050 {}
N 2480 3050 2480 3070 {}
N 2480 3050 2540 3050 {}
N 2740 3000 2740 3050 {}
N 2740 3050 2740 3100 {}
N 2780 3030 2780 3050 {}
N 2780 3050 2780 3070 {}
N 2780 3050 2840 3050 {}
N 460 450 460 480 {}
N 460 480 1580 480 {}
N 1580 480 1580 380 {}
N 1580 380 1680 380 {}
N 840 450 840 480 {}
N 1120 450 1120 480 {}
N 1500 450 1500 480 {}
N 1380 480 1380 500 {}
N 460 345 400 345 {}
N 840 345 900 345 {}
N 1120 345 1060 345 {}
N 1440 360 1380 360 {}
N 80 1500 80 1550 {}
N 80 1550 520 1550 {}
N 520 1550 520 1500 {}
N 520 1500 500 1500 {}
N 860 1400 980 1400 {}
N 980 1400 980 1500 {}
N 980 1500 1000 1500 {}
N 820 1500 820 1550 {}
N 820 1550 1240 1550 {}
N 1240 1550 1240 1500 {}
N 1240 1500 1220 1500 {}
N 1580 1400 1700 1400 {}
N 1700 1400 1700 1500 {}
N 1700 1500 1720 1500 {}
N 1540 1500 1540 1550 {}
N 1540 1550 1960 1550 {}
N 1960 1550 1960 1500 {}
N 1960 1500 1940 1500 {}
N 320 1600 300 1600 {}
N 300 1600 300 1820 {}
N 620 1600 600 1600 {}
N 600 1600 600 1780 {}
N 1040 1600 1020 1600 {}
N 1020 1600 1020 1780 {}
N 1340 1600 1320 1600 {}
N 1320 1600 1320 1820 {}
N 1760 1600 1740 1600 {}
N 1740 1600 1740 1820 {}
N 2060 1600 2040 1600 {}
N 2040 1600 2040 1780 {}
N 240 1820 1740 1820 {}
N 240 1780 2040 1780 {}
N 80 2300 80 2350 {}
N 80 2350 520 2350 {}
N 520 2350 520 2300 {}
N 520 2300 500 2300 {}
N 860 2200 980 2200 {}
N 980 2200 980 2300 {}
N 980 2300 1000 2300 {}
N 820 2300 820 2350 {}
N 820 2350 1240 2350 {}
N 1240 2350 1240 2300 {}
N 1240 2300 1220 2300 {}
N 1580 2200 1700 2200 {}
N 1700 2200 1700 2300 {}
N 1700 2300 1720 2300 {}
N 1540 2300 1540 2350 {}
N 1540 2350 1960 2350 {}
N 1960 2350 1960 2300 {}
N 1960 2300 1940 2300 {}
N 320 2400 300 2400 {}
N 300 2400 300 2620 {}
N 620 2400 600 2400 {}
N 600 2400 600 2580 {}
N 1040 2400 1020 2400 {}
N 1020 2400 1020 2580 {}
N 1340 2400 1320 2400 {}
N 1320 2400 1320 2620 {}
N 1760 2400 1740 2400 {}
N 1740 2400 1740 2620 {}
N 2060 2400 2040 2400 {}
N 2040 2400 2040 2580 {}
N 240 2620 1740 2620 {}
N 240 2580 2040 2580 {}
N 80 3100 80 3150 {}
N 80 3150 520 3150 {}
N 520 3150 520 3100 {}
N 520 3100 500 3100 {}
N 860 3000 980 3000 {}
N 980 3000 980 3100 {}
N 980 3100 1000 3100 {}
N 820 3100 820 3150 {}
N 820 3150 1240 3150 {}
N 1240 3150 1240 3100 {}
N 1240 3100 1220 3100 {}
N 1580 3000 1700 3000 {}
N 1700 3000 1700 3100 {}
N 1700 3100 1720 3100 {}
N 1540 3100 1540 3150 {}
N 1540 3150 1960 3150 {}
N 1960 3150 1960 3100 {}
N 1960 3100 1940 3100 {}
N 320 3200 300 3200 {}
N 300 3200 300 3420 {}
N 620 3200 600 3200 {}
N 600 3200 600 3380 {}
N 1040 3200 1020 3200 {}
N 1020 3200 1020 3380 {}
N 1340 3200 1320 3200 {}
N 1320 3200 1320 3420 {}
N 1760 3200 1740 3200 {}
N 1740 3200 1740 3420 {}
N 2060 3200 2040 3200 {}
N 2040 3200 2040 3380 {}
N 240 3420 1740 3420 {}
N 240 3380 2040 3380 {}
N 820 1820 820 1840 {}
N 1940 1780 1940 1800 {}
N 2260 1440 2350 1440 {}
N 2300 1400 2460 1400 {}
N 2260 2240 2440 2240 {}
N 2360 2240 2360 2260 {}
N 2300 2200 2420 2200 {}
N 2420 2200 2420 2130 {}
N 2420 2130 2720 2130 {}
N 2720 2130 2720 2240 {}
N 2720 2240 2740 2240 {}
N 2600 2130 2600 2150 {}
N 2540 2250 2560 2250 {}
N 2840 2250 2860 2250 {}
N 2260 3040 2440 3040 {}
N 2360 3040 2360 3060 {}
N 2300 3000 2420 3000 {}
N 2420 3000 2420 2930 {}
N 2420 2930 2720 2930 {}
N 2720 2930 2720 3040 {}
N 2720 3040 2740 3040 {}
N 2600 2930 2600 2950 {}
N 2540 3050 2560 3050 {}
N 2840 3050 2860 3050 {}
N 1880 760 1880 780 {}
N 880 800 880 820 {}
N 1340 1040 1340 1060 {}
N 720 930 780 930 {}
N 1180 930 1240 930 {}
N 1640 930 1700 930 {}
C {iopin.sym} -600 100 0 0 {name=p0 lab=vdd}
C {iopin.sym} -600 130 0 0 {name=p1 lab=vss}
C {ipin.sym} -600 160 0 0 {name=p2 lab=in1p}
C {ipin.sym} -600 190 0 0 {name=p3 lab=in1n}
C {ipin.sym} -600 220 0 0 {name=p4 lab=in2p}
C {ipin.sym} -600 250 0 0 {name=p5 lab=in2n}
C {ipin.sym} -600 280 0 0 {name=p6 lab=in4p}
C {ipin.sym} -600 310 0 0 {name=p7 lab=in4n}
C {ipin.sym} -600 340 0 0 {name=p8 lab=en1}
C {ipin.sym} -600 370 0 0 {name=p9 lab=en2}
C {ipin.sym} -600 400 0 0 {name=p10 lab=en4}
C {opin.sym} -600 430 0 0 {name=p11 lab=outp}
C {opin.sym} -600 460 0 0 {name=p12 lab=outn}
C {ipin.sym} -600 490 0 0 {name=p13 lab=ib}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 700 0 0 {name=M0 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 670 0 1 {name=l1 sig_type=std_logic lab=ib}
C {lab_pin.sym} -280 730 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 700 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M201 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 200 0 1 {name=M202 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 300 0 0 {name=M200 l=0.3u w=160u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 200 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 160 200 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 60 300 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l7 sig_type=std_logic lab=ib}
C {lab_pin.sym} 60 330 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 20 100 0 0 {name=R201 w=1u l=1.01u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 160 100 0 0 {name=R200 w=1u l=1.01u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 70 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 160 70 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 150 0 1 {name=l11 sig_type=std_logic lab=b1n}
C {lab_pin.sym} 220 150 0 0 {name=l12 sig_type=std_logic lab=b1p}
C {lab_pin.sym} -20 200 0 1 {name=l14 sig_type=std_logic lab=in1p}
C {lab_pin.sym} 200 200 0 0 {name=l15 sig_type=std_logic lab=in1n}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 200 0 0 {name=M211 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 200 0 1 {name=M212 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M210 l=0.3u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 200 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 300 0 1 {name=l19 sig_type=std_logic lab=ib}
C {lab_pin.sym} 620 330 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 580 100 0 0 {name=R211 w=1u l=2.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 720 100 0 0 {name=R210 w=1u l=2.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 580 70 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 70 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 150 0 1 {name=l23 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 780 150 0 0 {name=l24 sig_type=std_logic lab=a2p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 200 0 0 {name=M221 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 1 {name=M222 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 300 0 0 {name=M220 l=0.3u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 200 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 200 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 300 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 300 0 1 {name=l29 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1280 330 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1240 100 0 0 {name=R221 w=1u l=2.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1380 100 0 0 {name=R220 w=1u l=2.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 70 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 70 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 150 0 1 {name=l33 sig_type=std_logic lab=a4n}
C {lab_pin.sym} 1440 150 0 0 {name=l34 sig_type=std_logic lab=a4p}
C {sg13g2_pr/cap_cmim.sym} 460 300 0 0 {name=C122 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 460 270 0 0 {name=l36 sig_type=std_logic lab=in2p}
C {sg13g2_pr/rppd.sym} 460 420 0 0 {name=R22 w=0.5u l=9.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 840 300 0 0 {name=C123 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 840 270 0 0 {name=l38 sig_type=std_logic lab=in2n}
C {sg13g2_pr/rppd.sym} 840 420 0 0 {name=R23 w=0.5u l=9.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1120 300 0 0 {name=C124 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1120 270 0 0 {name=l40 sig_type=std_logic lab=in4p}
C {sg13g2_pr/rppd.sym} 1120 420 0 0 {name=R24 w=0.5u l=9.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1500 300 0 0 {name=C125 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 270 0 0 {name=l42 sig_type=std_logic lab=in4n}
C {sg13g2_pr/rppd.sym} 1500 420 0 0 {name=R25 w=0.5u l=9.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1680 320 0 0 {name=R20 w=0.5u l=12u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 290 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 1680 420 0 0 {name=R21 w=0.5u l=48u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 450 0 0 {name=l49 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1780 400 0 0 {name=C120 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1780 430 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 1100 0 0 {name=M1 l=0.3u w=200u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 1100 0 0 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 1100 0 1 {name=l53 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1080 1130 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=M2 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1000 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 1000 0 1 {name=l56 sig_type=std_logic lab=s1p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 1000 0 0 {name=M3 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 1000 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 1000 0 1 {name=l58 sig_type=std_logic lab=g2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 1000 0 0 {name=M4 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 1000 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 1000 0 1 {name=l60 sig_type=std_logic lab=g4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 1000 0 0 {name=M7 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 900 0 0 {name=M6 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 800 0 0 {name=M5 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 800 0 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 900 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 1000 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1960 1000 0 1 {name=l64 sig_type=std_logic lab=k4}
C {lab_pin.sym} 1960 900 0 1 {name=l65 sig_type=std_logic lab=k2}
C {lab_pin.sym} 1960 800 0 1 {name=l66 sig_type=std_logic lab=s1n}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 900 0 0 {name=M8 l=0.13u w=30u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 900 0 1 {name=M9 l=0.13u w=30u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 900 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 900 0 0 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 900 0 1 {name=l69 sig_type=std_logic lab=b1p}
C {lab_pin.sym} 760 900 0 0 {name=l70 sig_type=std_logic lab=b1n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 900 0 0 {name=M10 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 1 {name=M11 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 900 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 900 0 0 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 900 0 1 {name=l73 sig_type=std_logic lab=a2p}
C {lab_pin.sym} 1220 900 0 0 {name=l74 sig_type=std_logic lab=a2n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 900 0 0 {name=M12 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 900 0 1 {name=M13 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 900 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1640 900 0 0 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 900 0 1 {name=l77 sig_type=std_logic lab=a4p}
C {lab_pin.sym} 1680 900 0 0 {name=l78 sig_type=std_logic lab=a4n}
C {sg13g2_pr/rppd.sym} 500 700 0 0 {name=R2 w=2u l=1.27u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2080 700 0 0 {name=R1 w=2u l=1.27u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 670 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 670 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 800 0 1 {name=l81 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2080 760 0 0 {name=l82 sig_type=std_logic lab=outp}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1450 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1550 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1450 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1550 0 0 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1420 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1580 0 0 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 1500 0 1 {name=l93 sig_type=std_logic lab=en1}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1500 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1500 0 1 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1500 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1500 0 1 {name=M22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 1600 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1600 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1700 0 0 {name=M16 l=0.3u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1500 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 1500 0 0 {name=l96 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1500 0 0 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 1500 0 0 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 1600 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 1600 0 0 {name=l100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1700 0 0 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 1700 0 1 {name=l102 sig_type=std_logic lab=ib}
C {lab_pin.sym} 540 1730 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1500 0 1 {name=l106 sig_type=std_logic lab=en1}
C {sg13g2_pr/rppd.sym} 320 1340 0 0 {name=R4 w=0.5u l=6.54u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 860 1340 0 0 {name=R3 w=0.5u l=6.54u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 1310 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1310 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1500 0 0 {name=M26 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 1 {name=M27 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1500 0 0 {name=M28 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1500 0 1 {name=M29 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 1600 0 0 {name=M24 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1600 0 0 {name=M25 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1700 0 0 {name=M23 l=0.3u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 1500 0 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 1500 0 0 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 1500 0 0 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 1500 0 0 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 1600 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 1600 0 0 {name=l120 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 1700 0 0 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1700 0 1 {name=l122 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1260 1730 0 0 {name=l123 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1040 1340 0 0 {name=R6 w=0.5u l=6.54u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1580 1340 0 0 {name=R5 w=0.5u l=6.54u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1310 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 1310 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 1500 0 0 {name=M33 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1500 0 1 {name=M34 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 1500 0 0 {name=M35 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 1500 0 1 {name=M36 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 1600 0 0 {name=M31 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1600 0 0 {name=M32 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 1700 0 0 {name=M30 l=0.3u w=80u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 1500 0 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 1500 0 0 {name=l136 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2060 1500 0 0 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2200 1500 0 0 {name=l138 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 1600 0 0 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 1600 0 0 {name=l140 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 1700 0 0 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 1700 0 1 {name=l142 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1980 1730 0 0 {name=l143 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1760 1340 0 0 {name=R8 w=0.5u l=1.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2300 1340 0 0 {name=R7 w=0.5u l=1.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 1310 0 0 {name=l148 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2300 1310 0 0 {name=l149 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 2260 1440 0 0 {name=l150 sig_type=std_logic lab=s1n}
C {lab_wire.sym} 2300 1400 0 0 {name=l151 sig_type=std_logic lab=s1p}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2250 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2350 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2250 0 0 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2350 0 0 {name=l156 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2220 0 0 {name=l157 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2380 0 0 {name=l158 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 2300 0 1 {name=l159 sig_type=std_logic lab=en2}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2300 0 0 {name=M233 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 2300 0 1 {name=M234 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2300 0 0 {name=M235 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2300 0 1 {name=M236 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 2400 0 0 {name=M231 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2400 0 0 {name=M232 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2500 0 0 {name=M230 l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2300 0 0 {name=l161 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 2300 0 0 {name=l162 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 2300 0 0 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 2300 0 0 {name=l164 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 2400 0 0 {name=l165 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 2400 0 0 {name=l166 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 2500 0 0 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 2500 0 1 {name=l168 sig_type=std_logic lab=ib}
C {lab_pin.sym} 540 2530 0 0 {name=l169 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 2300 0 1 {name=l172 sig_type=std_logic lab=en2}
C {sg13g2_pr/rppd.sym} 320 2140 0 0 {name=R231 w=0.5u l=13.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 860 2140 0 0 {name=R230 w=0.5u l=13.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 2110 0 0 {name=l174 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 2110 0 0 {name=l175 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 2300 0 0 {name=M42 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2300 0 1 {name=M43 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 2300 0 0 {name=M44 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2300 0 1 {name=M45 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 2400 0 0 {name=M40 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 2400 0 0 {name=M41 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 2500 0 0 {name=M39 l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 2300 0 0 {name=l181 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 2300 0 0 {name=l182 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 2300 0 0 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 2300 0 0 {name=l184 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 2400 0 0 {name=l185 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 2400 0 0 {name=l186 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 2500 0 0 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 2500 0 1 {name=l188 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1260 2530 0 0 {name=l189 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1040 2140 0 0 {name=R10 w=0.5u l=13.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1580 2140 0 0 {name=R9 w=0.5u l=13.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 2110 0 0 {name=l194 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 2110 0 0 {name=l195 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 2300 0 0 {name=M49 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 2300 0 1 {name=M50 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 2300 0 0 {name=M51 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 2300 0 1 {name=M52 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 2400 0 0 {name=M47 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 2400 0 0 {name=M48 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 2500 0 0 {name=M46 l=0.3u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 2300 0 0 {name=l201 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 2300 0 0 {name=l202 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2060 2300 0 0 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2200 2300 0 0 {name=l204 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 2400 0 0 {name=l205 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 2400 0 0 {name=l206 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 2500 0 0 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 2500 0 1 {name=l208 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1980 2530 0 0 {name=l209 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1760 2140 0 0 {name=R12 w=0.5u l=3.85u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2300 2140 0 0 {name=R11 w=0.5u l=3.85u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 2110 0 0 {name=l214 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2300 2110 0 0 {name=l215 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 2200 0 0 {name=M100 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 2300 0 0 {name=M101 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 2200 0 0 {name=l221 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2480 2300 0 0 {name=l222 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2480 2170 0 0 {name=l223 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2480 2330 0 0 {name=l224 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2540 2250 0 0 {name=l226 sig_type=std_logic lab=g2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 2200 0 0 {name=M102 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 2300 0 0 {name=M103 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 2200 0 0 {name=l227 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2780 2300 0 0 {name=l228 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2780 2170 0 0 {name=l229 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2780 2330 0 0 {name=l230 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2840 2250 0 0 {name=l232 sig_type=std_logic lab=k2}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3050 0 0 {name=M53 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3150 0 0 {name=M54 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3050 0 0 {name=l233 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 3150 0 0 {name=l234 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3020 0 0 {name=l235 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 3180 0 0 {name=l236 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 3100 0 1 {name=l237 sig_type=std_logic lab=en4}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3100 0 0 {name=M243 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 3100 0 1 {name=M244 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3100 0 0 {name=M245 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 3100 0 1 {name=M246 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 3200 0 0 {name=M241 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 3200 0 0 {name=M242 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3300 0 0 {name=M240 l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3100 0 0 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 3100 0 0 {name=l240 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 3100 0 0 {name=l241 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 3100 0 0 {name=l242 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 3200 0 0 {name=l243 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 3200 0 0 {name=l244 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 3300 0 0 {name=l245 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 3300 0 1 {name=l246 sig_type=std_logic lab=ib}
C {lab_pin.sym} 540 3330 0 0 {name=l247 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 3100 0 1 {name=l250 sig_type=std_logic lab=en4}
C {sg13g2_pr/rppd.sym} 320 2940 0 0 {name=R241 w=0.5u l=13.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 860 2940 0 0 {name=R240 w=0.5u l=13.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 2910 0 0 {name=l252 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 2910 0 0 {name=l253 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 3100 0 0 {name=M58 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3100 0 1 {name=M59 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 3100 0 0 {name=M60 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3100 0 1 {name=M61 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 3200 0 0 {name=M56 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 3200 0 0 {name=M57 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 3300 0 0 {name=M55 l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 3100 0 0 {name=l259 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 3100 0 0 {name=l260 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 3100 0 0 {name=l261 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 3100 0 0 {name=l262 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 3200 0 0 {name=l263 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 3200 0 0 {name=l264 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 3300 0 0 {name=l265 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 3300 0 1 {name=l266 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1260 3330 0 0 {name=l267 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1040 2940 0 0 {name=R14 w=0.5u l=13.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1580 2940 0 0 {name=R13 w=0.5u l=13.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 2910 0 0 {name=l272 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 2910 0 0 {name=l273 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 3100 0 0 {name=M65 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 3100 0 1 {name=M66 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 3100 0 0 {name=M67 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 3100 0 1 {name=M68 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 3200 0 0 {name=M63 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 3200 0 0 {name=M64 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 3300 0 0 {name=M62 l=0.3u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 3100 0 0 {name=l279 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 3100 0 0 {name=l280 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2060 3100 0 0 {name=l281 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2200 3100 0 0 {name=l282 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 3200 0 0 {name=l283 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 3200 0 0 {name=l284 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 3300 0 0 {name=l285 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 3300 0 1 {name=l286 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1980 3330 0 0 {name=l287 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1760 2940 0 0 {name=R16 w=0.5u l=3.85u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2300 2940 0 0 {name=R15 w=0.5u l=3.85u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 2910 0 0 {name=l292 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2300 2910 0 0 {name=l293 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 3000 0 0 {name=M106 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 3100 0 0 {name=M107 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 3000 0 0 {name=l299 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2480 3100 0 0 {name=l300 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2480 2970 0 0 {name=l301 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2480 3130 0 0 {name=l302 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2540 3050 0 0 {name=l304 sig_type=std_logic lab=g4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 3000 0 0 {name=M108 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 3100 0 0 {name=M109 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 3000 0 0 {name=l305 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2780 3100 0 0 {name=l306 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2780 2970 0 0 {name=l307 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2780 3130 0 0 {name=l308 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2840 3050 0 0 {name=l310 sig_type=std_logic lab=k4}
C {sg13g2_pr/cap_cpara.sym} 1880 810 0 0 {name=C1 model=cparasitic C=8f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 880 850 0 0 {name=C2 model=cparasitic C=8f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1340 1090 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 780 960 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1240 960 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1700 960 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2460 1430 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2350 1470 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2600 2180 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2360 2290 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2600 2980 0 0 {name=C11 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2360 3090 0 0 {name=C12 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2560 2280 0 0 {name=C104 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2860 2280 0 0 {name=C105 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2560 3080 0 0 {name=C110 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2860 3080 0 0 {name=C111 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1380 530 0 0 {name=C130 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 400 375 0 0 {name=C131 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 900 375 0 0 {name=C132 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1060 375 0 0 {name=C133 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1380 390 0 0 {name=C134 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1940 1830 0 0 {name=C200 model=cparasitic C=4f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 820 1870 0 0 {name=C201 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1380 560 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 405 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 405 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 405 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 420 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 1820 0 0 {name=l6 sig_type=std_logic lab=b1n}
C {lab_pin.sym} 240 1780 0 0 {name=l7 sig_type=std_logic lab=b1p}
C {lab_pin.sym} 240 2620 0 0 {name=l8 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 240 2580 0 0 {name=l9 sig_type=std_logic lab=a2p}
C {lab_pin.sym} 240 3420 0 0 {name=l10 sig_type=std_logic lab=a4n}
C {lab_pin.sym} 240 3380 0 0 {name=l11 sig_type=std_logic lab=a4p}
C {lab_pin.sym} 820 1900 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 1860 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2350 1500 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2460 1460 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2360 2320 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2600 2210 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2560 2310 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2860 2310 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2360 3120 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2600 3010 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2560 3110 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2860 3110 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 840 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 880 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 1120 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 990 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 990 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 990 0 0 {name=l29 sig_type=std_logic lab=vss}
