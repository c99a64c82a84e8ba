#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

# netgen run as kit::compare_with_schematic runs it, on a21oi_1's netlists of tests/cases/extraction
kit=${PDK_ROOT:?PDK_ROOT is not set}/sky130A
cell=sky130_fd_sc_hd__a21oi_1
root=$PWD
folder=$(mktemp -d)
trap 'rm -rf "$folder"' EXIT
for name in matching extra_port inputs_swapped output_renamed length_changed; do
  (cd "$folder" && ORVTS_NETGEN_SETUP="$kit/libs.tech/netgen/sky130A_setup.tcl" netgen -batch lvs \
    "$root/tests/cases/extraction/$name.spice $cell" \
    "$kit/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice $cell" \
    "$root/tcl/lvs_setup.tcl" "$name.lvs" >/dev/null)
  cp "$folder/$name.lvs" tests/fixtures/lvs/
done
