#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
bash scripts/setup.sh
config=${1:-config/ci.toml}
shift || true
build/main/orvts run "$config" -j "$(nproc)" "$@"
