#!/usr/bin/env bash
# Builds orvts for the fault checks in build/fault, by a path relative to the copy that is being judged. The
# planted copy and the clean copy are built by this same script, with the same options as build/main.
set -euo pipefail
cd "$(dirname "$0")/../.."

# A clean copy compiles what the tests step compiled, so it takes those binaries rather than a second build. Its
# build/main still names the original tree, which is why a planted copy is never built there.
digest=$(bash scripts/sources_digest.sh)
if [[ -f build/main/sources.sha256 && $(<build/main/sources.sha256) == "$digest" && -x build/main/orvts
      && -x build/main/orvts_tests ]]; then
  mkdir -p build/fault
  cp build/main/orvts build/main/orvts_tests build/fault/
  echo "build.sh: the sources are those of build/main, whose binaries are taken"
  exit 0
fi

# a build/fault copied from another tree names that tree and cannot be configured here
if [[ -f build/fault/CMakeCache.txt ]] && ! grep -qxF "CMAKE_HOME_DIRECTORY:INTERNAL=$PWD" build/fault/CMakeCache.txt; then
  rm -rf build/fault
fi
cmake -S . -B build/fault -G Ninja -DCMAKE_BUILD_TYPE=RelWithDebInfo >/dev/null
cmake --build build/fault --target orvts orvts_tests
