* ENKLO output path, tank to PHY clock spine

.subckt outpath vdd vss inp inn en1 en2 en4 div2_en div4_en outp outn ib_cmlbuf
+ ib_odiv2 ib_odiv4 ib_mux ib_outbuf

* WIRE FROM THE TANK, ESTIMATED
xwrp inp wp Rparasitic R=3
xwrn inn wn Rparasitic R=3
xwcp wp vss cparasitic C=20f
xwcn wn vss cparasitic C=20f

* TANK BUFFER
xcmlbuf vdd vss wp wn c1p c1n ib_cmlbuf cmlbuf

* OUTPUT DIVIDERS
xdiv2 vdd vss c1p c1n c2p c2n ib_odiv2 div2_en div_cml2
xdiv4 vdd vss c2p c2n c4p c4n ib_odiv4 div4_en div_cml2

* SELECT AND SPINE DRIVER
xoutmux vdd vss c1p c1n c2p c2n c4p c4n en1 en2 en4 mp mn ib_mux outmux
xoutbuf vdd vss mp mn outp outn ib_outbuf outbuf
.ends outpath
