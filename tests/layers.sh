#!/usr/bin/env bash
set -uo pipefail

problems=0

problem() {
  echo "layers: $*"
  problems=$((problems + 1))
}

stop() {
  echo "layers: $*"
  exit 1
}

(($# == 1)) || stop "usage: layers.sh SOURCE_ROOT"
root=${1%/}
[[ -d $root ]] || stop "$root is not a folder"

# the order
order=$root/layers.txt
mapfile -t names 2>/dev/null <"$order" || stop "$order cannot be read"
((${#names[@]} > 0)) || stop "$order names no layer"
declare -A rank=()
for n in "${!names[@]}"; do
  name=${names[n]}
  [[ $name =~ ^[a-z][a-z0-9_]*$ ]] || stop "$order:$((n + 1)): '$name' is not a folder name"
  [[ -z ${rank[$name]:-} ]] || stop "$order:$((n + 1)): $name stands twice"
  rank[$name]=$((n + 1))
  [[ -d $root/$name ]] || problem "$order:$((n + 1)): $name is no folder of $root"
done
top=$((${#names[@]} + 1))

# every folder in the order
for folder in "$root"/*/; do
  [[ -d $folder ]] || continue
  folder=${folder%/}
  folder=${folder##*/}
  [[ -n ${rank[$folder]:-} ]] || problem "$root/$folder is missing from $order"
done

# the includes of every file
listing=$(find "$root" -mindepth 1 \( -name '*.h' -o -name '*.cpp' \) | LC_ALL=C sort) || stop "$root cannot be listed"
[[ -n $listing ]] || stop "$root holds no source file"
count=0
while IFS= read -r file; do
  count=$((count + 1))
  relative=${file#"$root"/}
  if [[ $relative == */* ]]; then
    layer=${relative%%/*}
    own=${rank[$layer]:-}
    [[ -n $own ]] || continue
  else
    # a file of the root itself, such as main.cpp, stands above every layer
    layer="the root"
    own=$top
  fi
  lines=()
  if ! mapfile -t lines 2>/dev/null <"$file"; then
    problem "$file cannot be read"
    continue
  fi
  for n in "${!lines[@]}"; do
    line=${lines[n]}
    [[ $line =~ ^[[:space:]]*#[[:space:]]*include[[:space:]]*[\"\<] ]] || continue
    where="$file:$((n + 1))"
    if [[ $line =~ ^[[:space:]]*#[[:space:]]*include[[:space:]]*\"([^\"]+)\"[[:space:]]*(//.*)?$ ]]; then
      path=${BASH_REMATCH[1]}
    elif [[ $line =~ ^[[:space:]]*#[[:space:]]*include[[:space:]]*\<([^\>]+)\>[[:space:]]*(//.*)?$ ]]; then
      path=${BASH_REMATCH[1]}
      # the compiler finds a header in angle brackets below the root as well, since the root is on its include
      # path, so such a header is checked like a quoted one and any other is the system's
      [[ -n ${rank[${path%%/*}]:-} || -e $root/$path ]] || continue
    else
      problem "$where: cannot read the include: $line"
      continue
    fi
    if [[ $path != */* ]]; then
      problem "$where: $path names no folder"
      continue
    fi
    target=${path%%/*}
    wanted=${rank[$target]:-}
    if [[ -z $wanted ]]; then
      problem "$where: includes from $target, which $order does not name"
    elif ((wanted > own)); then
      problem "$where: $layer includes from $target, a higher layer"
    fi
  done
done <<<"$listing"

((problems != 1)) || stop "one problem"
((problems == 0)) || stop "$problems problems"
echo "layers: every include of the $count files below $root points to its own or a lower layer"
