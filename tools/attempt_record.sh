#!/usr/bin/env bash
# ---------------------------------------------------------------------
# attempt_record.sh  start-up record of one reference attempt
# ---------------------------------------------------------------------
# usage: tools/attempt_record.sh NAME COMMIT PATCH|- "CHANGE" OUT
#
# Exports COMMIT into build/attempts/NAME, applies PATCH there when one
# is given, draws the layouts where that tree has a layout target, and
# runs the startup bench at tt, ss_cold and ff_hot. OUT gets a header
# naming the netlist change, the tree and the command, then the bench's
# output unchanged. A run that ends with an error writes no record.
set -euo pipefail

name=$1 commit=$2 patch=$3 change=$4 out=$5
root=$(git rev-parse --show-toplevel)
tree=$root/build/attempts/$name
corners=tt,ss_cold,ff_hot
command="signoff sim signoff/clarion_biquad.toml startup --corner $corners --samples 0 -j 3 --out build/record"

# tree of the attempt
rm -rf "$tree"
mkdir -p "$tree"
git -C "$root" archive "$commit" | tar -x -C "$tree"
if [ "$patch" != - ]; then
  patch -d "$tree" -p1 --quiet <"$root/$patch"
fi
if grep -q '^layout:' "$tree/Makefile"; then
  make -C "$tree" --quiet layout >"$tree/layout.log" 2>&1
fi

# startup bench; exit status 1 is a missed row, which is the record
status=0
(cd "$tree" && $command) >"$tree/startup.log" 2>&1 || status=$?
if [ "$status" -gt 1 ]; then
  cat "$tree/startup.log" >&2
  echo "attempt_record: startup bench failed with status $status" >&2
  exit 1
fi

# record
source="commit $(git -C "$root" rev-parse "$commit")"
if [ "$patch" != - ]; then
  source="$source with $patch applied"
fi
{
  echo "Start-up record of one reference attempt, written by tools/attempt_record.sh"
  echo "attempt:  $name"
  echo "change:   $change"
  echo "tree:     $source"
  echo "command:  $command"
  echo "exit:     $status"
  echo
  cat "$tree/startup.log"
} >"$root/$out"
echo "$out: exit $status"
