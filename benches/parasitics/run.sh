#!/usr/bin/env bash
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
benches="$root/benches/parasitics"
detector="$root/build/xschem/papwell_detector.spice"
paddiodes="$root/build/xschem/papwell_paddiodes.spice"
out=${1:-build/parasitics}
variants="designed pnp npn_drive npn_vdd"
pad_corners="ss_cold ff_hot"
pad_variants=""

mkdir -p "$out"
rm -f "$out/results.md"
out=$(cd "$out" && pwd)
test -s "$detector" || { echo "parasitics: $detector missing, run make netlists first" >&2; exit 1; }

# detector without D_P
# D_P is cut out, and the deep n-well's junction to the substrate, which the schematic leaves out
# because it has no layout device, goes in on node DNW at the drawn 690 um2, so that every
# construction can tie the deep n-well where its own layout puts it
awk '
    skip && /^\+/ { bad = 1 }
    { skip = 0 }
    toupper($1) ~ /^X/ && / sky130_fd_pr__diode_pw2nd_05v5 / { dp++; skip = 1; next }
    toupper($1) ~ /^X/ && / sky130_fd_pr__model__parasitic__diode_ps2dn / { bad = 1 }
    toupper($1) == ".ENDS" {
        print "xdn VSS DNW sky130_fd_pr__model__parasitic__diode_ps2dn area=690 perim=0"
        print "xdp DRIVE GATE DNW VDD VSS papwell_dp"
    }
    { print }
    END { exit (dp == 1 && !bad) ? 0 : 1 }
' "$detector" > "$out/papwell_detector_cut.spice" || {
    echo "parasitics: $detector has no single pw2nd D_P, or already has a deep n-well junction" >&2
    exit 1
}

# pad diodes without D_UP
# every pd2nw stripe from PAD to VDD is cut out and one instance of papwell_up, which each pad
# deck defines, takes their summed area
awk '
    skip && /^\+/ { bad = 1 }
    { skip = 0 }
    toupper($1) ~ /^X/ && / sky130_fd_pr__diode_pd2nw_05v5 / {
        if ($2 != "PAD" || $3 != "VDD") bad = 1
        for (i = 5; i <= NF; i++) if ($i ~ /^area=/) { sub(/^area=/, "", $i); area += $i }
        skip = 1
        next
    }
    toupper($1) == ".ENDS" { print "xup PAD VDD VSS papwell_up area=" area }
    { print }
    END { exit (area > 0 && !bad) ? 0 : 1 }
' "$paddiodes" > "$out/papwell_paddiodes_cut.spice" || {
    echo "parasitics: $paddiodes has no pd2nw from PAD to VDD with its area" >&2
    exit 1
}

# pad decks at each corner
for corner in $pad_corners; do
    for deck in pad_designed pad_pnp; do
        sed -e "s#benches/parasitics/ss_cold.spice#benches/parasitics/$corner.spice#" \
            -e "s#$deck.txt#${deck}_$corner.txt#" "$benches/$deck.sp" > "$out/${deck}_$corner.sp"
        pad_variants="$pad_variants ${deck}_$corner"
    done
done

# ngspice set-up
cat > "$out/.spiceinit" <<EOF
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( \$sourcepath '$root' )
EOF

