.subckt lpf_bhv vdd vss vc vpre_lo vpre_mid vpre_hi pre_lo pre_mid pre_hi r1=12k c1=13p c2=0.6p
r1 vc zero {r1}
c1 zero vss {c1}
c2 vc vss {c2}

* PRESET SWITCHES
slo vc vpre_lo pre_lo vss lpf_preset
smid vc vpre_mid pre_mid vss lpf_preset
shi vc vpre_hi pre_hi vss lpf_preset
.model lpf_preset sw vt=0.6 vh=0.05 ron=1k roff=1e12
.ends lpf_bhv
