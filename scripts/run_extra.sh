#!/usr/bin/env bash
# ---------------------------------------------------------------
# run_extra.sh  one bench outside sign-off, at one corner
# ---------------------------------------------------------------
# usage: scripts/run_extra.sh DECK CORNER OUTDIR [POST]
set -euo pipefail

deck="$1"
corner="$2"
outdir="$3"
post="${4:-}"
root="$(cd "$(dirname "$0")/.." && pwd)"
models="$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
osdi="$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi"

# ---------------------------------------------------------------
# Corners
# ---------------------------------------------------------------
# The first three are the sign-off corners. The others cross them:
# supply against transistors and temperature, and passives against
# transistors.
case "$corner" in
  tt)            mos=mos_tt; res=res_typ; cap=cap_typ; temp=27; vdd=1.2  ;;
  slow_cold)     mos=mos_ss; res=res_wcs; cap=cap_wcs; temp=0;  vdd=1.08 ;;
  fast_hot)      mos=mos_ff; res=res_bcs; cap=cap_bcs; temp=70; vdd=1.32 ;;
  slow_cold_1v32) mos=mos_ss; res=res_wcs; cap=cap_wcs; temp=0; vdd=1.32 ;;
  fast_hot_1v08) mos=mos_ff; res=res_bcs; cap=cap_bcs; temp=70; vdd=1.08 ;;
  fast_hot_wcs)  mos=mos_ff; res=res_wcs; cap=cap_wcs; temp=70; vdd=1.32 ;;
  slow_cold_bcs) mos=mos_ss; res=res_bcs; cap=cap_bcs; temp=0;  vdd=1.08 ;;
  *) echo "run_extra: unknown corner $corner" >&2; exit 2 ;;
esac

[ -f "$deck" ] || { echo "run_extra: no deck $deck" >&2; exit 2; }
mkdir -p "$outdir"

# ---------------------------------------------------------------
# Deck with its header
# ---------------------------------------------------------------
cat > "$outdir/.spiceinit" <<INIT
set num_threads=1
set ng_nomodcheck
osdi $osdi/psp103.osdi
osdi $osdi/psp103_nqs.osdi
osdi $osdi/r3_cmc.osdi
osdi $osdi/mosvar.osdi
setcs sourcepath = ( \$sourcepath '$root' )
INIT

{
  head -n 1 "$deck"
  echo ".lib $models/cornerMOSlv.lib $mos"
  echo ".lib $models/cornerMOShv.lib $mos"
  echo ".lib $models/cornerRES.lib $res"
  echo ".lib $models/cornerCAP.lib $cap"
  echo ".temp $temp"
  echo ".param vdd=$vdd"
  echo ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
  # drawn cells from their extraction (make extract), the rest as drawn
  for cell in "$root"/cells/*.spice; do
    name="$(basename "$cell")"
    [ "$name" = biquad_core.spice ] && continue
    if [ -f "$root/build/extracted/$name" ]; then
      echo ".include $root/build/extracted/$name"
    else
      echo ".include $cell"
    fi
  done
  # the co-simulated logic is taken with its path filled in
  tail -n +2 "$deck" | sed -e "s|\$ROOT|$root|g" \
    -e "s|benches/logic/test_sequencer_cosim.spice|build/logic/test_sequencer_cosim.spice|"
} > "$outdir/run.sp"

cd "$outdir"
ngspice -b run.sp > run.log 2>&1 || { echo "run_extra: ngspice failed, see $outdir/run.log" >&2; exit 1; }
if grep -qi "error\|too small\|aborted\|no simulations run" run.log; then
  echo "run_extra: errors in $outdir/run.log" >&2
  grep -i "error\|too small\|aborted\|no simulations run" run.log | head -5 >&2
  exit 1
fi
# a deck without a post script must print its own figures
if ! grep -E '^[A-Za-z_][A-Za-z0-9_]* += ' run.log && [ -z "$post" ]; then
  echo "run_extra: no figures in $outdir/run.log" >&2
  exit 1
fi
if [ -n "$post" ]; then
  cd "$root"
  $post "$outdir" || { echo "run_extra: $post failed on $outdir" >&2; exit 1; }
fi
