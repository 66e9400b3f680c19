#!/usr/bin/env bash
set -eu

out=${1:-build/clamp_ramp}
mkdir -p "$out"
out=$(cd "$out" && pwd)
root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root"

command="bash benches/sideruns/clamp.sh ${1:-build/clamp_ramp}"
corners=ss_cold,ff_hot
test -s build/sim/papwell_clamp.spice || { echo "clamp-ramp: run make netlists layout first" >&2; exit 1; }
rm -rf "$out/leaves" "$out/cell"

# the leaves on the sign-off configuration, the whole cell on its own, one corner at a time each
status=0
signoff sim signoff/papwell.toml ramp --corner "$corners" --samples 0 -j 1 --out "$out/leaves" > "$out/leaves.log" 2>&1 &
signoff sim benches/sideruns/clamp.toml clamp_ramp --corner "$corners" --samples 0 -j 1 --out "$out/cell" > "$out/cell.log" 2>&1 || status=1
wait $! || status=1
[ "$status" = 0 ] || { echo "clamp-ramp: a run failed or missed a row, see $out/leaves.log and $out/cell.log" >&2; exit 1; }

python3 benches/sideruns/clamp_table.py --runs "$out" --corners "$corners" --command "$command" \
    --date "$(date -u +%F)" --output doc/clamp_ramp.md
