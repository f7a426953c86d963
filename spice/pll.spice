* ENKLO integer-N PLL, transistor level above the leaf cells

.include vco.spice
.include fbdiv.spice
.include outpath.spice

.subckt enklo vdd vss ref_in en bank2 bank1 bank0 trim5 trim4 trim3 trim2 trim1 trim0
+ loop_en pre_lo pre_mid pre_hi en1 en2 en4 div2_en div4_en clk_out_p clk_out_n fb_clk ph_err

* BIAS
xbias vdd vss en ibc ibt ib_cp ib_fbdiv ib_cmlbuf ib_mux ib_outbuf ib_odiv2 ib_odiv4
+ vpre_lo vpre_mid vpre_hi bias

* PHASE DETECTOR AND PUMP
xrefbuf vdd vss ref_in ref refbuf
xfbbuf vdd vss fb_clk fb refbuf
xpfd vdd vss ref fb up upb dn dnb ph_err loop_en pfd
xcp vdd vss up upb dn dnb vc ib_cp trim5 trim4 trim3 trim2 trim1 trim0 en cp
xlpf vdd vss vc vpre_lo vpre_mid vpre_hi pre_lo pre_mid pre_hi lpf

* OSCILLATOR AND DIVIDERS
xvco vdd vss p n vc ibc ibt bank2 bank1 bank0 en vco
xfbdiv vdd vss p n fb_clk ib_fbdiv en fbdiv
xout vdd vss p n en1 en2 en4 div2_en div4_en clk_out_p clk_out_n
+ ib_cmlbuf ib_odiv2 ib_odiv4 ib_mux ib_outbuf outpath
.ends enklo
