.subckt fbdiv_bhv vdd vss inp inn out ib en tau=4p
rib ib vss 10k
cinp inp vss 10f
cinn inn vss 10f

* INPUT CLOCK PHASES
* Master and slave gates open at +0.15 V and -0.15 V of the input so that they never overlap.
* Their edges span a few 3 ps time steps on a 0.6 Vppd input, which keeps the output edge free
* of time-step quantisation. Below about 0.3 V of peak differential input the divider stops.
bmaster_phase master vss v = 0.5 * (1 + tanh((v(inp,inn) - 0.15) / 0.1))
bslave_phase slave vss v = 0.5 * (1 - tanh((v(inp,inn) + 0.15) / 0.1))

* DIVIDER CHAIN
x1 master slave q1 vss fbdiv_toggle tau={tau}
bm2 m2 vss v = 0.5 * (1 + tanh((v(q1,vss) - 0.6) / 0.04))
bs2 s2 vss v = 0.5 * (1 - tanh((v(q1,vss) - 0.4) / 0.04))
x2 m2 s2 q2 vss fbdiv_toggle tau={tau}
bm3 m3 vss v = 0.5 * (1 + tanh((v(q2,vss) - 0.6) / 0.04))
bs3 s3 vss v = 0.5 * (1 - tanh((v(q2,vss) - 0.4) / 0.04))
x3 m3 s3 q3 vss fbdiv_toggle tau={tau}
bm4 m4 vss v = 0.5 * (1 + tanh((v(q3,vss) - 0.6) / 0.04))
bs4 s4 vss v = 0.5 * (1 - tanh((v(q3,vss) - 0.4) / 0.04))
x4 m4 s4 q4 vss fbdiv_toggle tau={tau}
bm5 m5 vss v = 0.5 * (1 + tanh((v(q4,vss) - 0.6) / 0.04))
bs5 s5 vss v = 0.5 * (1 - tanh((v(q4,vss) - 0.4) / 0.04))
x5 m5 s5 q5 vss fbdiv_toggle tau={tau}

* RETIMING
* The chain ripples through sharp gates, so its edges land on the time grid. q5 is sampled
* again on the input clock and the output follows that slave linearly, so the output edge keeps
* the timing of the input crossing.
bretime_master vss rm i = 1e-4 * v(master,vss) * (0.5 * (1 + tanh((v(q5,vss) - 0.5) / 0.05)) - v(rm,vss))
crm rm vss {tau * 1e-4}
rrm rm vss 10g
bretime_slave vss rs i = 1e-4 * v(slave,vss) * (v(rm,vss) - v(rs,vss))
crs rs vss 1f
rrs rs vss 10g

* CMOS OUTPUT
bon on vss v = 0.5 * (1 + tanh((v(en,vss) - 0.5 * v(vdd,vss)) / 0.03))
bdrive drive vss v = v(vdd,vss) * v(on,vss) * v(rs,vss)
rout drive out 1k
cout out vss 20f
.ends fbdiv_bhv

* Master-slave toggle with separate master and slave gates of 0 to 1 V. The 10 GOhm resistors
* define the operating point while both latches are closed.
.subckt fbdiv_toggle master slave q vss tau=4p
bmaster vss m i = 1e-4 * v(master,vss) * (0.5 * (1 + tanh((0.5 - v(q,vss)) / 0.05)) - v(m,vss))
cm m vss {tau * 1e-4}
rm m vss 10g
bslave vss q i = 1e-4 * v(slave,vss) * (v(m,vss) - v(q,vss))
cq q vss {tau * 1e-4}
rq q vss 10g
.ends fbdiv_toggle
