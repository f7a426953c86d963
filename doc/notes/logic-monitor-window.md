# Recalibration took the monitor window's count as its first trim count

## What we saw

- In the bench case register_writes, a recalibration requested through CTRL during lock, with a
  manual bank code, locked after 6.2 µs with pump code 8 where 63 was due. Two trim windows of
  K = 160 alone take about 7 µs, so a window had been skipped.
- While locked, lockdet keeps a monitor window (K = 64) running on the shared frequency counter.
  The recalibration asked for its first trim window while that window was still open. The counter
  ignores a start while busy, so trim waited for the next done, which was the monitor window's.
  Trim then read a count near 512 as its vpre_lo count and a spread of hundreds of counts.

## Fix

- seq leaves PRESET only when the counter is idle, and goes to FAIL if the feedback clock stops
  while it waits. A monitor window ends within about 1.5 µs, inside the preset's settling time
  plus one window.
- The same case now locks with code 63 (the clamp) from TRIM = 1970 on the manual code 5.

Run: `python3 benches/logic_sim.py` on the logic branch, commits 52cb126 (failure) and 07dbe1a
(fix), RTL around the loop model with tests/cases/loop_typical.json.
