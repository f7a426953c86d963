#!/bin/sh
# Runs a development deck (cp or lpf) at tt, slow and fast from build/dev/DECK_CORNER; run after make netlist.
set -e
root=$(cd "$(dirname "$0")/../.." && pwd)
deck=${1:?usage: corners.sh cp|lpf [tt] [slow] [fast]}
shift

for corner in ${*:-tt slow fast}; do
  case $corner in
    tt)   mos=mos_tt res=res_typ cap=cap_typ vdd=1.2  temp=27 ;;
    slow) mos=mos_ss res=res_wcs cap=cap_wcs vdd=1.14 temp=125 ;;
    fast) mos=mos_ff res=res_bcs cap=cap_bcs vdd=1.26 temp=-40 ;;
    *) echo "unknown corner $corner" >&2; exit 1 ;;
  esac
  run=$root/build/dev/${deck}_$corner
  mkdir -p "$run"
  cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/"
  sed -e "s|cornerMOSlv.lib mos_tt|cornerMOSlv.lib $mos|" \
      -e "s|cornerRES.lib res_typ|cornerRES.lib $res|" \
      -e "s|cornerCAP.lib cap_typ|cornerCAP.lib $cap|" \
      -e "s|^.param vdd=1.2 |.param vdd=$vdd |" \
      -e "s|^.temp 27|.temp $temp|" \
      -e "s|\.\./\.\./build/|$root/build/|" \
      "$root/benches/dev/$deck.sp" > "$run/$deck.sp"
  (cd "$run" && PDK=ihp-sg13g2 ngspice -b $deck.sp > $deck.log 2>&1)

  # a failed measure or a missing vector must not pass quietly
  if grep -Eiq "error|no such vector|failed|aborted" "$run/$deck.log"; then
    grep -Ei "error|no such vector|failed|aborted" "$run/$deck.log" | head -5 >&2
    exit 1
  fi
  echo "== $corner"
  grep -E "^(code|unit_ua|linearity|mismatch|dump_worst|disabled|from|release)" "$run/$deck.log"
done
