#!/usr/bin/env bash
# Sequencer testbench
set -u

root="${ROOT:-$(cd "$(dirname "$0")/.." && pwd)}"
log="$(mktemp)"
trap 'rm -f "$log"' EXIT

# build and run the testbench
echo "running make seq in $root"
make -C "$root" --no-print-directory seq 2>&1 | tee "$log"
status=${PIPESTATUS[0]}
if [ "$status" -ne 0 ]; then
  echo "make seq failed with status $status"
  exit 1
fi

# require both figures as the last two lines
errors_line="$(tail -n 2 "$log" | head -n 1)"
unknowns_line="$(tail -n 1 "$log")"
if ! [[ "$errors_line" =~ ^errors\ =\ [0-9]+$ ]]; then
  echo "testbench did not report errors"
  exit 1
fi
if ! [[ "$unknowns_line" =~ ^unknowns\ =\ [0-9]+$ ]]; then
  echo "testbench did not report unknowns"
  exit 1
fi

echo "$errors_line"
echo "$unknowns_line"
