* The kit has no inductor model, so the coil is kept outside the drawn cell.
* k is floored at 1e-6 because ngspice rejects a coupling of exactly zero, and
* that value leaves the windings independent for the secondary's own test.
.subckt xfmr p n sp sn vss k=0.6

* PRIMARY, 0.69 nH
* Q at 6.4 GHz is 11.7 alone and 10.4 coupled (k = 0.6, secondary open)
L1 p1 n1 0.69n
R1 p p1 1.1
R2 n1 n 1.1
C1 p x1 25f
R3 x1 vss 400
C2 n x2 25f
R4 x2 vss 400

* SECONDARY, 4.0 nH
* Q at 6.4 GHz is 10.4 alone and 10.2 coupled (k = 0.6, primary open)
L2 sp1 sn1 4.0n
R5 sp sp1 5.0
R6 sn1 sn 5.0
C3 sp x3 20f
R7 x3 vss 1500
C4 sn x4 20f
R8 x4 vss 1500

K1 L1 L2 {max(k, 1e-6)}
.ends xfmr
