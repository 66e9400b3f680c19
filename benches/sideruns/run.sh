#!/usr/bin/env bash
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
out=${1:-build/sideruns}
mkdir -p "$out"
out=$(cd "$out" && pwd)
cd "$root"

config=signoff/papwell.toml
gds=build/gds/papwell_detector.gds
kit=$PDK_ROOT/${PDK:-sky130A}/libs.tech/ngspice
test -s "$gds" || { echo "sideruns: $gds missing, run make layout first" >&2; exit 1; }

# drawn wells
# D_C's n-well is the largest n-well of the detector, D_N the only deep n-well
read -r well_area well_perimeter dnw_area dnw_perimeter < <(${PYTHON_EXE:-python3} - "$gds" <<'EOF'
import sys

import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()


def polygons(layer, datatype):
    region = db.Region(top.begin_shapes_rec(layout.layer(layer, datatype))).merged()
    return sorted(((p.area() * layout.dbu**2, p.perimeter() * layout.dbu) for p in region.each()), reverse=True)


wells = polygons(64, 20)
deep = polygons(64, 18)
if not wells or wells[0][0] < 1000 or len(deep) != 1:
    sys.exit("sideruns: the detector does not hold one large n-well and one deep n-well")
print(f"{wells[0][0]:.1f} {wells[0][1]:.2f} {deep[0][0]:.1f} {deep[0][1]:.2f}")
EOF
)

