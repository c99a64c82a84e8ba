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

bash tests/faults/build.sh >"$logs/build" 2>&1 || broken "the build failed: $(tail -n 3 "$logs/build")"

failed=()

# hand calculations
filter=$(IFS=:; echo "${hand_tests[*]}")
"$build/orvts_tests" --gtest_filter="$filter" >"$logs/hand" 2>&1
status=$?
grep -q "^\[==========\] ${#hand_tests[@]} tests from .* ran" "$logs/hand" || broken "the hand tests did not all run"
case $status in
  0) ;;
  1)
    # a test that misses counts only where its product and hand figure differ, not where it stops early
    misses=$(grep -c "The difference between product and hand is" "$logs/hand")
    stops=$(grep -c "^\[  FAILED  \] PredictHand\.[A-Za-z0-9]* (" "$logs/hand")
    [[ $misses -eq $stops ]] || broken "a hand test failed for another reason: $(grep -m 3 -E 'Failure|exception' "$logs/hand")"
    [[ $stops -eq ${#hand_tests[@]} ]] && failed+=(hand)
    ;;
  *) broken "the hand tests ended with status $status" ;;
esac

# ledger
"$build/orvts" run config/ci.toml -j 2 >"$logs/run" 2>&1 || broken "orvts run failed: $(tail -n 3 "$logs/run")"
"$build/orvts" kit config/ci.toml >"$logs/kit" 2>&1 || broken "orvts kit failed"
hvt_arcs=$(awk '/^[^ ]/ { cell = $1; sub(/:$/, "", cell) } /^  / && /by pfet_01v8_hvt/ { print cell "/" $1 }' "$logs/kit")
[[ -n $hvt_arcs ]] || broken "orvts kit names no arc that pfet_01v8_hvt drives"
"$build/orvts" ledger config/ci.toml >"$logs/ledger" 2>&1
status=$?
case $status in
  0) ;;
  1)
    others=0
    while IFS= read -r line; do
      case $line in
        "ledger: not run: "* | "ledger: "*" rows agree with the run, "*) continue ;;
        "ledger: the figure of orvts:"*" differs: "*) key=${line#ledger: the figure of } key=${key%% *} ;;
        "ledger: a miss with no row: "* | "ledger: a row with no miss: "*) key=${line#*: *: } key=${key%% *} ;;
        *) others=1; echo "$line"; continue ;;
      esac
      if [[ $key == orvts:* ]]; then
        grep -qxF "${key##*:}" <<<"$hvt_arcs" || { others=1; echo "$line"; }
      else
        # a cell's present row comes or goes with its arcs
        cell=${key#*:liberty:} cell=${cell%%/*}
        grep -q "^${cell#sky130_fd_sc_hd__}/" <<<"$hvt_arcs" || { others=1; echo "$line"; }
      fi
    done <"$logs/ledger"
    ((others)) && broken "the ledger failed for a reason other than rows of arcs that pfet_01v8_hvt drives"
    failed+=(ledger)
    ;;
  *) broken "orvts ledger ended with status $status: $(tail -n 3 "$logs/ledger")" ;;
esac

if ((${#failed[@]})); then
  echo "hvt checks failed: ${failed[*]}"
  exit 1
fi
echo "hvt checks passed"
