# Closed-loop bench started from a wrong state

## What we saw

- The settling run started at the answer: vc and C1 were set by `.ic` to the lock voltage, the
  fitted oscillator ran exactly at 32·fref there and the presets were never released. A wrong
  preset, a preset switch that does not open, or a pump that slips on a frequency error would all
  have passed lock_tt and lock_corners (LR-4 in the design review).
- An earlier version with `uic` started every node at 0 V except vc and C1. The preset switches
  saw their gates at 0 V, so the PMOS switch to vpre_lo (also still at 0 V) pulled vc from 0.72 V
  to 0.09 V in the first nanoseconds, and the loop spent 0.5 µs slewing back.
- In the first transistor run the feedback edge came 70 ps early instead of 50 ps late. The
  reference source was placed against the feedback edge at the PFD pin, but its own path through
  the 50 Ohm source and refbuf adds about 120 ps before that pin.
- The operating point of the whole PLL failed once the output dividers were disabled: gate nodes
  with no DC path made gmin and source stepping fail.
- The oscillator's frequency drifted by 0.3 % over its first 20 ns while its bias settled, so a
  lock point measured early left the transistor run 0.26 % off frequency.

## Fix

- The settling run now starts the way calibration hands over. The preset nearest the lock point
  (pre_lo, pre_mid or pre_hi) is asserted from time zero, so the operating point holds vc and C1
  at that preset through the filter's own switches, with no `.ic` on either node. At 1 ns the
  preset select falls and loop_en rises. The loop must then acquire frequency as well as phase,
  because the fitted oscillator runs off target at the preset.
- The behavioural divider's phase is set so that its first edge after the release arrives 175 ps
  after the reference edge at the PFD pins, with the frequency error integrated since time zero
  taken into account. The run prints the error it really sees (`settle_first_error_ps`).
- The open-loop run of the whole PLL measures the reference path's delay at the PFD pin and takes
  it off the reference source's delay.
- The transistor decks add rshunt = 10 GOhm.
- Oscillator points are read after the tank's start-up has settled, and the transistor runs close
  the loop at 24 ns.

The ten transistor cycles still start in lock at the lock code and control voltage, because the
two-run form asks for that.

## Figures

From `signoff sim signoff/enklo.toml loop_tran --corner tt --samples 0` on the schematics at
commit 1e1f09f. The settling run started from vpre_mid (0.5760 V at vc and C1) with a first
phase error of 184.1 ps at the PFD pins, crossed zero after six cycles as the oscillator ran
fast at the preset, and locked at vc = 0.6657 V. It met the lock criterion with a mean offset of
−0.91 ps, a spread of 0.043 ps and a vc drift of 0.14 mV over the last 30 cycles.
