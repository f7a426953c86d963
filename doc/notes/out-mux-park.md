# outmux: the park path stole current from the selected input

The first outmux had one tail, three select transistors and a park transistor whose gate sat at a
fixed level between the high and low select levels. The selected path stacks the input pair on the
select transistor, so the tail node sits at only 0.2 V. The park gate was then about 0.6 V above the
tail node and took a share of the current whenever an input was selected, which offset the output and
cost duty cycle.

The park path is now a stack of three transistors driven by the complementary outputs of the three
retiming latches. It conducts only when every enable is low, and it pulls outp low, which is the
level that a clock leaves in its low phase. A gate at the CML low level (about 0.6 V) is still
0.4 V above the tail node and leaks a little, so the slave latches of en2 and en4 run a 1 V swing.
The leak of the off /1 select transistor still puts a 6.4 GHz ripple of about 50 mVpp on the
parked spine and costs the /2 mode some duty cycle. A diode at the bottom of the stack stopped
that leak but made the park path too weak to hold the output against the running /1 clock, and
was removed.
