v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -90 80 90 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=vdd dir=inout}
B 5 -102.5 -52.5 -97.5 -47.5 {name=vss dir=inout}
B 5 97.5 -72.5 102.5 -67.5 {name=vc dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vpre_lo dir=inout}
B 5 -102.5 -12.5 -97.5 -7.5 {name=vpre_mid dir=inout}
B 5 -102.5 7.5 -97.5 12.5 {name=vpre_hi dir=inout}
B 5 -102.5 27.5 -97.5 32.5 {name=pre_lo dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=pre_mid dir=in}
B 5 -102.5 67.5 -97.5 72.5 {name=pre_hi dir=in}
L 4 -100 -70 -80 -70 {}
T {vdd} -75 -76 0 0 0.2 0.2 {}
L 4 -100 -50 -80 -50 {}
T {vss} -75 -56 0 0 0.2 0.2 {}
L 4 80 -70 100 -70 {}
T {vc} 75 -76 0 1 0.2 0.2 {}
L 4 -100 -30 -80 -30 {}
T {vpre_lo} -75 -36 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
T {vpre_mid} -75 -16 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
T {vpre_hi} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
T {pre_lo} -75 24 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
T {pre_mid} -75 44 0 0 0.2 0.2 {}
L 4 -100 70 -80 70 {}
T {pre_hi} -75 64 0 0 0.2 0.2 {}
T {@symname} 0 -110 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 95 0 0 0.2 0.2 {hcenter=true}
