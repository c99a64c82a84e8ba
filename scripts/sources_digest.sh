#!/usr/bin/env bash
# Prints one SHA-256 over the files that the build compiles, by their paths from the project root.
set -euo pipefail
cd "$(dirname "$0")/.."
find CMakeLists.txt src tests -type f \( -name CMakeLists.txt -o -name '*.cpp' -o -name '*.h' \) -print0 \
  | LC_ALL=C sort -z | xargs -0 sha256sum | sha256sum | cut -d' ' -f1
