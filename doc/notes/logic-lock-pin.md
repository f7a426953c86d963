# Lock pin high without the reference

## What we saw

With the reference stopped, STATUS cleared its lock bit but the lock pin stayed high, so a PHY
watching the pin would see lock while vc ran to a rail (LR-20).

## Cause

lockdet holds lock in a ref_clk register, which cannot change while ref_clk is stopped. Only the
register block masked its copy with the synchronised loss of reference.

## Fix

lockdet drives the pin as lock masked from fb_clk, which runs without the reference. The mask is
set by ref_lost and holds until lock, synchronised to fb_clk, has dropped after the reference
returns, so the pin does not rise for the few cycles between ref_lost clearing and the sequencer
dropping lock. The reference_loss case of the logic bench asserts the pin low without the
reference and counts one fall of the pin from the loss until the loop has locked again.
`signoff sim signoff/enklo.toml logic_sim --corner tt` passed its 17 cases on the content of 085a2a8
and again on that of 3b6ea93, whose cases hold the presets with their time constants.
