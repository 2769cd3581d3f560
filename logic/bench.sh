#!/usr/bin/env bash
# Chop controller's testbench in Icarus: bench.sh [RTL], prints failures, checks and unknowns
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
rtl=${1:-$root/logic/chop_control.sv}
work=${SIGNOFF_DIR:-$root/build/logic_bench}
mkdir -p "$work"

die() {
    echo "logic bench: $1" >&2
    exit 1
}

# compile
for tool in iverilog vvp timeout; do
    command -v "$tool" > /dev/null || die "$tool is not on PATH"
done
iverilog -g2012 -o "$work/chop_control_tb.vvp" "$root/logic/chop_control_tb.sv" "$rtl" \
    > "$work/compile.log" 2>&1
status=$?
cat "$work/compile.log" >&2
[ "$status" -eq 0 ] || die "compile failed"

# simulate
timeout 120 vvp -n "$work/chop_control_tb.vvp" > "$work/sim.log" 2>&1
status=$?
if [ "$status" -ne 0 ]; then
    tail -n 20 "$work/sim.log" >&2
    die "simulation exited with status $status"
fi

# A figure printed twice or not at all means the run did not end as the testbench intends.
for figure in failures checks unknowns; do
    count=$(grep -c -E "^$figure = [0-9]+$" "$work/sim.log")
    [ "$count" -eq 1 ] || die "'$figure' printed $count times"
done
cat "$work/sim.log"
