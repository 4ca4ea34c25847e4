#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# build_sequencer.sh  --  compile the sequencer for d_cosim
# ------------------------------------------------------------------------------

set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
output="$root/build/sim/lirreg_sequencer.vvp"

mkdir -p "$(dirname "$output")"
iverilog -g2012 -Wall -s lirreg_sequencer -o "$output" "$root/rtl/lirreg_sequencer.sv"
echo "built $output"
