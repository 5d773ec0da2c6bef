#!/bin/sh
# ==============================================================================
# cmldff_run.sh -- run the flip-flop chain bench at a corner and rate
# ==============================================================================
# usage: cmldff_run.sh [tt|ss_cold|ss_hot|ff_cold] [5|10]

set -e

corner=${1:-tt}
rate=${2:-5}
here=$(cd "$(dirname "$0")" && pwd)
repo=$(cd "$here/../.." && pwd)
models=/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models
run=${CML_WORK:-/tmp/cml_work}/${corner}_${rate}g

case $corner in
    tt)      mos=mos_tt; res=res_typ; cap=cap_typ; temp=27;  vdd=1.20 ;;
    ss_cold) mos=mos_ss; res=res_wcs; cap=cap_wcs; temp=-40; vdd=1.14 ;;
    ss_hot)  mos=mos_ss; res=res_wcs; cap=cap_wcs; temp=85;  vdd=1.14 ;;
    ff_cold) mos=mos_ff; res=res_bcs; cap=cap_bcs; temp=-40; vdd=1.26 ;;
    *) echo "unknown corner $corner" >&2; exit 1 ;;
esac

case $rate in
    5)  ui=200p ;;
    10) ui=100p ;;
    *) echo "unknown rate $rate" >&2; exit 1 ;;
esac

mkdir -p "$run"
cd "$run"

cat > .spiceinit <<INIT
set num_threads=1
set ng_nomodcheck
osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
INIT

# Run copy: title, corner header, then the deck with absolute includes
{
    sed -n 1p "$here/cmldff_tb.sp"
    echo ".lib $models/cornerMOSlv.lib $mos"
    echo ".lib $models/cornerRES.lib $res"
    echo ".lib $models/cornerCAP.lib $cap"
    echo ".option method=gear reltol=1e-4"
    echo ".temp $temp"
    echo ".param vdd=$vdd"
    sed -e '1d' \
        -e "s|\.\./\.\./cells/|$repo/cells/|" \
        -e "s|^\.param ui *=.*|.param ui    = $ui|" \
        "$here/cmldff_tb.sp"
} > cmldff_tb.sp

ngspice -b cmldff_tb.sp > cmldff_tb.log 2>&1
sed -n '/---- results ----/,$p' cmldff_tb.log | grep ' = '
