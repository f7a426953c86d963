#!/bin/sh
# Runs charge_split.py at slow, fast and tt for each pump variant given (drawn, half, du:N:P),
# three ngspice processes at once. After make netlist; one line per run in build/dev/split/summary.txt.
set -e
root=$(cd "$(dirname "$0")/../.." && pwd)
variants=${*:-drawn}

# corner, trim code and vc of loop_tran's lock there
for variant in $variants; do
  for point in "slow 16 0.693" "fast 13 0.664" "tt 17 0.464"; do
    set -- $point
    mkdir -p "$root/build/dev/split/$1"
    for run in "pfd 0" "pfd 20" "pfd -20" "held 0" "direct 1" "direct 2"; do
      echo "$1 $2 $3 $root/build/dev/split/$1 $variant $run"
    done
  done
done | xargs -P 3 -L 1 sh -c 'python3 "$0/benches/dev/charge_split.py" "$@" > "$4/$5_$6_$7.out" 2>&1 || echo "failed: $*" >&2' "$root"

grep -h -v '^cycles' "$root"/build/dev/split/*/*.out | sort > "$root/build/dev/split/summary.txt"
cat "$root/build/dev/split/summary.txt"
