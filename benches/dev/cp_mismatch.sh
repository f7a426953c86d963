#!/bin/sh
# Runs benches/dev/cp.sp at tt with the kit's mismatch models, seeds 1 to 20, at codes 10, 21 and 31.
set -e
root=$(cd "$(dirname "$0")/../.." && pwd)
run=$root/build/dev/cp_mismatch
mkdir -p "$run"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/"

for code in ${CODES:-10 21 31}; do
  for seed in $(seq 1 20); do
    sed -e "s|cornerMOSlv.lib mos_tt|cornerMOSlv.lib mos_tt_mismatch|" \
        -e "s|^.temp 27|.temp 27\n.options seed=$seed|" \
        -e "s|^let code_first = 10|let code_first = $code|" \
        -e "s|^let code_last = 31|let code_last = $code|" \
        -e "s|\.\./\.\./build/|$root/build/|" \
        "$root/benches/dev/cp.sp" > "$run/cp.sp"
    (cd "$run" && PDK=ihp-sg13g2 ngspice -b cp.sp > cp_${code}_$seed.log 2>&1)
    if grep -Eiq "error|no such vector|failed|aborted" "$run/cp_${code}_$seed.log"; then
      grep -Ei "error|no such vector|failed|aborted" "$run/cp_${code}_$seed.log" | head -5 >&2
      exit 1
    fi
    echo "seed $seed $(grep "^code $code sink_ua" "$run/cp_${code}_$seed.log")"
  done
done
