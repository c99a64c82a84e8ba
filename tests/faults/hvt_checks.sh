#!/usr/bin/env bash
# Runs the two checks that the hvt fault must fail and names each that fails for the fault's own reasons: the
# two hand calculations of clkinv_8 miss their product, and the ledger finds rows that differ from the run only
# for arcs that pfet_01v8_hvt drives. Anything else that goes wrong, such as a failed build, a crash, a run that
# stops or a ledger problem of another kind, is no catch and ends with status 2.
set -uo pipefail
cd "$(dirname "$0")/../.."

build=build/fault
hand_tests=(PredictHand.AlphaCellRiseOfClkinv8FromTheHvtRow PredictHand.SquareCellFallOfClkinv8FromTheNfetRow)
logs=$(mktemp -d)
trap 'rm -rf "$logs"' EXIT

broken() {
  echo "hvt checks could not judge the fault: $*"
  exit 2
}

# the verdict of judge.sh on one check: 0 passed, 1 failed for the fault's reason
judged() {
  local verdict
  verdict=$(STATUS=$1 bash tests/faults/judge.sh "${@:2}")
  case $? in
    0) return 0 ;;
    1) return 1 ;;
    *) broken "$verdict" ;;
  esac
}

bash tests/faults/build.sh >"$logs/build" 2>&1 || broken "the build failed: $(tail -n 3 "$logs/build")"

failed=()

# hand calculations
filter=$(IFS=:; echo "${hand_tests[*]}")
"$build/orvts_tests" --gtest_filter="$filter" >"$logs/hand" 2>&1
judged $? hand "$logs/hand" "${#hand_tests[@]}" || failed+=(hand)

# ledger
"$build/orvts" run config/ci.toml -j 2 >"$logs/run" 2>&1 || broken "orvts run failed: $(tail -n 3 "$logs/run")"
"$build/orvts" kit config/ci.toml >"$logs/kit" 2>&1 || broken "orvts kit failed"
"$build/orvts" ledger config/ci.toml >"$logs/ledger" 2>&1
judged $? ledger "$logs/ledger" "$logs/kit" || failed+=(ledger)

if ((${#failed[@]})); then
  echo "hvt checks failed: ${failed[*]}"
  exit 1
fi
echo "hvt checks passed"
