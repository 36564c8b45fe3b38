#!/usr/bin/env bash
#-----------------------------------------------------------------------
# run.sh   KADET pin-access trial on KADET and kit cells
#-----------------------------------------------------------------------

set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
build=$root/build/pin_access
kadet_lef=${KADET_LEF_DIR:-$root/lef}
kit_lef=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef
full_iterations=64
repeat=yes
[ "${1:-}" = "--once" ] && repeat=no

for tool in openroad tclsh sha1sum; do
    if ! command -v "$tool" >/dev/null; then
        echo "missing tool: $tool" >&2
        exit 1
    fi
done
for file in "$kit_lef/sg13g2_tech.lef" "$kit_lef/sg13g2_stdcell.lef" "$kadet_lef/kadet_site.lef"; do
    if [ ! -f "$file" ]; then
        echo "missing LEF: $file" >&2
        exit 1
    fi
done

# LEF snapshot
# The cell LEFs are copied once so that both runs of a side read the same
# views even while the cells are being redrawn.
started=$(date +%s)
rm -rf "$build/kadet" "$build/kit" "$build/repeat" "$build/lef"
mkdir -p "$build/lef"
cp "$kadet_lef"/*.lef "$build/lef/"

write_config() {
    local side=$1 folder=$2 site lefs
    if [ "$side" = kadet ]; then
        site=kadet_core
        lefs=$build/lef/kadet_site.lef
        for lef in "$build"/lef/*.lef; do
            [ "$lef" = "$build/lef/kadet_site.lef" ] || lefs="$lefs $lef"
        done
    else
        site=CoreSite
        lefs=$kit_lef/sg13g2_stdcell.lef
    fi
    cat > "$folder/config.tcl" <<CONFIG
set tech_lef {$kit_lef/sg13g2_tech.lef}
set cell_lefs {$lefs}
set site $site
set utilisation 0.50
set margin_sites 9
set margin_rows 1
set density 0.60
set routing_layers Metal2-Metal5
CONFIG
}

# one side in one folder
run_side() {
    local side=$1 folder=$2 side_started
    side_started=$(date +%s)
    mkdir -p "$folder"
    write_config "$side" "$folder"
    tclsh "$here/netlist.tcl" "$side" "$folder/trial.v"
    openroad -version > "$folder/openroad.version"
    (
        cd "$folder"
        openroad -no_init -no_splash -exit "$here/place.tcl" > place.log 2>&1
        # -droute_end_iter is the last iteration index, counted from 0
        ROUTE_NAME=first ROUTE_ITERATIONS=0 \
            openroad -no_init -no_splash -exit "$here/route.tcl" > first.log 2>&1
        ROUTE_NAME=full ROUTE_ITERATIONS=$full_iterations \
            openroad -no_init -no_splash -exit "$here/route.tcl" > full.log 2>&1
    ) || {
        echo "$side: OpenROAD failed, see the logs in $folder" >&2
        exit 1
    }
    echo "$side: $(( $(date +%s) - side_started )) s in $folder"
}

for side in kadet kit; do
    run_side "$side" "$build/$side"
done
tclsh "$here/summary.tcl" "$build" > "$build/table.txt"

# repeat run
if [ "$repeat" = yes ]; then
    for side in kadet kit; do
        run_side "$side" "$build/repeat/$side"
    done
    tclsh "$here/summary.tcl" "$build/repeat" > "$build/repeat/table.txt"
    if ! cmp -s "$build/table.txt" "$build/repeat/table.txt"; then
        diff "$build/table.txt" "$build/repeat/table.txt" >&2 || true
        echo "figures differ between the two runs" >&2
        exit 1
    fi
    repeat_note="second run of each side gave the same figures"
else
    repeat_note="single run, not repeated"
fi

# summary
{
    cat "$build/table.txt"
    echo
    echo "KADET LEFs, copied from $kadet_lef:"
    (cd "$build/lef" && sha1sum *.lef | sed 's/^/  /')
    echo "kit LEFs: $kit_lef"
    echo "$repeat_note, $(( $(date +%s) - started )) s in all"
} > "$build/summary.txt"
echo
cat "$build/summary.txt"
