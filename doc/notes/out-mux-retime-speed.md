# outmux: a slow select drive gives runt pulses

The select must move from one path to the other inside one low phase of its clock, which is 78 ps
in /1. If the move takes longer, the current is shared over several cycles, each high pulse is
shorter than the last, and some of them are runts.

What did not work:
- Slave latches of 100 to 150 uA and 6 to 9 kOhm drove the 30 um select gates with a time constant
  of several hundred ps.
- CMOS inverters behind the slave latch, to drive the select gates rail to rail, did not switch
  cleanly, because the CML low level (0.5 to 0.6 V) sits at the inverter threshold.
- A master latch of 100 uA in the en1 path did not settle inside one 78 ps high phase, so a late
  enable edge reached the select gates at the end of a low phase.

What we kept: every slave latch drives its select and park gates directly, at 1 mA and 750 Ohm for
en1 and 0.6 mA for en2 and en4. The en1 path has a front latch (transparent while in1 is low) ahead
of a 200 uA master, so a late edge has a whole high phase to settle. The latches draw 2.8 mA, and the
output path about 12 mA against a budget of about 9.5 mA.

Still open: the select gates swing between vdd and about 0.6 V, while the tail node sits at 0.15 to
0.2 V, so a select or park transistor at the low level is not fully off. Entering a mode, the park
stack keeps part of the tail until its gate is near the bottom of the swing, and the first high
pulse comes out short. We tried delaying in1 by one CML stage (1.5 mA) ahead of its pair, so that
the select moves in the middle of the low phase. It moved the first /1 pulse at typical from 62 to
69 ps but left 44 to 48 ps at the slow corner, so it was taken out. A lower select low level, or a
tail node held higher, is the next thing to try.
