#!/usr/bin/env bash
# Judges one log of the hvt fault's checks by the exit status that STATUS holds. It ends with 0 where the check
# passed, 1 where it failed for the fault's own reason and 2, printing why, where it failed for another reason.
set -uo pipefail

other() {
  echo "$*"
  exit 2
}

# arguments
(($# == 3)) || other "judge.sh: hand LOG COUNT or ledger LOG KITLOG, with STATUS set"
[[ -n ${STATUS:-} ]] || other "judge.sh: STATUS holds no exit status"
kind=$1
log=$2
status=$STATUS
[[ -r $log ]] || other "judge.sh: $log cannot be read"

case $kind in
  hand)
    count=$3
    grep -q "^\[==========\] $count tests\? from .* ran" "$log" || other "the hand tests did not all run"
    case $status in
      0) exit 0 ;;
      1)
        # a test that misses counts only where its product and hand figure differ, not where it stops early
        misses=$(grep -c "The difference between product and hand is" "$log")
        failed=$(grep -c "^\[  FAILED  \] [A-Za-z0-9_]*\.[A-Za-z0-9_]* (" "$log")
        ((misses == failed)) || other "a hand test failed for another reason: $(grep -m 3 -E 'Failure|exception' "$log")"
        ((failed == count)) || other "$failed of the $count hand tests failed"
        exit 1
        ;;
      *) other "the hand tests ended with status $status" ;;
    esac
    ;;
  ledger)
    kit=$3
    [[ -r $kit ]] || other "$kit cannot be read"
    hvt_arcs=$(awk '/^[^ ]/ { cell = $1; sub(/:$/, "", cell) } /^  / && /by pfet_01v8_hvt/ { print cell "/" $1 }' "$kit")
    [[ -n $hvt_arcs ]] || other "orvts kit names no arc that pfet_01v8_hvt drives"
    case $status in
      0) exit 0 ;;
      1) ;;
      *) other "orvts ledger ended with status $status: $(tail -n 3 "$log")" ;;
    esac
    others=()
    problems=0
    while IFS= read -r line; do
      case $line in
        "ledger: not run: "* | "ledger: "*" rows agree with the run, "*) continue ;;
        "orvts: ledger: signoff/pending and the run disagree in "*) continue ;;
        "ledger: the figure of orvts:"*" differs: "*) key=${line#ledger: the figure of } key=${key%% *} ;;
        "ledger: a miss with no row: "* | "ledger: a row with no miss: "*) key=${line#*: *: } key=${key%% *} ;;
        *) others+=("$line"); continue ;;
      esac
      problems=$((problems + 1))
      if [[ $key == orvts:* ]]; then
        grep -qxF "${key##*:}" <<<"$hvt_arcs" || others+=("$line")
      else
        # a cell's present row comes or goes with its arcs
        cell=${key#*:liberty:} cell=${cell%%/*}
        grep -q "^${cell#sky130_fd_sc_hd__}/" <<<"$hvt_arcs" || others+=("$line")
      fi
    done <"$log"
    ((${#others[@]} == 0)) || other "the ledger failed for another reason: ${others[*]}"
    ((problems > 0)) || other "the ledger failed and names no row"
    exit 1
    ;;
  *) other "judge.sh: '$kind' is neither hand nor ledger" ;;
esac
