v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -150 130 -150 {}
L 4 -130 150 130 150 {}
L 4 -130 -150 -130 150 {}
L 4 130 -150 130 150 {}
B 5 -2.5 -172.5 2.5 -167.5 {name=vdd dir=inout}
L 7 0 -170 0 -150 {}
B 5 -2.5 167.5 2.5 172.5 {name=vss dir=inout}
L 7 0 150 0 170 {}
B 5 147.5 -92.5 152.5 -87.5 {name=p dir=inout}
L 7 130 -90 150 -90 {}
B 5 147.5 -52.5 152.5 -47.5 {name=n dir=inout}
L 7 130 -50 150 -50 {}
B 5 147.5 47.5 152.5 52.5 {name=sp dir=inout}
L 7 130 50 150 50 {}
B 5 147.5 87.5 152.5 92.5 {name=sn dir=inout}
L 7 130 90 150 90 {}
B 5 -152.5 -122.5 -147.5 -117.5 {name=vc dir=in}
L 7 -150 -120 -130 -120 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=ibc dir=in}
L 7 -150 -80 -130 -80 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=ibt dir=in}
L 7 -150 -40 -130 -40 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=bank2 dir=in}
L 7 -150 0 -130 0 {}
B 5 -152.5 37.5 -147.5 42.5 {name=bank1 dir=in}
L 7 -150 40 -130 40 {}
B 5 -152.5 77.5 -147.5 82.5 {name=bank0 dir=in}
L 7 -150 80 -130 80 {}
B 5 -152.5 117.5 -147.5 122.5 {name=en dir=in}
L 7 -150 120 -130 120 {}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} 0 -145 0 0 0.2 0.2 {}
T {vdd} 5 -145 0 0 0.15 0.15 {}
T {vss} 5 130 0 0 0.15 0.15 {}
T {p} 115 -95 0 0 0.15 0.15 {}
T {n} 115 -55 0 0 0.15 0.15 {}
T {sp} 110 45 0 0 0.15 0.15 {}
T {sn} 110 85 0 0 0.15 0.15 {}
T {vc} -125 -125 0 0 0.15 0.15 {}
T {ibc} -125 -85 0 0 0.15 0.15 {}
T {ibt} -125 -45 0 0 0.15 0.15 {}
T {bank2} -125 -5 0 0 0.15 0.15 {}
T {bank1} -125 35 0 0 0.15 0.15 {}
T {bank0} -125 75 0 0 0.15 0.15 {}
T {en} -125 115 0 0 0.15 0.15 {}
