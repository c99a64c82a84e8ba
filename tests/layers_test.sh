#!/usr/bin/env bash
set -uo pipefail
cd "$(dirname "$0")/.."

cases=tests/cases/layers
failures=0

expect() {
  local want=$1 root=$2 says=$3
  local said
  said=$(bash tests/layers.sh "$root" 2>&1)
  local got=$?
  if ((got != want)) || [[ $said != *"$says"* ]]; then
    echo "layers.sh $root: status $got, expected $want and '$says' ($said)"
    failures=$((failures + 1))
  fi
}

# includes
expect 0 "$cases/same_layer" "every include of the 4 files"
expect 1 "$cases/one_layer_up" "middle/part.cpp:3: middle includes from high, a higher layer"
expect 1 "$cases/garbled_include" "middle/part.cpp:1: cannot read the include"
expect 0 "$cases/angle_same_layer" "every include of the 4 files"
expect 1 "$cases/angle_one_layer_up" "middle/part.cpp:4: middle includes from high, a higher layer"
expect 1 "$cases/angle_garbled_include" "middle/part.cpp:1: cannot read the include"

# the order
expect 1 "$cases/unlisted_folder" "unlisted_folder/extra is missing from"
expect 1 "$cases/no_order" "layers.txt cannot be read"
expect 1 "$cases/garbled_order" "layers.txt:2: 'middle high' is not a folder name"

# a file that cannot be read, here a link to nothing
scratch=$(mktemp -d) || exit 1
trap 'rm -rf "$scratch"' EXIT
cp -r "$cases/same_layer" "$scratch/tree"
ln -s absent.h "$scratch/tree/low/lost.h"
expect 1 "$scratch/tree" "low/lost.h cannot be read"

# no tree or no argument
expect 1 "$cases/absent" "is not a folder"
said=$(bash tests/layers.sh 2>&1)
if (($? != 1)) || [[ $said != *usage* ]]; then
  echo "layers.sh without a tree: $said"
  failures=$((failures + 1))
fi

if ((failures)); then
  echo "layers_test: $failures cases failed"
  exit 1
fi
echo "layers_test: every case holds"
