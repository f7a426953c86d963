# Loop model fit at ff_hot stops on code 4

`signoff sim signoff/drift.toml drift_fit --corner ff_hot` (ff, 1.26 V, 125 °C, best-case
passives) at commit 35b76ac ran the filter, pump and PFD overlap and seven of the eight stepped
tuning runs. The run of code 4 stopped at its first transient step: "Timestep too small; time =
3e-14, timestep = 3.75e-24: trouble with node bank2". With no tuning table for code 4 the fit is not
made, so SR-1 was not run for fast devices.

- Cause: not found yet. Every code's run starts from nodesets taken from one operating point of
  code 3, but the same deck run by hand without them (with signoff's .spiceinit) failed at the same
  step and node, so the nodesets are not the cause. bank2 drives the bank's largest switch
  (48 um, 24 fingers) through the deck's 1 kOhm.
- Fix, not yet made: find why the first step fails at this corner (for example with a smaller first
  step or a ramped bank drive in a copy of the deck), then repeat the fit at ff_hot and run
  `make drift_process` for the fast pair.

## On the extracted core

`make drift_process` on 7fde9cd with the extracted vco_core in corners/drift.toml fitted ff_hot
with all eight codes, and code 4 ran through. The cause of the earlier stop was not looked into,
since the deck it stopped in is no longer the one that runs. The fast pair's results are in the
drift record.
