#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/../.."

export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
PYTHON=.venv/bin/python
RUN=build/flexcell/run.txt

now() { date +%s%N; }
took() { local tenths=$(( ($(now) - $1) / 100000000 )); echo "$((tenths / 10)).$((tenths % 10)) s"; }

# ENVIRONMENT
make setup

# RUN RECORD
mkdir -p build/flexcell
{
    echo "date: $(date)"
    echo "cores: $(nproc)"
} > "$RUN"

# BUILD
start=$(now)
"$PYTHON" studies/flexcell/build.py
echo "build: $(took "$start")" >> "$RUN"

# DRC
# signoff ends with exit 1 when a cell fails DRC, which is the expected
# outcome here. Exit 2 and above is a configuration or tool error and stops.
start=$(now)
status=0
signoff run studies/flexcell/flexcell.toml --only drc || status=$?
echo "drc: $(took "$start")" >> "$RUN"
if [ "$status" -gt 1 ]; then
    echo "run.sh: signoff stopped with exit $status" >&2
    exit "$status"
fi

# REPORT
"$PYTHON" studies/flexcell/report.py
