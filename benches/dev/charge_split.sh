#!/bin/sh
# Runs charge_split.py at slow and fast for each pump variant given, three ngspice processes at once.
# After make netlist; results in build/dev/split/CORNER, one line per run in summary.txt.
set -e
root=$(cd "$(dirname "$0")/../.." && pwd)
variants=${*:-base}

# corner, trim code near the loop's Icp there, vc near lock
for variant in $variants; do
  for point in "slow 16 0.55" "fast 13 0.55" "tt 17 0.55"; do
    set -- $point
    for run in "pfd 0" "pfd 20" "pfd -20" "direct 1" "direct 2"; do
      echo "$1 $2 $3 $root/build/dev/split/$1 $variant $run"
    done
  done
done | xargs -P 3 -L 1 sh -c 'python3 "$0/benches/dev/charge_split.py" "$@" > "$4/$5_$6_$7.out" 2>&1 || echo "failed: $*" >&2' "$root"

mkdir -p "$root/build/dev/split"
cat "$root"/build/dev/split/*/*.out | grep -v '^cycles' | sort > "$root/build/dev/split/summary.txt"
cat "$root/build/dev/split/summary.txt"
