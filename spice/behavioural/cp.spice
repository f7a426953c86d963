.subckt cp_bhv vdd vss up upb dn dnb vc ib trim5 trim4 trim3 trim2 trim1 trim0 en
+ lsb=6.25u mismatch=0
rib ib vss 10k
cup up vss 5f
cupb upb vss 5f
cdn dn vss 5f
cdnb dnb vss 5f

* TRIM CODE
bcode code vss v = 32 * u(v(trim5,vss) - 0.5 * v(vdd,vss)) + 16 * u(v(trim4,vss) - 0.5 * v(vdd,vss))
+ + 8 * u(v(trim3,vss) - 0.5 * v(vdd,vss)) + 4 * u(v(trim2,vss) - 0.5 * v(vdd,vss))
+ + 2 * u(v(trim1,vss) - 0.5 * v(vdd,vss)) + u(v(trim0,vss) - 0.5 * v(vdd,vss))

* SWITCHED CURRENTS
* UP drives the sink and DN the source, because the oscillator gain is negative. Each side loses
* its current within about 0.1 V of its rail, like a saturating mirror.
bon on vss v = 0.5 * (1 + tanh((v(en,vss) - 0.5 * v(vdd,vss)) / 0.03))
bsink sink vss v = 0.5 * (1 + tanh((v(up,vss) - 0.5 * v(vdd,vss)) / 0.03))
bsource source vss v = 0.5 * (1 + tanh((v(dn,vss) - 0.5 * v(vdd,vss)) / 0.03))
bpump vss vc i = lsb * v(code,vss) * v(on,vss) * (
+ (1 + mismatch) * v(source,vss) * (1 - exp(-max(v(vdd,vc), 0) / 0.08))
+ - v(sink,vss) * (1 - exp(-max(v(vc,vss), 0) / 0.08)))
.ends cp_bhv
