#!/bin/sh
# Compiles and runs one Icarus testbench from the project root and passes on its
# figures. Usage: tools/icarus_bench.sh FIGURE TOP SOURCE...
set -eu

figure=$1
top=$2
shift 2

work=${SIGNOFF_DIR:-build/rtl/$top}
mkdir -p "$work"
rm -f "$work/$top.vvp" "$work/$top.log"

if ! iverilog -g2012 -Wall -s "$top" -o "$work/$top.vvp" "$@"; then
    echo "error: iverilog failed on $top" >&2
    exit 1
fi

# vvp's status is kept apart from the log, since a pipe would hide it
status=0
vvp -n "$work/$top.vvp" > "$work/$top.log" 2>&1 || status=$?
cat "$work/$top.log"
if [ "$status" -ne 0 ]; then
    echo "error: vvp stopped with status $status in $top" >&2
    exit 1
fi

if ! grep -Eq "^$figure = [0-9]+\$" "$work/$top.log"; then
    echo "error: $top printed no '$figure = N' line" >&2
    exit 1
fi
