.subckt pfd_bhv vdd vss ref fb up upb dn dnb ph_err en tau=5p reset_delay=290p err_width=200p
cref ref vss 5f
cfb fb vss 5f

* LOGIC LEVELS
* Internal nodes are logic levels of 0 to 1 V above vss.
bref clock_ref vss v = 0.5 * (1 + tanh((v(ref,vss) - 0.5 * v(vdd,vss)) / 0.1))
bfb clock_fb vss v = 0.5 * (1 + tanh((v(fb,vss) - 0.5 * v(vdd,vss)) / 0.1))
bon on vss v = 0.5 * (1 + tanh((v(en,vss) - 0.5 * v(vdd,vss)) / 0.1))

* UP AND DN FLOPS
* A closed latch regenerates towards its nearer level, so that no partial reset can leave a
* flop between levels.
bmu vss mu i = 1e-4 * ((1 - v(reset,vss)) * ((1 - v(clock_ref,vss)) * (1 - v(mu,vss))
+ + v(clock_ref,vss) * (0.5 * (1 + tanh((v(mu,vss) - 0.5) / 0.1)) - v(mu,vss))) - 4 * v(reset,vss) * v(mu,vss))
bsu vss su i = 1e-4 * ((1 - v(reset,vss)) * (v(clock_ref,vss) * (v(mu,vss) - v(su,vss))
+ + (1 - v(clock_ref,vss)) * (0.5 * (1 + tanh((v(su,vss) - 0.5) / 0.1)) - v(su,vss))) - 4 * v(reset,vss) * v(su,vss))
bmd vss md i = 1e-4 * ((1 - v(reset,vss)) * ((1 - v(clock_fb,vss)) * (1 - v(md,vss))
+ + v(clock_fb,vss) * (0.5 * (1 + tanh((v(md,vss) - 0.5) / 0.1)) - v(md,vss))) - 4 * v(reset,vss) * v(md,vss))
bsd vss sd i = 1e-4 * ((1 - v(reset,vss)) * (v(clock_fb,vss) * (v(md,vss) - v(sd,vss))
+ + (1 - v(clock_fb,vss)) * (0.5 * (1 + tanh((v(sd,vss) - 0.5) / 0.1)) - v(sd,vss))) - 4 * v(reset,vss) * v(sd,vss))
cmu mu vss {tau * 1e-4}
csu su vss {tau * 1e-4}
cmd md vss {tau * 1e-4}
csd sd vss {tau * 1e-4}
rmu mu vss 10g
rsu su vss 10g
rmd md vss 10g
rsd sd vss 10g

* DELAYED RESET
* A matched line delays the AND of both flops, so the reset stays asserted for reset_delay after
* the flops clear and the UP and DN overlap is close to reset_delay.
band both_drive vss v = 2 * v(su,vss) * v(sd,vss)
rsend both_drive both 1k
tdelay both vss delayed vss z0=1k td={reset_delay}
rload delayed vss 1k
breset reset vss v = 1 - v(on,vss) * 0.5 * (1 - tanh((v(delayed,vss) - 0.5) / 0.05))

* OUTPUTS
bup up_drive vss v = v(vdd,vss) * 0.5 * (1 + tanh((v(su,vss) - 0.5) / 0.05))
bupb upb_drive vss v = v(vdd,vss) * 0.5 * (1 - tanh((v(su,vss) - 0.5) / 0.05))
bdn dn_drive vss v = v(vdd,vss) * 0.5 * (1 + tanh((v(sd,vss) - 0.5) / 0.05))
bdnb dnb_drive vss v = v(vdd,vss) * 0.5 * (1 - tanh((v(sd,vss) - 0.5) / 0.05))
rup up_drive up 500
rupb upb_drive upb 500
rdn dn_drive dn 500
rdnb dnb_drive dnb 500
cup up vss 20f
cupb upb vss 20f
cdn dn vss 20f
cdnb dnb vss 20f

* PHASE ERROR FLAG
* The one-sided pulse width is integrated to 1 V per err_width and sampled on the falling ref
* edge, so ph_err holds for the next cycle. The integrator is cleared while ref is low and
* neither pulse is alone.
bxor alone vss v = v(su,vss) + v(sd,vss) - 2 * v(su,vss) * v(sd,vss)
bwidth vss width i = 1e-15 * (v(alone,vss) / err_width - (1 - v(alone,vss)) * (1 - v(clock_ref,vss)) * v(width,vss) / 0.3n)
cwidth width vss 1f
rwidth width vss 10g
bme vss me i = 1e-4 * (v(clock_ref,vss) * (0.5 * (1 + tanh((v(width,vss) - 1) / 0.05)) - v(me,vss))
+ + (1 - v(clock_ref,vss)) * (0.5 * (1 + tanh((v(me,vss) - 0.5) / 0.1)) - v(me,vss)))
bse vss se i = 1e-4 * ((1 - v(clock_ref,vss)) * (v(me,vss) - v(se,vss))
+ + v(clock_ref,vss) * (0.5 * (1 + tanh((v(se,vss) - 0.5) / 0.1)) - v(se,vss)))
cme me vss {tau * 1e-4}
cse se vss {tau * 1e-4}
rme me vss 10g
rse se vss 10g
berr err_drive vss v = v(vdd,vss) * 0.5 * (1 + tanh((v(se,vss) - 0.5) / 0.05))
rerr err_drive ph_err 1k
cerr ph_err vss 10f
.ends pfd_bhv
