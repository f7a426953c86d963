# cml2cmos: too slow at ss, 1.14 V and 125 °C

Three versions of cml2cmos failed at the slow corner with a 7.2 GHz input, where the converter has
to run at 3.6 GHz.

- AC-coupled inverters held at their trip point by feedback resistors, with a weak cross-coupled
  pair between the two sides. With a 2 Vppd input the pair latched the second stage into one state,
  and the clock into the first TSPC stopped. Without the pair each inverter stage had a gain of about
  1 at 3.6 GHz, because at ss and 125 °C the trip point (0.57 V) is barely above threshold.
- An NMOS pair at the CML common mode with a PMOS mirror load and a tail whose gate was tied to vdd.
  The tail sat in triode at 0.07 V, so the pair worked as two common-source devices and did not
  steer.
- The same pair with a mirrored tail, its mirror output driving an inverter directly. The mirror
  output was not centred on the inverter's trip point at ss, the clock reached only 0.86 V and the
  first TSPC stage missed edges.

The converter that works has the pair with a tail mirrored from a local rppd reference, the mirror
load, an AC-coupled inverter held at its own trip point (so that it centres the edges at every
corner), and a 3 µm/6 µm driver. At ss with 0.8 Vppd at 7.2 GHz the clock into the first TSPC stage
now swings from 0 to 1.1 V.
