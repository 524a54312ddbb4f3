#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# check.sh   Unit tests, sign-off run and open items
# ----------------------------------------------------------------------------
set -uo pipefail
cd "$(dirname "$0")/.."

status=0
started=$(date +%s)
rm -rf build/cpu

# unit tests
python3 tools/cpu_time.py build/cpu/tests.cpu "unit tests" -- python3 -m pytest -q tests
code=$?
if [ "$code" -ne 0 ]; then
    echo "check: pytest exited with $code" >&2
    status=1
fi

# sign-off
python3 tools/cpu_time.py build/cpu/signoff.cpu signoff -- signoff run signoff/ilcm.toml
code=$?
if [ "$code" -ne 0 ]; then
    echo "check: signoff run exited with $code" >&2
    status=1
fi

# open items
echo
echo "== signoff/pending =="
cat signoff/pending
echo
python3 tools/twins.py signoff/ilcm.limits.toml build/signoff/ilcm || status=1
echo
python3 tools/cpu_report.py build/signoff/ilcm build/cpu || status=1
echo "check: wall time $(( ($(date +%s) - started) / 60 )) minutes"

exit $status
