#!/bin/sh
# ---------------------------------------------------------------------------
# kit_header.sh    model libraries of one corner for block testbenches
# ---------------------------------------------------------------------------
set -eu

usage="usage: kit_header.sh tt|ss|ff|sf|fs [typ|wcs|bcs]"
corner=${1:?$usage}
models=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.tech/ngspice/models
[ -d "$models" ] || { echo "kit_header.sh: no models in $models" >&2; exit 1; }
[ $# -le 2 ] || { echo "kit_header.sh: too many arguments; $usage" >&2; exit 1; }

case $corner in
  tt)    mos=mos_tt; paired=typ; dio=dio_tt ;;
  ss)    mos=mos_ss; paired=wcs; dio=dio_ss ;;
  ff)    mos=mos_ff; paired=bcs; dio=dio_ff ;;
  sf|fs) mos=mos_$corner; paired=typ; dio=dio_tt ;;
  *)     echo "kit_header.sh: unknown corner '$corner' (tt, ss, ff, sf or fs)" >&2; exit 1 ;;
esac

# resistors, capacitors and bipolars follow the MOS corner unless named
passives=${2:-$paired}
case $passives in
  typ|wcs|bcs) ;;
  *) echo "kit_header.sh: unknown passive corner '$passives' (typ, wcs or bcs)" >&2; exit 1 ;;
esac
res=res_$passives; cap=cap_$passives; hbt=hbt_$passives

if [ $# -eq 2 ]; then
  title="corner $corner, res, cap and hbt $passives"
else
  title="corner $corner"
fi

cat <<HEADER
* kit models, $title
.lib $models/cornerMOSlv.lib $mos
.lib $models/cornerMOShv.lib $mos
.lib $models/cornerRES.lib $res
.lib $models/cornerCAP.lib $cap
.lib $models/cornerHBT.lib $hbt
.lib $models/cornerDIO.lib $dio
.option reltol=1e-4 method=gear maxord=1
HEADER