# lowest n-well junction capacitance over the kit's corners
read -r area_mult perimeter_mult well_corner < <(awk '
    /diode_ps2nw__ajunction_mult/ { area[FILENAME] = $4 }
    /diode_ps2nw__pjunction_mult/ { side[FILENAME] = $4 }
    END {
        for (f in area) if (best == "" || area[f] < area[best]) best = f
        if (best == "" || !(best in side)) exit 1
        n = split(best, part, "/")
        print area[best], side[best], part[n - 1]
    }' "$kit"/corners/*/nonfet.spice) || { echo "sideruns: no n-well junction corner found under $kit/corners" >&2; exit 1; }

# base runs
signoff sim "$config" ramp --corner ss_cold --samples 0 -j 1 --out "$out/base_ramp" > "$out/base_ramp.log" 2>&1 || true
signoff sim "$config" hbm_neg --corner ss_cold,ff_hot --samples 0 -j 2 --out "$out/base_hbm_neg" > "$out/base_hbm_neg.log" 2>&1 || true

# copy of one run folder, with the detector edited by an awk program
variant() {
    local from=$1 name=$2 program=$3
    rm -rf "$out/$name"
    mkdir -p "$out/$name"
    test -s "$from/run.sp" || { echo "sideruns: $from/run.sp missing, see the base run's log" >&2; exit 1; }
    cp "$from/run.sp" "$out/$name/run.sp"
    awk -v area_mult="$area_mult" -v perimeter_mult="$perimeter_mult" -v kit="$kit" \
        -v well_area="$well_area" -v well_perimeter="$well_perimeter" \
        -v dnw_area="$dnw_area" -v dnw_perimeter="$dnw_perimeter" "$program" "$from/cells.spice" > "$out/$name/cells.spice" || {
        echo "sideruns: $name: the detector netlist is not as expected" >&2
        exit 1
    }
}

simulate() {
    (cd "$out/$1" && ngspice -b run.sp > run.log 2>&1) || { echo "sideruns: $1: ngspice failed, see $out/$1/run.log" >&2; exit 1; }
}

# timer well
# Magic gives D_C's n-well to the substrate one fixed capacitor (TIMER to VSS). One copy scales it by the
# kit's lowest n-well corner, the other puts the kit's own n-well junction there, which also follows the bias
inside='/^\.subckt papwell_detector /{inside=1} /^\.ends papwell_detector/{inside=0}'
variant "$out/base_ramp/spec/ramp/ss_cold" well_scaled "$inside"'
    inside && toupper($1) ~ /^C/ && (($2 == "VSS" && $3 == "timer") || ($2 == "timer" && $3 == "VSS")) {
        found++; $4 = $4 * area_mult
    }
    { print }
    END { exit found == 1 ? 0 : 1 }'
variant "$out/base_ramp/spec/ramp/ss_cold" well_junction "$inside"'
    NR == 1 {
        print
        print ".param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult = " area_mult
        print ".param sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult = " perimeter_mult
        print ".include " kit "/parasitics/sky130_fd_pr__model__parasitic__diode_ps2nw.model.spice"
        next
    }
    inside && toupper($1) ~ /^C/ && (($2 == "VSS" && $3 == "timer") || ($2 == "timer" && $3 == "VSS")) {
        found++
        print "dwell VSS timer sky130_fd_pr__model__parasitic__diode_ps2nw area=" well_area " pj=" well_perimeter
        next
    }
    { print }
    END { exit found == 1 ? 0 : 1 }'

# deep n-well path
# D_N goes back at the drawn deep n-well area, with a 0 V source that reads its current. Its edge is
# left out, because the kit's junction with a perimeter stalled the -2 kV run (timestep too small at 91 ns)
dn_program="$inside"'
    /^\.ends papwell_detector/ {
        print "vdeep drive deep 0"
        print "xdeep VSS deep sky130_fd_pr__model__parasitic__diode_ps2dn area=" dnw_area " perim=0"
        found++
    }
    inside && / drive / { drive++ }
    { print }
    END { exit (found == 1 && drive > 0) ? 0 : 1 }'
for corner in ss_cold ff_hot; do
    variant "$out/base_hbm_neg/spec/hbm_neg/$corner" "deep_$corner" "$dn_program"
    sed -i -e 's/^save .*/save v(vdd) i(vsense) i(v.xdut.xdetector.vdeep) v(xdut.xdetector.drive)/' \
        -e 's/^wrdata .*/wrdata hbm_neg.txt v(vdd) i(v.xdut.xdetector.vdeep) v(xdut.xdetector.drive) i(vsense)/' \
        "$out/deep_$corner/run.sp"
    grep -q 'xdetector.vdeep' "$out/deep_$corner/run.sp" || { echo "sideruns: deep_$corner: no save line to edit" >&2; exit 1; }

    # the detector alone, VSS raised above VDD up to the reverse diode's 2.7 V
    variant "$out/base_hbm_neg/spec/hbm_neg/$corner" "deep_dc_$corner" "$dn_program"
    awk '
        /^\.include cells\.spice/ { print; print "vsupply vdd 0 0"; print "xdetector vdd gate 0 papwell_detector"; skip = 1; next }
        /^\.control/ { print; print "dc vsupply 0 -2.7 -0.05"; print "wrdata deep_dc.txt i(v.xdetector.vdeep)"; print ".endc"; print ".end"; exit }
        !skip { print }
    ' "$out/base_hbm_neg/spec/hbm_neg/$corner/run.sp" > "$out/deep_dc_$corner/run.sp"
done

for name in well_scaled well_junction deep_ss_cold deep_ff_hot deep_dc_ss_cold deep_dc_ff_hot; do
    simulate "$name"
done

# figures
PYTHONPATH="$root/benches" python3 - "$out" "$(date +%F)" "$well_area" "$well_perimeter" "$dnw_area" "$dnw_perimeter" \
    "$area_mult" "$perimeter_mult" "$well_corner" <<'EOF'
import os
import sys

import numpy as np

from figures import MeasureError, load, peak, ramp

out = sys.argv[1]
day = sys.argv[2]
well_area, well_perimeter, dnw_area, dnw_perimeter, area_mult, perimeter_mult = map(float, sys.argv[3:9])
corner = sys.argv[9]
RAMP = ["current", "gate", "timer", "drive", "vdd"]


def whole(path, names, stop):
    """A record that ngspice cut short would still give figures, so each must reach its stop time."""
    time, wave = load(path, names)
    if time[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"{path}: record ends at {time[-1]:g} s, before {stop:g} s")
    return time, wave


try:
    for name in ("base_ramp/spec/ramp/ss_cold", "well_scaled", "well_junction"):
        whole(os.path.join(out, name, "ramp.txt"), RAMP, 20e-6)
    base = ramp(os.path.join(out, "base_ramp/spec/ramp/ss_cold"))
    scaled = ramp(os.path.join(out, "well_scaled"))
    junction = ramp(os.path.join(out, "well_junction"))
    deep = {}
    for name in ("ss_cold", "ff_hot"):
        time, wave = whole(os.path.join(out, f"deep_{name}/hbm_neg.txt"), ["vdd", "current", "drive", "clamp"], 1e-6)
        base_neg = load(os.path.join(out, f"base_hbm_neg/spec/hbm_neg/{name}/hbm_neg.txt"), ["vdd", "gate", "current"])[1]
        # the source reads DRIVE into D_N's cathode, so forward current is negative
        sweep = np.loadtxt(os.path.join(out, f"deep_dc_{name}/deep_dc.txt"), ndmin=2)
        if sweep.shape[0] < 50 or sweep.shape[1] != 2 or not np.all(np.isfinite(sweep)):
            raise MeasureError(f"deep_dc_{name}: unreadable sweep")
        if abs(sweep[-1, 0] + 2.7) > 1e-6:
            raise MeasureError(f"deep_dc_{name}: sweep ends at {sweep[-1, 0]:g} V, not -2.7 V")
        deep[name] = {
            "base": peak(-base_neg["vdd"]),
            "with": peak(-wave["vdd"]),
            "current": peak(-wave["current"]),
            "drive": float(np.min(wave["drive"])),
            "allocation": float(-sweep[-1, 1]),
        }
except (MeasureError, OSError, ValueError) as error:
    sys.exit(f"sideruns: {error}")

lines = [
    "# Side runs",
    "",
    f"Generated by `make side-runs` (`benches/sideruns/run.sh`) on {day}, on the whole clamp with every drawn cell extracted. The runs are copies of the sign-off decks with one change each in the detector's netlist.",
    "",
    "## Timer well",
    "",
    f"Magic extracts the n-well of D_C ({well_area:.0f} um2, {well_perimeter:.1f} um of edge) as one fixed capacitor from TIMER to VSS. The kit's n-well junction is smallest at its {corner} corner (area {area_mult:.4g}, sidewall {perimeter_mult:.4g} of nominal). The 10 ns ramp at ss_cold:",
    "",
    "| TIMER to VSS | on-time (ns) | release (us) |",
    "|---|---|---|",
    f"| as extracted | {base['t_on_ns']:.1f} | {base['t_release_us']:.3f} |",
    f"| extracted capacitor times {area_mult:.4g} | {scaled['t_on_ns']:.1f} | {scaled['t_release_us']:.3f} |",
    f"| kit n-well junction at the {corner} corner, with its bias | {junction['t_on_ns']:.1f} | {junction['t_release_us']:.3f} |",
    "",
    "## Deep n-well path",
    "",
    f"D_N, the deep n-well of D_P to the substrate, is put back as the kit's ps2dn junction on DRIVE at the drawn {dnw_area:.0f} um2. Its {dnw_perimeter:.1f} um of edge is left out, because the junction with its perimeter stalled the -2 kV run. Under -2 kV it conducts from VSS into DRIVE and on through M_P's drain junction into VDD. The last column holds the detector alone with VSS 2.7 V above VDD, the reverse diode's own allocation.",
    "",
    "| corner | -2 kV peak without D_N (V) | with D_N (V) | D_N peak current (mA) | lowest DRIVE (V) | D_N at 2.7 V (mA) |",
    "|---|---|---|---|---|---|",
]
for name, row in deep.items():
    lines.append(f"| {name} | {row['base']:.3f} | {row['with']:.3f} | {row['current'] * 1e3:.3f} | {row['drive']:.3f} | {row['allocation'] * 1e3:.1f} |")
text = "\n".join(lines) + "\n"
print(text)
with open(os.path.join(out, "side_runs.md"), "w") as stream:
    stream.write(text)
EOF
