#!/usr/bin/env bash
###############################################################################
# reset.sh  Icarus reset test of the logic
###############################################################################
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
run=${SIGNOFF_DIR:-$root/build/logic/reset}
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
netlist=${NETLIST:+$(realpath "$NETLIST")}
mkdir -p "$run"
cd "$run"
rm -f reset_tb.vvp reset.log compile.log

#---- compile -----------------------------------------------------------------
# the RTL, or NETLIST with the kit's cell models
if [ -n "$netlist" ]; then
    sources=("$cells/sg13g2_udp.v" "$cells/sg13g2_stdcell.v" "$netlist")
    echo "reset: gate-level netlist $netlist"
else
    sources=("$root/rtl/arivec_ctrl.sv")
fi

# Icarus's notes on the cell models' specify blocks stay in compile.log.
if ! iverilog -g2012 -Wall -Wno-timescale -I "$root/rtl" -o reset_tb.vvp \
        "${sources[@]}" "$root/tb/reset_tb.sv" > compile.log 2>&1; then
    grep -v "sorry: ifnone" compile.log || true
    echo "reset: iverilog failed" >&2
    exit 1
fi

#---- run ---------------------------------------------------------------------
status=0
vvp -n reset_tb.vvp > reset.log 2>&1 || status=$?
cat reset.log
if [ "$status" -ne 0 ]; then
    echo "reset: vvp exited with status $status" >&2
    exit 1
fi

#---- results -----------------------------------------------------------------
# unknown_outputs is the row's figure. A wrong reset state or a trim word that does not come
# through fails the bench itself, unless unknown outputs already fail the row: a bench that
# exits early leaves the row no figure, and signoff then reads the fault as an error.
for name in unknown_outputs reset_errors trim_errors; do
    count=$(grep -c -E "^$name = [0-9]+\$" reset.log || true)
    if [ "$count" -ne 1 ]; then
        echo "reset: expected exactly one '$name = N' line, found $count" >&2
        exit 1
    fi
done
unknown=$(sed -n -E "s/^unknown_outputs = ([0-9]+)\$/\1/p" reset.log)
[ "$unknown" -eq 0 ] || exit 0
for name in reset_errors trim_errors; do
    value=$(sed -n -E "s/^$name = ([0-9]+)\$/\1/p" reset.log)
    if [ "$value" -ne 0 ]; then
        echo "reset: $name = $value" >&2
        exit 1
    fi
done
