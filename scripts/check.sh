#!/usr/bin/env bash
# Tests and sign-off
set -uo pipefail
cd "$(dirname "$0")/.."

failed=0

# Test the measurements
echo "check: pytest of the measurement scripts"
python3 -m pytest -v tests
case $? in
    0) ;;
    *) echo "check: pytest failed" >&2; failed=1 ;;
esac

# Sign off every configuration
for config in signoff/*.toml; do
    case "$config" in *.limits.toml) continue ;; esac
    echo "check: signoff run $config"
    signoff run "$config" || { echo "check: $config did not sign off (exit $?)" >&2; failed=1; }
done

# Print what is still open
echo "check: signoff/pending"
cat signoff/pending

exit $failed
