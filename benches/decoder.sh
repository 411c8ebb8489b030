#!/usr/bin/env bash
# decoder: row decoder_bench (figure decoder.failures). Compiles the self-checking bench
# tb/decoder_tb.sv around rtl/arivec_ctrl.sv and its reference model with Icarus, runs it in
# $SIGNOFF_DIR (else build/logic/decoder) and prints its output, ending in "failures = N".
# Exits non-zero when compiling or running fails or the failures line is missing; the figure
# itself is judged by the limits file, not here. No analog corner bears on it.
#
#   RTL_DIR=dir benches/decoder.sh    compiles another copy of the RTL (planted-fault runs)
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
rtl=${RTL_DIR:-$root/rtl}
run=${SIGNOFF_DIR:-$root/build/logic/decoder}
mkdir -p "$run"
cd "$run"
rm -f decoder_tb.vvp decoder.log

if ! iverilog -g2012 -Wall -Wno-timescale -I "$rtl" -o decoder_tb.vvp \
        "$root/tb/ref_model.sv" "$rtl/arivec_ctrl.sv" "$root/tb/decoder_tb.sv"; then
    echo "decoder: iverilog failed" >&2
    exit 1
fi

status=0
vvp -n decoder_tb.vvp > decoder.log 2>&1 || status=$?
cat decoder.log
if [ "$status" -ne 0 ]; then
    echo "decoder: vvp exited with status $status" >&2
    exit 1
fi
count=$(grep -c -E '^failures = [0-9]+$' decoder.log || true)
if [ "$count" -ne 1 ]; then
    echo "decoder: expected exactly one 'failures = N' line, found $count" >&2
    exit 1
fi
exit 0
