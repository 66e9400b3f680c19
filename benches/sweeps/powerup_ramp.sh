#!/usr/bin/env bash
set -eu

out=${1:-build/sweeps/powerup}
command="bash benches/sweeps/powerup_ramp.sh $out"
mkdir -p "$out"
out=$(cd "$out" && pwd)
root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root"

test -s build/sim/papwell_detector.spice || { echo "powerup_ramp: run make netlists layout first" >&2; exit 1; }

python3 benches/sweeps/powerup_ramp.py --out "$out" --command "$command" --output doc/powerup_ramp.md
