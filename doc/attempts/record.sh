#!/usr/bin/env bash
# usage: doc/attempts/record.sh COMMIT PATCH|none RECORD "what the attempt changes"
set -euo pipefail
commit=$1 patch=$2 record=$3 change=$4
root=$(git rev-parse --show-toplevel)
copy=$(mktemp -d)
trap 'rm -rf "$copy"' EXIT

git -C "$root" archive "$commit" | tar -x -C "$copy"
[ "$patch" = none ] || patch -s -d "$copy" -p1 < "$patch"
make -C "$copy" netlists > /dev/null
# A missed row makes signoff sim exit non-zero, which is what an attempt records, so the status is
# written into the record rather than stopping the script.
status=0
output=$(cd "$copy" && signoff sim signoff/follower.toml loop range 2>&1) || status=$?

{
  echo "Gain attempt, written by doc/attempts/record.sh from commit $commit"
  echo "Change: $change"
  echo "Patch: $(basename "$patch")"
  echo "Command: signoff sim signoff/follower.toml loop range (every corner, schematic netlists)"
  echo
  echo "Exit status: $status"
  echo
  echo "${output//$copy\//}"
} > "$record"
