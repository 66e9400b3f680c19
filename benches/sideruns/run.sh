#!/usr/bin/env bash
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
out=${1:-build/sideruns}
command="bash benches/sideruns/run.sh $out"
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
python3 benches/sideruns/table.py --runs "$out" --command "$command" \
    --well-area "$well_area" --well-perimeter "$well_perimeter" --deep-area "$dnw_area" --deep-perimeter "$dnw_perimeter" \
    --area-mult "$area_mult" --perimeter-mult "$perimeter_mult" --well-corner "$well_corner" --output "$out/side_runs.md"
