#!/usr/bin/env bash
set -eu

out=${1:-build/crossings}
mkdir -p "$out"
out=$(cd "$out" && pwd)
root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root"

config=benches/crossings/crossings.toml
benches="ramp standby step hbm_pos hbm_neg pad_ps pad_nd pad_leak"
command="bash benches/crossings/run.sh ${1:-build/crossings}"

crossings=$(python3 -c '
import sys, tomllib
with open(sys.argv[1], "rb") as stream:
    print(" ".join(corner["name"] for corner in tomllib.load(stream).get("corner", [])))
' "$config")
[ -n "$crossings" ] || { echo "crossings: $config names no corner" >&2; exit 1; }

test -s build/xschem/papwell_detector.spice || { echo "crossings: run make netlists first" >&2; exit 1; }
for name in $crossings; do
    rm -f "$out/$name.log" "$out/$name.rc"
done

# two crossings at a time, each bench of a crossing in turn
run() {
    local status=0
    signoff sim "$config" $benches --corner "$1" --samples 0 -j 1 --out "$out/$1" > "$out/$1.log" 2>&1 || status=$?
    echo "$status" > "$out/$1.rc"
    echo "crossings: $1 done (exit $status)"
}
for name in $crossings; do
    while [ "$(jobs -rp | wc -l)" -ge 2 ]; do
        wait -n || true
    done
    run "$name" &
done
wait

# signoff sim exits non-zero on a missed row too, so only an exit that no missed row explains is a failed run
failed=""
missed=""
for name in $crossings; do
    status=$(cat "$out/$name.rc" 2>/dev/null || echo none)
    [ "$status" = 0 ] && continue
    if [ "$status" = 1 ] && grep -Eq '\| missed( on the schematic)? \|$' "$out/$name/spec/table.md" 2>/dev/null; then
        missed="$missed $name"
    else
        failed="$failed $name"
    fi
done
if [ -n "$failed" ]; then
    for name in $failed; do
        echo "crossings: $name failed, see $out/$name.log" >&2
        tail -n 5 "$out/$name.log" >&2 || true
    done
    exit 1
fi

python3 benches/crossings/table.py --config "$config" --runs "$out" --benches "${benches// /,}" \
    --command "$command" --output doc/crossings.md

if [ -n "$missed" ]; then
    echo "crossings: rows missed at$missed, see doc/crossings.md" >&2
    exit 1
fi
