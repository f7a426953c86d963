# Behavioural loop for development

The closed loop in `benches/dev/loop_behavioural.sp` is built from behavioural views of the six
loop blocks, so that transistor blocks can be put in one at a time and the loop checked after
each. No signed-off bench uses these views. Each view has the ports of its cell and the cell's
name with `_bhv` appended, and is made of B-sources, switches and real R and C.

| view | behaviour | parameters (default) |
|---|---|---|
| refbuf_bhv | tanh buffer with an RC output, about 20 ps of delay | rc (20 ps) |
| pfd_bhv | tristate PFD of master-slave flops, reset through a matched line; ph_err is set for a cycle when one pulse runs alone for more than err_width, sampled on the falling ref edge | tau (5 ps), reset_delay (290 ps), err_width (200 ps) |
| cp_bhv | trim code × lsb, DN to the source and UP to the sink, current lost within about 0.1 V of either rail; ib, upb and dnb are loads only | lsb (6.25 µA), mismatch (0, a fraction added to the source) |
| lpf_bhv | R1 in series with C1, C2 shunt, a 1 kΩ switch from vc to each preset | r1 (12 kΩ), c1 (13 pF), c2 (0.6 pF) |
| vco_bhv | differential cosine at f0·(1 − step·(code − code0)) + kvco·(vc − v0) behind rout | f0 (6.272 GHz), kvco (−510 MHz/V), v0 (0.575 V), step (0.018), code0 (3), amp (0.3 V a side), rout (100 Ω) |
| fbdiv_bhv | ÷32 of the tank crossings, retimed on the input, CMOS output through 1 kΩ | tau (4 ps) |

The bias pins (ib, ibc, ibt) end in 10 kΩ to vss, so a 50 µA source sits at 0.5 V as it would on
a diode-connected NMOS. Digital pins switch at vdd/2.

## Running it

The deck includes the views by paths relative to itself and writes its waveform into the folder
it is run from:

```
mkdir -p build/dev/loop && cd build/dev/loop
PDK=ihp-sg13g2 ngspice -b ../../../benches/dev/loop_behavioural.sp
```

It uses no kit models and no build/xschem netlist, so it needs neither `make netlist` nor a
.spiceinit, and PDK_ROOT plays no part. It prints the moved position of the first ref edge and,
from `rusage`, the loop run's time and number of time points. Every other figure below comes from
`loop_behavioural.txt`, read with benches/measure.py as described next. No script for that step
is kept. The whole run takes about 4 minutes on one thread, and it was not rerun on commit 4b67ce4.

It runs in two parts. A 40 ns run with the loop open finds the first fb edge after 20 ns and the
delay from ref_in to the ref pin. The reference is then moved with `alterparam` so that its edge
leads that fb edge by phase_error (200 ps) at the PFD pins, loop_en rises 1 ns before it, and the
1.5 µs loop run follows. vc starts at the lock point (v_lock, 0.575 V) through `.ic`. The deck
writes `loop_behavioural.txt` with `v(ref) v(fb) v(vc)`, from which `crossings` gives the edges
and vc is sampled 1 ns before each ref edge for `lock_criterion`.

## Results

Run at 1.2 V with the defaults above, bank code 3 and trim code 21 (131.25 µA). The lock time is
taken from the first ref edge after the loop closes to the end of the first 30-cycle window
after which every window passes `lock_criterion`.

| figure | value |
|---|---|
| phase error at loop closure | 199.9 ps (fb late) |
| largest overshoot | −33.5 ps |
| settled within 4 ps (2 %) | 0.433 µs |
| lock criterion holds from | 0.464 µs |
| locked at 1.5 µs | yes |
| mean offset, spread, vc drift over the last 30 cycles | 0.25 ps, 0.02 ps, 0.3 µV |
| time points | 505,641 |
| ngspice CPU, loop run (alignment run, parse) | 248 s (254 s in all) |

## Swapping in transistor blocks

Node names at the top level are plain (ref_in, ref, fb, up, upb, dn, dnb, vc, p, n, fbclk), so a
transistor cell replaces its view by changing the subckt name on its instance line and adding the
kit's corner libraries and `build/xschem` netlist. Note the following when doing so:

- The alignment run measures the delays again, so the 200 ps error still holds with slower
  buffers or dividers. It needs an fb edge after 20 ns; a transistor oscillator that starts more
  slowly needs `t_align` and the 20 ns in the `meas` line raised.
- fbdiv_bhv needs at least about 0.3 V of peak differential input from a transistor tank.
- The `.ic` on vc is the only initial condition. The transistor lpf has its own internal node
  between R1 and C1, which starts at vc through the operating point.
