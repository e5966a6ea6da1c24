#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# check.sh    tests, then signoff on every configuration
# ---------------------------------------------------------------------------
set -uo pipefail

cd "$(dirname "$0")/.."
passed=0
failed=0

# python tests
if python3 -m pytest -q tests; then
  passed=$((passed + 1))
else
  failed=$((failed + 1))
fi

# every configuration
for config in signoff/*.toml; do
  case $config in *.limits.toml) continue ;; esac
  name=$(basename "$config" .toml)
  log=build/signoff-$name.log
  mkdir -p build
  signoff run "$config" 2>&1 | tee "$log"
  verdict=$(tail -n 1 "$log")
  case $verdict in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) passed=$((passed + 1)) ;;
    *) failed=$((failed + 1)); echo "check: $config ended '$verdict'" >&2 ;;
  esac
done

# open items
echo
echo "Open items (signoff/pending):"
grep -v '^[[:space:]]*$' signoff/pending | sed 's/^/  /'
echo
echo "check: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
