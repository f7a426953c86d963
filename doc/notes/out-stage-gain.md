# Output path: CML stages with gain near one

A lv NMOS at L = 0.13 um carries only about 50 uA/um at 0.7 V of gate drive. A CML stage sized for
its tail current and a 0.35 to 0.4 V swing therefore runs at a gm/Id of 5 to 8 and has a gain of
about 1.3, less at 6.4 GHz once the next stage's gates load it. In the first cut every stage lost
swing, and outbuf gave 345 mVppd into the spine at typical.

We raised the swing of every stage to about 0.5 V a side, which raises the gain to about 2, and
split cmlbuf into a small first stage (its gates are the tank load) and a second stage that drives
outmux and the first divider. The outbuf load went up to 100 Ohm. At the slow corner the /1
swing at the spine is then 413 mVppd, which leaves little margin.
