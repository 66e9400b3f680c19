#!/usr/bin/env bash
set -eu

out=${1:-build/sweeps/pad_bus/runs}
command="bash benches/sweeps/pad_bus.sh $out"
mkdir -p "$out"
out=$(cd "$out" && pwd)
root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root"

test -s build/sim/papwell_paddiodes.spice || { echo "pad_bus: run make netlists layout first" >&2; exit 1; }

python3 benches/sweeps/pad_bus.py --out "$out" --command "$command" --output doc/pad_bus.md
