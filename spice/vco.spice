.subckt vco vdd vss p n vc ibc ibt bank2 bank1 bank0 en k=0.6
xcore vdd vss p n sp sn vc ibc ibt bank2 bank1 bank0 en vco_core
xcoil p n sp sn vss xfmr k={k}
.ends vco
