#!/usr/bin/env bash
# Runs the two checks that the hvt fault must fail, and names each that fails. A copy without build/fault is
# the clean one, and runs the project's own build.
set -uo pipefail
cd "$(dirname "$0")/../.."

build=build/fault
[[ -x $build/orvts && -x $build/orvts_tests ]] || build=build/main

failed=()
"$build/orvts_tests" --gtest_filter='PredictHand.*' || failed+=(hand)
{ "$build/orvts" run config/ci.toml -j 2 >/dev/null && "$build/orvts" ledger config/ci.toml; } || failed+=(ledger)

if ((${#failed[@]})); then
  echo "hvt checks failed: ${failed[*]}"
  exit 1
fi
