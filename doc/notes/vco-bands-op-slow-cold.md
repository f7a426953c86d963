# vco_bands has no operating point at slow and cold

`signoff sim signoff/crossing.toml vco_bands --corner slow_cold --samples 0` at commit d479c0d
(ss, 1.14 V, −40 °C, worst-case passives, on the schematics) ends before any transient. The bench
first runs an `op` of code 3 at mid-window to get nodesets for the eight code decks, and at
slow_cold that `op` fails: dynamic gmin stepping, true gmin stepping and source stepping all fail,
then the transient op stops with "timestep too small". ngspice reports a singular matrix at the
internal node of `xout.xdiv4.xm11` on every attempt, so the bench exits with 1 and none of
band_low_end, band_high_end and band_overlap is measured. The same bench runs at the other three
crossing corners and at tt, slow and fast.

- Cause: not found yet. The bench itself notes that the TSPC chain and the output latches have no
  unique DC state, and the failing node lies in the fourth feedback divide-by-2. At −40 °C with ss
  devices and 1.14 V the homotopies do not find a state there. Whether the divider itself has a
  problem cold (a stuck node, a device cut off at DC) has not been checked.
- Fix, not yet made: give the divider chain a defined start for the `op` (nodesets or a start
  state on the TSPC stages), run the op alone at slow_cold, then run vco_bands there. If the
  oscillator runs, the three band rows at slow_cold can be read. The case stays a row of
  `signoff/crossing.toml` until then.

## Fix

Cause: at ss and −40 °C the stacked devices of the TSPC stages are off so hard that an inner
node has only gmin to the rest of the circuit, and the matrix goes singular. The bench now gives
every node a 1 TΩ shunt (`rshunt=1e12`), as out_modes already did for its disabled dividers. At
1.2 V that is 1.2 pA, far below any device current in the oscillator or its loads.

- `signoff sim signoff/crossing.toml vco_bands --corner slow_cold --samples 0` with the shunt (the tree of commit 8c06bc2)
  found the operating point and met the three band rows there: 5759.6 MHz, 6590.6 MHz and 29.3 %
  of step (schematics, cpu_s 229).
- `signoff sim signoff/enklo.toml vco_bands --corner tt` with and without the shunt, on the same
  tree, printed the same figures except gain_over_secant_min, 0.848 with it against 0.851 without.

drift_fit, whose tuning decks have no such shunt, meets the same failure at ss_cold of `signoff/drift.toml`, which has the settings of
slow_cold. `signoff sim signoff/drift.toml drift_fit --corner ss_cold` at commit e8d414a stopped at
its nodeset `op` with the same singular matrix at `xout.xdiv4.xm11`, so the loop of slow devices
was not fitted at −40 °C and SR-1 was not run for them (drift record).
