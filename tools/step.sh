#!/usr/bin/env bash
# Run one step of make check and print its wall time, also when it fails
# Usage: tools/step.sh NAME COMMAND [ARGUMENT...]
set -u

if (($# < 2)); then
  echo "step: usage: tools/step.sh NAME COMMAND [ARGUMENT...]" >&2
  exit 2
fi
name=$1
shift
start=$(date +%s.%N)
status=0
"$@" || status=$?
seconds=$(awk -v start="$start" -v stop="$(date +%s.%N)" 'BEGIN { printf "%.1f", stop - start }')
if ((status == 0)); then
  echo "step $name: ${seconds} s"
else
  echo "step $name: failed with status $status after ${seconds} s"
fi
exit "$status"
