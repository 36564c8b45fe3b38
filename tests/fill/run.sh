#!/usr/bin/env bash
#-----------------------------------------------------------------------
# run.sh   KADET fill trial on two rows sharing VDD
#-----------------------------------------------------------------------

set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
build=$root/build/fill
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK=ihp-sg13g2
kit=$PDK_ROOT/$PDK
magicrc=$kit/libs.tech/magic/ihp-sg13g2.magicrc
run_drc=$kit/libs.tech/klayout/tech/drc/run_drc.py
python=${PYTHON_EXE:-python3}
cells="inv_x2 buf_x4 tiehilo fill_1 fill_2 antenna_3"
cases="gaps filled"
decks="main sg13g2_maximal"

fail() {
    echo "fill trial: $*" >&2
    exit 1
}

for tool in magic klayout "$python" sha1sum awk; do
    command -v "$tool" >/dev/null || fail "missing tool: $tool"
done
"$python" -c 'import klayout.db' 2>/dev/null || fail "$python cannot import klayout.db"
for file in "$magicrc" "$run_drc" "$here/rows.tcl" "$here/check.py"; do
    [ -f "$file" ] || fail "missing file: $file"
done
for cell in $cells; do
    [ -f "$root/mag/$cell.mag" ] || fail "missing layout: $root/mag/$cell.mag"
done

# layout snapshot
# Magic reads copies of the layouts, whose checksums go in the summary,
# so that a cell redrawn during the trial does not change its input.
started=$(date +%s)
rm -rf "$build"
mkdir -p "$build/mag" "$build/magic" "$build/drc"
for cell in $cells; do
    cp "$root/mag/$cell.mag" "$build/mag/"
done

# tool versions
magic_version=$(magic --version 2>/dev/null | head -n 1 | tr -d '[:space:]') ||
    fail "magic --version failed"
klayout_version=$(klayout -b -v 2>/dev/null | awk 'NR == 1 { print $NF }') ||
    fail "klayout -v failed"
[ -n "$magic_version" ] && [ -n "$klayout_version" ] || fail "a tool printed no version"

# Magic rows
cd "$build/magic"
status=0
{ KADET_MAG=$build/mag magic -dnull -noconsole -rcfile "$magicrc" "$here/rows.tcl"; } \
    < /dev/null > magic.log 2>&1 || status=$?
[ "$status" = 0 ] || fail "Magic stopped with status $status, see $build/magic/magic.log"
[ ! -f error ] || fail "rows.tcl stopped: $(head -n 1 error)"
[ -f done ] || fail "Magic stopped early, see $build/magic/magic.log"
problem=$(grep -v '^WARNING: RLIMIT_NOFILE' magic.log |
    grep -i -m 1 -E "error|unrecognized|unknown|can't|cannot|couldn't|problems occurred") || true
[ -z "$problem" ] || fail "Magic log: $problem"

# DRC per case
# --density_thr sets the thread count of every deck, not only density;
# left out, each deck takes all cores.
declare -A instances markers_file
for case in $cases; do
    top=rows_$case
    gds=$build/magic/$top.gds
    run=$build/drc/$case
    [ -f "$gds" ] || fail "Magic wrote no $gds"
    instances[$case]=$("$python" "$here/check.py" placement "$gds" placement.txt "$top") || exit 1

    mkdir -p "$run"
    status=0
    { "$python" "$run_drc" --path="$gds" --topcell="$top" --run_dir="$run" \
        --mp=1 --density_thr=1 --no_density; } > "$run/run_drc.log" 2>&1 || status=$?
    [ "$status" = 0 ] || [ "$status" = 1 ] ||
        fail "run_drc.py stopped with status $status on $case, see $run/run_drc.log"
    for deck in $decks; do
        grep -q "completed in" "$run/${top}_${top}_$deck.log" 2>/dev/null ||
            fail "KLayout deck $deck did not finish on $case, see $run"
    done
    report=$run/${top}_${top}_full.lyrdb
    [ -f "$report" ] || fail "no merged report $report"
    "$python" "$here/check.py" markers "$report" "$top" "$run/run_drc.log" "$status" \
        > "$run/markers.txt" || exit 1
    markers_file[$case]=$run/markers.txt
done

# summary
# NBL.b heads each case's rows, with 0 markers when it has none.
rule_rows() {
    local file=$1
    awk '$1 == "NBL.b" { found = 1; print } END { if (!found) print "NBL.b 0 -" }' "$file"
    awk '$1 != "NBL.b"' "$file"
}

{
    echo "KADET fill trial, Magic $magic_version, KLayout $klayout_version"
    echo
    echo "Two rows on a shared VDD rail at y 5.04 um, the upper one flipped,"
    echo "with the row gaps at different x (rows_gaps) and the same gaps filled"
    echo "(rows_filled). Top cell, cell, x and y in um, orientation:"
    sed 's/^/  /' placement.txt
    echo
    echo "DRC: run_drc.py --mp=1 --density_thr=1 --no_density, decks $decks."
    echo "Rules with markers, and NBL.b in any case:"
    echo
    printf "  %-8s  %9s  %-16s  %7s  %s\n" case instances rule markers "marker cells"
    for case in $cases; do
        while read -r rule number where; do
            printf "  %-8s  %9s  %-16s  %7s  %s\n" "$case" "${instances[$case]}" "$rule" "$number" "$where"
        done < <(rule_rows "${markers_file[$case]}")
    done
    echo
    echo "KADET layouts, copied from $root/mag:"
    (cd "$build/mag" && sha1sum ./*.mag | sed 's/^/  /; s/ \.\// /')
    echo "kit: $kit"
    echo "one thread, $(( $(date +%s) - started )) s in all"
} > "$build/summary.txt"
cat "$build/summary.txt"
