# Behavioural PFD: flops stuck between levels after reset

The first behavioural PFD delayed the AND of UP and DN through an RC and took the reset from a
tanh threshold on the RC node. With an input skew of 100 ps the flops never cleared. The reset
rose only to about 0.02 before the slave latches, which are transparent while their clock is
high, followed their partly discharged masters down. The AND fell, the RC node never reached its
threshold, and UP and DN sat at 0.37 of the swing with both pump currents half on. ph_err was
also set for every skew. The latch nodes hold only 0.5 fF, so a gate that is 0.1 % open still
moves them by about 1 V/ns.

We fixed it in two ways:

- Every closed latch regenerates towards its nearer level, so a weak partial reset cannot pull it
  into the middle.
- The AND goes through a matched lossless line of reset_delay (290 ps), so the reset is either
  fully off or fully on and stays on for reset_delay after the flops clear.

With these changes the UP and DN overlap is 291 ps, the charge for a 300 ps ref lead is
-39.3 fC (131.25 µA × 300 ps is 39.4 fC, sunk from vc), and ph_err is set when fb lags by 300 ps
or leads by 250 ps, and not when it lags by 100 ps or leads by 50 ps.

Figures from hand runs of the behavioural PFD in spice/behavioural/pfd.spice, a development view.
