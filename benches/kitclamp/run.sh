#!/usr/bin/env bash
set -eu

out=${1:-build/kitclamp}
mkdir -p "$out"
out=$(cd "$out" && pwd)
root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root"

command="bash benches/kitclamp/run.sh ${1:-build/kitclamp}"
corners="tt ss_cold ss_hot ff_hot"
benches="hbm_pos hbm_neg ramp powerup step standby"
kit_benches=$(printf 'kit_%s ' $benches)
kit_netlist="$PDK_ROOT/sky130A/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice"

test -s build/sim/papwell_detector.spice || { echo "kitclamp: run make netlists layout first" >&2; exit 1; }
test -s "$kit_netlist" || { echo "kitclamp: no $kit_netlist" >&2; exit 1; }
rm -rf "$out/papwell" "$out/kit"
mkdir -p "$out/papwell" "$out/kit"

# Papwell on its own configuration, the kit clamp on one that includes it, so both see the same corner headers
run() {
    local clamp=$1 corner=$2 status=0
    if [ "$clamp" = papwell ]; then
        set -- signoff/papwell.toml $benches
    else
        set -- benches/kitclamp/kitclamp.toml $kit_benches
    fi
    signoff sim "$@" --corner "$corner" --samples 0 -j 1 --out "$out/$clamp/$corner" > "$out/$clamp/$corner.log" 2>&1 || status=$?
    echo "$status" > "$out/$clamp/$corner.rc"
    echo "kitclamp: $clamp at $corner done (exit $status)"
}

# two runs at a time, the long Papwell runs first
for clamp in papwell kit; do
    for corner in $corners; do
        while [ "$(jobs -rp | wc -l)" -ge 2 ]; do
            wait -n || true
        done
        run "$clamp" "$corner" &
    done
done
wait

# Papwell must pass or only miss rows. The kit clamp has no rows, so its exit is only reported, and the table
# refuses a bench of it that left neither a figure nor a reason for each figure.
failed=""
missed=""
for corner in $corners; do
    status=$(cat "$out/papwell/$corner.rc" 2>/dev/null || echo none)
    if [ "$status" = 1 ] && grep -Eq '\| missed( on the schematic)? \|$' "$out/papwell/$corner/spec/table.md" 2>/dev/null; then
        missed="$missed $corner"
    elif [ "$status" != 0 ]; then
        failed="$failed $corner"
    fi
    status=$(cat "$out/kit/$corner.rc" 2>/dev/null || echo none)
    [ "$status" = 0 ] || echo "kitclamp: the kit clamp's run at $corner exited $status, see $out/kit/$corner.log" >&2
done
if [ -n "$failed" ]; then
    for corner in $failed; do
        echo "kitclamp: Papwell's run at $corner failed, see $out/papwell/$corner.log" >&2
        tail -n 5 "$out/papwell/$corner.log" >&2 || true
    done
    exit 1
fi

python3 benches/kitclamp/table.py --runs "$out" --corners "$(echo $corners | tr ' ' ,)" \
    --limits signoff/papwell.limits.toml --command "$command" --date "$(date -u +%F)" --output doc/kit_clamp.md

if [ -n "$missed" ]; then
    echo "kitclamp: Papwell missed rows at$missed, see doc/kit_clamp.md" >&2
    exit 1
fi
