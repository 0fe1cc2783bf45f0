#!/bin/sh
# Build and run one Icarus testbench: icarus.sh TOP FILE...
set -eu

top=$1
shift
dir=${SIGNOFF_DIR:-build/icarus/$top}
mkdir -p "$dir"

iverilog -g2012 -s "$top" -o "$dir/$top.vvp" "$@"
vvp -n "$dir/$top.vvp"
