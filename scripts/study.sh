#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

# the study file, then options of orvts run such as -j
config=config/ci.toml
if (($#)) && [[ $1 != -* ]]; then
  config=$1
  shift
fi

# a study run needs the orvts binary alone
bash scripts/setup.sh orvts
build/main/orvts run "$config" "$@"
