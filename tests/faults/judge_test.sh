#!/usr/bin/env bash
set -uo pipefail
cd "$(dirname "$0")/../.."

cases=tests/cases/faults
failures=0

expect() {
  local want=$1 status=$2
  shift 2
  local said
  said=$(STATUS=$status bash tests/faults/judge.sh "$@")
  local got=$?
  if ((got != want)); then
    echo "judge.sh $* with status $status: $got, expected $want ($said)"
    failures=$((failures + 1))
  fi
}

# hand tests
expect 0 0 hand "$cases/hand_passed.txt" 2
expect 1 1 hand "$cases/hand_missed.txt" 2
expect 2 1 hand "$cases/hand_stopped.txt" 2
expect 2 1 hand "$cases/hand_one_missed.txt" 2
expect 2 1 hand "$cases/hand_none_ran.txt" 2
expect 2 134 hand "$cases/hand_missed.txt" 2
expect 2 1 hand "$cases/hand_missed.txt" 3
expect 2 0 hand "$cases/absent.txt" 2

# ledger
expect 0 0 ledger "$cases/ledger_agrees.txt" "$cases/kit.txt"
expect 1 1 ledger "$cases/ledger_hvt_rows.txt" "$cases/kit.txt"
expect 2 1 ledger "$cases/ledger_other_arc.txt" "$cases/kit.txt"
expect 2 1 ledger "$cases/ledger_stands_twice.txt" "$cases/kit.txt"
expect 2 1 ledger "$cases/ledger_stages_row.txt" "$cases/kit.txt"
expect 2 1 ledger "$cases/ledger_no_row.txt" "$cases/kit.txt"
expect 2 1 ledger "$cases/ledger_stopped.txt" "$cases/kit.txt"
expect 2 139 ledger "$cases/ledger_hvt_rows.txt" "$cases/kit.txt"
expect 2 1 ledger "$cases/ledger_hvt_rows.txt" "$cases/absent.txt"
expect 2 1 ledger "$cases/ledger_hvt_rows.txt" "$cases/ledger_agrees.txt"

# no status, a missing argument or an unknown kind
bash tests/faults/judge.sh hand "$cases/hand_passed.txt" 2 >/dev/null
if (($? != 2)); then
  echo "judge.sh without STATUS: not 2"
  failures=$((failures + 1))
fi
expect 2 0 hand "$cases/hand_passed.txt"
expect 2 0 other "$cases/hand_passed.txt" 2

if ((failures)); then
  echo "judge_test: $failures cases failed"
  exit 1
fi
echo "judge_test: every case holds"
