* The kit has no inductor model, so the coil is kept outside the drawn cell.
* k is floored at 1e-6 because ngspice rejects a coupling of exactly zero, and
* that value leaves the windings independent for the secondary's own test.
.subckt xfmr p n sp sn k=0.6

* PRIMARY, 0.69 nH
L1 p1 n1 0.69n
R1 p p1 1.8
R2 n1 n 0.1
C1 p x1 25f
R3 x1 0 400
C2 n x2 25f
R4 x2 0 400

* SECONDARY, 4.0 nH
L2 sp1 sn1 4.0n
R5 sp sp1 9.6
R6 sn1 sn 0.4
C3 sp x3 20f
R7 x3 0 1500
C4 sn x4 20f
R8 x4 0 1500

K1 L1 L2 {max(k, 1e-6)}
.ends xfmr
