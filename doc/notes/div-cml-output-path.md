# div_cml2: the second output divider raced through at ss

div_cml2 also divides 3.2 GHz to 1.6 GHz in the output path, clocked by a first div_cml2. With equal
data and cross pairs (6 µm each) the second divider ran at about 2 GHz instead of 1.6 GHz at ss,
1.14 V and 125 °C when the first divider was driven with 0.8 Vppd at 6.4 GHz. Its clock (about
0.85 Vppd from the first divider) has slow edges at 3.2 GHz, and with the tail-less clocking both
latches conduct during each edge, so the ring of two latches ran on its own. Raising the input to
1.0 Vppd hid the failure, so the margin was small.

Widening the cross pairs to 7 µm makes the hold pair win while both clock transistors conduct. The
cascade then divides at every corner from 0.6 to 2 Vppd at 6.144 and 6.4 GHz, with the first
divider driven through 50 Ω. Going to 8 µm broke the
feedback divider at ss with 0.6 Vppd at 7.2 GHz, so 7 µm is the compromise.

Note that the first nanoseconds of a run include the AC coupling settling (about 1 ns). A frequency
measured from the first edges of a run read 1.9 GHz for a cascade that was in fact dividing
correctly. Every frequency here is measured after 4 ns or more.
