v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 300 {}
T {@symname} -60 -40 0 0 0.25 0.25 {}
T {@name} -60 305 0 0 0.2 0.2 {}
L 4 120 0 100 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=vdd dir=inout}
T {vdd} 95 -6 0 1 0.15 0.15 {}
L 4 120 20 100 20 {}
B 5 117.5 17.5 122.5 22.5 {name=vss dir=inout}
T {vss} 95 14 0 1 0.15 0.15 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=en dir=in}
T {en} -95 -6 0 0 0.15 0.15 {}
L 4 120 40 100 40 {}
B 5 117.5 37.5 122.5 42.5 {name=ibc dir=out}
T {ibc} 95 34 0 1 0.15 0.15 {}
L 4 120 60 100 60 {}
B 5 117.5 57.5 122.5 62.5 {name=ibt dir=out}
T {ibt} 95 54 0 1 0.15 0.15 {}
L 4 120 80 100 80 {}
B 5 117.5 77.5 122.5 82.5 {name=ib_cp dir=out}
T {ib_cp} 95 74 0 1 0.15 0.15 {}
L 4 120 100 100 100 {}
B 5 117.5 97.5 122.5 102.5 {name=ib_fbdiv dir=out}
T {ib_fbdiv} 95 94 0 1 0.15 0.15 {}
L 4 120 120 100 120 {}
B 5 117.5 117.5 122.5 122.5 {name=ib_cmlbuf dir=out}
T {ib_cmlbuf} 95 114 0 1 0.15 0.15 {}
L 4 120 140 100 140 {}
B 5 117.5 137.5 122.5 142.5 {name=ib_mux dir=out}
T {ib_mux} 95 134 0 1 0.15 0.15 {}
L 4 120 160 100 160 {}
B 5 117.5 157.5 122.5 162.5 {name=ib_outbuf dir=out}
T {ib_outbuf} 95 154 0 1 0.15 0.15 {}
L 4 120 180 100 180 {}
B 5 117.5 177.5 122.5 182.5 {name=ib_odiv2 dir=out}
T {ib_odiv2} 95 174 0 1 0.15 0.15 {}
L 4 120 200 100 200 {}
B 5 117.5 197.5 122.5 202.5 {name=ib_odiv4 dir=out}
T {ib_odiv4} 95 194 0 1 0.15 0.15 {}
L 4 120 220 100 220 {}
B 5 117.5 217.5 122.5 222.5 {name=vpre_lo dir=out}
T {vpre_lo} 95 214 0 1 0.15 0.15 {}
L 4 120 240 100 240 {}
B 5 117.5 237.5 122.5 242.5 {name=vpre_mid dir=out}
T {vpre_mid} 95 234 0 1 0.15 0.15 {}
L 4 120 260 100 260 {}
B 5 117.5 257.5 122.5 262.5 {name=vpre_hi dir=out}
T {vpre_hi} 95 254 0 1 0.15 0.15 {}
