#!/usr/bin/env bash
# ==============================================================================
# models.sh   kit model lines for one corner of a hand-run block bench
# ==============================================================================
set -euo pipefail
corner=${1:-typical}
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models

case $corner in
  typical)   mos=tt; passive=typ; hbt=typ; temp=27;  vdd=2.5; vddd=1.2  ;;
  slow)      mos=ss; passive=wcs; hbt=wcs; temp=-40; vdd=2.4; vddd=1.08 ;;
  fast)      mos=ff; passive=bcs; hbt=bcs; temp=105; vdd=2.6; vddd=1.32 ;;
  slow_hot)  mos=ss; passive=bcs; hbt=wcs; temp=105; vdd=2.4; vddd=1.08 ;;
  cold_high) mos=ss; passive=wcs; hbt=wcs; temp=-40; vdd=2.6; vddd=1.32 ;;
  *) echo "models.sh: unknown corner $corner" >&2; exit 2 ;;
esac

cat <<END
.lib $models/cornerMOSlv.lib mos_$mos
.lib $models/cornerMOShv.lib mos_$mos
.lib $models/cornerRES.lib res_$passive
.lib $models/cornerCAP.lib cap_$passive
.lib $models/cornerHBT.lib hbt_$hbt
.temp $temp
.param vdd=$vdd vddd=$vddd
END
