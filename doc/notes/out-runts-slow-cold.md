# Output runts at slow and cold

`signoff sim signoff/crossing.toml out_modes --corner slow_cold --samples 0` at commit 479aae7
(ss, 1.14 V, −40 °C, worst-case passives, on the schematics) printed runt_pulses = 19 against the
specification's 0. The swing (657.7 mVppd) and duty error (2.82 %) meet their limits, so both
output divide-by-2 stages divide at this corner, unlike at slow.

- Cause: not found yet. The same row is already missed at tt (4) and slow (79), where the retiming
  latches park the output after the bench's 1.5-period window or the second divider runs free.
  Which mode change gives the 19 pulses at slow_cold has not been read from the run.
- Fix, not yet made: the mend of output_runts at tt and slow is to be rerun here. The case stays a
  row of `signoff/crossing.toml` until then.
