#!/bin/bash
#-----------------------------------------------------------------------
# generate.sh   characteriser fixtures from a finished char run
#-----------------------------------------------------------------------

set -euo pipefail
root=$(cd "$(dirname "$0")/../../.." && pwd)
cd "$root"
here=tests/cases/char
run="tclsh kadet.tcl char --corner typ,slow"

# detff_jk_x1 log at typ, cut
log=build/char/typ/detff_jk_x1/ngspice.out
{
    echo "# $log of '$run', cut to ngspice's first 78 lines,"
    echo "# every line that starts with KADET and ngspice's closing line"
    head -78 "$log" | grep -v '^KADET'
    grep '^KADET' "$log"
    tail -1 "$log"
} > $here/detff_jk_x1_typ.out

# stored results at typ
for cell in inv_x2 tiehilo detff_jk_x1; do
    {
        echo "# build/char/typ/$cell/results as '$run' stored it, copied unchanged"
        cat build/char/typ/$cell/results
    } > $here/$cell.results
done
echo "generate.sh: $here"
