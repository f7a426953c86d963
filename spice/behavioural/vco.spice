.subckt vco_bhv vdd vss p n vc ibc ibt bank2 bank1 bank0 en
+ f0=6.272g kvco=-510meg v0=0.575 step=0.018 code0=3 amp=0.3 rout=100
ribc ibc vss 10k
ribt ibt vss 10k

* FREQUENCY
* A larger bank code adds capacitance, so it lowers f by one step a code.
bcode code vss v = 4 * u(v(bank2,vss) - 0.5 * v(vdd,vss)) + 2 * u(v(bank1,vss) - 0.5 * v(vdd,vss))
+ + u(v(bank0,vss) - 0.5 * v(vdd,vss))
bon on vss v = 0.5 * (1 + tanh((v(en,vss) - 0.5 * v(vdd,vss)) / 0.03))

* PHASE
* The phase node holds cycles gained on f0*time only, so it stays small and keeps its precision
* over a long run. It is held at zero in the operating point by u(time).
bphase vss phase i = 1e-12 * u(time) * (-f0 * step * (v(code,vss) - code0) + kvco * (v(vc,vss) - v0))
cphase phase vss 1p
rphase phase vss 1e12

* TANK OUTPUT
bp tank_p vss v = 0.5 * v(vdd,vss) + amp * v(on,vss) * cos(6.283185307179586 * (f0 * time + v(phase,vss)))
bn tank_n vss v = 0.5 * v(vdd,vss) - amp * v(on,vss) * cos(6.283185307179586 * (f0 * time + v(phase,vss)))
rp tank_p p {rout}
rn tank_n n {rout}
.ends vco_bhv
