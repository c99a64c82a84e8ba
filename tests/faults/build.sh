#!/usr/bin/env bash
# Builds orvts for the fault checks in build/fault, by a path relative to the copy that is being judged. The
# planted copy and the clean copy are built by this same script, with the same options as build/main.
set -euo pipefail
cd "$(dirname "$0")/../.."
cmake -S . -B build/fault -G Ninja -DCMAKE_BUILD_TYPE=RelWithDebInfo >/dev/null
cmake --build build/fault --target orvts orvts_tests
