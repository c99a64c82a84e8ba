#!/usr/bin/env bash
set -uo pipefail
cd "$(dirname "$0")/../.."

failures=0
scratch=$(mktemp -d) || exit 1
trap 'rm -rf "$scratch"' EXIT

# a cmake that only records that it was called
mkdir -p "$scratch/bin"
printf '#!/bin/sh\necho "$*" >>"%s/cmake.calls"\n' "$scratch" >"$scratch/bin/cmake"
chmod +x "$scratch/bin/cmake"

# a copy of the sources with the tests step's binaries and their digest
copy() {
  rm -rf "$scratch/tree" "$scratch/cmake.calls"
  mkdir -p "$scratch/tree/build/main"
  cp -r CMakeLists.txt src tests scripts "$scratch/tree/"
  echo tests-step-orvts >"$scratch/tree/build/main/orvts"
  echo tests-step-orvts_tests >"$scratch/tree/build/main/orvts_tests"
  chmod +x "$scratch/tree/build/main/orvts" "$scratch/tree/build/main/orvts_tests"
  bash "$scratch/tree/scripts/sources_digest.sh" >"$scratch/tree/build/main/sources.sha256"
}

expect() {
  local what=$1 built=$2
  PATH="$scratch/bin:$PATH" bash "$scratch/tree/tests/faults/build.sh" >/dev/null 2>&1
  local called=0
  [[ -s $scratch/cmake.calls ]] && called=1
  if ((called != built)); then
    echo "build_test: $what: cmake called $called, expected $built"
    failures=$((failures + 1))
  fi
}

# the clean copy takes the binaries
copy
expect "clean copy" 0
if [[ $(<"$scratch/tree/build/fault/orvts") != tests-step-orvts ]]; then
  echo "build_test: clean copy: build/fault/orvts is not the tests step's"
  failures=$((failures + 1))
fi

# one byte more in one source file, a missing binary or no digest builds afresh
copy
echo "// planted" >>"$scratch/tree/src/predict/parameters.cpp"
expect "planted copy" 1
copy
rm "$scratch/tree/build/main/orvts_tests"
expect "missing binary" 1
copy
rm "$scratch/tree/build/main/sources.sha256"
expect "no digest" 1

# a build/fault of another tree is not configured again
copy
mkdir -p "$scratch/tree/build/fault"
echo "CMAKE_HOME_DIRECTORY:INTERNAL=/elsewhere" >"$scratch/tree/build/fault/CMakeCache.txt"
echo "// planted" >>"$scratch/tree/src/predict/parameters.cpp"
expect "foreign build/fault" 1
if [[ -e $scratch/tree/build/fault/CMakeCache.txt ]]; then
  echo "build_test: foreign build/fault: its cache was kept"
  failures=$((failures + 1))
fi

if ((failures)); then
  echo "build_test: $failures cases failed"
  exit 1
fi
echo "build_test: every case holds"
