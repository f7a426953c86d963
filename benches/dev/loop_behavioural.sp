* ENKLO closed loop of behavioural views

.param vdd=1.2 fref=196meg v_lock=0.575 phase_error=200p
.param t_first=10n t_close=1
.csparam t_first={t_first} phase_error={phase_error} t_align=40n t_stop=1.5u step=3p

.include ../../spice/behavioural/refbuf.spice
.include ../../spice/behavioural/pfd.spice
.include ../../spice/behavioural/cp.spice
.include ../../spice/behavioural/lpf.spice
.include ../../spice/behavioural/vco.spice
.include ../../spice/behavioural/fbdiv.spice

* SUPPLY AND BIAS
vvdd vdd 0 {vdd}
vvss vss 0 0
iibc vdd ibc 50u
iibt vdd ibt 50u
iib_cp vdd ib_cp 50u
iib_fbdiv vdd ib_fbdiv 50u
vpre_lo vpre_lo 0 0.35
vpre_mid vpre_mid 0 {v_lock}
vpre_hi vpre_hi 0 0.80

* CONTROLS
* Bank code 3 and trim code 21 (131 uA), presets released, loop enabled 1 ns before the first
* counted ref edge so that the PFD starts from reset.
ven en_s 0 {vdd}
ren en_s en 1k
vbank2 bank2 0 0
vbank1 bank1 0 {vdd}
vbank0 bank0 0 {vdd}
vtrim5 trim5 0 0
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 {vdd}
vtrim1 trim1 0 0
vtrim0 trim0 0 {vdd}
vpre pre_off 0 0
rpre_lo pre_off pre_lo 1k
rpre_mid pre_off pre_mid 1k
rpre_hi pre_off pre_hi 1k
vloop_en loop_en_s 0 pwl(0 0 {t_close} 0 {t_close + 100p} {vdd})
rloop_en loop_en_s loop_en 1k

* REFERENCE
vref ref_s 0 pulse(0 {vdd} {t_first} 30p 30p {0.5 / fref - 30p} {1 / fref})
rref ref_s ref_in 50

* LOOP
xrefbuf vdd vss ref_in ref refbuf_bhv
xfbbuf vdd vss fbclk fb refbuf_bhv
xpfd vdd vss ref fb up upb dn dnb ph_err loop_en pfd_bhv
xcp vdd vss up upb dn dnb vc ib_cp trim5 trim4 trim3 trim2 trim1 trim0 loop_en cp_bhv
xlpf vdd vss vc vpre_lo vpre_mid vpre_hi pre_lo pre_mid pre_hi lpf_bhv
xvco vdd vss p n vc ibc ibt bank2 bank1 bank0 en vco_bhv
xfbdiv vdd vss p n fbclk ib_fbdiv en fbdiv_bhv

.ic v(vc)={v_lock}
.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save ref fb vc

* ALIGNMENT RUN
* The loop stays open. The first ref edge is then moved so that it leads the first fb edge after
* 20 ns by phase_error at the PFD pins, whatever the delays of the blocks in the deck.
tran $&step $&t_align 0 $&step
let ref_edge = 0
let fb_edge = 0
meas tran ref_edge when v(ref)=0.6 rise=1
meas tran fb_edge when v(fb)=0.6 rise=1 td=20n
if ref_edge < 1e-12
  echo "alignment failed: no ref edge"
  quit 1
end
if fb_edge < 20e-9
  echo "alignment failed: no fb edge after 20 ns"
  quit 1
end
let first = $&t_first + fb_edge - $&phase_error - ref_edge
let close = first - 1e-9
echo "first ref edge moved to $&first s"
alterparam t_first = $&first
alterparam t_close = $&close
reset

* LOOP RUN
tran $&step $&t_stop 0 $&step
wrdata loop_behavioural.txt v(ref) v(fb) v(vc)
rusage trantime tranpoints
quit 0
.endc
.end
