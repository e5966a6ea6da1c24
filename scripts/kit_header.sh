#!/bin/sh
# ---------------------------------------------------------------------------
# kit_header.sh    model libraries of one corner for block testbenches
# ---------------------------------------------------------------------------
set -eu

corner=${1:?usage: kit_header.sh tt|ss|ff}
models=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.tech/ngspice/models
[ -d "$models" ] || { echo "kit_header.sh: no models in $models" >&2; exit 1; }

case $corner in
  tt) mos=mos_tt; res=res_typ; cap=cap_typ; hbt=hbt_typ; dio=dio_tt ;;
  ss) mos=mos_ss; res=res_wcs; cap=cap_wcs; hbt=hbt_wcs; dio=dio_ss ;;
  ff) mos=mos_ff; res=res_bcs; cap=cap_bcs; hbt=hbt_bcs; dio=dio_ff ;;
  *)  echo "kit_header.sh: unknown corner '$corner' (tt, ss or ff)" >&2; exit 1 ;;
esac

cat <<HEADER
* kit models, corner $corner
.lib $models/cornerMOSlv.lib $mos
.lib $models/cornerMOShv.lib $mos
.lib $models/cornerRES.lib $res
.lib $models/cornerCAP.lib $cap
.lib $models/cornerHBT.lib $hbt
.lib $models/cornerDIO.lib $dio
.option reltol=1e-4 method=gear maxord=1
HEADER
