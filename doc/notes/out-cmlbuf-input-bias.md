# cmlbuf: a DC-coupled n pair starved on the tank common mode

The first cut of cmlbuf took the tank (p, n) straight onto an NMOS pair. The complementary core holds
the tank near vdd/2, so with a 1 Vppd tank the 2 mA tail drain sat at 30 mV. The tail was deep in
triode and the buffer gave 0.14 V a side at 6.4 GHz.

We now couple the tank through 8 um x 8 um cap_cmim capacitors and bias the gates at 0.75 vdd from an
rppd divider through 20 kOhm on each side. The first-stage tail drain now sits at 0.27 V at typical
and 0.21 V at the slow corner. The coupling loses about 12 % of the tank swing. The tank sees about
22 fF a side at 6.4 GHz (AC analysis at typical, 8 fF of wire included).

Figures from development runs of out_modes on the schematic of the first cmlbuf, at tt unless a
corner is named.