# simulations, two at a time
run() {
    rm -f "$out/$1.txt"
    deck="$benches/$1.sp"
    [ -e "$deck" ] || deck="$out/$1.sp"
    (cd "$out" && SPICE_USERINIT_DIR="$out" ngspice -b "$deck" > "$1.log" 2>&1) || {
        echo "parasitics: $1: ngspice failed, see $out/$1.log" >&2
        return 1
    }
}
failed=0
set -- $variants $pad_variants
while [ $# -gt 0 ]; do
    run "$1" & first=$!
    second=""
    if [ $# -gt 1 ]; then run "$2" & second=$!; fi
    wait "$first" || failed=1
    if [ -n "$second" ]; then wait "$second" || failed=1; shift; fi
    shift
done
[ "$failed" = 0 ] || exit 1

# figures
PYTHONPATH="$root/benches" python3 - "$out" "$variants" "$pad_corners" <<'EOF'
import os
import sys

import numpy as np

from figures import MeasureError, average, first_window, load, peak, release_time

STOP = 20e-6
LEVEL = 10e-3
CONSTRUCTION = {
    "designed": "pw2nd diode, deep n-well on DRIVE (as drawn)",
    "pnp": "p+ in n-well, pnp_05v5_W3p40L3p40 m=43, collector on VSS",
    "npn_drive": "n+ in p-well, npn_05v5_W1p00L1p00 m=500, collector on DRIVE",
    "npn_vdd": "n+ in p-well, npn_05v5_W1p00L1p00 m=500, collector on VDD",
}

folder, variants, pad_corners = sys.argv[1], sys.argv[2].split(), sys.argv[3].split()
rows = []
for name in variants:
    try:
        time, wave = load(os.path.join(folder, f"{name}.txt"), ["current", "gate", "drive", "vdd"])
        if time[-1] < STOP * (1 - 1e-9):
            raise MeasureError(f"record ends at {time[-1]:g} s, before {STOP:g} s")
        highest = float(np.max(wave["current"]))
        start, end = first_window(time, wave["current"], LEVEL)
        t_on = f"{(end - start) * 1e9:.1f}"
        release = release_time(time, wave["current"], 1e-3) * 1e6
    except MeasureError as error:
        print(f"parasitics: {name}: {error}", file=sys.stderr)
        sys.exit(1)
    rows.append(f"| {name} | {CONSTRUCTION[name]} | {t_on} | {np.max(wave['gate']):.3f} | {highest * 1e3:.1f} | {release:.2f} |")

lines = ["| Variant | D_P construction | t_on (ns) | Peak GATE (V) | Peak clamp current (mA) | Release below 1 mA (us) |",
         "|---|---|---|---|---|---|", *rows]

# PS mode: the substrate's share is the collector's charge over the emitter's, over the whole pulse
PAD_STOP = 1e-6
pad_rows = []
for corner in pad_corners:
    for deck, construction in (("pad_designed", "pd2nw diode (as drawn)"),
                               ("pad_pnp", "pnp_05v5_W3p40L3p40, collector on VSS")):
        name = f"{deck}_{corner}"
        try:
            time, wave = load(os.path.join(folder, f"{name}.txt"), ["pad", "emitter", "collector"])
            if time[-1] < PAD_STOP * (1 - 1e-9):
                raise MeasureError(f"record ends at {time[-1]:g} s, before {PAD_STOP:g} s")
            at = int(np.argmax(wave["pad"]))
            vpeak = peak(wave["pad"])
            emitter = average(time, wave["emitter"], time[0], time[-1])
            collector = average(time, wave["collector"], time[0], time[-1])
            if not emitter > 0:
                raise MeasureError("no charge through D_UP")
        except MeasureError as error:
            print(f"parasitics: {name}: {error}", file=sys.stderr)
            sys.exit(1)
        if deck == "pad_designed":
            shares = "none | none"
        else:
            shares = f"{wave['collector'][at] / wave['emitter'][at] * 100:.1f} | {collector / emitter * 100:.1f}"
        pad_rows.append(f"| {corner} | {construction} | {vpeak:.3f} | {peak(wave['emitter']):.3f} | {shares} |")
lines += ["", "| Corner | D_UP modelled as | PS peak, PAD to VSS (V) | Peak current into D_UP (A) "
              "| To the substrate at the peak (%) | To the substrate over the pulse (%) |",
          "|---|---|---|---|---|---|", *pad_rows]
with open(os.path.join(folder, "results.md"), "w") as table:
    table.write("\n".join(lines) + "\n")
print("\n".join(lines))
EOF
