* ENKLO feedback divider, divide by 32

.subckt fbdiv vdd vss inp inn out ib en

* WIRE FROM THE TANK, ESTIMATED
xwrp inp wp Rparasitic R=3
xwrn inn wn Rparasitic R=3
xwcp wp vss cparasitic C=20f
xwcn wn vss cparasitic C=20f

* CML DIVIDE BY 2 ON THE TANK
xcml vdd vss wp wn c2p c2n ib en div_cml2

* TO RAIL-TO-RAIL
xconv vdd vss c2p c2n ck1 cml2cmos

* TSPC CHAIN, 3.2 GHZ TO 200 MHZ
xt1 vdd vss ck1 ck2 div_tspc2
xt2 vdd vss ck2 ck3 div_tspc2
xt3 vdd vss ck3 ck4 div_tspc2
xt4 vdd vss ck4 out div_tspc2

.ends fbdiv
