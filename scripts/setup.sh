#!/usr/bin/env bash
# Installs the Debian packages orvts builds with, then configures and builds it in build/main.
set -euo pipefail
cd "$(dirname "$0")/.."

packages=(cmake ninja-build g++ libeigen3-dev libgtest-dev libtomlplusplus-dev libcli11-dev libfmt-dev
          libssl-dev libreproc-dev nlohmann-json3-dev)
missing=()
for package in "${packages[@]}"; do
  dpkg -s "$package" >/dev/null 2>&1 || missing+=("$package")
done
if ((${#missing[@]})); then
  apt-get update -qq
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing[@]}"
fi

# ngspice 45, OpenSTA, Yosys and signoff come with the machine, not from Debian
for tool in ngspice sta yosys signoff; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH" >&2; exit 1; }
done
[[ -n "${PDK_ROOT:-}" && -d "$PDK_ROOT/sky130A" ]] || { echo "setup: PDK_ROOT does not hold sky130A" >&2; exit 1; }

cmake -S . -B build/main -G Ninja -DCMAKE_BUILD_TYPE=RelWithDebInfo >/dev/null
# the targets named as arguments, or every target with the tests
rm -f build/main/sources.sha256
if (($#)); then
  cmake --build build/main --target "$@"
else
  cmake --build build/main
  # the fault checks' clean copy takes these binaries where its sources have this digest
  bash scripts/sources_digest.sh >build/main/sources.sha256
fi
