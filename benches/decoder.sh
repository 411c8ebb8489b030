#!/usr/bin/env bash
###############################################################################
# decoder.sh  Icarus run of the decoder testbench
###############################################################################
# RTL_DIR=dir compiles another copy of the RTL.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
rtl=${RTL_DIR:-$root/rtl}
run=${SIGNOFF_DIR:-$root/build/logic/decoder}
mkdir -p "$run"
cd "$run"
rm -f decoder_tb.vvp decoder.log

#---- compile -----------------------------------------------------------------
if ! iverilog -g2012 -Wall -Wno-timescale -I "$rtl" -o decoder_tb.vvp \
        "$root/tb/ref_model.sv" "$rtl/arivec_ctrl.sv" "$root/tb/decoder_tb.sv"; then
    echo "decoder: iverilog failed" >&2
    exit 1
fi

#---- run ---------------------------------------------------------------------
status=0
vvp -n decoder_tb.vvp > decoder.log 2>&1 || status=$?
cat decoder.log
if [ "$status" -ne 0 ]; then
    echo "decoder: vvp exited with status $status" >&2
    exit 1
fi

#---- result ------------------------------------------------------------------
# failures is the row's figure; only its line is checked here
count=$(grep -c -E '^failures = [0-9]+$' decoder.log || true)
if [ "$count" -ne 1 ]; then
    echo "decoder: expected exactly one 'failures = N' line, found $count" >&2
    exit 1
fi
exit 0
