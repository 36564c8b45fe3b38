#!/usr/bin/env bash
#-----------------------------------------------------------------------
# run.sh   KADET antenna-diode trial with repair_antennas
#-----------------------------------------------------------------------

set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
build=$root/build/antenna
kadet_lef=${KADET_LEF_DIR:-$root/lef}
kit_lef=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef
modes="bare named found default"

fail() {
    echo "antenna trial: $*" >&2
    exit 1
}

for tool in openroad awk sha1sum; do
    command -v "$tool" >/dev/null || fail "missing tool: $tool"
done
for file in "$kit_lef/sg13g2_tech.lef" "$kadet_lef/kadet_site.lef" \
        "$kadet_lef/antenna_3.lef" "$kadet_lef/inv_x2.lef" "$kadet_lef/buf_x4.lef"; do
    [ -f "$file" ] || fail "missing LEF: $file"
done

# LEF snapshot
started=$(date +%s)
rm -rf "$build"
mkdir -p "$build/lef"
cp "$kadet_lef"/*.lef "$build/lef/"
lefs=$build/lef/kadet_site.lef
for lef in "$build"/lef/*.lef; do
    [ "$lef" = "$build/lef/kadet_site.lef" ] || lefs="$lefs $lef"
done

# detailed_route counts -droute_end_iter from 0, so 63 allows 64 iterations
cat > "$build/config.tcl" <<CONFIG
set tech_lef            {$kit_lef/sg13g2_tech.lef}
set cell_lefs           {$lefs}
set site                kadet_core
set core_sites          1250
set core_rows           120
set margin_sites        9
set margin_rows         1
set routing_layers      Metal2-Metal5
set diode_cell          antenna_3
set repair_iterations   3
set route_end_iteration 63
CONFIG

version=$(openroad -version 2>/dev/null | head -n 1 | tr -d '[:space:]') ||
    fail "openroad -version failed"
[ -n "$version" ] || fail "openroad -version printed nothing"

# The brace group sends the shell's own note of a crash into the log, so
# that stderr keeps to one line.
run_openroad() {
    local log=$1 script=$2 status=0
    { openroad -no_init -no_splash -exit "$here/$script"; } > "$log" 2>&1 || status=$?
    [ "$status" = 0 ] || fail "OpenROAD stopped with status $status in $script, see $build/$log"
}

# placement
cd "$build"
run_openroad place.log place.tcl
[ -f placed.odb ] || fail "place.tcl wrote no placed.odb, see $build/place.log"

# one run per repair mode
for mode in $modes; do
    REPAIR_MODE=$mode run_openroad "$mode.log" route.tcl
done

# log figures
# Each count read back from route.tcl must agree with the log, so that a
# changed message or a skipped step stops the trial.
figure() {
    local mode=$1 name=$2 value
    value=$(awk -v name="$name" '$1 == name { print $2; exit }' "$mode.figures") || true
    [[ $value =~ ^[0-9]+$ ]] || fail "no figure $name in $build/$mode.figures"
    echo "$value"
}

figure_text() {
    local mode=$1 name=$2
    awk -v name="$name" '$1 == name { $1 = ""; sub(/^ /, ""); print }' "$mode.figures"
}

log_counts() {
    local mode=$1 pattern=$2
    sed -n -E "s/$pattern/\1/p" "$mode.log" | tr '\n' ' ' | sed 's/ $//'
}

log_sum() {
    log_counts "$1" "$2" | awk '{ for (i = 1; i <= NF; i++) total += $i } END { print total + 0 }'
}

violated_nets() {
    [ -f "$1" ] || { echo none; return; }
    awk '
        /^Net: /                              { net = $2 }
        /^ *Layer: /                          { layer = $2 }
        /^ *(Partial|Cumulative) area ratio:/ { ratio = $NF }
        /\(VIOLATED\)/                        { printf "%s%s %s %s/%s", separator, net, layer, ratio, $3; separator = ", " }
        END                                   { if (separator == "") printf "none"; print "" }
    ' "$1"
}

net_pattern='^\[INFO ANT-0002\] Found ([0-9]+) net violations\.$'
diode_pattern='^\[INFO GRT-0015\] Inserted ([0-9]+) diodes\.$'
jumper_pattern='^\[INFO GRT-0302\] Inserted ([0-9]+) jumpers for [0-9]+ nets\.$'
route_end='^\[INFO DRT-0180\] Post processing\.$'

declare -A row note
for mode in $modes; do
    stages="before routed"
    [ "$mode" = bare ] || stages="before repaired routed"
    expected=""
    for stage in $stages; do
        count=$(figure "$mode" "$stage")
        expected="$expected $count"
    done
    counted=$(log_counts "$mode" "$net_pattern")
    [ "$counted" = "${expected# }" ] ||
        fail "$mode.log gives violating nets '$counted' where $mode.figures gives '${expected# }'"
    before=$(figure "$mode" before)
    [ "$before" = "$(figure bare before)" ] ||
        fail "modes bare and $mode differ before repair, so the global routes did not repeat"
    repaired=-
    [ "$mode" = bare ] || repaired=$(figure "$mode" repaired)
    routed=$(figure "$mode" routed)

    diodes=$(figure "$mode" diodes)
    [ "$(log_sum "$mode" "$diode_pattern")" = "$diodes" ] ||
        fail "$mode.log and $mode.figures differ on the diodes inserted"
    jumpers=$(log_sum "$mode" "$jumper_pattern")
    grep -q -E "$route_end" "$mode.log" || fail "no end of detailed routing in $build/$mode.log"
    route_violations=$(figure "$mode" route_violations)
    # global_route warnings, which bare.log has too, are left out
    notes=$(figure_text "$mode" repair_error)
    if [ "$mode" != bare ]; then
        while IFS= read -r line; do
            grep -q -x -F "$line" bare.log || notes="${notes:+$notes; }$line"
        done < <(grep -E '^\[(WARNING|ERROR) GRT-[0-9]+\]' "$mode.log" | sort -u)
    fi
    note[$mode]=$notes
    row[$mode]=$(printf "%-8s  %6s  %8s  %6s  %6s  %7s  %9s" "$mode" "$before" "$repaired" \
        "$routed" "$diodes" "$jumpers" "$route_violations")
done

# summary
by_mode() {
    local name=$1 mode text lines=""
    for mode in $modes; do
        text=$(figure_text "$mode" "$name")
        [ -z "$text" ] || lines=$lines$(printf "  %-8s  %s" "$mode" "$text")$'\n'
    done
    if [ -z "$lines" ]; then
        echo "  none"
    else
        printf "%s" "$lines"
    fi
}

{
    echo "KADET antenna trial, OpenROAD $version"
    echo
    echo "Nets that break the antenna rules, as check_antennas counts them on the"
    echo "global routes before and after repair and on the detailed routes."
    echo
    printf "%-8s  %6s  %8s  %6s  %6s  %7s  %9s\n" \
        mode before repaired routed diodes jumpers "route DRC"
    for mode in $modes; do
        echo "${row[$mode]}"
    done
    echo
    echo "repair commands:"
    by_mode command
    echo
    echo "violations on the global routes (net, layer, ratio/limit): $(violated_nets bare.before.rpt)"
    echo "violations on the detailed routes without repair: $(violated_nets bare.routed.rpt)"
    echo
    echo "diodes inserted (instance, master, net, x and y in um):"
    by_mode diode
    echo
    echo "cells no longer FIRM after repair:"
    by_mode unfixed
    echo
    echo "repair_antennas errors and warnings:"
    noted=no
    for mode in $modes; do
        [ -z "${note[$mode]}" ] || { printf "  %-8s  %s\n" "$mode" "${note[$mode]}"; noted=yes; }
    done
    [ "$noted" = yes ] || echo "  none"
    echo
    echo "KADET LEFs, copied from $kadet_lef:"
    (cd "$build/lef" && sha1sum ./*.lef | sed 's/^/  /; s/ \.\// /')
    echo "kit tech LEF: $kit_lef/sg13g2_tech.lef"
    echo "one thread, $(( $(date +%s) - started )) s in all"
} > summary.txt
cat summary.txt
