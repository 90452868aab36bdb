#!/usr/bin/env bash
set -euo pipefail

mkdir -p build/rtl
iverilog -g2012 -Wall -s cuastim_sequencer \
    -o build/rtl/cuastim_sequencer.vvp rtl/cuastim_sequencer.sv
