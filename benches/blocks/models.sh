#!/usr/bin/env bash
# ==============================================================================
# models.sh   kit model lines for one corner of a hand-run block bench
# ==============================================================================
set -euo pipefail
corner=${1:-typical}
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models

case $corner in
  typical)   mos=tt; res=typ; hbt=typ; temp=27;  vdd=2.5; vddd=1.2  ;;
  slow)      mos=ss; res=wcs; hbt=wcs; temp=-40; vdd=2.4; vddd=1.08 ;;
  fast)      mos=ff; res=bcs; hbt=bcs; temp=105; vdd=2.6; vddd=1.32 ;;
  slow_hot)  mos=ss; res=bcs; hbt=wcs; temp=105; vdd=2.4; vddd=1.08 ;;
  cold_high) mos=ss; res=wcs; hbt=wcs; temp=-40; vdd=2.6; vddd=1.32 ;;
  cold_ff)   mos=ff; res=wcs; hbt=bcs; temp=-40; vdd=2.6; vddd=1.32 ;;
  *) echo "models.sh: unknown corner $corner" >&2; exit 2 ;;
esac

cat <<END
.lib $models/cornerMOSlv.lib mos_$mos
.lib $models/cornerMOShv.lib mos_$mos
.lib $models/cornerRES.lib res_$res
.lib $models/cornerCAP.lib cap_$res
.lib $models/cornerHBT.lib hbt_$hbt
.temp $temp
.param vdd=$vdd vddd=$vddd
END
