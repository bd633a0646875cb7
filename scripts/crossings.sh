#!/usr/bin/env bash
# Reruns one bench, as signoff wrote it at tt, at the crossings of the specification's ranges.
# Usage: scripts/crossings.sh BENCH [POST]   (from the project's root, after signoff sim at tt)
# The four crossings run at once, one ngspice thread each, in build/crossings/BENCH/NAME.
# A bench with mismatch samples is rerun from its first sample on the nominal models.
set -euo pipefail
bench=$1
post=${2:-}
source_dir=$(ls -d build/signoff/hulmod.sim.$bench/spec/$bench/tt* | head -n 1)
test -f "$source_dir/run.sp" || { echo "no tt run of $bench" >&2; exit 1; }

# name, mos corner, vdd, temperature, passive corner
settings="ss_cold_typ:mos_ss:1.08:-40:typ ff_hot_low:mos_ff:1.08:105:typ ss_hot_bcs:mos_ss:1.08:105:bcs ff_cold_wcs:mos_ff:1.32:-40:wcs"

run_one() {
    local name=$1 mos=$2 vdd=$3 temp=$4 passive=$5
    local dir=build/crossings/$bench/$name
    rm -rf "$dir" && mkdir -p "$dir"
    cp "$source_dir"/cells.spice "$dir"/
    cp "$PDK_ROOT"/ihp-sg13g2/libs.tech/ngspice/.spiceinit "$dir"/
    local dio
    dio=$([ "$mos" = mos_ss ] && echo dio_ss || echo dio_ff)
    sed -e "s/cornerMOSlv.lib mos_tt/cornerMOSlv.lib $mos/" -e "s/cornerMOShv.lib mos_tt/cornerMOShv.lib $mos/" \
        -e "s/res_typ/res_$passive/" -e "s/cap_typ/cap_$passive/" -e "s/dio_tt/$dio/" \
        -e "s/^\.temp 27$/.temp $temp/" -e "s/^\.param vdd=1\.2$/.param vdd=$vdd/" \
        -e "s/_mismatch$//" -e "s/^\* run at tt.*/* crossing $name: $mos, $vdd V, $temp C, $passive passives/" \
        "$source_dir"/run.sp > "$dir"/run.sp
    sed -i "s/\.lib \(.*\)cornerRES.lib res_typ$/.lib \1cornerRES.lib res_$passive/" "$dir"/run.sp
    if ! (cd "$dir" && PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2>&1); then
        echo "ngspice failed, see $dir/run.log" > "$dir"/status; return
    fi
    if [ -n "$post" ] && ! SIGNOFF_DIR=$dir $post > "$dir"/post.log 2>&1; then
        echo "figures failed, see $dir/post.log" > "$dir"/status; return
    fi
    echo ok > "$dir"/status
}

for setting in $settings; do
    IFS=: read -r name mos vdd temp passive <<< "$setting"
    run_one "$name" "$mos" "$vdd" "$temp" "$passive" &
done
wait

status=0
for setting in $settings; do
    IFS=: read -r name mos vdd temp passive <<< "$setting"
    dir=build/crossings/$bench/$name
    if [ "$(cat "$dir"/status 2>/dev/null)" != ok ]; then
        echo "$bench $name: $(cat "$dir"/status 2>/dev/null || echo 'no status')"; status=1; continue
    fi
    echo "$bench $name ($mos, $vdd V, $temp C, $passive passives):" \
        $(cat "$dir"/run.log "$dir"/post.log 2>/dev/null | grep -E '^[a-z_0-9]+ = [-0-9.eE+]+$' | tr '\n' ' ')
done
exit $status
