# Behavioural divider: fb edges locked to the time grid

The first behavioural ÷32 was a chain of five master-slave toggles built from B-sources, each
latch gated by a tanh of its clock about 0.02 V wide. In the closed loop the fb edge offset at
the PFD pins moved in steps of exactly 3 ps (-0.6 ps, then -3.6 ps) and never settled between
them. The gates switch within a fraction of a picosecond, so at the 3 ps maximum step every
latch saw its gate jump at the next time point, and the edge was rounded up to the grid. The
residual spread of 2.7 ps was more than half of the 5 ps lock window.

We fixed it in two ways:

- The first stage is clocked by two non-overlapping gates that open at +0.15 V and -0.15 V of
  the input, each about 0.2 V wide, so every gate edge spans a few time steps on a 0.6 Vppd tank
  signal.
- The chain output is sampled again by a latch on those same input gates, and the output stage
  follows that latch linearly with no threshold. The fb edge then keeps the timing of the tank
  crossing, and the ripple through the chain may land on the grid without harm.

The reference buffer threshold was widened from 0.03 V to 0.15 V for the same reason. After the
fix the offset moves smoothly, and the locked spread is well under 1 ps. The divider now needs at
least about 0.3 V of peak differential input.

Figures from hand runs of benches/dev/loop_behavioural.sp, whose blocks are all behavioural
development views. The note "Behavioural loop for development", section Running it, says how to
run the deck.
