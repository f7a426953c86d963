# Benches reused finished ngspice runs

benches/ngrun.py kept every finished ngspice run under build/ngspice, keyed by a digest of the
deck with its included files written in place, and handed a stored run's files and log to any
later deck with the same key. benches/dev/charge_split.py did the same for its own folder. It was
added to cut CI's CPU (note on CI CPU with the extracted core).

## Why it was wrong

The project's rule is that benches share no results and write no cache, and that every bench and
every fault's rerun simulates its own circuit. The reuse broke it in two places.

- A fault's rerun took most of its decks from the run before it. In the clean-clone CI run of
  0115d21 the pump fault's loop_model reused 140 of its 250 ngspice runs, so the circuits that
  decide the fault's rows were not all simulated under it.
- A bench could read a deck that another bench had run. The same CI run's loop_model took one
  run a corner from the store.

## Fix

ngrun.run now writes the deck, runs ngspice and returns its log, and nothing is kept between runs.
The key's unit tests went with it. charge_split.py removes its old result and simulates every time.
The fault reruns now cost their whole benches, about 50 more minutes of CPU for the pump fault by
loop_model's CPU in the CI run of ad442cd.
