#!/usr/bin/env bash
set -eu

out=${1:-build/sweeps/points}
mkdir -p "$out"
out=$(cd "$out" && pwd)
root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root"

test -s build/sim/papwell_detector.spice || { echo "points: run make netlists layout first" >&2; exit 1; }

python3 benches/sweeps/points.py --out "$out"
