# vco_bands past its time-out in the CI run of 94e60de

The clean-clone CI run of 94e60de ended SIGNOFF FAIL for signoff/enklo.toml. vco_bands at slow had
not finished after the bench's default 30 minutes, so the three band rows had no value at slow.
Every other row had its figure.

## Cause

vco_bands now runs every code's two window ends as settled points, and at slow the points near
vc_max need the 22 ns run. Alone on the machine the bench took 890 s of CPU at slow in the CI run of
2b7d293. In the run of 94e60de a second sign-off run (the release run, since stopped) shared the 8
cores for its first part, and the load stayed near 30 processes.

## Fix

The bench gets `minutes = 60` in signoff/enklo.toml (commit 5efc744), as loop_tran and loop_model
have their own. No limit or figure changes. CI has not yet run on that commit, and the release run
waits for a machine of its own.
