.subckt refbuf_bhv vdd vss in out rc=20p
cin in vss 5f
bdrive drive vss v = v(vdd,vss) * 0.5 * (1 + tanh((v(in,vss) - 0.5 * v(vdd,vss)) / 0.15))
rout drive out 1k
cout out vss {rc / 1k}
.ends refbuf_bhv
