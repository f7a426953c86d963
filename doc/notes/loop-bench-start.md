# Closed-loop bench started from a wrong state

## What we saw

- With `uic`, the settling run started every node at 0 V except vc and C1. The preset switches of
  the filter saw their gates at 0 V, so the PMOS switch to vpre_lo (also still at 0 V) pulled vc
  from 0.72 V to 0.09 V in the first nanoseconds, and the loop spent 0.5 µs slewing back.
- In the first transistor run the feedback edge came 70 ps early instead of 50 ps late. The
  reference source was placed against the feedback edge at the PFD pin, but its own path through
  the 50 Ohm source and refbuf adds about 120 ps before that pin.
- The same run then read a wrong sign of correction in the last cycles. vc sampled 1 ns before the
  reference edge still carries part of the previous pulse's dip through R1 (the R1 C2 time constant
  is about 7 ns), so it rose while the pump was still sinking net charge.
- The operating point of the whole PLL failed once the output dividers were disabled: gate nodes
  with no DC path made gmin and source stepping fail.
- The oscillator's frequency drifted by 0.3 % over its first 20 ns while its bias settled, so a
  lock point measured early left the transistor run 0.26 % off frequency.

## Fix

- The settling run solves the operating point with `.ic` on vc and C1 and no `uic`.
- The open-loop run measures the reference path's delay at the PFD pin and takes it off the
  reference source's delay.
- The sign of the correction is read on C1 (xlpf.vz), which only integrates the pump's net charge.
- The transistor decks add rshunt = 10 GOhm.
- loop_tran measures the oscillator after 20 ns and closes the loop at 24 ns.

Figures from `signoff sim signoff/enklo.toml loop_tran --corner tt` on the schematics, during
development.
