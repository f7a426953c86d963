# Flow: global routing failed after timing repair

## What we saw

The first flow run stopped in global routing with GRT-0116 (routing finished with congestion)
in the incremental route that follows repair_timing. The full route before it had no overflow,
with Metal2 at 31 % and Metal3 at 26 % of their resources.

## Cause

The repair had more than 170 violating endpoints to work on, including the lock pin at -3.6 ns
(note on the lock output) and the counter's falling-edge path at -2.1 ns (multicycle paths in
the note on the logic flow). It moved and added a few hundred cells, and the incremental router
then reported congestion that the full route did not have. We did not isolate the cause further.

## Fix

None in the flow itself. With the lock output's constraint corrected and the proven multicycle
paths in the SDC, the repair has about 80 endpoints left and the incremental route has passed in
every run since (runs 2 and 3 and the sign-off run).
