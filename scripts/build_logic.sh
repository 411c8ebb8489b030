#!/usr/bin/env bash
###############################################################################
# build_logic.sh  Icarus image of the logic for d_cosim
###############################################################################
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=$root/build/logic
mkdir -p "$out"

#---- build -------------------------------------------------------------------
# table header up to date
python3 "$root/scripts/gen_table.py" --check > /dev/null

for f in /usr/local/lib/ngspice/ivlng.so /usr/local/lib/ngspice/ivlng.vpi; do
    [ -r "$f" ] || { echo "build_logic: $f is missing: d_cosim cannot run Icarus" >&2; exit 1; }
done

rm -f "$out/arivec_ctrl_cosim.vvp"
iverilog -g2012 -Wall -Wno-timescale -I "$root/rtl" -o "$out/arivec_ctrl_cosim.vvp" \
    "$root/rtl/arivec_ctrl_cosim.v" "$root/rtl/arivec_ctrl.sv"
echo "built $out/arivec_ctrl_cosim.vvp"

#---- cosim check (--check) ---------------------------------------------------
[ "${1:-}" = "--check" ] || exit 0

# The sign-off tool replaces $ROOT in the part's sim_args with the project root. Here a link of
# that name in the run folder (ngspice lower-cases the string it leaves) stands in for it.
run=$out/cosim_check
mkdir -p "$run"
cd "$run"
rm -f run.log
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" .spiceinit
ln -sfn "$root" '$root'
start=$(date +%s.%N)
status=0
PDK=ihp-sg13g2 ngspice -b "$root/benches/dev/logic_cosim_check.spice" > run.log 2>&1 || status=$?
end=$(date +%s.%N)
grep -v -E '^(m_[a-z]+|d_[a-z0-9_]+|hi_si|lo_si|i_vdd_logic) +=' run.log \
    | sed -n '/^period/,$p' | grep -v '^Note:' || true
printf 'ngspice_wall_s = %.1f\n' "$(echo "$end - $start" | bc -l)"
if [ "$status" -ne 0 ] || grep -q -i -E 'unable to open|mismatched xspice|^error' run.log; then
    echo "build_logic: the check deck failed (status $status); see $run/run.log" >&2
    exit 1
fi
