#!/bin/bash
#-----------------------------------------------------------------------
# generate.sh   study cases: drc-only report, figure removed
#-----------------------------------------------------------------------

set -euo pipefail
root=$(cd "$(dirname "$0")/../../.." && pwd)
cd "$root"
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK=ihp-sg13g2
cases=tests/cases/study

# drc-only run under its own name, so the whole run's report stays
signoff run signoff/kadet.toml --only drc -D run=studycase >/dev/null
mkdir -p $cases/drc_only
cp build/signoff/kadet-studycase/report.json $cases/drc_only/report.json

# the synthetic whole report less detff_pe_x1_tcq_ff at slow
mkdir -p $cases/one_missing/spec
cp $cases/whole/report.json $cases/one_missing/report.json
grep -v '^detff_pe_x1_tcq_ff,slow,' $cases/whole/spec/values.csv > $cases/one_missing/spec/values.csv
echo "generate.sh: $cases/drc_only $cases/one_missing"
