v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -130 60 130 {}
B 5 -82.5 -112.5 -77.5 -107.5 {name=vdd dir=inout}
L 4 -80 -110 -60 -110 {}
T {vdd} -55 -116 0 0 0.2 0.2 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=vss dir=inout}
L 4 -80 -90 -60 -90 {}
T {vss} -55 -96 0 0 0.2 0.2 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=in1p dir=in}
L 4 -80 -70 -60 -70 {}
T {in1p} -55 -76 0 0 0.2 0.2 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=in1n dir=in}
L 4 -80 -50 -60 -50 {}
T {in1n} -55 -56 0 0 0.2 0.2 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=in2p dir=in}
L 4 -80 -30 -60 -30 {}
T {in2p} -55 -36 0 0 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=in2n dir=in}
L 4 -80 -10 -60 -10 {}
T {in2n} -55 -16 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=in4p dir=in}
L 4 -80 10 -60 10 {}
T {in4p} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=in4n dir=in}
L 4 -80 30 -60 30 {}
T {in4n} -55 24 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=en1 dir=in}
L 4 -80 50 -60 50 {}
T {en1} -55 44 0 0 0.2 0.2 {}
B 5 -82.5 67.5 -77.5 72.5 {name=en2 dir=in}
L 4 -80 70 -60 70 {}
T {en2} -55 64 0 0 0.2 0.2 {}
B 5 -82.5 87.5 -77.5 92.5 {name=en4 dir=in}
L 4 -80 90 -60 90 {}
T {en4} -55 84 0 0 0.2 0.2 {}
B 5 77.5 -112.5 82.5 -107.5 {name=outp dir=out}
L 4 60 -110 80 -110 {}
T {outp} 55 -116 0 1 0.2 0.2 {}
B 5 77.5 -92.5 82.5 -87.5 {name=outn dir=out}
L 4 60 -90 80 -90 {}
T {outn} 55 -96 0 1 0.2 0.2 {}
B 5 -82.5 107.5 -77.5 112.5 {name=ib dir=in}
L 4 -80 110 -60 110 {}
T {ib} -55 104 0 0 0.2 0.2 {}
T {@symname} 0 -150 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 135 0 0 0.2 0.2 {hcenter=true}
